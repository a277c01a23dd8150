# ----------------------------------------------------------------------
# test_unit_capacitor.py  Worked cases and the unit capacitor
# ----------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from haus import kit, spec
from haus.layout import cap_array
from haus.sizing import equivalent_resistor, unit_capacitor

ROOT = Path(__file__).resolve().parents[1]


def three_digits(value, expected):
    return f"{value:.3g}" == f"{expected:.3g}"


# ----------------------------------------------------------------------
# Worked cases of the lecture
# ----------------------------------------------------------------------

def test_string_dac_sigma():
    # String DAC Statistical Performance: A_rho = 0.1 um, N = 256, A = 4.25 um2
    value = unit_capacitor.string_dac_sigma(0.1, 256, 4.25)
    assert three_digits(value, 0.388)
    assert not three_digits(unit_capacitor.string_dac_sigma(0.1, 256, 2 * 4.25), 0.388)


def test_rc_pole():
    # How bad is the problem?: 1 kOhm, 1 kHz pole, 1 fF/um2
    capacitance = equivalent_resistor.pole_capacitance(1e3, 1e3)
    assert three_digits(capacitance * 1e6, 0.159)
    area = equivalent_resistor.plate_area(capacitance, 1e-15)
    assert three_digits(area, 1.59e8)


def test_switched_resistor():
    assert equivalent_resistor.switched(1e6, 1e-12) == pytest.approx(1e6)
    with pytest.raises(ValueError):
        equivalent_resistor.switched(0, 1e-12)
    with pytest.raises(ValueError):
        equivalent_resistor.pole_capacitance(-1, 1e3)


def test_sigma_rejects_empty_area():
    with pytest.raises(ValueError):
        unit_capacitor.sigma(0.0047, 0)


# ----------------------------------------------------------------------
# Kit parameters
# ----------------------------------------------------------------------

def test_mim_units_at_each_cap_set():
    # 4.5 um units: 43.2 fF nominal, 50.2 fF high and 36.9 fF low
    values = {cap: kit.mim(cap).unit(4.5, 4.5) * 1e15 for cap in kit.CAP_SETS}
    assert values["nom"] == pytest.approx(43.2, abs=0.05)
    assert values["high"] == pytest.approx(50.2, abs=0.05)
    assert values["low"] == pytest.approx(36.9, abs=0.05)
    assert kit.mim().mismatch == pytest.approx(0.0047)


def test_unknown_kit(monkeypatch):
    with pytest.raises(kit.KitError, match="nokit"):
        kit.mim("nom", "nokit")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.mim()


def test_unknown_cap_set():
    with pytest.raises(kit.KitError, match="medium"):
        kit.mim("medium")


def test_gate_cap():
    assert kit.gate_cap() == pytest.approx(8.33e-15, rel=0.01)


# ----------------------------------------------------------------------
# Unit capacitor
# ----------------------------------------------------------------------

def test_unit_counts():
    assert unit_capacitor.unit_counts(0.125, 0.125) == unit_capacitor.Counts(8, 1, 1)
    assert unit_capacitor.unit_counts(0.25, 0.125) == unit_capacitor.Counts(8, 2, 1)
    assert unit_capacitor.unit_counts(0.5, 0.0) == unit_capacitor.Counts(2, 1, 0)
    with pytest.raises(unit_capacitor.SizingError, match="0.1234"):
        unit_capacitor.unit_counts(0.1234, 0.125)


@pytest.mark.parametrize("injection_max, side, set_by", [
    ("5e-3",   2.0,  "least side"),  # every rule asks for less than the generator draws
    ("4e-3",   2.0,  "injection"),   # the injection rule asks for the least side itself
    ("3.5e-3", 2.15, "injection"),
])
def test_unit_never_below_the_generator(tmp_path, injection_max, side, set_by):
    text = (ROOT / "specs" / "membrane.toml").read_text()
    for old, new in (("weight_tolerance = 0.01 ", "weight_tolerance = 0.2  "),
                     ("noise_max        = 100e-6", "noise_max        = 1e-3"),
                     ("injection_max    = 2e-3 ", f"injection_max    = {injection_max} ")):
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "small.toml"
    path.write_text(text)
    unit = unit_capacitor.size_unit(spec.load(path))
    assert (unit.width, unit.length, unit.set_by) == (side, side, set_by)


def test_unit_set_by_matching():
    unit = unit_capacitor.size_unit(spec.load(ROOT / "specs" / "membrane.toml"))
    assert unit.set_by == "matching"
    assert unit.width == unit.length == 4.35
    # three sigma with a margin of 3 inside the 1 % row
    assert 9 * unit.ratio_sigma <= 0.01
    assert 9 * unit_capacitor.ratio_sigma(kit.mim(), unit.width - 0.05, unit.length - 0.05, 1, 8) > 0.01


def test_weight_sigma_formula():
    # the relative sigma of a one-unit C1 over eight units is 0.0047 sqrt(1.125 / A)
    mim = kit.mim()
    area = (4.35 + mim.edge) ** 2
    assert unit_capacitor.ratio_sigma(mim, 4.35, 4.35, 1, 8) == pytest.approx(
        0.0047 * math.sqrt(1.125 / area))


def test_largest_area_sets_the_unit(tmp_path):
    text = (ROOT / "specs" / "membrane.toml").read_text()
    path = tmp_path / "noisy.toml"
    path.write_text(text.replace("noise_max        = 100e-6", "noise_max        = 40e-6"))
    unit = unit_capacitor.size_unit(spec.load(path))
    assert unit.set_by == "noise"
    assert unit.areas["noise"] > unit.areas["matching"] > unit.areas["injection"]

    path.write_text(text.replace("injection_left   = 0.25", "injection_left   = 0.9"))
    unit = unit_capacitor.size_unit(spec.load(path))
    assert unit.set_by == "injection"
    assert unit.areas["injection"] > unit.areas["matching"]


# ----------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------

@pytest.mark.parametrize("weight, leak", [(0.125, 0.125), (0.25, 0.125)])
def test_placement(weight, leak):
    counts = unit_capacitor.unit_counts(weight, leak)
    placement = cap_array.place(counts, 4.35, 4.35)
    centre = ((placement.rows - 1) / 2, (placement.cols - 1) / 2)
    assert placement.count("c") == counts.c
    assert placement.count("c1") == counts.c1
    assert placement.count("cl") == counts.cl
    assert placement.centroid("c") == centre
    assert placement.centroid("c1") == centre
    for row, col, kind in placement.places():
        if placement.ring(row, col):
            assert kind == "dummy"


def test_first_chip_grid():
    placement = cap_array.place(unit_capacitor.Counts(8, 1, 1), 4.35, 4.35)
    assert (placement.rows, placement.cols) == (5, 7)
    assert placement.kinds[2][3] == "c1"


def test_netlist_has_every_place():
    placement = cap_array.place(unit_capacitor.Counts(8, 1, 1), 4.35, 4.35)
    text = cap_array.netlist(placement, "specs/membrane.toml")
    devices = [line for line in text.splitlines() if line.startswith("X")]
    assert len(devices) == 35
    assert sum(" vg vout " in line for line in devices) == 8
    assert sum(" b a " in line for line in devices) == 1
    assert sum(" l vcm " in line for line in devices) == 1
    assert "m=" not in text
