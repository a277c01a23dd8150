# ----------------------------------------------------------------------
# test_ngspice.py  Corner headers, log checks and runs of ngspice
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

from haus import kit, ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "ngspice"
LIMITS = ROOT / "signoff" / "membrane.limits.toml"


# ----------------------------------------------------------------------
# Corners of the lock
# ----------------------------------------------------------------------

def test_locked_corners():
    corners = {corner.name: corner for corner in ngspice.corners_of(LIMITS)}
    assert list(corners) == ["tt", "ss", "ff"]
    assert (corners["ss"].process, corners["ss"].vdd, corners["ss"].temp,
            corners["ss"].passives) == ("ss", 1.71, 85.0, "high")
    assert corners["ff"].passives == "low"
    assert dict(corners["tt"].params)["cload"] == 100e-15


@pytest.mark.parametrize("name, words", [
    ("corners_garbled.toml", "incomplete"),
    ("corners_split.toml", "apart"),
    ("corners_broken.toml", "not a TOML file"),
    ("no_such_file.toml", "missing"),
])
def test_bad_corners_fail(name, words):
    with pytest.raises(ngspice.SimulationError, match=words):
        ngspice.corners_of(CASES / name)


def test_header_swaps_the_passives():
    header = ngspice.Corner("ss", "ss", 1.71, 85, "high").header()
    assert "parameters_fet_ss.spice" in header
    assert "parameters_cap_high.spice" in header and "parameters_res_high.spice" in header
    assert "cap_nom" not in header and "res_nom" not in header
    assert ".temp 85\n" in header and ".param vdd=1.71\n" in header


def test_header_of_low_passives_and_mismatch():
    header = ngspice.Corner("ff", "ff", 1.89, -40, "low").header(mismatch=True, seed=3)
    assert "parameters_cap_low.spice" in header and "res_low__cap_low.spice" in header
    assert ".options seed=3" in header and ".temp -40" in header


@pytest.mark.parametrize("process, passives", [("nokit", "nom"), ("ss", "typical")])
def test_unknown_corner_is_refused(process, passives):
    with pytest.raises(kit.KitError, match="no (process corner|passive set)"):
        kit.corner_models(process, passives)


# ----------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------

def test_clean_log_passes():
    ngspice.check_log((CASES / "log_clean.txt").read_text(), "log_clean.txt")


@pytest.mark.parametrize("name, words", [
    ("log_error.txt", "could not find a valid modelname|Error on line"),
    ("log_timestep.txt", "Timestep too small"),
    ("log_short.txt", "stopped early"),
])
def test_bad_logs_fail(name, words):
    with pytest.raises(ngspice.SimulationError, match=words):
        ngspice.check_log((CASES / name).read_text(), name)


@pytest.mark.slow
def test_run_and_a_failing_run(tmp_path):
    deck = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\necho haus: end\n.endc\n.end\n"
    log = ngspice.run(deck, tmp_path / "good")
    assert "v(b) = 5.000000e-01" in log
    assert (tmp_path / "good" / ".spiceinit").read_text().count("num_threads=1") == 1

    broken = deck.replace("r2 b 0 1k", "x2 b 0 nocell")
    with pytest.raises(ngspice.SimulationError, match="exited 1|unknown subckt"):
        ngspice.run(broken, tmp_path / "bad")
