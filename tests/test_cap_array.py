# ----------------------------------------------------------------------
# test_cap_array.py  Placement, pitch, flips and routing of the array
# ----------------------------------------------------------------------

import random
from pathlib import Path

import pytest

from haus import spec
from haus.layout import cap_array, emit
from haus.sizing import unit_capacitor

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "cap_array"


def grid(placement):
    """Rows from the top, one letter a place: C, 1 (C1), L (CL) or . (dummy)."""
    letters = {"c": "C", "c1": "1", "cl": "L", "dummy": "."}
    return ["".join(letters[kind] for kind in row) for row in reversed(placement.kinds)]


# ----------------------------------------------------------------------
# Both chips
# ----------------------------------------------------------------------

@pytest.mark.parametrize("chip, places, flipped, pitch", [
    ("membrane",      [".......", ".CC.CC.", "...1...", ".CCLCC.", "......."], "NNMMNMM",
     (7.35, 6.875)),
    ("membrane_250k", [".......", ".CC1.C.", "..C.C..", ".CL1CC.", "......."], "NNMNNMM",
     (8.0, 7.525)),
])
def test_chip_arrays(chip, places, flipped, pitch):
    unit, placement, drawing = emit.plan(spec.load(ROOT / "specs" / f"{chip}.toml"))
    assert grid(placement) == places
    assert "".join("M" if f else "N" for f in cap_array.flips(placement)) == flipped
    assert drawing.pitch == pitch
    assert placement.centroid("c") == placement.centroid("c1") == (2.0, 3.0)


def test_first_chip_area_within_the_estimate():
    _, _, drawing = emit.plan(spec.load(ROOT / "specs" / "membrane.toml"))
    assert cap_array.area(drawing) <= 2300


def test_emitted_script_matches_its_snapshot(tmp_path, monkeypatch):
    # the snapshot is haus emit's own output for the first chip, so a change of
    # geometry shows here before Magic runs
    monkeypatch.chdir(ROOT)
    emit.cap_array_views(spec.load("specs/membrane.toml"), tmp_path)
    assert (tmp_path / "cap_array.tcl").read_text() == (CASES / "membrane.tcl").read_text()


# ----------------------------------------------------------------------
# Pitch, each rule at its edge
# ----------------------------------------------------------------------

@pytest.mark.parametrize("width, expected", [
    (4.35, 7.35),     # capm.11 sets it
    (1.67, 4.67),     # capm.11 just above the lanes
    (1.65, 4.66),     # the lanes of a flipped pair just above capm.11
])
def test_pitch_x(width, expected):
    assert cap_array.pitches(width, 4.35)[0] == expected


def test_pitch_y_from_the_extended_plate():
    length = 4.35
    assert cap_array.pitches(4.35, length)[1] == cap_array.snap(
        length + cap_array.PLATE_SIDE + cap_array.EXTENSION + cap_array.CAPM_METAL3)


# ----------------------------------------------------------------------
# Flips
# ----------------------------------------------------------------------

def row_placement(kinds):
    """One inner row between two ring rows."""
    ring = ["dummy"] * (len(kinds) + 2)
    return cap_array.Placement(3, len(kinds) + 2, [ring, ["dummy"] + kinds + ["dummy"], ring],
                               4.35, 4.35)


@pytest.mark.parametrize("kinds", [["c", "c1"], ["c1", "c"]])
def test_flips_turn_c1_away_from_c(kinds):
    placement = row_placement(kinds)
    flipped = cap_array.flips(placement)

    # a flipped unit has its top plate on the right; C1 faces the ring, whichever
    # comes first
    col = 1 + kinds.index("c1")
    facing = col + 1 if flipped[col] else col - 1
    assert placement.kinds[1][facing] == "dummy"


def exhaustive_flips(placement):
    """Every pattern of the inner columns tried, the first of least (cost, departures)."""
    def cost(flipped):
        total = 0
        for row in range(placement.rows):
            for col in range(placement.cols - 1):
                top_a, bottom_a = cap_array.NETS[placement.kinds[row][col]]
                top_b, bottom_b = cap_array.NETS[placement.kinds[row][col + 1]]
                a_top, b_top = flipped[col], not flipped[col + 1]
                if a_top and b_top:
                    total += (cap_array.HARM.get((top_a, bottom_b), 0)
                              + cap_array.HARM.get((top_b, bottom_a), 0)
                              + cap_array.HARM_TOPS.get((top_a, top_b), 0)
                              + cap_array.HARM_TOPS.get((top_b, top_a), 0))
                elif b_top:
                    total += cap_array.STRIP_FACING * cap_array.HARM.get((top_b, bottom_a), 0)
                elif a_top:
                    total += cap_array.STRIP_FACING * cap_array.HARM.get((top_a, bottom_b), 0)
        return total

    inner = placement.cols - 2
    best = None
    for pattern in range(2 ** inner):
        flipped = [False] + [bool(pattern >> index & 1) for index in range(inner)] + [True]
        departures = sum(flipped[col] != (col % 2 == 1) for col in range(placement.cols))
        if best is None or (cost(flipped), departures) < best[0]:
            best = ((cost(flipped), departures), flipped)
    return best[1]


def test_flips_match_every_pattern_tried():
    generator = random.Random(7)
    for _ in range(200):
        rows, cols = generator.choice([3, 5, 7]), generator.choice([3, 4, 5, 7, 9])
        kinds = [["dummy"] * cols for _ in range(rows)]
        for row in range(1, rows - 1):
            for col in range(1, cols - 1):
                kinds[row][col] = generator.choice(["c", "c", "c1", "cl", "dummy"])
        placement = cap_array.Placement(rows, cols, kinds, 4.35, 4.35)
        assert cap_array.flips(placement) == exhaustive_flips(placement), kinds


def test_flips_keep_the_ring_strips_inwards():
    flipped = cap_array.flips(row_placement(["c", "c", "c"]))
    assert flipped[0] is False and flipped[-1] is True


# ----------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------

def test_boxed_unit_is_refused_by_place():
    # a C1 with C above and below and no run of C1 to an edge row
    ring = ["dummy"] * 3
    kinds = [ring, ["dummy", "c", "dummy"], ["dummy", "c1", "dummy"], ["dummy", "c", "dummy"], ring]
    placement = cap_array.Placement(5, 3, kinds, 4.35, 4.35)
    with pytest.raises(cap_array.RoutingError, match=r"the c1 unit at row 2, col 1 has neither"):
        cap_array.draw(placement)


def test_larger_grid_when_the_smallest_cannot_be_led_out():
    counts = unit_capacitor.unit_counts(1.0, 0.125)
    placement = cap_array.place(counts, 4.35, 4.35)
    smallest = cap_array._inner_sizes(counts.c + counts.c1 + counts.cl)[0]
    assert (placement.rows - 2) * (placement.cols - 2) > smallest[0] * smallest[1]
    cap_array.draw(placement)


def test_every_unit_has_one_pad():
    _, placement, drawing = emit.plan(spec.load(ROOT / "specs" / "membrane.toml"))
    pads = [rect for rect in drawing.rects
            if rect.layer == "metal4" and abs(rect.x1 - rect.x0 - cap_array.SHIELD) < 1e-9]
    active = sum(kind != "dummy" for _, _, kind in placement.places())
    assert len(pads) == active
