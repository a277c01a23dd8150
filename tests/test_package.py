# ----------------------------------------------------------------------
# test_package.py  Sub-packages of haus and the paths they reach
# ----------------------------------------------------------------------

import fnmatch
import importlib
import pkgutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from haus import cli
from haus.benches import common
from haus.studies import array_study, delay_element

ROOT    = Path(__file__).resolve().parents[1]
PACKAGE = ROOT / "haus"
STUDIES = ("haus.studies.array_study", "haus.studies.delay_element", "haus.studies.matching")

# haus netlist prints its usage as haus.netlist, so this case is a listed miss; the move
# leaves every message as it was
NETLIST_USAGE = pytest.mark.xfail(strict=True, reason="haus netlist --help prints 'usage: "
                                                      "haus.netlist' (pending "
                                                      "haus:cli:netlist_usage)")
COMMANDS = [pytest.param(command, marks=NETLIST_USAGE) if command == "netlist" else command
            for command in sorted(cli.DELEGATED)]


def modules():
    found = pkgutil.walk_packages([str(PACKAGE)], "haus.")
    return sorted(info.name for info in found if info.name != "haus.__main__")


def usage(*args):
    result = subprocess.run([sys.executable, *args, "--help"], cwd=ROOT, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    return result.stdout


# ----------------------------------------------------------------------
# Modules and the install
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name", modules())
def test_module_imports(name):
    importlib.import_module(name)


def test_every_folder_is_a_package_that_the_install_takes():
    setuptools = tomllib.loads((ROOT / "pyproject.toml").read_text())["tool"]["setuptools"]
    include = setuptools["packages"]["find"]["include"]
    folders = {path.parent for path in PACKAGE.rglob("*.py")}
    assert len(folders) > 1
    for folder in folders:
        assert (folder / "__init__.py").is_file(), f"{folder} has no __init__.py"
        dotted = ".".join(folder.relative_to(ROOT).parts)
        assert any(fnmatch.fnmatchcase(dotted, pattern) for pattern in include), dotted


def test_templates_are_package_data():
    setuptools = tomllib.loads((ROOT / "pyproject.toml").read_text())["tool"]["setuptools"]
    patterns = setuptools["package-data"]["haus.views"]
    templates = sorted((PACKAGE / "views" / "templates").iterdir())
    assert templates
    for template in templates:
        assert any(template.match(f"views/{pattern}") for pattern in patterns), template


# ----------------------------------------------------------------------
# Commands and studies reach their modules
# ----------------------------------------------------------------------

@pytest.mark.parametrize("command", COMMANDS)
def test_delegated_command_runs_its_module(command):
    module = importlib.import_module(f"haus.{cli.DELEGATED[command][0]}")
    assert callable(module.main)
    assert usage("-m", "haus", command).startswith(f"usage: haus {command} ")


@pytest.mark.parametrize("name", STUDIES)
def test_study_runs_as_a_module(name):
    assert usage("-m", name).startswith(f"usage: {name} ")


def test_paths_reached_from_the_sub_packages_are_in_the_repository():
    assert common.ROOT == ROOT
    for path in (common.BENCHES, common.XSCHEM, delay_element.DECK, delay_element.LIMITS,
                 array_study.DECK):
        assert path.exists(), path
