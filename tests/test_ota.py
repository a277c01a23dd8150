# ----------------------------------------------------------------------
# test_ota.py  Sizing and predictions of the OTA
# ----------------------------------------------------------------------

import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from haus import spec
from haus.predictions import extracted_wiring
from haus.sizing import ota, size, unit_capacitor

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "tables"


# ----------------------------------------------------------------------
# Drawn devices
# ----------------------------------------------------------------------

def test_fingers_and_the_least_width():
    assert ota.drawn("in", 0.84, 6, 4.0, even=True) == ota.Group("in", 0.84, 6, 2)
    assert ota.drawn("in", 0.83, 6, 4.0, even=True).nf == 1
    assert ota.drawn("psrc", 10.0, 1, 3.0) == ota.Group("psrc", 9.99, 1, 3)
    assert ota.drawn("psrc", 10.0, 1, 2.6) == ota.Group("psrc", 10.0, 1, 4)
    assert ota.drawn("nbias", 0.42, 2, 4.0).w == 0.42
    with pytest.raises(ota.SizingError, match="nbias: a finger of 0.415 um is below"):
        ota.drawn("nbias", 0.415, 2, 4.0)


def test_scaling_keeps_the_reference():
    groups = {"nref": ota.Group("nref", 4.0, 3, 1), "tail": ota.Group("tail", 2.0, 3, 1),
              "in": ota.Group("in", 2.0, 6, 2)}
    scaled = ota.scaled(groups, 1.5)
    assert scaled["nref"] == groups["nref"]
    assert scaled["tail"].w == 3.0 and scaled["in"].w == 3.0 and scaled["in"].nf == 2
    with pytest.raises(ota.SizingError, match="tail: scaled by 0.2000"):
        ota.scaled(groups, 0.2)


def test_a_mirror_shares_one_finger():
    members = ota.family({"nref": 4.08, "tail": 2.58, "nbias": 0.64}, 3, 2.0)
    fingers = {group.finger for group in members.values()}
    assert len(fingers) == 1 and fingers.pop() >= ota.KIT_MIN_WIDTH
    assert members["nbias"].nf >= 1 and members["nref"].nf > members["tail"].nf
    # within the rounding of one finger in the best of four splits
    assert members["tail"].w / members["nref"].w == pytest.approx(2.58 / 4.08, rel=0.1)
    with pytest.raises(ota.SizingError, match="nbias: 0.410 um is below"):
        ota.family({"nref": 4.08, "nbias": 0.41}, 3, 2.0)


# ----------------------------------------------------------------------
# Feedback networks and settling, against hand calculations
# ----------------------------------------------------------------------

LOADS = ota.Loads(c=320e-15, c1=40e-15, cl=40e-15, cload=100e-15)


def test_phase_networks():
    beta, load = LOADS.phase2(c_vg=20e-15, c_out=10e-15)
    assert beta == pytest.approx(320 / 420)
    assert load == pytest.approx(110e-15 + 320e-15 * 100e-15 / 420e-15)
    beta, load = LOADS.phase1(c_vg=20e-15, c_out=10e-15)
    assert beta == pytest.approx(320 / 340)
    assert load == pytest.approx(150e-15 + 320e-15 * 20e-15 / 340e-15)


def rules(**changes):
    values = dict(window=470e-9, step=0.1, settling_error=5e-4, input_gm_id=16,
                  input_width_min=1.68, output_gm_id=18, output_gm_id_min=18, tail_gm_id=16,
                  phase_margin_min=60, gain_min_db=60, gain_margin_db=3, cascode_margin=0.1,
                  finger_width=4.0, vout_min=0.4, vout_max=1.4)
    values.update(changes)
    return ota.Rules(**values)


def test_required_gm_without_slewing():
    # ln(2000) C / (beta T)
    assert ota.required_gm(rules(), 0.5, 100e-15) == pytest.approx(
        math.log(2000) * 100e-15 / (0.5 * 470e-9))


def test_required_gm_with_slewing():
    # the pair is linear below 2/(16 * 0.5) = 0.25 V at the output
    expected = ((0.5 - 0.25) * 16 / 2 + math.log(0.25 / (5e-4 * 0.5)) / 0.5) * 100e-15 / 470e-9
    assert ota.required_gm(rules(step=0.5), 0.5, 100e-15) == pytest.approx(expected)


def test_single_pole_loop():
    frequencies = np.logspace(0, 10, 2001)
    ratio = 1e4 / (1 + 1j * frequencies / 100.0)
    ugf, margin = ota.crossover(frequencies, ratio)
    assert ugf == pytest.approx(1e6, rel=1e-3)
    assert margin == pytest.approx(90, abs=0.1)


def test_two_pole_loop():
    frequencies = np.logspace(0, 10, 2001)
    ratio = 1e4 / ((1 + 1j * frequencies / 100.0) * (1 + 1j * frequencies / 1e6))
    ugf, margin = ota.crossover(frequencies, ratio)
    # |T| = 1 where f^2 (1 + f^2/1e12) = 1e12, so f = 786 kHz and 90 - atan(0.786)
    assert ugf == pytest.approx(786151, rel=2e-3)
    assert margin == pytest.approx(90 - math.degrees(math.atan(0.786151)), abs=0.2)


def test_positive_feedback_is_refused():
    frequencies = np.logspace(0, 10, 2001)
    with pytest.raises(ota.SizingError, match="not negative feedback"):
        ota.crossover(frequencies, -1e4 / (1 + 1j * frequencies / 100.0))


def test_no_or_two_crossings_are_refused():
    frequencies = np.logspace(0, 10, 2001)
    with pytest.raises(ota.SizingError, match="crosses 1 0 times"):
        ota.crossover(frequencies, 1e4 / (1 + 1j * frequencies / 1e12))
    # a resonance of Q = 20 at 3 MHz lifts the gain above 1 again past the first crossing
    resonance = 1 / (1 + 1j * frequencies / (20 * 3e6) - (frequencies / 3e6) ** 2)
    with pytest.raises(ota.SizingError, match="crosses 1 3 times"):
        ota.crossover(frequencies, resonance * 1e4 / (1 + 1j * frequencies / 100.0))


# ----------------------------------------------------------------------
# Sizing of both chips from the tables
# ----------------------------------------------------------------------

@pytest.fixture(scope="module", params=["membrane", "membrane_250k"])
def sized(request):
    loaded = spec.load(ROOT / "specs" / f"{request.param}.toml")
    unit = unit_capacitor.size_unit(loaded)
    where = size.conditions(loaded, unit)
    window, step, row_step = size.timing(loaded)
    tables = size.load_tables(TABLES, list(where))
    the_rules = size.rules(loaded, window, step)
    return loaded, where, tables, the_rules, ota.size(tables, where, the_rules)


def test_sizing_keeps_its_rules(sized):
    loaded, where, tables, the_rules, sizing = sized
    op = ota.operating_point(sizing.groups, tables["ss"], where["ss"])
    assert op.points["in"].gm_id <= the_rules.input_gm_id * 1.02
    assert sizing.groups["in"].w >= loaded["ota.input_width_min"]
    for name in ("psrc", "pcas", "ncas", "nmir"):
        assert op.points[name].gm_id >= 18
    assert all(group.finger >= ota.KIT_MIN_WIDTH for group in sizing.groups.values())


def test_settling_of_the_sized_pair_at_ss(sized):
    loaded, where, tables, the_rules, sizing = sized
    op = ota.operating_point(sizing.groups, tables["ss"], where["ss"])
    ugf, _ = ota.crossover(ota.FREQUENCIES, ota.loop_gain(sizing.groups, op, tables["ss"],
                                                          where["ss"].loads, 2, where["ss"].vdd))
    # no slewing for the row's step: the error is exp(-T/tau), tau = 1/(2 pi ugf)
    expected = math.exp(-the_rules.window * 2 * math.pi * ugf)
    assert ota.settling_error(sizing.groups, op, tables["ss"], where["ss"], the_rules.window,
                              loaded["design.weight"] * 0.4) == pytest.approx(expected)


def test_gain_against_the_cascode_formula(sized):
    # gm1 (Rdown || Rup), each side a cascode over its source, by hand
    loaded, where, tables, the_rules, sizing = sized
    op = ota.operating_point(sizing.groups, tables["tt"], where["tt"])
    cas, src, current_in = op.currents["cas"], op.currents["src"], op.currents["in"]
    gm4 = op.gm("ncas", cas) * (1 + op.points["ncas"].gmb_gm)
    g4, g6 = op.gds("ncas", cas), op.gds("nmir", cas)
    down = 1 / g4 + 1 / g6 + gm4 / (g4 * g6)
    gm4 = op.gm("pcas", cas) * (1 + op.points["pcas"].gmb_gm)
    g4, source = op.gds("pcas", cas), 1 / (op.gds("psrc", src) + op.gds("in", current_in))
    up = 1 / g4 + source + gm4 * source / g4
    by_hand = op.gm("in", current_in) * down * up / (down + up)
    network = ota.open_loop_gain(sizing.groups, op, tables["tt"], where["tt"].vdd)
    assert 20 * math.log10(network / by_hand) == pytest.approx(0, abs=1.0)


def test_gain_picks_the_least_level(sized):
    loaded, where, tables, the_rules, sizing = sized
    op = ota.operating_point(sizing.groups, tables["ss"], where["ss"])
    levels = [0.4, 0.9, 1.4]
    gains = ota.gain_curve(sizing.groups, op, tables["ss"], where["ss"], levels)
    assert min(gains) < gains[1]
    assert min(gains) >= the_rules.gain_min_db + the_rules.gain_margin_db
    low, high = ota.swing(sizing.groups, op, tables["ss"], where["ss"], the_rules.gain_min_db)
    assert low < 0.4 < 1.4 < high


def test_a_rule_past_its_limit_is_refused(sized):
    loaded, where, tables, the_rules, sizing = sized
    nbias = sizing.groups["nbias"]
    narrow = dict(sizing.groups, nbias=dataclasses.replace(nbias, w=0.40 * nbias.nf))
    with pytest.raises(ota.SizingError, match="nbias: finger 0.400 um"):
        ota.check_rules(ota.Sizing(narrow, the_rules, "ss", sizing.gm, sizing.ugf_needed),
                        tables, where)
    strict = ota.Rules(**dict(the_rules.__dict__, output_gm_id_min=40))
    with pytest.raises(ota.SizingError, match="gm/ID .* below 40"):
        ota.check_rules(ota.Sizing(sizing.groups, strict, "ss", sizing.gm, sizing.ugf_needed),
                        tables, where)


def test_the_quarter_variant_misses_the_settling_row_at_ss(sized):
    # design review finding 5 asks that the faulty copy fail spec:settling (at most
    # 0.2 %). This holds for the sizing from the tables, before the closing run;
    # the closed sizing of the build is judged in doc/ota.rst and signoff/pending
    loaded, where, tables, the_rules, sizing = sized
    window, _, row_step = size.timing(loaded)
    rows = {(figure, corner): value
            for figure, corner, value in ota.predict(sizing, tables, where, window, row_step)}
    assert rows[("ota_input_quarter.settling_pct", "ss")] > 0.2
    # the sizing before its closing run: within the row, not yet at its target of 0.05 %
    for corner in where:
        assert rows[("ota.settling_pct", corner)] < 0.2
        assert rows[("ota_input_quarter.settling_pct", corner)] > rows[("ota.settling_pct",
                                                                         corner)]


# ----------------------------------------------------------------------
# The closing step
# ----------------------------------------------------------------------

def _loaded_model(groups, ratio=1.0):
    # a frequency that grows as the 0.7th power of the currents, as self-loading does
    return 1e6 * (groups["psrc"].w / 100.0) ** 0.7


@pytest.mark.parametrize("measured_over_needed", [0.9, 1.02])
def test_closing_ratio_without_the_tables(sized, measured_over_needed):
    sizing = sized[4]
    measured = sizing.ugf_needed * measured_over_needed
    assert size.closing_ratio(sizing, measured) == pytest.approx(1 / measured_over_needed)


def test_closing_ratio_is_floored_by_the_input_width(sized):
    sizing = sized[4]
    floor = sizing.rules.input_width_min / sizing.groups["in"].w
    assert size.closing_ratio(sizing, sizing.ugf_needed * 100) == pytest.approx(floor)


@pytest.mark.parametrize("measured_over_needed", [0.8, 1.04])
def test_closing_ratio_covers_self_loading(sized, measured_over_needed):
    sizing = sized[4]
    measured = sizing.ugf_needed * measured_over_needed
    ratio = size.closing_ratio(sizing, measured, _loaded_model)
    closed = size.close(sizing, ratio)
    correction = measured / _loaded_model(sizing.groups)
    assert correction * _loaded_model(closed.groups) == pytest.approx(sizing.ugf_needed,
                                                                     rel=0.01)
    # a sublinear frequency asks for more than the plain ratio when short, less when over
    plain = 1 / measured_over_needed
    assert (ratio > plain) if plain > 1 else (ratio < plain)


@pytest.mark.parametrize("measured", [0.0, -1e6, float("nan"), float("inf")])
def test_closing_refuses_a_bad_measurement(sized, measured):
    with pytest.raises(size.StepError, match="closing run measured"):
        size.closing_ratio(sized[4], measured, _loaded_model)


def test_closing_refuses_a_model_that_fails(sized):
    sizing = sized[4]
    calls = []

    def failing(groups, ratio):
        calls.append(groups)
        return 1e6 if len(calls) == 1 else float("nan")
    with pytest.raises(size.StepError, match="the tables give nan Hz"):
        size.closing_ratio(sizing, sizing.ugf_needed * 0.9, failing)


def test_closing_refuses_a_ratio_that_does_not_settle(sized):
    sizing = sized[4]
    with pytest.raises(size.StepError, match="did not settle"):
        size.closing_ratio(sizing, sizing.ugf_needed * 0.9, lambda groups, ratio: 1e6)


# ----------------------------------------------------------------------
# Extracted wiring in the loop gain, against the same capacitance as a load
# ----------------------------------------------------------------------

def _ugf(sized, phase, loads=None, wiring=None):
    loaded, where, tables, the_rules, sizing = sized
    op = ota.operating_point(sizing.groups, tables["tt"], where["tt"])
    return ota.crossover(ota.FREQUENCIES, ota.loop_gain(
        sizing.groups, op, tables["tt"], loads or where["tt"].loads, phase, where["tt"].vdd,
        strays=wiring))[0]


@pytest.mark.parametrize("phase", [1, 2])
def test_wiring_at_vout_is_a_load(sized, phase):
    loads = sized[1]["tt"].loads
    wiring = extracted_wiring.Strays(array=[("vout", "vss", 50e-15)])
    heavier = dataclasses.replace(loads, cload=loads.cload + 50e-15)
    assert _ugf(sized, phase, wiring=wiring) == pytest.approx(_ugf(sized, phase, heavier),
                                                              rel=1e-9)
    assert _ugf(sized, phase, wiring=wiring) < _ugf(sized, phase) * 0.9


def test_wiring_of_node_l_follows_the_phase(sized):
    loads = sized[1]["tt"].loads
    wiring = extracted_wiring.Strays(array=[("l", "vss", 50e-15)])
    # phase 1: l is on vout, a load; phase 2: l is on vg, part of the feedback's shunt
    phase1 = dataclasses.replace(loads, cload=loads.cload + 50e-15)
    phase2 = dataclasses.replace(loads, cl=loads.cl + 50e-15)
    assert _ugf(sized, 1, wiring=wiring) == pytest.approx(_ugf(sized, 1, phase1), rel=1e-9)
    assert _ugf(sized, 2, wiring=wiring) == pytest.approx(_ugf(sized, 2, phase2), rel=1e-9)
    assert _ugf(sized, 2, wiring=wiring) != pytest.approx(_ugf(sized, 2, dataclasses.replace(
        loads, cload=loads.cload + 50e-15)), rel=1e-3)


def test_ota_wiring_between_two_grounds_changes_nothing(sized):
    wiring = extracted_wiring.Strays(ota=[("vdd", "vss", 1e-12), ("inp", "vss", 1e-12)])
    assert _ugf(sized, 2, wiring=wiring) == pytest.approx(_ugf(sized, 2), rel=1e-12)


def test_closing_counts_the_wiring(sized):
    loaded, where, tables, the_rules, sizing = sized
    measured = sizing.ugf_needed * 0.8
    plain = size.closing_ratio(sizing, measured, size.phase2_ugf(tables, where, "ss"))
    wiring = extracted_wiring.Strays(ota=[("out", "vss", 300e-15)])
    predicted = size.phase2_ugf(tables, where, "ss", wiring)
    wired = size.closing_ratio(sizing, measured, predicted)
    # fixed wiring weighs less against the widened devices, so less current is asked for
    assert wired < plain
    reached = measured / predicted(sizing.groups, 1.0) * predicted(
        size.close(sizing, wired).groups, wired)
    # within 1 %, or the least drawn step above the frequency needed
    assert sizing.ugf_needed * 0.99 <= reached <= sizing.ugf_needed * 1.05


def test_closing_in_steps_takes_the_least_ratio_that_reaches(sized):
    # a frequency that moves in steps of a quarter, as drawn finger counts move it
    sizing = sized[4]
    ratio = size.closing_ratio(sizing, sizing.ugf_needed * 0.9,
                               lambda groups, value: 1e6 * math.floor(4 * value + 1e-9) / 4)
    assert ratio == pytest.approx(1.25, rel=1e-3)
    assert ratio >= 1.25


# ----------------------------------------------------------------------
# sizing.json read back for the predictions with wiring
# ----------------------------------------------------------------------

def test_sizing_file_reads_back(sized, tmp_path):
    loaded, where, tables, the_rules, sizing = sized
    path = tmp_path / "sizing.json"
    path.write_text(size.sizing_json(sizing, "spec", "tables", {"done": False}, 1e-6, 0.1))
    assert size.read_sizing(path) == sizing.groups


@pytest.mark.parametrize("text, words", [
    (None, "sizing missing"),
    ("{", "not a sizing of haus size"),
    ('{"groups": {"in": {"w_um": 1}}}', "not a sizing of haus size"),
    ('{"groups": {"in": {"w_um": 1, "l_um": 1, "nf": 1}}}', "groups \\['in'\\], expected"),
])
def test_bad_sizing_file_fails(tmp_path, text, words):
    path = tmp_path / "sizing.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(size.StepError, match=words):
        size.read_sizing(path)
