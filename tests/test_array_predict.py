# ----------------------------------------------------------------------
# test_array_predict.py  Charge model of the array and the array study
# ----------------------------------------------------------------------

import csv
import dataclasses
from pathlib import Path

import pytest

from command import haus, refused
from haus import kit, spec
from haus.predictions import array_predict
from haus.studies import array_study
from haus.studies.array_study import Record, Row, StudyError

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases" / "array_predict"
SPEC   = ROOT / "specs" / "membrane.toml"
PLAIN  = CASES / "plain.spice"
SIDE   = 4.35              # um, the units of the cases
FCLK   = 1e6
VCM    = 0.9


def wired(**couplings):
    """The plain case with couplings given as net_net=F."""
    pairs = {tuple(sorted(name.split("_"))): value for name, value in couplings.items()}
    return dataclasses.replace(array_predict.read(PLAIN), couplings=pairs)


def with_lines(tmp_path, *lines):
    text = PLAIN.read_text().replace(".ends cap_array", "\n".join(lines) + "\n.ends cap_array")
    path = tmp_path / "cap_array.spice"
    path.write_text(text)
    return path


def unit(cap_set="nom"):
    return kit.mim(cap_set).unit(SIDE, SIDE)


# ----------------------------------------------------------------------
# Model against hand calculations
# ----------------------------------------------------------------------

@pytest.mark.parametrize("cap_set", kit.CAP_SETS)
def test_no_wiring_gives_the_unit_ratios_exactly(cap_set):
    found = array_predict.figures(array_predict.read(PLAIN), cap_set)
    assert found.c == pytest.approx(8 * unit(cap_set), rel=1e-12)
    assert found.weight == found.c1 / found.c == 0.125
    assert found.decay == found.cl / found.c == 0.125
    assert found.weight_shift_ppm == 0 and found.decay_shift_pct == 0
    assert found.weight_shares == {} and found.decay_shares == {}


def test_b_vout_sits_across_c_in_phase_2():
    c, c1, cbo = 8 * unit(), unit(), 0.5e-15
    found = array_predict.figures(wired(b_vout=cbo))
    assert found.weight == pytest.approx(c1 / (c + cbo), rel=1e-9)

    # first order: the weight falls by cbo/C
    assert found.weight_shift_ppm == pytest.approx(-cbo / c * 1e6, rel=0.01)
    assert found.weight_shares[("b", "vout")] == pytest.approx(found.weight_shift_ppm, rel=1e-9)


def test_l_vss_adds_to_cl_and_leaves_the_weight():
    c, cl, cls = 8 * unit(), unit(), 2e-15
    found = array_predict.figures(wired(l_vss=cls))
    assert found.decay == pytest.approx((cl + cls) / c, rel=1e-9)
    assert found.decay_shift_pct == pytest.approx(cls / cl * 100, rel=1e-9)
    assert found.weight == pytest.approx(0.125, rel=1e-12)


def test_l_vg_adds_to_cl_and_to_c_in_phase_1():
    c, cl, clg = 8 * unit(), unit(), 2e-15
    found = array_predict.figures(wired(l_vg=clg))
    assert found.decay == pytest.approx((cl + clg) / (c + clg), rel=1e-9)


def test_a_vg_cancels_at_the_end_of_phase_1():
    found = array_predict.figures(wired(a_vg=5e-15))
    assert found.weight == pytest.approx(0.125, rel=1e-12)
    assert found.decay == pytest.approx(0.125, rel=1e-12)


def test_b_l_leaves_the_decay():
    found = array_predict.figures(wired(b_l=5e-15))
    assert found.decay == pytest.approx(0.125, rel=1e-12)


# ----------------------------------------------------------------------
# Targets, just inside and just past, where the low caps are the worst
# ----------------------------------------------------------------------

def weight_edge():
    c = 8 * unit("low")
    return array_predict.WEIGHT_SHIFT_MAX * c / (1 - array_predict.WEIGHT_SHIFT_MAX)


def decay_edge():
    return array_predict.DECAY_SHIFT_MAX * unit("low")


@pytest.mark.parametrize("line, factor, status", [
    ("Cw0 b vout {:.6e}", 0.99, 0),
    ("Cw0 b vout {:.6e}", 1.01, 1),
    ("Cw0 l vss {:.6e}",  0.99, 0),
    ("Cw0 l vss {:.6e}",  1.01, 1),
])
def test_targets(tmp_path, capsys, line, factor, status):
    edge = weight_edge() if "vout" in line else decay_edge()
    path = with_lines(tmp_path, line.format(factor * edge))
    assert array_predict.main([str(SPEC), "--array", str(path)]) == status
    errors = capsys.readouterr().err
    if status:
        assert "at low" in errors and "at nom" not in errors
    else:
        assert errors == ""


# ----------------------------------------------------------------------
# Shares: the largest is named whichever line it is on
# ----------------------------------------------------------------------

@pytest.mark.parametrize("case, weight, decay", [
    ("shares_first",  ("a", "b"),    ("l", "vg")),
    ("shares_second", ("b", "vout"), ("l", "vss")),
])
def test_largest_share(capsys, case, weight, decay):
    found = array_predict.figures(array_predict.read(CASES / f"{case}.spice"))
    assert array_predict.largest(found.weight_shares)[0][0] == weight
    assert array_predict.largest(found.decay_shares)[0][0] == decay
    sizes = [abs(value) for _, value in array_predict.largest(found.weight_shares)]
    assert sizes == sorted(sizes, reverse=True)

    assert array_predict.main([str(SPEC), "--array", str(CASES / f"{case}.spice")]) == 1
    report = capsys.readouterr().out.splitlines()
    first = report[report.index(next(line for line in report if "largest shares" in line)) + 2]
    assert first.split()[:2] == ["nom", "-".join(weight)]
    assert "-".join(decay) in first.split()


def test_csv_of_the_figures(tmp_path):
    out = tmp_path / "predicted.csv"
    assert array_predict.main([str(SPEC), "--array", str(CASES / "shares_second.spice"),
                             "--out", str(out)]) == 1
    rows = list(csv.reader(out.read_text().splitlines()))
    assert tuple(rows[0]) == array_predict.HEADER
    values = {(row[0], row[1], row[2]): float(row[3]) for row in rows[1:]}
    assert values["weight", "nom", "none"] == 0.125
    assert values["weight_share", "low", "b-vout"] < values["weight_share", "nom", "b-vout"] < 0
    assert values["decay_share", "high", "l-vss"] > 0
    assert len(rows) == 1 + 3 * (6 + 2 * 4)


# ----------------------------------------------------------------------
# Refused netlists
# ----------------------------------------------------------------------

@pytest.mark.parametrize("case, named", [
    ("missing",          "cap_array netlist missing"),
    ("garbled_value",    "capacitance '0.5fF' is not a number"),
    ("unknown_net",      "Cw0 b vx 5e-16: net 'vx' has no device or pin of cap_array"),
    ("unit_net_unknown", "net 'vx' is not one of"),
    ("swapped_c1",       "unit from a to b is none of"),
    ("unit_to_vss",      "unit from vg to vss is none of"),
    ("no_cl",            "no unit of CL"),
])
def test_refused(case, named):
    refused(haus("array-predict", SPEC, "--array", CASES / f"{case}.spice"), named)


def test_units_of_another_spec_are_refused():
    refused(haus("array-predict", ROOT / "specs" / "membrane_250k.toml", "--array", PLAIN),
            "C1/C of the units is 0.125")


def test_device_that_is_not_a_mim_unit(tmp_path):
    path = with_lines(tmp_path, "Xr vg vout sky130_fd_pr__res_generic_m3 w=1 l=1")
    with pytest.raises(array_predict.ModelError, match="is not a sky130_fd_pr__cap_mim_m3_1"):
        array_predict.read(path)


# ----------------------------------------------------------------------
# Study: the ngspice log
# ----------------------------------------------------------------------

def log(case):
    return (CASES / f"{case}.log").read_text()


def test_log_of_a_run():
    record = array_study.read_log(log("extracted_nom"), FCLK, VCM)
    assert len(record.vout) == 15
    assert record.leak == (False,) * 10 + (True,) * 5
    assert record.vin[1] == pytest.approx(0.2) and record.vin[3] == pytest.approx(-0.2)
    assert array_study.weight_of(record) == pytest.approx(0.124786, rel=1e-5)
    assert array_study.decay_of(record) == pytest.approx(0.156635, rel=1e-5)


@pytest.mark.parametrize("case, named", [
    ("missing_line",   "no haus_x_5 line"),
    ("garbled_number", "'1.84541G0e-07' is not a number"),
    ("garbled_line",   "cannot parse 'haus_x_5 ='"),
    ("meas_failed",    "failed!"),
    ("no_end",         "no 'haus: end' line"),
    ("leak_half",      "leak of cycle 12 is 0.5"),
])
def test_bad_logs_fail(case, named):
    with pytest.raises(StudyError, match=named):
        array_study.read_log(log(case), FCLK, VCM)


def test_log_of_another_clock_fails():
    with pytest.raises(StudyError, match="fclk is 1e.06 Hz, the spec file's 250000 Hz"):
        array_study.read_log(log("extracted_nom"), 2.5e5, VCM)


def test_record_without_a_falling_step_fails():
    record = Record((0.0, 0.2, 0.2, 0.0), (False,) * 4, (0.0, 0.0, -0.025, -0.05))
    with pytest.raises(StudyError, match="no rising and falling step"):
        array_study.weight_of(record)


def test_record_with_one_decay_cycle_fails():
    record = Record((0.0, 0.0), (True, True), (0.1, 0.085))
    with pytest.raises(StudyError, match="1 cycles with the leak on"):
        array_study.decay_of(record)


@pytest.mark.parametrize("figure, tolerance", [("weight", array_study.WEIGHT_TOLERANCE),
                                                ("decay", array_study.DECAY_TOLERANCE)])
@pytest.mark.parametrize("factor, passed", [(0.99, True), (-0.99, True), (1.01, False),
                                            (-1.01, False)])
def test_comparison_limits(figure, tolerance, factor, passed):
    row = Row("extracted", "nom", figure, 0.125, 0.125 * (1 + factor * tolerance))
    assert row.passed is passed


@pytest.mark.slow
def test_study_run_of_the_plain_case(tmp_path):
    rows, times, _ = array_study.run(spec.load(SPEC), {"schematic": PLAIN}, tmp_path,
                                     cap_sets=("nom",))
    assert [(row.figure, row.passed) for row in rows] == [("weight", True), ("decay", True)]
    assert rows[0].simulated == pytest.approx(0.125, rel=1e-4)
    assert (tmp_path / "schematic_nom" / "ngspice.log").is_file()


# ----------------------------------------------------------------------
# Figures that set the exit status
# ----------------------------------------------------------------------

def leaky(tmp_path):
    """The plain array with 3 fF from l to vss: the decay misses, the weight holds."""
    text = (CASES / "plain.spice").read_text().replace(".ends", "Cw0 l vss 3e-15\n.ends")
    path = tmp_path / "leaky.spice"
    path.write_text(text)
    return path


@pytest.mark.parametrize("gates, status", [
    ((), 1),
    (("weight",), 0),
    (("decay",), 1),
    (("weight", "decay"), 1),
])
def test_gate_sets_the_status(tmp_path, gates, status):
    arguments = [item for gate in gates for item in ("--gate", gate)]
    result = haus("array-predict", SPEC, "--array", leaky(tmp_path), *arguments)
    assert result.returncode == status, result.stdout + result.stderr
    if gates == ("weight",):
        assert "array-predict: not gated: the wiring moves the leak decay" in result.stdout


def test_unknown_gate_is_refused(tmp_path):
    result = haus("array-predict", SPEC, "--array", leaky(tmp_path), "--gate", "area")
    assert result.returncode == 2
