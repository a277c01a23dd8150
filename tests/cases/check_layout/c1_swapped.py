
# ----------------------------------------------------------------------
# c1_swapped.py  Planted fault: C1 drawn at a C unit's place
# ----------------------------------------------------------------------
#
# Deliberate test bug for check-layout, never to be applied to the working
# tree. tests/test_check_layout.py appends this file to a copy of
# haus/layout/cap_array.py, so the copy draws the first C1 at the place of
# the first C and that C at the C1's place. The netlist and cap_array.json follow the
# swap, the placement of the unpatched package does not.

_place_unswapped = place


def place(counts, width, length):
    placement = _place_unswapped(counts, width, length)
    c1 = next((row, col) for row, col, kind in placement.places() if kind == "c1")
    c = next((row, col) for row, col, kind in placement.places() if kind == "c")
    placement.kinds[c1[0]][c1[1]] = "c"
    placement.kinds[c[0]][c[1]] = "c1"
    return placement
