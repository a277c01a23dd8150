# ----------------------------------------------------------------------
# test_extracted_wiring.py  Wiring of extracted netlists on the network's nodes
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

from haus.predictions import extracted_wiring

CASES = Path(__file__).resolve().parent / "cases" / "extracted_wiring"


def test_ota_wiring_on_its_nodes():
    wiring = extracted_wiring.load(CASES / "ota.spice", None)
    placed = sorted(wiring.capacitors(1), key=lambda c: c[2])
    # vdd to vss joins two AC grounds and drops out; ibias is the vbn node
    assert placed == [("inn", None, 8e-15), ("f2", "out", 1.5e-14), ("vbn", None, 2e-13)]
    assert wiring.capacitors(2) == wiring.capacitors(1)


def test_rc_extraction_folds_pieces_into_nets():
    # the pieces' resistors are left out, and a capacitor within one net drops
    plain = extracted_wiring.load(CASES / "ota.spice", None)
    split = extracted_wiring.load(CASES / "ota_rc.spice", None)
    assert sorted(split.ota) == sorted(plain.ota)
    assert split.capacitors(1) == plain.capacitors(1)


def test_rc_piece_of_a_stray_net_fails(tmp_path):
    path = _edited(tmp_path, "ota_rc.spice", "Cw2 inn__t6 inp", "Cw2 nowhere__t9 inp")
    with pytest.raises(extracted_wiring.StrayError, match="net 'nowhere' has no device or pin"):
        extracted_wiring.load(path, None)


def test_array_wiring_follows_the_phase():
    wiring = extracted_wiring.load(None, CASES / "cap_array.spice")
    # phase 1: l is on vout, a and b on vcm
    assert sorted(wiring.capacitors(1), key=lambda c: c[2]) == [
        (None, "out", 9e-15), ("out", "vg", 1e-14)]
    # phase 2: b and l are on vg, a on vcm
    assert sorted(wiring.capacitors(2), key=lambda c: c[2]) == [
        ("vg", None, 4e-15), (None, "out", 9e-15)]


def test_total_counts_both_cells():
    wiring = extracted_wiring.load(CASES / "ota.spice", CASES / "cap_array.spice")
    assert wiring.total() == pytest.approx(523e-15 + 32e-15)


def test_no_phase_three():
    with pytest.raises(extracted_wiring.StrayError, match="no phase 3"):
        extracted_wiring.load(CASES / "ota.spice", None).capacitors(3)


def _edited(tmp_path, name, old, new):
    text = (CASES / name).read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, words", [
    ("Cw0 f2 out 1.5e-14", "Cw0 f2 out 15f", "capacitance '15f' is not a number"),
    ("Cw0 f2 out 1.5e-14", "Cw0 f2 out nan", "'nan' is not positive"),
    ("Cw0 f2 out 1.5e-14", "Cw0 f2 out -1.5e-14", "'-1.5e-14' is not positive"),
    ("Cw0 f2 out 1.5e-14", "Cw0 f2 out 0", "'0' is not positive"),
    ("Cw0 f2 out 1.5e-14", "Cw0 f2 out", "not a device, a resistor or a capacitor"),
    ("Cw0 f2 out 1.5e-14", "R0 f2 out", "not a device, a resistor or a capacitor"),
    ("Cw0 f2 out 1.5e-14", "R0 f2 out 0", "resistance '0' is not positive"),
    ("Cw0 f2 out 1.5e-14", "R0 f2 out 1k", "resistance '1k' is not a number"),
    ("Cw0 f2 out 1.5e-14", "L0 f2 out 1e-9", "not a device, a resistor or a capacitor"),
    ("Cw0 f2 out 1.5e-14", "Cw0 f2 out\n+ 1.5e-14", "a continued line"),
    ("Cw0 f2 out 1.5e-14", "Cw0 f3 out 1.5e-14", "net 'f3' has no device or pin of ota"),
    ("Cw0 f2 out 1.5e-14", "X2 vg out vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\nCw0 vg out 1.5e-14",
     "net 'vg' is not one of the network's"),
    (".subckt ota vdd", ".subckt opamp vdd", "expected one .subckt ota, found \\['opamp'\\]"),
    ("vss ibias inp inn out", "vss ibias inn inp out", "expected vdd vss ibias inp inn out"),
    (".ends ota", "", "has no .ends"),
])
def test_garbled_ota_netlist_fails(tmp_path, old, new, words):
    with pytest.raises(extracted_wiring.StrayError, match=words):
        extracted_wiring.load(_edited(tmp_path, "ota.spice", old, new), None)


def test_unknown_array_net_fails(tmp_path):
    path = _edited(tmp_path, "cap_array.spice", "Cw0 b vss", "Cw0 c vss")
    with pytest.raises(extracted_wiring.StrayError, match="net 'c' has no device or pin"):
        extracted_wiring.load(None, path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(extracted_wiring.StrayError, match="extracted netlist missing"):
        extracted_wiring.load(tmp_path / "ota.spice", None)


def test_two_subcircuits_fail(tmp_path):
    path = tmp_path / "ota.spice"
    path.write_text((CASES / "ota.spice").read_text() * 2)
    with pytest.raises(extracted_wiring.StrayError, match="expected one .subckt ota"):
        extracted_wiring.load(path, None)
