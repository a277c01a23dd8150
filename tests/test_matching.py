# ----------------------------------------------------------------------
# test_matching.py  Ratio sigma study and its ngspice output
# ----------------------------------------------------------------------

import filecmp
import importlib.util
import math
import shutil
import subprocess
from pathlib import Path

import pytest

from haus import kit
from haus.sizing import unit_capacitor
from haus.studies import matching
from haus.studies.matching import SAMPLES, StudyError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "matching"
UNIT = CASES / "unit.json"
STUDY = ROOT / "studies" / "matching"


def predicted():
    return unit_capacitor.ratio_sigma(kit.mim("nom"), 4.35, 4.35, 1, 8)


def write_run(folder, ratios, seed=1, threads=1, log=CASES / "clean.log"):
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"seed {seed}", f"threads {threads}"]
    lines += [f"ratio_{index:03d} = {value:.15e}" for index, value in enumerate(ratios)]
    (folder / "ratios.txt").write_text("\n".join(lines + ["end"]) + "\n")
    shutil.copy(log, folder / "ngspice.log")
    return folder


def spread(sigma, count=SAMPLES, mean=0.125):
    # alternate signs, scaled so that the sample sigma is exactly sigma
    step = sigma * math.sqrt((count - 1) / count)
    return [mean * (1 + (step if index % 2 else -step)) for index in range(count)]


def run_study(tmp_path, sigma, nominal=None, **options):
    write_run(tmp_path / "tt", nominal or [0.125] * SAMPLES)
    write_run(tmp_path / "tt_mm", spread(sigma), **options)
    return matching.main([str(UNIT), "--seed", "1",
                                "--nominal", str(tmp_path / "tt"),
                                "--mismatch", str(tmp_path / "tt_mm")])


# ----------------------------------------------------------------------
# Comparison with the prediction
# ----------------------------------------------------------------------

@pytest.mark.parametrize("factor, passes", [(1.19, True), (0.81, True),
                                            (1.21, False), (0.79, False)])
def test_limit_on_each_side(factor, passes):
    quotient, close = matching.compare(predicted(), factor * predicted())
    assert quotient == pytest.approx(factor)
    assert close is passes


@pytest.mark.parametrize("factor, status", [(1.0, 0), (1.19, 0), (0.81, 0),
                                            (1.21, 1), (0.79, 1)])
def test_study_verdict(tmp_path, capsys, factor, status):
    assert run_study(tmp_path, factor * predicted()) == status
    output = capsys.readouterr().out
    assert output.splitlines()[-1] == ("matching: PASS" if status == 0 else "matching: FAIL")
    assert f"{factor:.3f}" in output


def test_relative_sigma_of_a_spread():
    assert matching.relative_sigma(spread(1e-3)) == pytest.approx(1e-3, rel=1e-9)


def test_nominal_ratio_off_one_eighth_fails(tmp_path):
    nominal = [0.125] * (SAMPLES - 1) + [0.125 * (1 + 1e-6)]
    assert run_study(tmp_path, predicted(), nominal=nominal) == 1


# ----------------------------------------------------------------------
# Broken ngspice output
# ----------------------------------------------------------------------

def test_missing_output(tmp_path):
    with pytest.raises(StudyError, match="output missing"):
        matching.read_ratios(tmp_path / "ratios.txt")


def test_missing_run_folder_fails(tmp_path):
    write_run(tmp_path / "tt", [0.125] * SAMPLES)
    assert matching.main([str(UNIT), "--seed", "1", "--nominal", str(tmp_path / "tt"),
                                "--mismatch", str(tmp_path / "tt_mm")]) == 2


@pytest.mark.parametrize("case, message", [
    ("garbled_number.txt", r":5: '1\.25O9.*' is not a number"),
    ("garbled_line.txt",   r":5: cannot parse 'Warning"),
    ("truncated.txt",      r":5: cannot parse 'ratio_002 ='"),
    ("nan.txt",            r":4: ratio 1 is nan"),
    ("no_end.txt",         r"no end line"),
    ("short.txt",          r"3 ratios, expected 200"),
])
def test_broken_output_fails(case, message):
    with pytest.raises(StudyError, match=message):
        matching.read_ratios(CASES / case)


@pytest.mark.parametrize("count", [SAMPLES - 1, SAMPLES + 1])
def test_wrong_count_fails(tmp_path, count):
    write_run(tmp_path, [0.125] * count)
    with pytest.raises(StudyError, match=f"{count} ratios, expected {SAMPLES}"):
        matching.read_ratios(tmp_path / "ratios.txt")


def test_error_in_log_fails(tmp_path):
    write_run(tmp_path, [0.125] * SAMPLES, log=CASES / "error.log")
    with pytest.raises(StudyError, match=r"ngspice reported 'Error: RHS"):
        matching.read_run(tmp_path, 1)


def test_missing_log_fails(tmp_path):
    write_run(tmp_path, [0.125] * SAMPLES).joinpath("ngspice.log").unlink()
    with pytest.raises(StudyError, match="log missing"):
        matching.read_run(tmp_path, 1)


def test_second_thread_fails(tmp_path):
    assert run_study(tmp_path, predicted(), threads=2) == 2


def test_other_seed_fails(tmp_path):
    assert run_study(tmp_path, predicted(), seed=7) == 2


# ----------------------------------------------------------------------
# Setup of the deck
# ----------------------------------------------------------------------

def load_setup():
    spec = importlib.util.spec_from_file_location("ratio_setup", STUDY / "ratio_setup.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_setup_follows_the_unit(tmp_path):
    library = kit.model_library()
    assert load_setup().main([str(CASES / "unit_wide.json"), "--library", str(library),
                              "--corner", "tt_mm", "--seed", "5", "--out", str(tmp_path)]) == 0
    lines = (tmp_path / "ratio_setup.spice").read_text().splitlines()
    assert f".lib {library} tt_mm" in lines
    assert ".options seed=5" in lines
    assert ".param unit_w=6.0 unit_l=5.0" in lines
    assert sum(line.startswith("xc1_") and " in out " in line for line in lines) == 1
    assert sum(line.startswith("xc_") and " out 0 " in line for line in lines) == 4
    assert not any(" m=" in line for line in lines)
    assert "set ngbehavior=hsa" in (tmp_path / ".spiceinit").read_text().splitlines()


# ----------------------------------------------------------------------
# The real deck
# ----------------------------------------------------------------------

@pytest.mark.slow
def test_mismatch_run_end_to_end(tmp_path):
    folder = tmp_path / "matching"
    done = subprocess.run(["make", "-s", "-f", "studies/matching/matching.mk", "matching",
                           f"MATCHING={folder}"],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.splitlines()[-1] == "matching: PASS"

    # a second run with the same seed gives the same numbers
    again = tmp_path / "again"
    shutil.copytree(folder / "tt_mm", again)
    (again / "ratios.txt").unlink()
    subprocess.run(["ngspice", "-b", "tb_ratio.spice"], cwd=again, capture_output=True,
                   timeout=60, check=True)
    assert filecmp.cmp(folder / "tt_mm" / "ratios.txt", again / "ratios.txt", shallow=False)
