# ----------------------------------------------------------------------
# test_ota_bench.py  OTA benches and their measurement
# ----------------------------------------------------------------------

import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from haus import ngspice
from haus.benches import common, ota_bench
from haus.benches.common import BenchError
from haus.benches.ota_bench import Netlists

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "ota_bench"

VCM, VOUT_MIN, VOUT_MAX = 0.9, 0.4, 1.4


def curve(gain_db, top=1.75, bottom=0.05, points=1500):
    """Falling transfer curve (sweep, vout) whose gain at each level is gain_db(vout)."""
    vout = np.linspace(top, bottom, points)
    middle = (vout[:-1] + vout[1:]) / 2
    steps = -np.diff(vout) / 10 ** (gain_db(middle) / 20)
    sweep = np.concatenate([[0.0], np.cumsum(steps)])
    return sweep - np.interp(VCM, vout[::-1], sweep[::-1]), vout


def supply(vout):
    return -(2.5e-6 + 1e-7 * (vout - VCM))


def measure(gain_db, **options):
    sweep, vout = curve(gain_db, **options)
    return ota_bench.measure_dc(sweep, vout, supply(vout), VCM, VOUT_MIN, VOUT_MAX)


def ramp(base, low_slope=0.0, high_slope=0.0, low_knee=VOUT_MIN, high_knee=VOUT_MAX):
    """Gain in dB: base, falling linearly below low_knee and above high_knee, and at the rails."""
    def gain_db(v):
        v = np.asarray(v)
        return (base - low_slope * np.maximum(0, low_knee - v)
                - high_slope * np.maximum(0, v - high_knee)
                - 400 * np.maximum(0, v - 1.6) - 400 * np.maximum(0, 0.2 - v))
    return gain_db


# ----------------------------------------------------------------------
# DC gain, swing and current
# ----------------------------------------------------------------------

def test_known_gain_and_swing():
    result = measure(ramp(80))
    assert result.gain_db == pytest.approx(80, abs=0.01)
    assert result.swing_high_v == pytest.approx(1.6 + 20 / 400, abs=2e-3)
    assert result.swing_low_v == pytest.approx(0.2 - 20 / 400, abs=2e-3)
    assert result.current_ua == pytest.approx(2.5, abs=1e-9)


@pytest.mark.parametrize("base, inside", [(75.1, True), (74.9, False)])
def test_low_end_just_past_the_limit(base, inside):
    result = measure(ramp(base, low_slope=150, high_slope=50, low_knee=0.5, high_knee=1.3))
    assert result.gain_db == pytest.approx(base - 15, abs=0.01)
    assert (result.swing_low_v < VOUT_MIN) is inside
    assert result.swing_low_v == pytest.approx(0.4 - (base - 75) / 150, abs=1e-4)


@pytest.mark.parametrize("base, inside", [(75.1, True), (74.9, False)])
def test_high_end_just_past_the_limit(base, inside):
    result = measure(ramp(base, low_slope=50, high_slope=150, low_knee=0.5, high_knee=1.3))
    assert result.gain_db == pytest.approx(base - 15, abs=0.01)
    assert (result.swing_high_v > VOUT_MAX) is inside
    assert result.swing_high_v == pytest.approx(1.4 + (base - 75) / 150, abs=1e-4)


@pytest.mark.parametrize("low_slope, high_slope, least", [(80, 40, 62), (40, 80, 62)])
def test_worst_gain_at_either_end(low_slope, high_slope, least):
    result = measure(ramp(70, low_slope, high_slope, low_knee=0.5, high_knee=1.3))
    assert result.gain_db == pytest.approx(least, abs=0.01)


def test_sweep_short_of_the_range_fails():
    with pytest.raises(BenchError, match="does not reach past the range"):
        measure(ramp(80), bottom=0.45)
    with pytest.raises(BenchError, match="does not reach past the range"):
        measure(ramp(80), top=1.35)


def test_gain_high_to_the_end_of_the_sweep_fails():
    with pytest.raises(BenchError, match="widen the sweep"):
        measure(lambda v: np.full_like(v, 80.0))


def test_gain_below_the_limit_at_vcm_fails():
    with pytest.raises(BenchError, match="gain at vcm"):
        measure(ramp(55))


def test_rising_output_fails():
    sweep, vout = curve(ramp(80))
    with pytest.raises(BenchError, match="rises with inn"):
        ota_bench.measure_dc(-sweep[::-1], vout[::-1], supply(vout[::-1]), VCM, VOUT_MIN,
                             VOUT_MAX)


def test_gain_limit_is_an_argument():
    sweep, vout = curve(ramp(80))
    result = ota_bench.measure_dc(sweep, vout, supply(vout), VCM, VOUT_MIN, VOUT_MAX,
                                  gain_min_db=70)
    assert result.swing_high_v == pytest.approx(1.6 + 10 / 400, abs=2e-3)


# ----------------------------------------------------------------------
# Data files
# ----------------------------------------------------------------------

def dc_folder(tmp_path, data):
    shutil.copy(CASES / data, tmp_path / ota_bench.DC_DATA)
    return tmp_path


def test_good_file_reads(tmp_path):
    table = common.read_table(CASES / "dc_good.txt", ota_bench.DC_COLUMNS, 5)
    assert table.shape == (5, 3)
    assert table[2, 1] == 0.9


@pytest.mark.parametrize("data, words", [
    ("dc_garbled.txt", "cannot parse"),
    ("dc_truncated.txt", "2 fields, expected 3"),
    ("dc_short.txt", "4 rows, the run wrote 5"),
    ("dc_header.txt", "columns"),
    ("dc_nan.txt", "not finite"),
    ("dc_unsorted.txt", "does not rise"),
    ("missing.txt", "data file missing"),
])
def test_bad_dc_files_fail(tmp_path, data, words):
    if (CASES / data).is_file():
        dc_folder(tmp_path, data)
    log = (CASES / "dc_rows5.log").read_text()
    with pytest.raises(BenchError, match=words):
        ota_bench.read_dc(tmp_path, log, VCM, VOUT_MIN, VOUT_MAX)


@pytest.mark.parametrize("log, words", [("dc_rows_twice.log", "2 'haus: dc rows' lines"),
                                        ("loop_rows4.log", "0 'haus: dc rows' lines")])
def test_row_count_must_be_echoed_once(tmp_path, log, words):
    dc_folder(tmp_path, "dc_good.txt")
    with pytest.raises(BenchError, match=words):
        ota_bench.read_dc(tmp_path, (CASES / log).read_text(), VCM, VOUT_MIN, VOUT_MAX)


def loop_folder(tmp_path, voltage="loop_voltage.txt", current="loop_current.txt"):
    shutil.copy(CASES / voltage, tmp_path / ota_bench.LOOP_VOLTAGE)
    shutil.copy(CASES / current, tmp_path / ota_bench.LOOP_CURRENT)
    return tmp_path


@pytest.mark.parametrize("current, log, words", [
    ("loop_current_garbled.txt", "loop_rows4.log", "cannot parse"),
    ("loop_current_frequencies.txt", "loop_rows4.log", "different frequencies"),
    ("loop_current.txt", "loop_op_off.log", "phase 2 output sits at 1.703"),
    ("loop_current.txt", "dc_rows5.log", "no operating point of out1"),
])
def test_bad_loop_files_fail(tmp_path, current, log, words):
    loop_folder(tmp_path, current=current)
    with pytest.raises(BenchError, match=words):
        ota_bench.read_loop(tmp_path, (CASES / log).read_text(), VOUT_MIN, VOUT_MAX)


# ----------------------------------------------------------------------
# Loop gain from synthetic injections
# ----------------------------------------------------------------------

FREQUENCIES = np.logspace(1, 10, 901)


def one_pole(frequency, gain=1e4, pole=1e3, sign=1):
    return sign * gain / (1 + 1j * frequency / pole)


def injections(forward, ratio):
    """Return ratios of both injections for a loop forward(f) seen through Zf/Zin = ratio."""
    voltage = forward + ratio
    current = (1 + forward) / ratio
    return voltage, current


def test_middlebrook_recovers_the_loop_gain():
    forward = one_pole(FREQUENCIES)
    ratio = 0.3 * (1 + 1j * FREQUENCIES / 1e7)
    loop = ota_bench.middlebrook(*injections(forward, ratio))
    assert np.allclose(loop, forward / (1 + ratio), rtol=1e-12)


def test_one_pole_margin():
    result = ota_bench.measure_loop(FREQUENCIES, one_pole(FREQUENCIES))
    assert result.ugf_hz == pytest.approx(1e7, rel=1e-3)
    assert result.pm_deg == pytest.approx(90 - math.degrees(math.atan(1e4)) + 90, abs=0.01)


@pytest.mark.parametrize("second", [2e7, 5e6])
def test_two_pole_margin(second):
    loop = one_pole(FREQUENCIES) / (1 + 1j * FREQUENCIES / second)
    result = ota_bench.measure_loop(FREQUENCIES, loop)
    exact = brentq(lambda f: abs(one_pole(f) / (1 + 1j * f / second)) - 1, 1e5, 1e9)
    assert result.ugf_hz == pytest.approx(exact, rel=1e-3)
    expected = 180 + math.degrees(np.angle(one_pole(exact) / (1 + 1j * exact / second)))
    assert result.pm_deg == pytest.approx(expected, abs=0.05)


def test_positive_feedback_reads_as_no_margin():
    result = ota_bench.measure_loop(FREQUENCIES, one_pole(FREQUENCIES, sign=-1))
    assert result.pm_deg < 0


@pytest.mark.parametrize("loop, words", [
    (one_pole(FREQUENCIES, gain=0.5), "0 times"),
    (one_pole(FREQUENCIES) * (1 + 50 / (1 + 1j * (FREQUENCIES - 3e8) / 3e7)), "3 times"),
    (1 / one_pole(FREQUENCIES), "rises through 1"),
])
def test_crossings_other_than_one_fail(loop, words):
    with pytest.raises(BenchError, match=words):
        ota_bench.measure_loop(FREQUENCIES, loop)


# ----------------------------------------------------------------------
# Testbench netlists
# ----------------------------------------------------------------------

def test_xschem_ota_block_is_cut():
    text = common.strip_subckt((CASES / "tb_netlist.spice").read_text(), "ota")
    assert not [line for line in text.splitlines() if line.lower().startswith(".subckt")]
    assert "XMN2" not in text and "ota.sym" not in text
    assert "x1 vdd 0 ibias vcm inn out ota" in text
    assert "cap_array.sym" in text and text.rstrip().endswith(".end")


def test_broken_ota_blocks_fail():
    text = (CASES / "tb_netlist.spice").read_text()
    head = ".subckt ota vdd vss ibias inp inn out"
    with pytest.raises(BenchError, match="2 .subckt ota"):
        common.strip_subckt(text.replace(head, head + "\n.ends\n" + head), "ota")
    with pytest.raises(BenchError, match="no .ends"):
        common.strip_subckt(text.replace(".ends", "* no end"), "ota")


# ----------------------------------------------------------------------
# Benches on behavioural circuits
# ----------------------------------------------------------------------

TT = ngspice.Corner("tt", "tt", 1.8, 27.0, "nom",
                    (("cload", 100e-15), ("fclk", 1e6), ("vcm", VCM)))


def values():
    text = (CASES / "behavioural.param").read_text()
    return {name: float(value) for name, value in re.findall(r"(\w+)=([-+.\deE]+)", text)}


def hand_loop(frequency, phase, two_pole, sign=1):
    """T(s) of the behavioural OTA in the phase's feedback network, written out by hand."""
    p = values()
    s = 2j * np.pi * np.asarray(frequency)
    coupling = s * p["c"] + 1 / 1e12                             # C and the 1 TOhm
    at_vg = s * (p["cin"] + (p["c1"] + p["cl"] if phase == 2 else 0))
    at_out = 1 / p["ro"] + s * (p["co"] + 100e-15 + (p["cl"] if phase == 1 else 0))
    beta = coupling / (coupling + at_vg)
    load = at_out + coupling * at_vg / (coupling + at_vg)
    gm = p["gm"]
    if two_pole:
        gm = gm * p["rx"] / (1 + s * p["rx"] * p["cx"]) * p["gm2"]
    return sign * gm * beta / load


def hand_margin(phase, two_pole):
    ugf = brentq(lambda f: abs(hand_loop(f, phase, two_pole)) - 1, 1e4, 1e9, xtol=1e-6)
    return ugf, 180 + math.degrees(np.angle(hand_loop(ugf, phase, two_pole)))


def behavioural(ota, cap_array="cap_array_ideal.spice"):
    return Netlists(CASES / ota, CASES / cap_array, CASES / "behavioural.param")


@pytest.fixture(scope="module")
def loop_deck(tmp_path_factory):
    return ota_bench.testbench("tb_ota_loop", tmp_path_factory.mktemp("netlist"))


@pytest.mark.slow
@pytest.mark.parametrize("ota, two_pole", [("ota_one_pole.spice", False),
                                           ("ota_two_pole.spice", True)])
@pytest.mark.parametrize("phase", [1, 2])
def test_loop_bench_against_the_hand_calculation(tmp_path, loop_deck, ota, two_pole, phase):
    result = ota_bench.loop_at(TT, phase, behavioural(ota), tmp_path, deck=loop_deck)
    ugf, margin = hand_margin(phase, two_pole)
    assert result.ugf_hz == pytest.approx(ugf, rel=0.01)
    assert result.pm_deg == pytest.approx(margin, rel=0.01)


@pytest.mark.slow
def test_loop_bench_with_swapped_inputs_shows_no_margin(tmp_path, loop_deck):
    result = ota_bench.loop_at(TT, 2, behavioural("ota_swapped.spice"), tmp_path, deck=loop_deck)
    assert result.pm_deg < 0


@pytest.mark.slow
def test_dc_bench_on_a_tanh_curve(tmp_path):
    p = values()
    rows, times = ota_bench.run_benches([TT], behavioural("ota_tanh.spice"), tmp_path,
                                        VOUT_MIN, VOUT_MAX, benches=("tb_ota_dc",))
    measured = {figure: value for figure, _, value in rows}

    # gain of the tanh at its output level u from vcm: dc_gain (1 - (u / dc_span)^2)
    edge = 1 - (0.5 / p["dc_span"]) ** 2
    swing = p["dc_span"] * math.sqrt(1 - 10 ** (60 / 20) / p["dc_gain"])
    assert measured["ota.gain_db"] == pytest.approx(20 * math.log10(p["dc_gain"] * edge), abs=0.02)
    assert measured["ota.swing_low_v"] == pytest.approx(VCM - swing, abs=2e-3)
    assert measured["ota.swing_high_v"] == pytest.approx(VCM + swing, abs=2e-3)
    assert measured["ota.current_ua"] == pytest.approx(1 + 1.8 / p["dc_load"] * 1e6, rel=1e-6)
    assert [name for _, name, _ in times] == ["tb_ota_dc"]


# ----------------------------------------------------------------------
# The gain rule over the measured corners
# ----------------------------------------------------------------------

def test_gain_just_below_the_rule_is_a_miss():
    rows = [("ota.gain_db", "tt", 66.0), ("ota.gain_db", "ss", 59.99), ("ota.current_ua", "ss", 4.8)]
    assert ota_bench.gain_misses(rows, 60.0) == [("ss", 59.99)]


def test_gain_at_the_rule_holds():
    assert ota_bench.gain_misses([("ota.gain_db", "ss", 60.0), ("ota.gain_db", "ff", 60.01)],
                                 60.0) == []


@pytest.mark.parametrize("order", [(55.0, 58.0), (58.0, 55.0)])
def test_every_corner_below_the_rule_is_named(order):
    rows = [("ota.gain_db", "tt", order[0]), ("ota.gain_db", "ff", order[1])]
    assert ota_bench.gain_misses(rows, 60.0) == [("tt", order[0]), ("ff", order[1])]


def test_gain_that_is_not_a_number_is_a_miss():
    assert ota_bench.gain_misses([("ota.gain_db", "tt", float("nan"))], 60.0)[0][0] == "tt"


def test_swing_without_gain_fails():
    with pytest.raises(BenchError, match="no gain"):
        ota_bench.gain_misses([("ota.swing_low_v", "tt", 0.3)], 60.0)
