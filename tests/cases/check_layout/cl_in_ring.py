
# ----------------------------------------------------------------------
# cl_in_ring.py  Planted fault: CL drawn in the dummy ring
# ----------------------------------------------------------------------
#
# Deliberate test bug for check-layout, never to be applied to the working
# tree. tests/test_check_layout.py appends this file to a copy of
# haus/layout/cap_array.py, so the copy exchanges the CL unit with the
# nearest ring dummy. The top and bottom rows are left out because their
# edge channels carry only the vss track.

_place_unmoved = place


def place(counts, width, length):
    placement = _place_unmoved(counts, width, length)
    cl = next((row, col) for row, col, kind in placement.places() if kind == "cl")
    ring = [(row, col) for row, col, _ in placement.places()
            if placement.ring(row, col) and 0 < row < placement.rows - 1]
    dummy = min(ring, key=lambda p: ((p[0] - cl[0]) ** 2 + (p[1] - cl[1]) ** 2, p))
    placement.kinds[cl[0]][cl[1]] = "dummy"
    placement.kinds[dummy[0]][dummy[1]] = "cl"
    return placement
