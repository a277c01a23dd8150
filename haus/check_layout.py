# ----------------------------------------------------------------------
# check_layout.py  Dummy ring and guard ring of the MIM array
# ----------------------------------------------------------------------

import statistics
from pathlib import Path

import klayout.db as db

from . import cap_array, matching

CAPM       = (89, 44)
TAP        = (65, 44)
PSDM       = (94, 20)
TOLERANCE  = 0.01                  # um, on unit sides and on centres
GDS_HEADER = b"\x00\x06\x00\x02"   # HEADER record, the first of a stream file


class LayoutError(Exception):
    pass


def check(gds, spec):
    """Problems found in the array's GDS, an empty list when it is clean."""
    layout = _read(Path(gds))
    problems = []
    top = layout.top_cells()
    if len(top) != 1:
        return [f"{gds}: {len(top)} top cells, expected exactly one"]
    top = top[0]

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer)))

    capm = region(CAPM)
    if capm.is_empty():
        return [f"{gds}: no capm ({CAPM[0]}/{CAPM[1]}) shapes under {top.name}"]

    # expected grid, from the spec alone
    unit = matching.size_unit(spec)
    placement = cap_array.place(unit.counts, unit.width, unit.length)

    problems += _grid(capm, layout.dbu, placement)
    problems += _guard_ring(region(TAP).merged() & region(PSDM).merged(), capm)
    return problems


def _read(path):
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        with path.open("rb") as stream:
            if stream.read(4) != GDS_HEADER:
                raise LayoutError(f"{path}: not a GDS stream file")
        layout.read(str(path))
    except (OSError, RuntimeError) as error:
        raise LayoutError(f"{path}: cannot be read ({error})") from error
    return layout


# ----------------------------------------------------------------------
# Units on the grid
# ----------------------------------------------------------------------

def _grid(capm, dbu, placement):
    problems = []
    centres = []
    for polygon in capm.each():
        box = polygon.bbox().to_dtype(dbu)
        where = f"({box.center().x:.3f}, {box.center().y:.3f})"
        if not polygon.is_box():
            problems.append(f"capm shape at {where} is not a rectangle")
        elif (abs(box.width() - placement.width) > TOLERANCE
              or abs(box.height() - placement.length) > TOLERANCE):
            problems.append(f"capm shape at {where} is {box.width():.3f} x {box.height():.3f} um, "
                            f"expected {placement.width} x {placement.length} um")
        else:
            centres.append((box.center().x, box.center().y))
    if not centres:
        return problems

    columns = _cluster([x for x, _ in centres], placement.width / 2)
    rows = _cluster([y for _, y in centres], placement.length / 2)
    if len(columns) != placement.cols or len(rows) != placement.rows:
        return problems + [f"units fall in {len(rows)} rows x {len(columns)} columns, "
                           f"expected {placement.rows} x {placement.cols}"]
    for name, lines in (("columns", columns), ("rows", rows)):
        pitches = [b - a for a, b in zip(lines, lines[1:])]
        if pitches and max(pitches) - min(pitches) > TOLERANCE:
            problems.append(f"{name} are not at a regular pitch "
                            f"({min(pitches):.3f} to {max(pitches):.3f} um)")

    # units at each place
    found = [[0] * placement.cols for _ in range(placement.rows)]
    for x, y in centres:
        col = min(range(len(columns)), key=lambda index: abs(x - columns[index]))
        row = min(range(len(rows)), key=lambda index: abs(y - rows[index]))
        if abs(x - columns[col]) > TOLERANCE or abs(y - rows[row]) > TOLERANCE:
            problems.append(f"unit at ({x:.3f}, {y:.3f}) is off the grid")
        else:
            found[row][col] += 1
    for row, col, kind in placement.places():
        if found[row][col] == 0:
            problems.append(f"{kind} missing at row {row}, col {col}")
        elif found[row][col] > 1:
            problems.append(f"{found[row][col]} units at row {row}, col {col}")
    return problems


def _cluster(values, gap):
    """Median of each run of sorted values closer than gap."""
    groups = []
    for value in sorted(values):
        if groups and value - groups[-1][-1] < gap:
            groups[-1].append(value)
        else:
            groups.append([value])
    return [statistics.median(group) for group in groups]


# ----------------------------------------------------------------------
# Guard ring
# ----------------------------------------------------------------------

def _guard_ring(ring, capm):
    layers = f"tap ({TAP[0]}/{TAP[1]}) with psdm ({PSDM[0]}/{PSDM[1]})"
    if ring.is_empty():
        return [f"guard ring missing: no {layers}"]
    closed = [polygon for polygon in ring.each() if polygon.holes()]
    if not closed:
        return [f"guard ring open: no {layers} polygon has a hole"]
    if len(closed) > 1 or closed[0].holes() > 1:
        return [f"guard ring split: {len(closed)} closed polygons, "
                f"{sum(polygon.holes() for polygon in closed)} holes"]
    hole = db.Region(db.Polygon(list(closed[0].each_point_hole(0))))
    outside = capm.not_inside(hole).count()
    if outside:
        return [f"guard ring does not enclose every unit ({outside} capm shapes outside its hole)"]
    return []
