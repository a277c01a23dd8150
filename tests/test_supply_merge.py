# ----------------------------------------------------------------------
# test_supply_merge.py  Supply pieces of an RC extraction joined
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

from haus.benches import supply_merge
from haus.benches.common import BenchError

CASE = Path(__file__).resolve().parent / "cases" / "supply_merge" / "ota_rc.spice"


def _merged(text=None):
    return supply_merge.merge(text or CASE.read_text(), CASE)


def test_supply_pieces_joined():
    text, resistors, merged = _merged()
    assert (resistors, merged) == (4, 3)
    lines = text.splitlines()
    assert "X0 out__t1 vbpc f2 vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.5 as=0.3 ps=2.5 " \
           "w=2.19 l=0.5" in lines
    assert "X2 t ibias vss vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=3.3 as=0.4 ps=3.3 " \
           "w=1.38 l=6" in lines
    # a signal net keeps its pieces and its resistor
    assert "Rw0 out out__t1 12.5" in lines
    assert "Cw0 f2 out__t1 1.5e-14" in lines
    # a capacitor within vdd drops, one from vdd to vss stays
    assert not any(line.startswith("Cw2") for line in lines)
    assert "Cw3 vdd vss 3e-13" in lines
    assert not any("vdd__" in line or "vss__" in line for line in lines)


def test_one_supply_alone():
    text, resistors, merged = supply_merge.merge(CASE.read_text(), CASE, ("vss",))
    assert (resistors, merged) == (4, 2)
    assert "vdd__t4" in text and "vss__" not in text


@pytest.mark.parametrize("old, new, words", [
    ("Rw3 vss__t8 vss__t9 0.37", "Rw3 vss__t8 vss__t9 0", "resistance '0' is not positive"),
    ("Rw3 vss__t8 vss__t9 0.37", "Rw3 vss__t8 vss__t9 1k", "resistance '1k' is not a number"),
    ("Rw3 vss__t8 vss__t9 0.37", "Rw3 vss__t8 vss__t9", "not a device, resistor or capacitor"),
    ("Cw1 ibias vss__t9 2e-13", "Cw1 ibias vss__t9\n+ 2e-13", "continued lines"),
    ("Cw1 ibias vss__t9 2e-13", "L1 ibias vss__t9 1e-9", "not a device, resistor or capacitor"),
    (".subckt ota vdd vss", ".subckt ota vcc vss", "supply vdd is not a pin"),
    (".ends ota", "", "expected one .subckt with its .ends"),
])
def test_garbled_netlist_fails(old, new, words):
    text = CASE.read_text()
    assert old in text
    with pytest.raises(BenchError, match=words):
        _merged(text.replace(old, new))


def test_capacitance_only_extraction_fails():
    text = "\n".join(line for line in CASE.read_text().splitlines() if not line.startswith("R"))
    with pytest.raises(BenchError, match="no resistor on vdd vss; not an RC extraction"):
        _merged(text)


def test_command_writes_the_merged_netlist(tmp_path, capsys):
    out = tmp_path / "merged" / "ota.spice"
    assert supply_merge.main([str(CASE), "--out", str(out)]) == 0
    assert "4 resistors, 3 on vdd vss merged, 1 kept" in capsys.readouterr().out
    assert out.read_text().splitlines()[0].startswith("* ota_rc.spice with the resistors")


@pytest.mark.parametrize("case", ["missing", "same"])
def test_command_refuses_and_writes_nothing(tmp_path, capsys, case):
    source = tmp_path / "ota.spice"
    if case == "same":
        source.write_text(CASE.read_text())
    before = source.read_text() if case == "same" else None
    assert supply_merge.main([str(source), "--out", str(source)]) == 2
    assert len(capsys.readouterr().err.splitlines()) == 1
    assert (source.read_text() if case == "same" else None) == before
    assert sorted(tmp_path.iterdir()) == ([source] if case == "same" else [])
