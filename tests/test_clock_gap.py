# ----------------------------------------------------------------------
# test_clock_gap.py  Gap prediction from the element delays
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

from haus.predictions import clock_gap
from haus.studies import delay_element

CASES = Path(__file__).parent / "cases" / "clock_gap"
TABLE = (CASES / "delays.csv").read_text()


def write(tmp_path, text):
    path = tmp_path / "delays.csv"
    path.write_text(text)
    return path


def test_gap_is_the_nor_and_two_element_rises():
    rows = {(figure, corner): value for figure, corner, value in
            clock_gap.predict(CASES / "delays.csv", ["tt"])}
    assert rows["clock.gap_min_ns", "tt"] == pytest.approx(0.4 + 2 * 2.25)
    assert rows["clock.gap_max_ns", "tt"] == pytest.approx(0.6 + 2 * 2.25)


def test_least_and_greatest_in_both_orders():
    rows = {(figure, corner): value for figure, corner, value in
            clock_gap.predict(CASES / "delays.csv", ["ss", "ff"])}
    # nor3 faster at ss and ff, nor2 slower: least from nor3
    assert rows["clock.gap_min_ns", "ss"] == pytest.approx(0.3 + 5.8)
    assert rows["clock.gap_max_ns", "ss"] == pytest.approx(0.5 + 5.8)
    assert rows["clock.gap_min_ns", "ff"] == pytest.approx(0.25 + 3.2)
    assert rows["clock.gap_max_ns", "ff"] == pytest.approx(0.7 + 3.2)


def test_the_fall_delays_do_not_count(tmp_path):
    text = TABLE.replace("long_inverter,tt,2.25,2.2", "long_inverter,tt,2.25,9.9")
    rows = dict(((f, c), v) for f, c, v in clock_gap.predict(write(tmp_path, text), ["tt"]))
    assert rows["clock.gap_max_ns", "tt"] == pytest.approx(5.1)


@pytest.mark.parametrize("text, message", [
    (TABLE.replace("nor3,tt,0.6", "nor3,tt,0.6x"), "is not a number"),
    (TABLE.replace("nor3,tt,0.6", "nor3,tt,nan"), "is nan"),
    (TABLE.replace("long_inverter,tt,2.25", "long_inverter,tt,-2.25"), "not positive"),
    (TABLE.replace("nor2,tt,0.4,0.3,1.8,0,0.01\n", ""), "no nor2 at tt"),
    (TABLE.replace("part,corner", "element,corner"), "header"),
    (TABLE.replace("nor2,ss,0.5,0.4,1.71,0,0.01", "nor2,tt,0.5,0.4,1.71,0,0.01"), "given twice"),
    (TABLE.replace("nor2,ff,0.7,0.2,1.89,0,0.01", "nor2,ff,0.7,0.2"), "fields"),
    ("", "header"),
])
def test_bad_tables_fail(tmp_path, text, message):
    with pytest.raises(clock_gap.ClockError, match=message):
        clock_gap.predict(write(tmp_path, text), ["tt", "ss", "ff"])


def test_a_missing_corner_fails():
    with pytest.raises(clock_gap.ClockError, match="no long_inverter at fs"):
        clock_gap.predict(CASES / "delays.csv", ["tt", "fs"])


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(clock_gap.ClockError, match="delay table missing"):
        clock_gap.predict(tmp_path / "none.csv", ["tt"])


# ----------------------------------------------------------------------
# Extracted wiring
# ----------------------------------------------------------------------

# fF on each path node, and one coupling between two of them
WIRING = [("n2", "vss", 8e-15), ("xd21_m", "vss", 9e-15), ("d21", "vss", 9e-15),
          ("xd22_m", "d21", 1e-15), ("e2", "vss", 20e-15),
          ("n1", "vss", 7e-15), ("xd11_m", "vss", 9e-15), ("d11", "vss", 9e-15),
          ("xd12_m", "vss", 8e-15), ("e1", "vss", 12e-15)]


def test_wiring_adds_its_slope_times_each_node():
    rows = dict(((f, c), v) for f, c, v in
                clock_gap.predict(CASES / "delays.csv", ["tt"], WIRING))
    element = (3.05 - 2.25) / 20
    phase2 = 0.6 + 4.5 + (0.8 - 0.6) / 10 * 8 + element * (9 + 10 + 1 + 20)
    phase1 = 0.4 + 4.5 + (0.5 - 0.4) / 10 * 7 + element * (9 + 9 + 8 + 12)
    assert rows["clock.gap_max_ns", "tt"] == pytest.approx(phase2)
    assert rows["clock.gap_min_ns", "tt"] == pytest.approx(phase1)


def test_wiring_on_another_net_changes_nothing():
    plain = clock_gap.predict(CASES / "delays.csv", ["tt"], WIRING)
    more = clock_gap.predict(CASES / "delays.csv", ["tt"], WIRING + [("l1", "vss", 50e-15)])
    assert plain == more


def test_wiring_without_a_path_node_fails():
    with pytest.raises(clock_gap.ClockError, match="no wiring on e2"):
        clock_gap.predict(CASES / "delays.csv", ["tt"], [w for w in WIRING if w[0] != "e2"])


def test_wiring_without_loaded_rows_fails(tmp_path):
    text = "\n".join(line for line in TABLE.splitlines() if "_loaded" not in line) + "\n"
    with pytest.raises(clock_gap.ClockError, match="no nor3_loaded at tt"):
        clock_gap.predict(write(tmp_path, text), ["tt"], WIRING)


def test_a_loaded_row_faster_than_its_part_fails(tmp_path):
    text = TABLE.replace("long_inverter_loaded,tt,3.05", "long_inverter_loaded,tt,2.0")
    with pytest.raises(clock_gap.ClockError, match="not slower"):
        clock_gap.predict(write(tmp_path, text), ["tt"], WIRING)


def test_the_study_loads_what_the_slope_assumes():
    deck = delay_element.DECK.read_text().splitlines()
    added = [line.split() for line in deck if line[:1].lower() == "c"]
    assert len(added) == 4
    assert all(words[3] == f"{clock_gap.EXTRA_FF:g}f" for words in added)
