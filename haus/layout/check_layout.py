# ----------------------------------------------------------------------
# check_layout.py  Units, their nets and guard ring in the array's GDS
# ----------------------------------------------------------------------

import statistics
from pathlib import Path

import klayout.db as db

from ..sizing import unit_capacitor
from . import cap_array

CAPM       = (89, 44)
TAP        = (65, 44)
PSDM       = (94, 20)
TOLERANCE  = 0.01                  # um, on unit sides and on centres
GDS_HEADER = b"\x00\x06\x00\x02"   # HEADER record, the first of a stream file

# conductors and cuts, from the tap up
STACK = [
    ("tap",   (65, 44)),
    ("licon", (66, 44)),
    ("li1",   (67, 20)),
    ("mcon",  (67, 44)),
    ("met1",  (68, 20)),
    ("via",   (68, 44)),
    ("met2",  (69, 20)),
    ("via2",  (69, 44)),
    ("met3",  (70, 20)),
    ("via3",  (70, 44)),
    ("met4",  (71, 20)),
    ("via4",  (71, 44)),
    ("met5",  (72, 20)),
]
ROUTING        = ["li1", "met1", "met2", "met3", "met4", "met5"]
LABEL_PURPOSES = (5, 16)           # label and pin; Magic writes port text on 5
KINDS          = {plates: kind for kind, plates in cap_array.NETS.items()}


class LayoutError(Exception):
    pass


def check(gds, spec):
    """Problems found in the array's GDS, an empty list when it is clean."""
    layout = _read(Path(gds))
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
    unit = unit_capacitor.size_unit(spec)
    placement = cap_array.place(unit.counts, unit.width, unit.length)

    problems, units = _grid(capm, layout.dbu, placement)
    nets = Nets(layout, top, {name: region(layer) for name, layer in STACK}, capm)
    problems += nets.problems
    problems += _kinds(units, placement, nets)
    problems += _guard_ring(region(TAP).merged() & region(PSDM).merged(), capm, nets)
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
    """Problems of the unit grid, and the capm box of each place holding exactly one unit."""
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
            centres.append((box.center().x, box.center().y, polygon.bbox()))
    if not centres:
        return problems, {}

    columns = _cluster([x for x, _, _ in centres], placement.width / 2)
    rows = _cluster([y for _, y, _ in centres], placement.length / 2)
    if len(columns) != placement.cols or len(rows) != placement.rows:
        return problems + [f"units fall in {len(rows)} rows x {len(columns)} columns, "
                           f"expected {placement.rows} x {placement.cols}"], {}

    # capm sits off the centre of a generated unit, so each column is expected where
    # the generator's pitch and that column's flip put it, counted from the first
    pitch_x, pitch_y = cap_array.pitches(placement.width, placement.length)
    flipped = cap_array.flips(placement)
    expected = {
        "columns": [col * pitch_x + (-cap_array.CAPM_X if flipped[col] else cap_array.CAPM_X)
                    for col in range(placement.cols)],
        "rows": [row * pitch_y for row in range(placement.rows)],
    }
    for name, lines in (("columns", columns), ("rows", rows)):
        drawn = expected[name]
        offsets = [line - want for line, want in zip(lines, drawn)]
        worst = max(range(len(offsets)), key=lambda index: abs(offsets[index] - offsets[0]))
        if abs(offsets[worst] - offsets[0]) > TOLERANCE:
            problems.append(f"{name} are not at the drawn pitch ({name[:-1]} {worst} is "
                            f"{offsets[worst] - offsets[0]:+.3f} um off)")

    # units at each place
    found = {}
    for x, y, box in centres:
        col = min(range(len(columns)), key=lambda index: abs(x - columns[index]))
        row = min(range(len(rows)), key=lambda index: abs(y - rows[index]))
        if abs(x - columns[col]) > TOLERANCE or abs(y - rows[row]) > TOLERANCE:
            problems.append(f"unit at ({x:.3f}, {y:.3f}) is off the grid")
        else:
            found.setdefault((row, col), []).append(box)
    for row, col, kind in placement.places():
        boxes = found.get((row, col), [])
        if not boxes:
            problems.append(f"{kind} missing at row {row}, col {col}")
        elif len(boxes) > 1:
            problems.append(f"{len(boxes)} units at row {row}, col {col}")
    units = {place: boxes[0] for place, boxes in found.items() if len(boxes) == 1}
    return problems, units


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
# Nets, named by the port labels of the top cell
# ----------------------------------------------------------------------

class Nets:
    """Flat connectivity of the array, from the tap up to met5."""

    def __init__(self, layout, top, stack, capm):
        # A via3 cut inside capm joins the top plate to met4 and never touches
        # the met3 under it, which is the bottom plate.
        via3 = stack.pop("via3")
        stack["via3"] = via3 - capm
        stack["capm_via3"] = via3 & capm
        stack["capm"] = capm.dup()
        self.layers = stack

        self.extractor = db.LayoutToNetlist(top.name, layout.dbu)
        for name, region in stack.items():
            self.extractor.register(region, name)
            self.extractor.connect(region)
        chain = [name for name, _ in STACK]
        for lower, upper in zip(chain, chain[1:]):
            self.extractor.connect(stack[lower], stack[upper])
        self.extractor.connect(stack["capm"], stack["capm_via3"])
        self.extractor.connect(stack["capm_via3"], stack["met4"])
        self.extractor.extract_netlist()

        self.problems = []
        self.ports = {}                 # net id: port names on it
        self._label(layout, top)

    def _label(self, layout, top):
        numbers = dict(STACK)
        found = {}                      # port name: net ids
        for name in ROUTING:
            for purpose in LABEL_PURPOSES:
                index = layout.find_layer(numbers[name][0], purpose)
                if index is None:
                    continue
                for shape in top.shapes(index).each(db.Shapes.STexts):
                    text = shape.text
                    if text.string not in cap_array.PORTS:
                        continue
                    ids = found.setdefault(text.string, set())
                    net = self.extractor.probe_net(self.layers[name], db.Point(text.x, text.y))
                    if net is None:
                        where = db.DPoint(text.x, text.y) * layout.dbu
                        self.problems.append(f"port label {text.string} at ({where.x:.3f}, {where.y:.3f}) "
                                             f"is on no {name} shape")
                    else:
                        ids.add(net.cluster_id)

        for port in cap_array.PORTS:
            if port not in found:
                self.problems.append(f"port label {port} missing")
            elif len(found[port]) > 1:
                self.problems.append(f"port label {port} is on {len(found[port])} separate nets")
            for net in found.get(port, ()):
                self.ports.setdefault(net, set()).add(port)
        for names in self.ports.values():
            if len(names) > 1:
                self.problems.append(f"ports {', '.join(sorted(names))} share one net")

    def under(self, layer, area):
        """Ids of the nets whose shapes on a layer overlap an area."""
        ids = set()
        for polygon in (self.layers[layer] & area).each():
            net = self.extractor.probe_net(self.layers[layer], _inside(polygon))
            if net is not None:
                ids.add(net.cluster_id)
        return ids

    def port_nets(self, port):
        return {net for net, names in self.ports.items() if port in names}

    def name(self, ids):
        """The port on a single net, None for several nets or an unlabelled one."""
        if len(ids) != 1:
            return None
        names = self.ports.get(next(iter(ids)), set())
        return next(iter(names)) if len(names) == 1 else None

    def describe(self, ids, layer):
        if not ids:
            return f"no {layer}"
        named = sorted("+".join(sorted(self.ports.get(net, ()))) or "unlabelled" for net in ids)
        if len(ids) > 1:
            return f"{len(ids)} nets ({', '.join(named)})"
        return named[0] if named[0] != "unlabelled" else "an unlabelled net"


def _inside(polygon):
    """A point inside the polygon and off its edges."""
    part = max(polygon.decompose_trapezoids(), key=lambda piece: piece.area())
    points = list(part.each_point())
    bottom = min(point.y for point in points)
    top = max(point.y for point in points)
    xs = []
    for y in (bottom, top):
        xs += [min(point.x for point in points if point.y == y),
               max(point.x for point in points if point.y == y)]
    return db.Point(sum(xs) // 4, (bottom + top) // 2)


# ----------------------------------------------------------------------
# Kind of unit at each place
# ----------------------------------------------------------------------

def _kinds(units, placement, nets):
    problems = []
    for row, col, expected in placement.places():
        if (row, col) not in units:
            continue
        area = db.Region(units[row, col])
        top = nets.under("capm", area)
        bottom = nets.under("met3", area)
        kind = KINDS.get((nets.name(top), nets.name(bottom)))
        if kind is None:
            problems.append(f"unit at row {row}, col {col} matches no kind "
                            f"(top plate on {nets.describe(top, 'capm')}, "
                            f"bottom plate on {nets.describe(bottom, 'met3')})")
        elif kind != expected:
            problems.append(f"{expected} expected at row {row}, col {col}, found {kind}")
    return problems


# ----------------------------------------------------------------------
# Guard ring
# ----------------------------------------------------------------------

def _guard_ring(ring, capm, nets):
    layers = f"tap ({TAP[0]}/{TAP[1]}) with psdm ({PSDM[0]}/{PSDM[1]})"
    if ring.is_empty():
        return [f"guard ring missing: no {layers}"]
    return _enclosure(ring, capm, layers) + _tie(ring, nets)


def _enclosure(ring, capm, layers):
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


def _tie(ring, nets):
    vss = nets.port_nets("vss")
    if not vss:
        return []                       # the missing label is reported already
    tied = nets.under("tap", ring)
    if tied and tied <= vss:
        return []
    return [f"guard ring not tied to the vss port (ring on {nets.describe(tied - vss, 'tap')})"]
