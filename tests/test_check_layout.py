# ----------------------------------------------------------------------
# test_check_layout.py  Planted faults against haus check-layout
# ----------------------------------------------------------------------

import random
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from haus import cap_array, check_layout, matching, spec

ROOT    = Path(__file__).resolve().parents[1]
FAULTS  = ROOT / "tests" / "faults"
SPEC    = "specs/membrane.toml"
GDS     = "build/membrane/cap_array/cap_array.gds"
TIMEOUT = 600           # s, for one make or one patch


def run(command, cwd):
    return subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=TIMEOUT)


def project_copy(where, fault=None):
    where.mkdir(parents=True)
    shutil.copytree(ROOT / "haus", where / "haus", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "specs", where / "specs")
    shutil.copytree(ROOT / "studies", where / "studies", ignore=shutil.ignore_patterns("__pycache__"))
    for name in ("Makefile", "pyproject.toml"):
        shutil.copy2(ROOT / name, where / name)
    if fault:
        result = run(["patch", "-p1", "-i", str(FAULTS / f"{fault}.patch")], where)
        assert result.returncode == 0, result.stdout + result.stderr
    return where


def check_cli(where, gds=GDS):
    return run([sys.executable, "-m", "haus", "check-layout", str(gds), "--spec", SPEC], where)


def edited(clean, target, change):
    layout = db.Layout()
    layout.read(str(clean / GDS))
    change(layout)
    layout.write(str(target))
    return target


# ----------------------------------------------------------------------
# Fixtures
# ----------------------------------------------------------------------

@pytest.fixture(scope="session")
def membrane():
    return spec.load(ROOT / SPEC)


@pytest.fixture(scope="session")
def clean(tmp_path_factory):
    where = project_copy(tmp_path_factory.mktemp("clean") / "project")
    result = run(["make", "array"], where)
    assert result.returncode == 0, result.stdout + result.stderr
    return where


# ----------------------------------------------------------------------
# Clean array
# ----------------------------------------------------------------------

@pytest.mark.slow
def test_clean_passes(clean, membrane):
    assert check_layout.check(clean / GDS, membrane) == []


@pytest.mark.slow
def test_clean_cli_and_make(clean):
    result = check_cli(clean)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "check-layout: PASS" in result.stdout

    result = run(["make", "check-layout"], clean)
    assert result.returncode == 0, result.stdout + result.stderr


# ----------------------------------------------------------------------
# Planted faults in the generator
# ----------------------------------------------------------------------

@pytest.mark.slow
@pytest.mark.parametrize("fault, message", [
    ("dummy_missing",   "dummy missing at row 0, col 3"),
    ("guard_ring_open", "guard ring open"),
])
def test_planted_fault(tmp_path, membrane, fault, message):
    where = project_copy(tmp_path / "project", fault)

    # the layout must build, so the failure is the checker's
    result = run(["make", "check-layout"], where)
    assert (where / GDS).is_file(), result.stdout + result.stderr
    assert result.returncode != 0
    assert f"check-layout: {message}" in result.stdout

    problems = check_layout.check(where / GDS, membrane)
    assert len(problems) == 1 and problems[0].startswith(message), problems

    result = check_cli(where)
    assert result.returncode == 1
    assert "check-layout: FAIL" in result.stdout


# ----------------------------------------------------------------------
# Edited and broken GDS files
# ----------------------------------------------------------------------

def test_missing_gds(tmp_path, membrane):
    with pytest.raises(check_layout.LayoutError, match="no such file"):
        check_layout.check(tmp_path / "absent.gds", membrane)
    result = check_cli(ROOT, tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "REFUSED" in result.stderr and "Traceback" not in result.stderr


@pytest.mark.parametrize("header", [b"", check_layout.GDS_HEADER])
def test_random_bytes(tmp_path, membrane, header):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(header + random.Random(7).randbytes(8192))
    with pytest.raises(check_layout.LayoutError):
        check_layout.check(garbled, membrane)


@pytest.mark.slow
def test_truncated_gds(clean, tmp_path, membrane):
    data = (clean / GDS).read_bytes()
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(data[: len(data) // 2])
    with pytest.raises(check_layout.LayoutError, match="cannot be read"):
        check_layout.check(truncated, membrane)

    result = check_cli(clean, truncated)
    assert result.returncode == 2
    assert "check-layout: REFUSED" in result.stderr


@pytest.mark.slow
def test_no_tap(clean, tmp_path, membrane):
    gds = edited(clean, tmp_path / "no_tap.gds",
                 lambda layout: layout.clear_layer(layout.layer(*check_layout.TAP)))
    problems = check_layout.check(gds, membrane)
    assert len(problems) == 1 and problems[0].startswith("guard ring missing"), problems


@pytest.mark.slow
def test_no_capm(clean, tmp_path, membrane):
    gds = edited(clean, tmp_path / "no_capm.gds",
                 lambda layout: layout.clear_layer(layout.layer(*check_layout.CAPM)))
    problems = check_layout.check(gds, membrane)
    assert problems and "no capm" in problems[0]


@pytest.mark.slow
def test_two_top_cells(clean, tmp_path, membrane):
    gds = edited(clean, tmp_path / "two_tops.gds", lambda layout: layout.create_cell("stray"))
    problems = check_layout.check(gds, membrane)
    assert problems and "2 top cells" in problems[0]


@pytest.mark.slow
def test_interior_unit_missing(clean, tmp_path, membrane):
    unit = matching.size_unit(membrane)
    placement = cap_array.place(unit.counts, unit.width, unit.length)
    row, col = 1, 2
    assert not placement.ring(row, col)

    # remove the instance whose capm sits at that place
    def remove(layout):
        capm = layout.layer(*check_layout.CAPM)
        units = [(instance, instance.bbox(capm).center()) for instance in layout.top_cell().each_inst()]
        xs = sorted({centre.x for _, centre in units})
        ys = sorted({centre.y for _, centre in units})
        chosen = [instance for instance, centre in units if (centre.x, centre.y) == (xs[col], ys[row])]
        assert len(chosen) == 1
        chosen[0].delete()

    gds = edited(clean, tmp_path / "interior.gds", remove)
    problems = check_layout.check(gds, membrane)
    assert problems == [f"{placement.kinds[row][col]} missing at row {row}, col {col}"]
