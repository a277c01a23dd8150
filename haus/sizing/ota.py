# ----------------------------------------------------------------------
# ota.py  Sizing and predictions of the folded-cascode OTA
# ----------------------------------------------------------------------

import dataclasses
import math
from dataclasses import dataclass, field

import numpy as np

from .. import kit
from . import gmid

KIT_MIN_WIDTH = 0.42     # um, least width of nfet_01v8 and pfet_01v8
WIDTH_GRID    = 0.01     # um, finger widths are rounded to this
LEAST_LENGTH  = 0.5      # um, shortest length of the mirrors and cascodes
BIAS_SHARE    = 0.5      # bias branch current over the input device current
# A candidate must reach this share of the unity-gain frequency that settling
# asks for, so that the closing step scales little; a slow mirror can halve it.
UGF_SHARE     = 0.75
GAIN_TOLERANCE_DB    = 3.0     # of the OTA's comparisons with its benches
MARGIN_TOLERANCE_DEG = 10.0

NFET = "nfet_01v8"
PFET = "pfet_01v8"

# group: (device, members); the names are those of the schematic and layout
GROUPS = {
    "in":    (NFET, ("MN1", "MN2")),
    "tail":  (NFET, ("MN0",)),
    "psrc":  (PFET, ("MP1", "MP2")),
    "pcas":  (PFET, ("MP3", "MP4")),
    "ncas":  (NFET, ("MN3", "MN4")),
    "nmir":  (NFET, ("MN5", "MN6")),
    "nref":  (NFET, ("MNB0",)),
    "nbias": (NFET, ("MNB1", "MNB2")),
    "pref":  (PFET, ("MPB0",)),
    "pbias": (PFET, ("MPB2",)),
    "pcasb": (PFET, ("MPB1",)),
    "ncasb": (NFET, ("MNB3",)),
}


class SizingError(Exception):
    pass


# ----------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Group:
    name: str
    w: float              # um, all fingers
    l: float              # um
    nf: int

    @property
    def device(self):
        return GROUPS[self.name][0]

    @property
    def finger(self):
        return self.w / self.nf


def drawn(name, width, length, finger_width, even=False):
    """A group with its width split into fingers on the width grid."""
    if not math.isfinite(width) or width <= 0:
        raise SizingError(f"ota {name}: width {width:g} um")
    fingers = max(1, round(width / finger_width))
    if even and fingers % 2 and width / (fingers + 1) >= KIT_MIN_WIDTH:
        fingers += 1
    if width / fingers < KIT_MIN_WIDTH - 1e-9:
        raise SizingError(f"ota {name}: a finger of {width / fingers:.3f} um is below the "
                          f"kit's least width of {KIT_MIN_WIDTH} um")
    finger = round(round(width / fingers / WIDTH_GRID) * WIDTH_GRID, 4)
    return Group(name, round(finger * fingers, 4), float(length), fingers)


def family(widths, length, finger_width):
    """Members of one mirror drawn with one finger width, so their ratios hold.

    A width effect of the model then moves every member alike. The finger is
    the narrowest member's width over 1 to 4, whichever rounds the ratios best.
    """
    narrowest = min(widths.values())
    if narrowest < KIT_MIN_WIDTH - 1e-9:
        name = min(widths, key=widths.get)
        raise SizingError(f"ota {name}: {narrowest:.3f} um is below the kit's least width of "
                          f"{KIT_MIN_WIDTH} um")
    best = None
    for parts in range(1, 5):
        finger = min(narrowest / parts, finger_width)
        finger = round(round(finger / WIDTH_GRID) * WIDTH_GRID, 4)
        if finger < KIT_MIN_WIDTH:
            break
        counts = {name: max(1, round(width / finger)) for name, width in widths.items()}
        error = max(abs(counts[name] * finger / width - 1) for name, width in widths.items())
        if best is None or error < best[0] - 1e-9:
            best = (error, finger, counts)
    _, finger, counts = best
    return {name: Group(name, round(finger * count, 4), float(length), count)
            for name, count in counts.items()}


def scaled(groups, ratio, keep=("nref",)):
    """Every finger but those kept widened by the ratio, so the currents scale with it."""
    result = {}
    for name, group in groups.items():
        if name in keep:
            result[name] = group
            continue
        finger = round(round(group.finger * ratio / WIDTH_GRID) * WIDTH_GRID, 4)
        if group.finger * ratio < KIT_MIN_WIDTH - 1e-9:
            raise SizingError(f"ota {name}: scaled by {ratio:.4f}, a finger of "
                              f"{group.finger * ratio:.3f} um is below the kit's least width "
                              f"of {KIT_MIN_WIDTH} um")
        result[name] = Group(name, round(finger * group.nf, 4), group.l, group.nf)
    return result


# ----------------------------------------------------------------------
# Conditions of one corner
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Loads:
    c: float              # F, C from vg to vout
    c1: float             # F
    cl: float             # F
    cload: float          # F, at vout

    def phase2(self, c_vg, c_out):
        """Feedback factor and load of phase 2: C1 and CL on vg."""
        shunt = self.c1 + self.cl + c_vg
        beta = self.c / (self.c + shunt)
        return beta, self.cload + c_out + self.c * shunt / (self.c + shunt)

    def phase1(self, c_vg, c_out):
        """Feedback factor and load of phase 1: CL on vout, C1 away."""
        beta = self.c / (self.c + c_vg)
        return beta, self.cload + c_out + self.cl + self.c * c_vg / (self.c + c_vg)


@dataclass(frozen=True)
class Conditions:
    corner: str           # table corner name
    process: str          # tt ss ff
    vdd: float
    vcm: float
    ibias: float
    loads: Loads


# ----------------------------------------------------------------------
# Operating point from the tables
# ----------------------------------------------------------------------

@dataclass
class OperatingPoint:
    nodes: dict           # V: vbn vbp vbpc vbnc t f y x out
    currents: dict        # A: tail src cas in b1 b2 pb ibias
    points: dict          # group: gmid.Point at its own bias
    supply: float         # A from vdd, the bias source included

    def gm(self, group, current):
        return self.points[group].gm_id * current

    def gds(self, group, current):
        point = self.points[group]
        return point.gm_id * current / point.gm_gds


def _magnitudes(value, name):
    if value <= 0:
        raise SizingError(f"ota operating point: {name} = {value:.4g}, the device is off")
    return value


class Lookup:
    """Table lookups of the drawn groups, each moved by its own threshold shift.

    The kit shifts the threshold of a process corner by a term that grows at
    small total widths and lengths, and the tables hold one reference width,
    so the difference is added to every gate voltage here.
    """

    def __init__(self, groups, tables, process):
        self.groups, self.tables = groups, tables
        self.shift = {}
        for name, group in groups.items():
            device = GROUPS[name][0]
            model = kit.vth_shift(device, process)
            delta = (model.at(group.w, group.l)
                     - model.at(tables[device].width, group.l))
            self.shift[name] = delta if device == NFET else -delta

    def point(self, name, vds, vsb, **by):
        group, shift = self.groups[name], self.shift[name]
        if "vgs" in by:
            by = dict(by, vgs=by["vgs"] - shift)
        found = self.tables[GROUPS[name][0]].point(group.l, vds, vsb, **by)
        return dataclasses.replace(found, vgs=found.vgs + shift)

    def current(self, name, vds, vsb, vgs):
        return self.groups[name].w * self.point(name, vds, vsb, vgs=vgs).density

    def diode(self, name, current):
        group = self.groups[name]
        table = self.tables[GROUPS[name][0]]
        return table.vgs_for(group.l, current / group.w) + self.shift[name]


def operating_point(groups, tables, conditions, vout=None, iterations=200):
    """Node voltages, currents and device points, solved by fixed point on the tables."""
    g = groups
    at = Lookup(groups, tables, conditions.process)
    vdd, vcm = conditions.vdd, conditions.vcm
    vout = vcm if vout is None else vout
    ibias = conditions.ibias

    nodes = {"vbn": 0.6, "vbp": vdd - 0.6, "vbpc": vdd - 0.8, "vbnc": 0.7,
             "t": 0.25, "f": vdd - 0.2, "y": 0.15, "x": 0.5, "out": vout}
    try:
        vbn = at.diode("nref", ibias)
        nodes["vbn"] = vbn
        for _ in range(iterations):
            old = dict(nodes)
            tail = at.current("tail", old["t"], 0, vbn)
            b1 = at.current("nbias", old["vbp"], 0, vbn)
            b2 = at.current("nbias", old["vbpc"], 0, vbn)
            vsg = at.diode("pref", b1)
            nodes["vbp"] = vdd - vsg
            src = at.current("psrc", vdd - old["f"], 0, vsg)
            pb = at.current("pbias", vdd - old["vbnc"], 0, vsg)
            nodes["vbnc"] = at.diode("ncasb", pb)
            nodes["vbpc"] = vdd - at.diode("pcasb", b2)

            current_in = tail / 2
            cas = _magnitudes(src - current_in, "cascode current")
            nodes["t"] = vcm - at.point("in", old["f"] - old["t"], old["t"],
                                        density=current_in / g["in"].w).vgs
            nodes["f"] = nodes["vbpc"] + at.point("pcas", old["f"] - vout, vdd - old["f"],
                                                  density=cas / g["pcas"].w).vgs
            nodes["y"] = nodes["vbnc"] - at.point("ncas", vout - old["y"], old["y"],
                                                  density=cas / g["ncas"].w).vgs
            nodes["x"] = at.point("nmir", old["y"], 0, density=cas / g["nmir"].w).vgs
            if max(abs(nodes[key] - old[key]) for key in nodes) < 1e-6:
                break
        else:
            raise SizingError(f"ota operating point at {conditions.corner} does not settle")

        currents = {"tail": tail, "src": src, "cas": cas, "in": current_in,
                    "b1": b1, "b2": b2, "pb": pb, "ibias": ibias}
        points = {
            "in":    at.point("in", nodes["f"] - nodes["t"], nodes["t"],
                              density=current_in / g["in"].w),
            "tail":  at.point("tail", nodes["t"], 0, vgs=vbn),
            "psrc":  at.point("psrc", vdd - nodes["f"], 0, vgs=vdd - nodes["vbp"]),
            "pcas":  at.point("pcas", nodes["f"] - vout, vdd - nodes["f"],
                              density=cas / g["pcas"].w),
            "ncas":  at.point("ncas", vout - nodes["y"], nodes["y"],
                              density=cas / g["ncas"].w),
            "nmir":  at.point("nmir", nodes["y"], 0, density=cas / g["nmir"].w),
            "MNB0":  at.point("nref", vbn, 0, vgs=vbn),
            "MNB1":  at.point("nbias", nodes["vbp"], 0, vgs=vbn),
            "MNB2":  at.point("nbias", nodes["vbpc"], 0, vgs=vbn),
            "MPB0":  at.point("pref", vdd - nodes["vbp"], 0, vgs=vdd - nodes["vbp"]),
            "MPB1":  at.point("pcasb", vdd - nodes["vbpc"], 0, vgs=vdd - nodes["vbpc"]),
            "MPB2":  at.point("pbias", vdd - nodes["vbnc"], 0, vgs=vdd - nodes["vbp"]),
            "MNB3":  at.point("ncasb", nodes["vbnc"], 0, vgs=nodes["vbnc"]),
        }
    except gmid.TableError as error:
        raise SizingError(f"ota operating point at {conditions.corner}, vout "
                          f"{vout:.3f} V: {error}") from None

    supply = 2 * src + b1 + b2 + pb + ibias
    return OperatingPoint(nodes, currents, points, supply)


def at_output(op, groups, tables, conditions, vout, iterations=100):
    """The cascodes and their source nodes moved to another output level."""
    g = groups
    at = Lookup(groups, tables, conditions.process)
    vdd = conditions.vdd
    cas = op.currents["cas"]
    nodes = dict(op.nodes, out=vout)
    try:
        for _ in range(iterations):
            f, y = nodes["f"], nodes["y"]
            pcas = at.point("pcas", f - vout, vdd - f, density=cas / g["pcas"].w)
            ncas = at.point("ncas", vout - y, y, density=cas / g["ncas"].w)
            nodes["f"] = nodes["vbpc"] + pcas.vgs
            nodes["y"] = nodes["vbnc"] - ncas.vgs
            if abs(nodes["f"] - f) + abs(nodes["y"] - y) < 1e-7:
                break
        else:
            raise SizingError(f"ota output at {vout:.3f} V does not settle")
        points = dict(op.points, pcas=pcas, ncas=ncas,
                      psrc=at.point("psrc", vdd - nodes["f"], 0, vgs=vdd - nodes["vbp"]),
                      nmir=at.point("nmir", nodes["y"], 0, density=cas / g["nmir"].w))
    except gmid.TableError as error:
        raise SizingError(f"ota output at {vout:.3f} V, {conditions.corner}: {error}") from None
    return OperatingPoint(nodes, op.currents, points, op.supply)


# ----------------------------------------------------------------------
# Small-signal figures
# ----------------------------------------------------------------------

def gate_capacitance(groups, op):
    """Capacitance at vg from the inverting input's gate."""
    return groups["in"].w * op.points["in"].cgg


# ----------------------------------------------------------------------
# Small-signal network
# ----------------------------------------------------------------------

NODES = ("vg", "inn", "t", "f1", "f2", "x1", "y1", "y2", "out",
         "vbn", "vbp", "vbpc", "vbnc")

# device: group, drain, gate, source, current and operating point; None is
# an AC ground (inp, vdd and vss), and the ibias pin is vbn
DEVICES = {
    "MN1":  ("in",    "f1",   None,   "t",  "in",   "in"),
    "MN2":  ("in",    "f2",   "inn",  "t",  "in",   "in"),
    "MN0":  ("tail",  "t",    "vbn",  None, "tail", "tail"),
    "MP1":  ("psrc",  "f1",   "vbp",  None, "src",  "psrc"),
    "MP2":  ("psrc",  "f2",   "vbp",  None, "src",  "psrc"),
    "MP3":  ("pcas",  "x1",   "vbpc", "f1", "cas",  "pcas"),
    "MP4":  ("pcas",  "out",  "vbpc", "f2", "cas",  "pcas"),
    "MN3":  ("ncas",  "x1",   "vbnc", "y1", "cas",  "ncas"),
    "MN4":  ("ncas",  "out",  "vbnc", "y2", "cas",  "ncas"),
    "MN5":  ("nmir",  "y1",   "x1",   None, "cas",  "nmir"),
    "MN6":  ("nmir",  "y2",   "x1",   None, "cas",  "nmir"),
    "MNB0": ("nref",  "vbn",  "vbn",  None, "ibias", "MNB0"),
    "MNB1": ("nbias", "vbp",  "vbn",  None, "b1",   "MNB1"),
    "MNB2": ("nbias", "vbpc", "vbn",  None, "b2",   "MNB2"),
    "MPB0": ("pref",  "vbp",  "vbp",  None, "b1",   "MPB0"),
    "MPB1": ("pcasb", "vbpc", "vbpc", None, "b2",   "MPB1"),
    "MPB2": ("pbias", "vbnc", "vbp",  None, "pb",   "MPB2"),
    "MNB3": ("ncasb", "vbnc", "vbnc", None, "pb",   "MNB3"),
}
DIFFUSION = 0.29          # um, drain and source length of the kit's schematic symbols
RESISTOR = 1e-12          # S, the bench's 1 TOhm from out to vg
JUNCTION_MAX = 1.8        # V, the greatest reverse bias of the junction tables


def diffusion(group):
    """Drain and source areas and perimeters, as the kit's schematic symbol writes them.

    The perimeters leave out the gate edges, one a finger on each side, which
    the model keeps in cdd and css.
    """
    finger = group.w / group.nf
    drains, sources = (group.nf + 1) // 2, (group.nf + 2) // 2
    return (drains * finger * DIFFUSION,
            2 * drains * (finger + DIFFUSION) - group.nf * finger,
            sources * finger * DIFFUSION,
            2 * sources * (finger + DIFFUSION) - group.nf * finger)


def _bias(node, op):
    return op.nodes[{"f1": "f", "f2": "f", "y1": "y", "y2": "y", "x1": "x"}.get(node, node)]


@dataclass
class Network:
    conductances: list = field(default_factory=list)   # (a, b, S)
    capacitors: list = field(default_factory=list)     # (a, b, F)
    sources: list = field(default_factory=list)        # (from, to, plus, minus, S)
    charges: list = field(default_factory=list)        # ((gate, drain, source), 3 x 3 F)

    def matrix(self, frequencies):
        """Nodal matrix at frequencies in Hz, with one more row and column for a
        voltage source from vg to inn."""
        size = len(NODES) + 1
        index = {node: k for k, node in enumerate(NODES)}
        omega = 2j * math.pi * np.asarray(frequencies, dtype=float)
        matrix = np.zeros((len(omega), size, size), dtype=complex)

        def stamp(a, b, value):
            ia, ib = index.get(a), index.get(b)
            if ia is not None:
                matrix[:, ia, ia] += value
            if ib is not None:
                matrix[:, ib, ib] += value
            if ia is not None and ib is not None:
                matrix[:, ia, ib] -= value
                matrix[:, ib, ia] -= value

        for a, b, value in self.conductances:
            stamp(a, b, value)
        for a, b, value in self.capacitors:
            stamp(a, b, omega * value)
        for terminals, block in self.charges:
            for row, node in enumerate(terminals):
                for column, control in enumerate(terminals):
                    if node is not None and control is not None:
                        matrix[:, index[node], index[control]] += omega * block[row][column]
        for leaving, entering, plus, minus, value in self.sources:
            for node, sign in ((leaving, 1), (entering, -1)):
                if node is None:
                    continue
                for control, weight in ((plus, 1), (minus, -1)):
                    if control is not None:
                        matrix[:, index[node], index[control]] += sign * weight * value

        # v(inn) - v(vg) is the source's voltage; its current leaves vg and enters inn
        branch = size - 1
        matrix[:, index["vg"], branch] += 1
        matrix[:, index["inn"], branch] -= 1
        matrix[:, branch, index["inn"]] += 1
        matrix[:, branch, index["vg"]] -= 1
        return matrix, index


def network(groups, op, tables, vdd):
    """Conductances, capacitors and controlled sources of the OTA at its bias."""
    result = Network()
    for name, (group, drain, gate, source, current, bias) in DEVICES.items():
        point = op.points[bias]
        width = groups[group].w
        gm = point.gm_id * op.currents[current]
        table = tables[GROUPS[group][0]]
        result.sources.append((drain, source, gate, source, gm))
        result.sources.append((drain, source, None, source, gm * point.gmb_gm))
        result.conductances.append((drain, source, gm / point.gm_gds))

        # junctions at their own reverse bias, bulk at vss or vdd
        area_d, perimeter_d, area_s, perimeter_s = diffusion(groups[group])
        pmos = GROUPS[group][0] == PFET
        # kept inside the junction table, whose last point is 1.8 V
        reverse = {node: min(max((vdd - _bias(node, op) if pmos else _bias(node, op))
                                 if node else 0.0, 0.0), JUNCTION_MAX)
                   for node in (drain, source)}
        per_area, per_edge = table.junction(reverse[drain])
        junction_d = per_area * area_d + per_edge * perimeter_d
        per_area, per_edge = table.junction(reverse[source])
        junction_s = per_area * area_s + per_edge * perimeter_s

        # terminal charges against terminal voltages, bulk at an AC ground; the
        # couplings are not reciprocal, csg is well below cgs in weak inversion
        result.charges.append(((gate, drain, source), (
            (width * point.cgg, -width * point.cgd, -width * point.cgs),
            (-width * point.cdg, width * point.cdd + junction_d, -width * point.cds),
            (-width * point.csg, -width * point.csd, width * point.css + junction_s))))
    return result


FREQUENCIES = np.logspace(0, 11, 2201)


def loop_gain(groups, op, tables, loads, phase, vdd, frequencies=FREQUENCIES, strays=None):
    """Loop gain at the inverting input, by voltage and current injection there.

    The network side is vg and the OTA side inn, so the input's own
    capacitance stays in the loop, as in the loop-gain testbench. strays
    (haus.predictions.extracted_wiring.Strays) adds the wiring of the
    extracted OTA and array.
    """
    net = network(groups, op, tables, vdd)
    net.capacitors.append(("vg", "out", loads.c))
    if phase == 2:
        net.capacitors += [("vg", None, loads.c1 + loads.cl), ("out", None, loads.cload)]
    else:
        net.capacitors.append(("out", None, loads.cl + loads.cload))
    if strays is not None:
        net.capacitors += strays.capacitors(phase)
    net.conductances.append(("vg", "out", RESISTOR))

    matrix, index = net.matrix(frequencies)
    branch = len(NODES)
    drive = np.zeros((2, len(matrix), len(NODES) + 1), dtype=complex)
    drive[0, :, branch] = 1.0              # a volt in series
    drive[1, :, index["inn"]] = 1.0        # an ampere into the junction
    voltage, current = (np.linalg.solve(matrix, part[..., None])[..., 0] for part in drive)

    voltage_ratio = -voltage[:, index["vg"]] / voltage[:, index["inn"]]
    into_network = -current[:, branch]
    current_ratio = into_network / (1.0 - into_network)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def open_loop_gain(groups, op, tables, vdd):
    """DC gain from the inverting input to out, out unloaded."""
    net = network(groups, op, tables, vdd)
    matrix, index = net.matrix([0.0])
    drive = np.zeros((1, len(NODES) + 1), dtype=complex)
    drive[0, len(NODES)] = 1.0             # inn a volt above vg, which is grounded below
    matrix[0, index["vg"], :] = 0
    matrix[0, index["vg"], index["vg"]] = 1
    volts = np.linalg.solve(matrix, drive[..., None])[..., 0]
    return -volts[0, index["out"]].real


def crossover(frequencies, ratio):
    """Unity-gain frequency and phase margin of a return ratio; one crossing only."""
    magnitude = np.abs(ratio)
    if abs(np.angle(ratio[0], deg=True)) >= 90:
        raise SizingError(f"the loop gain at {frequencies[0]:g} Hz has a phase of "
                          f"{np.angle(ratio[0], deg=True):.0f} deg, so the loop is not "
                          f"negative feedback")
    above = magnitude >= 1
    edges = np.flatnonzero(above[:-1] != above[1:])
    if len(edges) != 1 or not above[0]:
        raise SizingError(f"the loop gain crosses 1 {len(edges)} times in "
                          f"{frequencies[0]:g} Hz to {frequencies[-1]:g} Hz")
    k = edges[0]
    fraction = math.log(magnitude[k]) / (math.log(magnitude[k]) - math.log(magnitude[k + 1]))
    frequency = math.exp(math.log(frequencies[k])
                         + fraction * (math.log(frequencies[k + 1]) - math.log(frequencies[k])))
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    at = phase[k] + fraction * (phase[k + 1] - phase[k])
    return frequency, 180 + at


def settling_error(groups, op, tables, conditions, window, step, strays=None):
    """Relative error after phase 2: slewing, then exp(-t/tau) at the loop's unity-gain frequency.

    The slewing time counts the loads without wiring; the strays enter the
    unity-gain frequency only.
    """
    loads = conditions.loads
    beta, c_load = loads.phase2(gate_capacitance(groups, op), 0.0)
    ugf, _ = crossover(FREQUENCIES, loop_gain(groups, op, tables, loads, 2, conditions.vdd,
                                              strays=strays))
    tau = 1 / (2 * math.pi * ugf)
    gm = op.gm("in", op.currents["in"])
    tail = op.currents["tail"]
    linear = tail / (gm * beta)
    if step > linear:
        slewing, start = (step - linear) * c_load / tail, linear
    else:
        slewing, start = 0.0, step
    if slewing >= window:
        return 1.0
    return start / step * math.exp(-(window - slewing) / tau)


def gain_curve(groups, op, tables, conditions, levels):
    """DC gain in dB at each output level; None where a device leaves the tables."""
    gains = []
    for vout in levels:
        try:
            moved = at_output(op, groups, tables, conditions, vout)
            gains.append(20 * math.log10(open_loop_gain(groups, moved, tables, conditions.vdd)))
        except SizingError:
            gains.append(None)
    return gains


def swing(groups, op, tables, conditions, floor_db, step=0.005):
    """Lowest and highest output between which the gain stays at or above the floor."""
    edges = []
    for direction in (-1, 1):
        last = conditions.vcm
        gain_last = None
        vout = conditions.vcm
        while 0 < vout < conditions.vdd:
            gain, = gain_curve(groups, op, tables, conditions, [vout])
            if gain is None or gain < floor_db:
                if gain is not None and gain_last is not None:
                    last += direction * step * (gain_last - floor_db) / (gain_last - gain)
                break
            last, gain_last = vout, gain
            vout += direction * step
        edges.append(last)
    if edges[0] >= conditions.vcm or edges[1] <= conditions.vcm:
        raise SizingError(f"ota gain at {conditions.corner} is below {floor_db:g} dB at vcm")
    return tuple(edges)


# ----------------------------------------------------------------------
# Sizing at the slow corner
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Rules:
    window: float             # s of phase 2 left for settling
    step: float               # V, largest output step that must settle
    settling_error: float     # relative
    input_gm_id: float        # 1/V, greatest at the sizing corner
    input_width_min: float    # um
    output_gm_id: float       # 1/V, of the four devices at the output
    output_gm_id_min: float   # 1/V, least allowed
    tail_gm_id: float         # 1/V, of the tail and its mirrors
    phase_margin_min: float   # deg, in both phases at every corner
    gain_min_db: float
    gain_margin_db: float     # kept above gain_min_db in the prediction
    cascode_margin: float     # V of drain-source voltage above saturation
    finger_width: float       # um, aimed; a mirror may draw narrower
    vout_min: float
    vout_max: float


def required_gm(rules, beta, c_load):
    """Least input-device gm that slews and settles the largest step within the window."""
    linear = 2 / (rules.input_gm_id * beta)
    if rules.step > linear:
        budget = ((rules.step - linear) * rules.input_gm_id / 2
                  + math.log(linear / (rules.settling_error * rules.step)) / beta)
    else:
        budget = math.log(1 / rules.settling_error) / beta
    return budget * c_load / rules.window


def input_geometry(table, current, rules, vds, vsb):
    """Shortest grid length whose width at the gm/ID limit reaches the least width."""
    lengths = [length for length in table.lengths if length >= LEAST_LENGTH]
    for length in lengths:
        density = table.point(length, vds, vsb, gm_id=rules.input_gm_id).density
        if current / density >= rules.input_width_min:
            return length, current / density, current
    length = lengths[-1]
    density = table.point(length, vds, vsb, gm_id=rules.input_gm_id).density
    return length, rules.input_width_min, density * rules.input_width_min


def _saturated(table, length, vds_of, gm_id, margin, vsb=0.0, iterations=50):
    """Point at a gm/ID whose drain-source voltage is its own vdsat plus a margin."""
    vds = 0.2
    for _ in range(iterations):
        point = table.point(length, vds_of(vds), vsb, gm_id=gm_id)
        update = point.vdsat + margin
        if abs(update - vds) < 1e-6:
            return point, update
        vds = update
    raise SizingError(f"{table}: saturation voltage at L = {length:g} um does not settle")


def _diode(table, name, target_vgs, current, first_length, finger_width):
    """A diode at the target gate voltage and its current.

    The diode takes the shortest length at which its fingers are as wide as
    the tables' reference, because a narrower finger moves its voltage by the
    model's width effect. Where no length gets there, the longest is used; if
    that is still below the least width, the current is raised to what a
    least-width diode carries.
    """
    lengths = [value for value in table.lengths if value >= first_length]
    for length in lengths:
        density = table.point(length, target_vgs, 0, vgs=target_vgs).density
        if current / density >= table.width - 1e-9:
            return drawn(name, current / density, length, finger_width), current
    if current / density >= KIT_MIN_WIDTH:
        return drawn(name, current / density, lengths[-1], finger_width), current
    return drawn(name, KIT_MIN_WIDTH, lengths[-1], finger_width), KIT_MIN_WIDTH * density


def output_groups(tables, conditions, rules, lengths, current_in, vt):
    """Mirrors, cascodes, tail and bias, NMOS and PMOS each at its own length."""
    n, p = tables[NFET], tables[PFET]
    vdd, vcm, margin = conditions.vdd, conditions.vcm, rules.cascode_margin
    gm_id = rules.output_gm_id
    length_n, length_p = lengths
    cas, src, tail = current_in, 2 * current_in, 2 * current_in
    branch = BIAS_SHARE * current_in
    fm = rules.finger_width

    nmir, y = _saturated(n, length_n, lambda vds: vds, gm_id, margin)
    ncas = n.point(length_n, vcm - y, y, gm_id=gm_id)
    psrc, sd = _saturated(p, length_p, lambda vds: vds, gm_id, margin)
    pcas = p.point(length_p, vdd - sd - vcm, sd, gm_id=gm_id)
    groups = {
        "nmir":  drawn("nmir", cas / nmir.density, length_n, fm),
        "ncas":  drawn("ncas", cas / ncas.density, length_n, fm),
        "pcas":  drawn("pcas", cas / pcas.density, length_p, fm),
    }

    # the tail's mirror takes the shortest length at which its least member is
    # as wide as the tables' reference, because the model's width effect and
    # channel-length modulation move narrow, short members apart; failing that,
    # the shortest at which it is at least the least width
    currents = {"tail": tail, "nref": conditions.ibias, "nbias": branch}
    lengths = [value for value in n.lengths if value >= length_n]
    densities = {length: n.point(length, vt, 0, gm_id=rules.tail_gm_id).density
                 for length in lengths}
    wide = [length for length in lengths
            if min(currents.values()) / densities[length] >= n.width - 1e-9]
    legal = [length for length in lengths
             if min(currents.values()) / densities[length] >= KIT_MIN_WIDTH]
    if not legal:
        raise SizingError(f"ota nbias: {branch * 1e9:.1f} nA at gm/ID {rules.tail_gm_id:g} /V "
                          f"would be below {KIT_MIN_WIDTH} um wide at every length")
    length = (wide or legal)[0]
    density = densities[length]
    groups.update(family({name: current / density for name, current in currents.items()},
                         length, fm))

    groups["ncasb"], diode = _diode(n, "ncasb", y + ncas.vgs, branch, length_n, fm)
    groups.update(family({"psrc": src / psrc.density, "pref": branch / psrc.density,
                          "pbias": diode / psrc.density}, length_p, fm))
    groups["pcasb"], diode = _diode(p, "pcasb", sd + pcas.vgs, branch, length_p, fm)
    if diode != branch:
        raise SizingError(f"ota pcasb: {branch * 1e9:.1f} nA at {sd + pcas.vgs:.3f} V would be "
                          f"below {KIT_MIN_WIDTH} um wide at every length")
    return groups


@dataclass
class Sizing:
    groups: dict
    rules: Rules
    corner: str                    # sizing corner
    gm: float                      # S, input device gm asked for
    ugf_needed: float              # Hz, loop unity-gain frequency of phase 2 asked for
    notes: list = field(default_factory=list)


def gate_area(groups):
    return sum(group.w * group.l * len(GROUPS[name][1]) for name, group in groups.items())


def _judge(groups, tables, conditions, levels, names):
    """Least gain over the levels, least phase margin and least phase-2 unity-gain
    frequency at the named corners."""
    gain, margin, ugf = math.inf, math.inf, math.inf
    for name in names:
        where = conditions[name]
        op = operating_point(groups, tables[name], where)
        gains = gain_curve(groups, op, tables[name], where, levels)
        if any(value is None for value in gains):
            return -math.inf, margin, ugf
        gain = min(gain, *gains)
        for phase in (1, 2):
            crossing, phase_margin = crossover(FREQUENCIES, loop_gain(
                groups, op, tables[name], where.loads, phase, where.vdd))
            margin = min(margin, phase_margin)
            if phase == 2:
                ugf = min(ugf, crossing)
    return gain, margin, ugf


def size(tables, conditions, rules, gm_scale=1.0):
    """The OTA at the slow corner: input pair from settling, the rest from swing and gain.

    tables and conditions map each corner name to its tables and conditions;
    the sizing corner is the one named 'ss'. gm_scale multiplies the input
    gm that settling asks for, and with it every current: the closing step
    sizes the OTA anew with it, so that lengths follow the currents.
    """
    corner = "ss"
    if corner not in conditions:
        raise SizingError("no corner named ss to size at")
    slow = conditions[corner]
    n = tables[corner][NFET]
    vdd, vcm = slow.vdd, slow.vcm

    # input pair from the settling time constant, gate capacitance counted at vg
    c_vg, c_out, vt = 0.0, 0.0, 0.3
    for _ in range(50):
        beta, c_load = slow.loads.phase2(c_vg, c_out)
        gm = required_gm(rules, beta, c_load) * gm_scale
        vds = vdd - 2 * rules.cascode_margin - 0.15 - vt
        try:
            length_in, width_in, current_in = input_geometry(n, gm / rules.input_gm_id, rules,
                                                             vds, vt)
            point = n.point(length_in, vds, vt, gm_id=rules.input_gm_id)
        except gmid.TableError as error:
            raise SizingError(f"ota input pair: {error}") from None
        update = width_in * point.cgg
        vt = max(0.0, vcm - point.vgs)
        if abs(update - c_vg) < 1e-18:
            break
        c_vg = update
    else:
        raise SizingError("ota input pair: the gate capacitance at vg does not settle")
    inputs = drawn("in", width_in, length_in, rules.finger_width, even=True)

    # lengths of the NMOS and PMOS sides: judged first at the sizing corner on three
    # levels, then on five levels at every corner, ranked by the margin on gain and
    # phase margin, each in units of its comparison's tolerance, and the best judged
    # on the whole range
    candidates, tried = [], []
    grid = [value for value in n.lengths if value >= LEAST_LENGTH]
    quick = np.linspace(rules.vout_min, rules.vout_max, 5)
    floor = rules.gain_min_db + rules.gain_margin_db
    needed = gm * beta / (2 * math.pi * c_load)
    for length_n in grid:
        for length_p in grid:
            where = f"L {length_n:g}/{length_p:g} um"
            try:
                groups = output_groups(tables[corner], slow, rules, (length_n, length_p),
                                       current_in, vt)
                groups["in"] = inputs
                gain, margin, ugf = _judge(groups, tables, conditions, quick[::2], [corner])
                if gain >= floor and margin >= rules.phase_margin_min:
                    gain, margin, _ = _judge(groups, tables, conditions, quick,
                                             list(conditions))
            except (gmid.TableError, SizingError) as error:
                tried.append(f"{where}: {error}")
                continue
            slack = min((gain - floor) / GAIN_TOLERANCE_DB,
                        (margin - rules.phase_margin_min) / MARGIN_TOLERANCE_DEG)
            if slack >= 0 and ugf >= UGF_SHARE * needed:
                candidates.append((slack, length_n, length_p, groups))
            else:
                tried.append(f"{where}: {gain:.1f} dB, {margin:.1f} deg, {ugf / 1e6:.2f} MHz")

    levels = np.linspace(rules.vout_min, rules.vout_max, 41)
    for slack, length_n, length_p, groups in sorted(candidates, key=lambda item: -item[0]):
        where = f"L {length_n:g}/{length_p:g} um"
        try:
            gain, margin, _ = _judge(groups, tables, conditions, levels, list(conditions))
        except SizingError as error:
            tried.append(f"{where}: {error}")
            continue
        if gain >= floor and margin >= rules.phase_margin_min:
            sizing = Sizing({name: groups[name] for name in GROUPS}, rules, corner, gm, needed)
            check_rules(sizing, tables, conditions)
            return sizing
        tried.append(f"{where}: {gain:.1f} dB, {margin:.1f} deg")
    raise SizingError(f"ota: no lengths hold {floor:g} dB over {rules.vout_min:g} V to "
                      f"{rules.vout_max:g} V with {rules.phase_margin_min:g} deg of phase "
                      f"margin ({'; '.join(tried[-6:])})")


def check_rules(sizing, tables, conditions):
    """gm/ID of the input pair and of the output devices at the sizing corner."""
    for group in sizing.groups.values():
        if group.finger < KIT_MIN_WIDTH - 1e-9:
            raise SizingError(f"ota {group.name}: finger {group.finger:.3f} um")
    slow = conditions[sizing.corner]
    op = operating_point(sizing.groups, tables[sizing.corner], slow)
    rules = sizing.rules
    gm_id = op.points["in"].gm_id
    if gm_id > rules.input_gm_id * 1.02:
        raise SizingError(f"ota input pair: gm/ID {gm_id:.2f} /V at {sizing.corner}, above "
                          f"{rules.input_gm_id:g} /V")
    for name in ("psrc", "pcas", "ncas", "nmir"):
        value = op.points[name].gm_id
        if value < rules.output_gm_id_min:
            raise SizingError(f"ota {name}: gm/ID {value:.2f} /V at {sizing.corner}, below "
                              f"{rules.output_gm_id_min:g} /V")


# ----------------------------------------------------------------------
# Predictions at each corner
# ----------------------------------------------------------------------

UNITS = {
    "ota.gain_db":                    "dB",
    "ota.swing_low_v":                "V",
    "ota.swing_high_v":               "V",
    "ota.current_ua":                 "uA",
    "ota.ugf1_hz":                    "Hz",
    "ota.pm1_deg":                    "deg",
    "ota.ugf2_hz":                    "Hz",
    "ota.pm2_deg":                    "deg",
    "ota.settling_pct":               "%",
    "ota_input_quarter.settling_pct": "%",
}


def quartered(groups, finger_width):
    """The ota_input_quarter variant: the input pair a quarter as wide."""
    inputs = groups["in"]
    return dict(groups, **{"in": drawn("in", inputs.w / 4, inputs.l, finger_width, even=True)})


def predict(sizing, tables, conditions, window, step, points=101, strays=None):
    """Rows (figure, corner, value) of the OTA at every corner.

    With strays the loop figures and the settling count the extracted wiring;
    the ota_input_quarter variant takes the full pair's wiring.
    """
    rules = sizing.rules
    levels = np.linspace(rules.vout_min, rules.vout_max, points)
    rows = []
    for name, where in conditions.items():
        op = operating_point(sizing.groups, tables[name], where)
        gains = gain_curve(sizing.groups, op, tables[name], where, levels)
        if any(gain is None for gain in gains):
            raise SizingError(f"ota at {name}: a device leaves the tables inside the range")
        low, high = swing(sizing.groups, op, tables[name], where, rules.gain_min_db)
        figures = {
            "ota.gain_db":      min(gains),
            "ota.swing_low_v":  low,
            "ota.swing_high_v": high,
            "ota.current_ua":   op.supply * 1e6,
        }
        for phase in (1, 2):
            ugf, margin = crossover(FREQUENCIES, loop_gain(sizing.groups, op, tables[name],
                                                           where.loads, phase, where.vdd,
                                                           strays=strays))
            figures[f"ota.ugf{phase}_hz"] = ugf
            figures[f"ota.pm{phase}_deg"] = margin
        figures["ota.settling_pct"] = 100 * settling_error(sizing.groups, op, tables[name],
                                                           where, window, step, strays)
        variant = quartered(sizing.groups, rules.finger_width)
        op = operating_point(variant, tables[name], where)
        figures["ota_input_quarter.settling_pct"] = 100 * settling_error(
            variant, op, tables[name], where, window, step, strays)
        rows += [(figure, name, value) for figure, value in figures.items()]
    return rows
