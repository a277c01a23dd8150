# ----------------------------------------------------------------------
# ota.py  Sizing and predictions of the folded-cascode OTA
# ----------------------------------------------------------------------

import dataclasses
import math
from dataclasses import dataclass, field

import numpy as np

from . import gmid

KIT_MIN_WIDTH = 0.42     # um, least width of nfet_01v8 and pfet_01v8
WIDTH_GRID    = 0.01     # um, finger widths are rounded to this
LEAST_LENGTH  = 0.5      # um, shortest length of the mirrors and cascodes
BIAS_SHARE    = 0.5      # bias branch current over the input device current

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


def drawn(name, width, length, finger_max, even=False):
    """A group with its width split into fingers on the width grid."""
    if not math.isfinite(width) or width <= 0:
        raise SizingError(f"ota {name}: width {width:g} um")
    fingers = max(1, math.ceil(width / finger_max - 1e-9))
    if even and fingers % 2 and width / (fingers + 1) >= KIT_MIN_WIDTH:
        fingers += 1
    if width / fingers < KIT_MIN_WIDTH - 1e-9:
        raise SizingError(f"ota {name}: a finger of {width / fingers:.3f} um is below the "
                          f"kit's least width of {KIT_MIN_WIDTH} um")
    finger = round(round(width / fingers / WIDTH_GRID) * WIDTH_GRID, 4)
    return Group(name, round(finger * fingers, 4), float(length), fingers)


def scaled(groups, ratio, keep=("nref",), finger_max=4.0):
    """Every width but those kept times the ratio, so the currents scale with it."""
    result = {}
    for name, group in groups.items():
        if name in keep:
            result[name] = group
        else:
            result[name] = drawn(name, group.w * ratio, group.l, finger_max, even=name == "in")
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


def operating_point(groups, tables, conditions, vout=None, iterations=200):
    """Node voltages, currents and device points, solved by fixed point on the tables."""
    n, p = tables[NFET], tables[PFET]
    g = groups
    vdd, vcm = conditions.vdd, conditions.vcm
    vout = vcm if vout is None else vout
    ibias = conditions.ibias

    nodes = {"vbn": 0.6, "vbp": vdd - 0.6, "vbpc": vdd - 0.8, "vbnc": 0.7,
             "t": 0.25, "f": vdd - 0.2, "y": 0.15, "x": 0.5, "out": vout}
    try:
        vbn = n.vgs_for(g["nref"].l, ibias / g["nref"].w)
        nodes["vbn"] = vbn
        for _ in range(iterations):
            old = dict(nodes)
            tail = g["tail"].w * n.point(g["tail"].l, nodes["t"], 0, vgs=vbn).density
            b1 = g["nbias"].w * n.point(g["nbias"].l, old["vbp"], 0, vgs=vbn).density
            b2 = g["nbias"].w * n.point(g["nbias"].l, old["vbpc"], 0, vgs=vbn).density
            vsg = p.vgs_for(g["pref"].l, b1 / g["pref"].w)
            nodes["vbp"] = vdd - vsg
            src = g["psrc"].w * p.point(g["psrc"].l, vdd - old["f"], 0, vgs=vsg).density
            pb = g["pbias"].w * p.point(g["pbias"].l, vdd - old["vbnc"], 0, vgs=vsg).density
            nodes["vbnc"] = n.vgs_for(g["ncasb"].l, pb / g["ncasb"].w)
            nodes["vbpc"] = vdd - p.vgs_for(g["pcasb"].l, b2 / g["pcasb"].w)

            current_in = tail / 2
            cas = _magnitudes(src - current_in, "cascode current")
            nodes["t"] = vcm - n.point(g["in"].l, old["f"] - old["t"], old["t"],
                                       density=current_in / g["in"].w).vgs
            nodes["f"] = nodes["vbpc"] + p.point(g["pcas"].l, old["f"] - vout, vdd - old["f"],
                                                 density=cas / g["pcas"].w).vgs
            nodes["y"] = nodes["vbnc"] - n.point(g["ncas"].l, vout - old["y"], old["y"],
                                                 density=cas / g["ncas"].w).vgs
            nodes["x"] = n.point(g["nmir"].l, old["y"], 0, density=cas / g["nmir"].w).vgs
            if max(abs(nodes[key] - old[key]) for key in nodes) < 1e-6:
                break
        else:
            raise SizingError(f"ota operating point at {conditions.corner} does not settle")

        currents = {"tail": tail, "src": src, "cas": cas, "in": current_in,
                    "b1": b1, "b2": b2, "pb": pb, "ibias": ibias}
        points = {
            "in":    n.point(g["in"].l, nodes["f"] - nodes["t"], nodes["t"],
                             density=current_in / g["in"].w),
            "tail":  n.point(g["tail"].l, nodes["t"], 0, vgs=vbn),
            "psrc":  p.point(g["psrc"].l, vdd - nodes["f"], 0, vgs=vdd - nodes["vbp"]),
            "pcas":  p.point(g["pcas"].l, nodes["f"] - vout, vdd - nodes["f"],
                             density=cas / g["pcas"].w),
            "ncas":  n.point(g["ncas"].l, vout - nodes["y"], nodes["y"],
                             density=cas / g["ncas"].w),
            "nmir":  n.point(g["nmir"].l, nodes["y"], 0, density=cas / g["nmir"].w),
        }
    except gmid.TableError as error:
        raise SizingError(f"ota operating point at {conditions.corner}, vout "
                          f"{vout:.3f} V: {error}") from None

    supply = 2 * src + b1 + b2 + pb + ibias
    return OperatingPoint(nodes, currents, points, supply)


def at_output(op, groups, tables, conditions, vout, iterations=100):
    """The cascodes and their source nodes moved to another output level."""
    n, p = tables[NFET], tables[PFET]
    g = groups
    vdd = conditions.vdd
    cas = op.currents["cas"]
    nodes = dict(op.nodes, out=vout)
    try:
        for _ in range(iterations):
            f, y = nodes["f"], nodes["y"]
            pcas = p.point(g["pcas"].l, f - vout, vdd - f, density=cas / g["pcas"].w)
            ncas = n.point(g["ncas"].l, vout - y, y, density=cas / g["ncas"].w)
            nodes["f"] = nodes["vbpc"] + pcas.vgs
            nodes["y"] = nodes["vbnc"] - ncas.vgs
            if abs(nodes["f"] - f) + abs(nodes["y"] - y) < 1e-7:
                break
        else:
            raise SizingError(f"ota output at {vout:.3f} V does not settle")
        points = dict(op.points, pcas=pcas, ncas=ncas,
                      psrc=p.point(g["psrc"].l, vdd - nodes["f"], 0, vgs=vdd - nodes["vbp"]),
                      nmir=n.point(g["nmir"].l, nodes["y"], 0, density=cas / g["nmir"].w))
    except gmid.TableError as error:
        raise SizingError(f"ota output at {vout:.3f} V, {conditions.corner}: {error}") from None
    return OperatingPoint(nodes, op.currents, points, op.supply)


# ----------------------------------------------------------------------
# Small-signal figures
# ----------------------------------------------------------------------

def output_resistance(op):
    cas, src, current_in = op.currents["cas"], op.currents["src"], op.currents["in"]
    down = op.points["ncas"]
    gm = op.gm("ncas", cas) * (1 + down.gmb_gm)
    gds_cascode, gds_mirror = op.gds("ncas", cas), op.gds("nmir", cas)
    r_down = 1 / gds_cascode + 1 / gds_mirror + gm / (gds_cascode * gds_mirror)

    up = op.points["pcas"]
    gm = op.gm("pcas", cas) * (1 + up.gmb_gm)
    gds_cascode = op.gds("pcas", cas)
    r_source = 1 / (op.gds("psrc", src) + op.gds("in", current_in))
    r_up = 1 / gds_cascode + r_source + gm * r_source / gds_cascode
    return r_down * r_up / (r_down + r_up)


def dc_gain(op):
    return op.gm("in", op.currents["in"]) * output_resistance(op)


def capacitances(groups, op):
    """Capacitance of vg (the input gate), out, the folding nodes and the mirror gate."""
    points, g = op.points, groups
    return {
        "vg":  g["in"].w * points["in"].cgg,
        "out": g["pcas"].w * points["pcas"].cdd + g["ncas"].w * points["ncas"].cdd,
        "f":   (g["in"].w * points["in"].cdd + g["psrc"].w * points["psrc"].cdd
                + g["pcas"].w * points["pcas"].cgs),
        "x":   (2 * g["nmir"].w * points["nmir"].cgg + g["ncas"].w * points["ncas"].cdd
                + g["pcas"].w * points["pcas"].cdd),
    }


FREQUENCIES = np.logspace(0, 11, 2201)


def loop_gain(groups, op, loads, phase, frequencies=FREQUENCIES):
    """Return ratio of the OTA in a phase's feedback network.

    Half of the signal current reaches out through the folding node f2, the
    other half through f1 and the mirror, with one pole at each node.
    """
    caps = capacitances(groups, op)
    feedback = loads.phase1 if phase == 1 else loads.phase2
    beta, c_load = feedback(caps["vg"], caps["out"])
    cas = op.currents["cas"]
    pcas = op.points["pcas"]
    folding = op.gm("pcas", cas) * (1 + pcas.gmb_gm) / caps["f"]
    mirror = op.gm("nmir", cas) / caps["x"]
    resistance = output_resistance(op)

    s = 2j * math.pi * frequencies
    direct = 1 / (1 + s / folding)
    through_mirror = direct / (1 + s / mirror)
    output = resistance / (1 + s * resistance * c_load)
    return beta * op.gm("in", op.currents["in"]) * output * (direct + through_mirror) / 2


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


def settling_error(groups, op, loads, window, step):
    """Relative error after the phase: slewing, then one time constant's decay."""
    caps = capacitances(groups, op)
    beta, c_load = loads.phase2(caps["vg"], caps["out"])
    gm = op.gm("in", op.currents["in"])
    tail = op.currents["tail"]
    tau = c_load / (beta * gm)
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
            gains.append(20 * math.log10(dc_gain(at_output(op, groups, tables, conditions,
                                                           vout))))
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
    finger_max: float         # um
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


def _diode(table, name, target_vgs, current, first_length, finger_max):
    """A diode at the target gate voltage and its current.

    The current is the branch's where some length makes the diode at least the
    least width; otherwise it is raised to what a least-width diode at the
    longest length carries.
    """
    lengths = [value for value in table.lengths if value >= first_length]
    for length in lengths:
        density = table.point(length, target_vgs, 0, vgs=target_vgs).density
        if current / density >= KIT_MIN_WIDTH:
            return drawn(name, current / density, length, finger_max), current
    raised = KIT_MIN_WIDTH * density
    return drawn(name, KIT_MIN_WIDTH, lengths[-1], finger_max), raised


def output_groups(tables, conditions, rules, lengths, current_in, vt):
    """Mirrors, cascodes, tail and bias, NMOS and PMOS each at its own length."""
    n, p = tables[NFET], tables[PFET]
    vdd, vcm, margin = conditions.vdd, conditions.vcm, rules.cascode_margin
    gm_id = rules.output_gm_id
    length_n, length_p = lengths
    cas, src, tail = current_in, 2 * current_in, 2 * current_in
    branch = BIAS_SHARE * current_in
    fm = rules.finger_max

    nmir, y = _saturated(n, length_n, lambda vds: vds, gm_id, margin)
    ncas = n.point(length_n, vcm - y, y, gm_id=gm_id)
    psrc, sd = _saturated(p, length_p, lambda vds: vds, gm_id, margin)
    pcas = p.point(length_p, vdd - sd - vcm, sd, gm_id=gm_id)
    groups = {
        "nmir":  drawn("nmir", cas / nmir.density, length_n, fm),
        "ncas":  drawn("ncas", cas / ncas.density, length_n, fm),
        "psrc":  drawn("psrc", src / psrc.density, length_p, fm),
        "pcas":  drawn("pcas", cas / pcas.density, length_p, fm),
        "pref":  drawn("pref", branch / psrc.density, length_p, fm),
    }

    # the tail's mirror family takes a longer length where its least member would
    # otherwise be narrower than the kit allows
    family = {"tail": tail, "nref": conditions.ibias, "nbias": branch}
    for length in (value for value in n.lengths if value >= length_n):
        density = n.point(length, vt, 0, gm_id=rules.tail_gm_id).density
        if min(family.values()) / density >= KIT_MIN_WIDTH:
            break
    else:
        raise SizingError(f"ota nbias: {branch * 1e9:.1f} nA at gm/ID {rules.tail_gm_id:g} /V "
                          f"would be below {KIT_MIN_WIDTH} um wide at every length")
    groups.update({name: drawn(name, current / density, length, fm)
                   for name, current in family.items()})
    groups["ncasb"], diode = _diode(n, "ncasb", y + ncas.vgs, branch, length_n, fm)
    groups["pbias"] = drawn("pbias", diode / psrc.density, length_p, fm)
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


def _judge(groups, tables, conditions, rules, levels, names):
    """Least gain over the levels and least phase margin at the named corners."""
    gain, margin = math.inf, math.inf
    for name in names:
        where = conditions[name]
        op = operating_point(groups, tables[name], where)
        gains = gain_curve(groups, op, tables[name], where, levels)
        if any(value is None for value in gains):
            return -math.inf, margin
        gain = min(gain, *gains)
        for phase in (1, 2):
            margin = min(margin, crossover(FREQUENCIES, loop_gain(groups, op, where.loads,
                                                                  phase))[1])
    return gain, margin


def size(tables, conditions, rules):
    """The OTA at the slow corner: input pair from settling, the rest from swing and gain.

    tables and conditions map each corner name to its tables and conditions;
    the sizing corner is the one named 'ss'.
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
        gm = required_gm(rules, beta, c_load)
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
    inputs = drawn("in", width_in, length_in, rules.finger_max, even=True)

    # lengths of the NMOS and PMOS sides: the least gate area whose gain and phase
    # margin hold, judged first at the sizing corner on three levels, then everywhere
    candidates, tried = [], []
    grid = [value for value in n.lengths if value >= LEAST_LENGTH]
    quick = [rules.vout_min, vcm, rules.vout_max]
    floor = rules.gain_min_db + rules.gain_margin_db
    for length_n in grid:
        for length_p in grid:
            try:
                groups = output_groups(tables[corner], slow, rules, (length_n, length_p),
                                       current_in, vt)
                groups["in"] = inputs
                gain, margin = _judge(groups, tables, conditions, rules, quick, [corner])
            except (gmid.TableError, SizingError) as error:
                tried.append(f"L {length_n:g}/{length_p:g} um: {error}")
                continue
            if gain >= floor and margin >= rules.phase_margin_min:
                candidates.append((gate_area(groups), length_n, length_p, groups))
            else:
                tried.append(f"L {length_n:g}/{length_p:g} um: {gain:.1f} dB, "
                             f"{margin:.1f} deg at {corner}")

    levels = np.linspace(rules.vout_min, rules.vout_max, 41)
    for area, length_n, length_p, groups in sorted(candidates, key=lambda item: item[0]):
        try:
            gain, margin = _judge(groups, tables, conditions, rules, levels, list(conditions))
        except SizingError as error:
            tried.append(f"L {length_n:g}/{length_p:g} um: {error}")
            continue
        if gain >= floor and margin >= rules.phase_margin_min:
            sizing = Sizing({name: groups[name] for name in GROUPS}, rules, corner, gm,
                            gm * beta / (2 * math.pi * c_load))
            check_rules(sizing, tables, conditions)
            return sizing
        tried.append(f"L {length_n:g}/{length_p:g} um: {gain:.1f} dB, {margin:.1f} deg")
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


def quartered(groups, finger_max):
    """The ota_input_quarter variant: the input pair a quarter as wide."""
    inputs = groups["in"]
    return dict(groups, **{"in": drawn("in", inputs.w / 4, inputs.l, finger_max, even=True)})


def predict(sizing, tables, conditions, window, step, points=101):
    """Rows (figure, corner, value) of the OTA at every corner."""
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
            ugf, margin = crossover(FREQUENCIES, loop_gain(sizing.groups, op, where.loads, phase))
            figures[f"ota.ugf{phase}_hz"] = ugf
            figures[f"ota.pm{phase}_deg"] = margin
        figures["ota.settling_pct"] = 100 * settling_error(sizing.groups, op, where.loads,
                                                           window, step)
        variant = quartered(sizing.groups, rules.finger_max)
        op = operating_point(variant, tables[name], where)
        figures["ota_input_quarter.settling_pct"] = 100 * settling_error(
            variant, op, where.loads, window, step)
        rows += [(figure, name, value) for figure, value in figures.items()]
    return rows
