# ----------------------------------------------------------------------
# test_delay_element.py  Delay elements, stage count, gap and choice
# ----------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from haus import ngspice
from haus.studies import delay_element
from haus.studies.delay_element import BY_NAME, Limits, Row, StudyError

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases" / "delay_element"
LIMITS  = ROOT / "signoff" / "membrane.limits.toml"
CORNERS = ["tt", "ss", "ff", "ss_cold", "ff_hot"]
TT      = ngspice.Corner("tt", "tt", 1.8, 27)
WINDOW  = Limits(2.0, 15.0)


def table(rises, nor3=0.5, current=0.1, part="long_inverter", falls=None, currents=None):
    """Every part at every corner; part gets the rise delays given per corner."""
    found = {}
    for name in BY_NAME:
        for index, corner in enumerate(CORNERS):
            rise, fall, amps = 1.0, 1.0, current
            if name == part:
                rise = rises[index]
                fall = falls[index] if falls else rise
                amps = currents[index] if currents else current
            elif name == "nor3":
                rise = nor3
            found[(name, corner)] = Row(name, corner, rise, fall, 1.8, 0.0, amps)
    return found


def assess(rises, part="long_inverter", **options):
    return delay_element.assess(BY_NAME[part], table(rises, part=part, **options), CORNERS, WINDOW)


# ----------------------------------------------------------------------
# Corners and limits
# ----------------------------------------------------------------------

def test_corners_are_the_lock_then_the_crossings():
    corners = delay_element.corners(LIMITS)
    assert [corner.name for corner in corners] == CORNERS
    cold, hot = corners[3], corners[4]
    assert (cold.process, cold.vdd, cold.temp, cold.passives) == ("ss", 1.71, -40, "nom")
    assert (hot.process, hot.vdd, hot.temp, hot.passives) == ("ff", 1.71, 85, "nom")


def test_gap_rows_of_the_lock():
    assert delay_element.gap_limits(LIMITS) == WINDOW


def test_limits_without_gap_max_fail():
    with pytest.raises(StudyError, match="gap_max"):
        delay_element.gap_limits(CASES / "limits_no_gap.toml")


# ----------------------------------------------------------------------
# ngspice log
# ----------------------------------------------------------------------

def test_log_of_a_run():
    rows = {row.part: row for row in delay_element.read_log((CASES / "tt.log").read_text(), TT)}
    assert list(rows) == list(BY_NAME)
    assert rows["long_inverter"].rise_ns == pytest.approx(2.23483)
    assert rows["long_inverter"].current_ua == pytest.approx(0.356772 / 5)
    assert rows["nor3"].current_ua == pytest.approx(0.01807)

    # element 3 inverts, so its rise is the output's fall
    assert rows["inverted_inverter"].rise_ns == pytest.approx(0.455746)
    assert rows["inverted_inverter"].fall_ns == pytest.approx(0.759948)

    # lowest high and highest low over the five outputs
    assert rows["inverted_inverter"].high_v == pytest.approx(1.26077)
    assert rows["inverted_inverter"].low_v == pytest.approx(0.391754)


def test_log_of_another_supply_fails():
    corner = ngspice.Corner("ss", "ss", 1.71, 85)
    with pytest.raises(StudyError, match="vdd is 1.8 V, corner ss has 1.71 V"):
        delay_element.read_log((CASES / "tt.log").read_text(), corner)


@pytest.mark.parametrize("name, words", [
    ("no_end.log", "no 'haus: end' line"),
    ("garbled.log", "'2.23483E-O9' is not a number"),
    ("missing_line.log", "no 'nor3 rise' line"),
    ("second_line.log", "second pair fall line"),
    ("meas_failed.log", "ngspice reported"),
    ("empty_value.log", "cannot parse 'haus: invd rise'"),
])
def test_bad_logs_fail(name, words):
    with pytest.raises(StudyError, match=re.escape(words)):
        delay_element.read_log((CASES / name).read_text(), TT, name)


# ----------------------------------------------------------------------
# Table of delays
# ----------------------------------------------------------------------

def test_table_reads_back(tmp_path):
    found = delay_element.read_csv(CASES / "delays.csv", CORNERS)
    assert len(found) == 40
    assert found[("long_inverter", "ss_cold")].rise_ns == pytest.approx(2.58265)
    path = delay_element.write_csv(tmp_path / "delays.csv", list(found.values()))
    assert delay_element.read_csv(path, CORNERS) == found


@pytest.mark.parametrize("name, words", [
    ("missing_corner.csv", "no row of nor3 at ff_hot"),
    ("garbled.csv", "'2.9.1' is not a number"),
    ("header.csv", "header is not"),
    ("second_row.csv", "second row of long_inverter at tt"),
    ("negative_delay.csv", "not positive"),
    ("no_such_file.csv", "delay table missing"),
])
def test_bad_tables_fail(name, words):
    with pytest.raises(StudyError, match=re.escape(words)):
        delay_element.read_csv(CASES / name, CORNERS)


def test_table_without_a_crossing_fails():
    with pytest.raises(StudyError, match="no corner 'ff_hot'"):
        delay_element.read_csv(CASES / "delays.csv", CORNERS[:4])


# ----------------------------------------------------------------------
# Stage count
# ----------------------------------------------------------------------

@pytest.mark.parametrize("rise, stages", [
    (1.1, 4),      # 4.9 ns against 6.0 ns
    (1.2, 4),      # 5.3 ns against 4.1 ns
    (1.4, 3),      # 4.7 ns against 6.1 ns
    (1.5, 3),      # 5.0 ns
    (1.6, 3),      # 5.3 ns against 3.7 ns
    (9.0, 1),      # at least one element
])
def test_stage_count_nearest_the_target(rise, stages):
    row = Row("long_inverter", "tt", rise, rise, 1.8, 0.0, 0.1)
    assert delay_element.stage_count(BY_NAME["long_inverter"], row, 0.5) == stages


def test_stage_count_takes_fewer_on_a_tie():
    # 2 and 3 elements give 4.5 ns and 5.5 ns
    row = Row("long_inverter", "tt", 2.0, 2.0, 1.8, 0.0, 0.1)
    assert delay_element.stage_count(BY_NAME["long_inverter"], row, 0.5) == 2


def test_inverting_element_is_counted_in_pairs():
    # a pair of elements takes 0.4 + 0.8 ns, so 8 elements give 5.3 ns
    row = Row("inverted_inverter", "tt", 0.4, 0.8, 1.3, 0.4, 0.5)
    part = BY_NAME["inverted_inverter"]
    assert delay_element.stage_count(part, row, 0.5) == 8
    assert delay_element.path_delay(part, 8, row) == pytest.approx(4.8)

    entry = delay_element.assess(part, table([0.4] * 5, part="inverted_inverter",
                                           falls=[0.8] * 5), CORNERS, WINDOW)
    assert (entry.stages, entry.step, entry.elements) == (8, 2, 20)
    assert (entry.transistors, entry.capacitors) == (80, 0)


def test_counts_of_the_long_chains():
    entry = assess([2.25] * 5)
    assert (entry.stages, entry.step, entry.elements) == (2, 1, 6)
    assert (entry.transistors, entry.capacitors) == (24, 24)


# ----------------------------------------------------------------------
# Gap against gap_min and gap_max
# ----------------------------------------------------------------------

# one element (4.5 ns at tt) and a 0.5 ns gate, so each gap is rise + 0.5
@pytest.mark.parametrize("rise, holds", [
    (1.5, True),       # 2.0 ns, at gap_min
    (1.499, False),    # 1.999 ns
    (14.5, True),      # 15.0 ns, at gap_max
    (14.501, False),   # 15.001 ns
])
def test_gap_at_and_past_each_limit(rise, holds):
    entry = assess([4.5, rise, 4.5, 4.5, 4.5])
    assert entry.stages == 1
    assert entry.gaps["ss"] == pytest.approx(rise + 0.5)
    assert entry.holds is holds


def test_margins():
    entry = assess([4.5, 4.0, 2.0, 6.0, 3.0])
    assert entry.least == ("ff", pytest.approx(2.5))
    assert entry.greatest == ("ss_cold", pytest.approx(6.5))
    assert entry.margin_min_ns == pytest.approx(0.5)
    assert entry.margin_max_ns == pytest.approx(8.5)


@pytest.mark.parametrize("rises, corner", [
    ([4.5, 5.0, 6.0, 7.0, 8.0], "tt"),
    ([4.5, 5.0, 6.0, 7.0, 1.0], "ff_hot"),
])
def test_least_gap_first_and_last(rises, corner):
    assert assess(rises).least[0] == corner


@pytest.mark.parametrize("rises, corner", [
    ([4.5, 3.0, 2.0, 1.6, 1.7], "tt"),
    ([4.5, 3.0, 2.0, 1.6, 9.0], "ff_hot"),
])
def test_greatest_gap_first_and_last(rises, corner):
    assert assess(rises).greatest[0] == corner


@pytest.mark.parametrize("currents, greatest", [
    ([0.3, 0.2, 0.2, 0.1, 0.1], 0.3),
    ([0.1, 0.2, 0.2, 0.1, 0.4], 0.4),
])
def test_chain_current_is_the_greatest_over_the_corners(currents, greatest):
    entry = assess([4.5] * 5, currents=currents)
    assert entry.current_ua == pytest.approx(4 * greatest)


# ----------------------------------------------------------------------
# Choice
# ----------------------------------------------------------------------

def entry(part, current, holds=True):
    return delay_element.Assessment(part, 2, 1, {}, ("tt", 5.0), ("tt", 5.0), 3.0, 10.0, holds,
                                  6, 24, 0, {}, current)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_choice_is_the_least_current_that_holds(order):
    entries = [entry("inverter_pair", 2.0), entry("long_inverter", 0.5),
               entry("inverted_inverter", 0.1, holds=False)]
    assert delay_element.choose([entries[index] for index in order]).part == "long_inverter"


def test_no_choice_when_none_holds():
    assert delay_element.choose([entry("inverter_pair", 2.0, holds=False)]) is None


# ----------------------------------------------------------------------
# Command on a table of a run
# ----------------------------------------------------------------------

def test_command_on_the_run_table(tmp_path, capsys):
    status = delay_element.main(["--out", str(tmp_path), "--csv", str(CASES / "delays.csv")])
    output = capsys.readouterr().out
    assert status == 0
    choice = (tmp_path / "choice.txt").read_text()
    assert "delay_element: choice long_inverter, k = 2" in choice
    assert "gap 3.500 ns (ff) to 6.171 ns (ss)" in choice
    assert re.search(r"inverted_inverter\s+8 .*misses", choice)
    assert choice.strip() in output


@pytest.mark.parametrize("arguments, words", [
    (["--csv", str(CASES / "no_such_file.csv")], "delay table missing"),
    (["--csv", str(CASES / "missing_corner.csv")], "no row of nor3 at ff_hot"),
    (["--csv", str(CASES / "delays.csv"), "--limits", str(CASES / "limits_no_gap.toml")],
     "gap_max"),
])
def test_command_fails_on_bad_input(tmp_path, capsys, arguments, words):
    (tmp_path / "choice.txt").write_text("stale\n")
    assert delay_element.main(["--out", str(tmp_path)] + arguments) == 2
    assert words in capsys.readouterr().err
    assert not (tmp_path / "choice.txt").exists()


# ----------------------------------------------------------------------
# Testbench
# ----------------------------------------------------------------------

def test_testbench_deck():
    text = delay_element.DECK.read_text()
    assert text.startswith("* tb_delay: ")
    assert "echo haus: end" in text
    transients = [line.split() for line in text.splitlines() if line.startswith("tran ")]
    assert transients and all(len(words) == 5 for words in transients)
    for part in BY_NAME.values():
        assert f"v{part.label} " in text
