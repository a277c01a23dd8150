# ----------------------------------------------------------------------
# array_predict.py  Weight and leak decay of the wired array
# ----------------------------------------------------------------------

import argparse
import csv
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import kit, spec
from . import extracted_wiring

PINS  = extracted_wiring.ARRAY_PINS
MODEL = "sky130_fd_pr__cap_mim_m3_1"

# unit kinds by (top, bottom)
KINDS = {
    ("vg",  "vout"): "c",
    ("b",   "a"):    "c1",
    ("l",   "vcm"):  "cl",
    ("vss", "vss"):  "dummy",
}

WEIGHT_SHIFT_MAX = 5e-4     # relative to C1/C
DECAY_SHIFT_MAX  = 0.05     # relative to CL/C
SPEC_TOLERANCE   = 1e-9     # unit ratios against the spec file's weight and leak
LARGEST          = 3        # shares printed for each figure

HEADER = ("figure", "cap", "coupling", "value", "unit")

DEVICE    = re.compile(r"^[Xx]\S*\s+(\S+)\s+(\S+)\s+(\S+)((?:\s+\S+)*)\s*$")
PARAMETER = re.compile(r"^(\w+)=(\S+)$")

# roles of a node in one phase besides a driven voltage
GROUND = "ground"           # joined to vg, held at vcm by the OTA
OUT    = "out"              # driven by the OTA with vout
FLOAT  = "float"


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class Unit:
    name: str
    kind: str
    top: str
    bottom: str
    width: float            # um, drawn
    length: float


@dataclass(frozen=True)
class Array:
    path: Path
    units: tuple
    couplings: dict         # (net, net) in alphabetical order -> F, lines of one pair summed

    def count(self, kind):
        return sum(unit.kind == kind for unit in self.units)

    def wiring(self):
        return sum(self.couplings.values())


@dataclass(frozen=True)
class Figures:
    cap_set: str
    c: float                # F of the units alone
    c1: float
    cl: float
    weight: float           # with every coupling
    weight_ideal: float     # without any
    decay: float
    decay_ideal: float
    weight_shares: dict     # coupling -> ppm of the ideal weight
    decay_shares: dict      # coupling -> % of the ideal decay

    @property
    def weight_shift_ppm(self):
        return (self.weight - self.weight_ideal) / self.weight_ideal * 1e6

    @property
    def decay_shift_pct(self):
        return (self.decay - self.decay_ideal) / self.decay_ideal * 100

    @property
    def weight_holds(self):
        return abs(self.weight_shift_ppm) <= WEIGHT_SHIFT_MAX * 1e6

    @property
    def decay_holds(self):
        return abs(self.decay_shift_pct) <= DECAY_SHIFT_MAX * 100


def label(pair):
    return "-".join(pair)


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

def _net(net, where):
    if net not in PINS:
        raise ModelError(f"{where}: net {net!r} is not one of {' '.join(PINS)}")
    return net


def _unit(line, where):
    found = DEVICE.match(line)
    if not found:
        raise ModelError(f"{where}: cannot read the device line {line[:60]!r}")
    top, bottom, model, rest = found.groups()
    top, bottom = extracted_wiring.net_of(top), extracted_wiring.net_of(bottom)
    if model != MODEL:
        raise ModelError(f"{where}: device {model!r} is not a {MODEL}")
    _net(top, where)
    _net(bottom, where)
    if (top, bottom) not in KINDS:
        raise ModelError(f"{where}: unit from {top} to {bottom} is none of C (vg vout), "
                         f"C1 (b a), CL (l vcm) and dummy (vss vss)")

    sizes = {}
    for word in rest.split():
        parameter = PARAMETER.match(word)
        if not parameter or parameter.group(1).lower() not in ("w", "l"):
            raise ModelError(f"{where}: parameter {word!r} is not w= or l=")
        name = parameter.group(1).lower()
        if name in sizes:
            raise ModelError(f"{where}: {name}= given twice")
        try:
            value = float(parameter.group(2))
        except ValueError:
            raise ModelError(f"{where}: {name}={parameter.group(2)!r} is not a number") from None
        if not (math.isfinite(value) and value > 0):
            raise ModelError(f"{where}: {name}={parameter.group(2)} is not positive")
        sizes[name] = value
    if set(sizes) != {"w", "l"}:
        raise ModelError(f"{where}: unit without w= and l=")
    name = line.split()[0]
    return Unit(name, KINDS[top, bottom], top, bottom, sizes["w"], sizes["l"])


def read(path):
    """Units and couplings of a cap_array netlist, schematic or extracted."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: cap_array netlist missing")
    try:
        wiring = extracted_wiring.read(path, "cap_array", PINS)
    except extracted_wiring.StrayError as error:
        raise ModelError(str(error)) from None

    units = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if line[:1] in ("X", "x"):
            units.append(_unit(line.rstrip(), f"{path}:{number}"))
    for kind, name in (("c", "C"), ("c1", "C1"), ("cl", "CL")):
        if not any(unit.kind == kind for unit in units):
            raise ModelError(f"{path}: no unit of {name}")

    couplings = {}
    for a, b, value in wiring:
        _net(a, f"{path}: capacitor {a} {b}")
        _net(b, f"{path}: capacitor {a} {b}")
        if a == b:
            continue
        pair = tuple(sorted((a, b)))
        couplings[pair] = couplings.get(pair, 0.0) + value
    return Array(path, tuple(units), couplings)


# ----------------------------------------------------------------------
# Charge model
# ----------------------------------------------------------------------

def roles(phase, leak, vin):
    """Each node's role at the end of a phase, voltages relative to vcm."""
    if phase == 1:
        return {"vg": GROUND, "vout": OUT, "a": 0.0, "b": 0.0,
                "l": OUT if leak else FLOAT, "vcm": 0.0, "vss": 0.0}
    return {"vg": GROUND, "vout": OUT, "a": vin, "b": GROUND,
            "l": GROUND if leak else FLOAT, "vcm": 0.0, "vss": 0.0}


def matrix(branches):
    """Capacitance matrix of (net, net, C) branches, so that charges = matrix @ voltages."""
    size = len(PINS)
    found = np.zeros((size, size))
    for a, b, value in branches:
        i, j = PINS.index(a), PINS.index(b)
        if i == j:
            continue
        found[i, i] += value
        found[j, j] += value
        found[i, j] -= value
        found[j, i] -= value
    return found


def settle(capacitance, phase_roles, before):
    """Node voltages at the end of a phase from those at the end of the phase before.

    Charge is conserved on the group at virtual ground and on every floating
    node, which gives one equation for each unknown: vout and the floating
    voltages.
    """
    size = len(PINS)
    floating = [index for index, net in enumerate(PINS) if phase_roles[net] == FLOAT]
    fixed = np.zeros(size)
    spread = np.zeros((size, 1 + len(floating)))
    select = np.zeros((1 + len(floating), size))
    for index, net in enumerate(PINS):
        role = phase_roles[net]
        if role == GROUND:
            select[0, index] = 1.0
        elif role == OUT:
            spread[index, 0] = 1.0
        elif role == FLOAT:
            column = 1 + floating.index(index)
            spread[index, column] = 1.0
            select[column, index] = 1.0
        else:
            fixed[index] = role

    system = select @ capacitance @ spread
    kept = select @ (capacitance @ before - capacitance @ fixed)
    try:
        unknowns = np.linalg.solve(system, kept)
    except np.linalg.LinAlgError:
        raise ModelError("no capacitance ties vout or a floating node to the network, so the "
                         "charges do not set their voltages") from None
    return fixed + spread @ unknowns


def cycle(capacitance, leak, vin, state):
    """Phase 2 then phase 1, from and to the end of a phase 1."""
    after = settle(capacitance, roles(2, leak, vin), state)
    return settle(capacitance, roles(1, leak, vin), after)


def weight_of(capacitance, vin=1.0):
    """-(x(n+1) - x(n))/vin with the leak off."""
    vout = PINS.index("vout")
    state = np.zeros(len(PINS))
    return -(cycle(capacitance, False, vin, state)[vout] - state[vout]) / vin


def decay_of(capacitance):
    """1 - x(n+1)/x(n) with the leak on and vin at vcm."""
    vout = PINS.index("vout")
    state = np.zeros(len(PINS))
    state[vout] = state[PINS.index("l")] = 1.0
    return 1.0 - cycle(capacitance, True, 0.0, state)[vout] / state[vout]


# ----------------------------------------------------------------------
# Figures and shares
# ----------------------------------------------------------------------

def unit_branches(array, mim):
    """Units as branches, in F, dummies left out."""
    return [(unit.top, unit.bottom, mim.unit(unit.width, unit.length))
            for unit in array.units if unit.kind != "dummy"]


def figures(array, cap_set="nom"):
    mim = kit.mim(cap_set)
    units = unit_branches(array, mim)

    # The network is solved in units of one C unit, so that unit counts stay
    # whole numbers and the figures without wiring come out as exact ratios.
    scale = next(value for top, _, value in units if top == "vg")
    units = [(top, bottom, value / scale) for top, bottom, value in units]
    couplings = {pair: value / scale for pair, value in array.couplings.items()}

    def solved(left_out=None, wired=True):
        branches = list(units)
        if wired:
            branches += [(a, b, value) for (a, b), value in couplings.items()
                         if (a, b) != left_out]
        capacitance = matrix(branches)
        return weight_of(capacitance), decay_of(capacitance)

    weight, decay = solved()
    weight_ideal, decay_ideal = solved(wired=False)
    weight_shares, decay_shares = {}, {}
    for pair in couplings:
        weight_without, decay_without = solved(left_out=pair)
        weight_shares[pair] = (weight - weight_without) / weight_ideal * 1e6
        decay_shares[pair] = (decay - decay_without) / decay_ideal * 100

    def total(kind):
        return sum(value for top, bottom, value in units if KINDS[top, bottom] == kind) * scale

    return Figures(cap_set, total("c"), total("c1"), total("cl"), weight, weight_ideal, decay,
                   decay_ideal, weight_shares, decay_shares)


def largest(shares, count=LARGEST):
    """The count shares of greatest size, greatest first."""
    return sorted(shares.items(), key=lambda item: -abs(item[1]))[:count]


def check_spec(array, loaded, found):
    """The array's unit ratios against the spec file's weight and leak."""
    for name, ratio, key in (("C1/C", found.weight_ideal, "design.weight"),
                             ("CL/C", found.decay_ideal, "design.leak")):
        wanted = loaded[key]
        if abs(ratio - wanted) > SPEC_TOLERANCE * wanted:
            raise ModelError(f"{array.path}: {name} of the units is {ratio:.6g}, {loaded.path} "
                             f"has {key} {wanted:g}")


def misses(found_list, gated=("weight", "decay")):
    lines = []
    for found in found_list:
        if "weight" in gated and not found.weight_holds:
            lines.append(f"the wiring moves the weight by {found.weight_shift_ppm:+.0f} ppm at "
                         f"{found.cap_set}, beyond {WEIGHT_SHIFT_MAX * 1e6:.0f} ppm")
        if "decay" in gated and not found.decay_holds:
            lines.append(f"the wiring moves the leak decay by {found.decay_shift_pct:+.2f} % of L "
                         f"at {found.cap_set}, beyond {DECAY_SHIFT_MAX * 100:g} %")
    return lines


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def write_csv(path, found_list):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(HEADER)
        for found in found_list:
            cap = found.cap_set
            writer.writerow(["weight", cap, "all", f"{found.weight:.9g}", ""])
            writer.writerow(["weight", cap, "none", f"{found.weight_ideal:.9g}", ""])
            writer.writerow(["weight_shift", cap, "all", f"{found.weight_shift_ppm:.6g}", "ppm"])
            writer.writerow(["decay", cap, "all", f"{found.decay:.9g}", ""])
            writer.writerow(["decay", cap, "none", f"{found.decay_ideal:.9g}", ""])
            writer.writerow(["decay_shift", cap, "all", f"{found.decay_shift_pct:.6g}", "%"])
            for pair, value in found.weight_shares.items():
                writer.writerow(["weight_share", cap, label(pair), f"{value:.6g}", "ppm"])
            for pair, value in found.decay_shares.items():
                writer.writerow(["decay_share", cap, label(pair), f"{value:.6g}", "%"])
    return path


def summary(array):
    units = [unit for unit in array.units if unit.kind != "dummy"]
    sizes = sorted({(unit.width, unit.length) for unit in units})
    size = " and ".join(f"{width:g} x {length:g} um" for width, length in sizes)
    return (f"{array.path}: {array.count('c')} C, {array.count('c1')} C1, {array.count('cl')} CL "
            f"and {array.count('dummy')} dummy units of {size}, {len(array.couplings)} couplings "
            f"of {array.wiring() * 1e15:.2f} fF")


def figure_table(found_list):
    lines = [f"  {'cap':<6}{'C fF':>9}{'weight':>11}{'no wiring':>11}{'ppm':>9}"
             f"{'decay':>11}{'no wiring':>11}{'% of L':>9}  result"]
    for found in found_list:
        result = "holds" if found.weight_holds and found.decay_holds else "misses"
        lines.append(f"  {found.cap_set:<6}{found.c * 1e15:9.2f}{found.weight:11.6f}"
                     f"{found.weight_ideal:11.6f}{found.weight_shift_ppm:+9.0f}"
                     f"{found.decay:11.6f}{found.decay_ideal:11.6f}{found.decay_shift_pct:+9.2f}"
                     f"  {result}")
    return "\n".join(lines)


def share_table(found_list, count=LARGEST):
    lines = [f"  largest shares, the figure with every coupling less the figure without one"]
    lines.append(f"  {'cap':<6}{'weight':<12}{'ppm':>9}    {'decay':<12}{'% of L':>8}")
    for found in found_list:
        weights = largest(found.weight_shares, count)
        decays = largest(found.decay_shares, count)
        for rank in range(max(len(weights), len(decays))):
            cap = found.cap_set if rank == 0 else ""
            left = (f"{label(weights[rank][0]):<12}{weights[rank][1]:+9.1f}"
                    if rank < len(weights) else " " * 21)
            right = (f"{label(decays[rank][0]):<12}{decays[rank][1]:+8.2f}"
                     if rank < len(decays) else "")
            lines.append(f"  {cap:<6}{left}    {right}".rstrip())
    return "\n".join(lines)


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="haus array-predict",
                                     description="weight and leak decay of the wired array")
    parser.add_argument("spec", help="spec file; its weight and leak must match the units")
    parser.add_argument("--array", required=True, help="cap_array netlist, schematic or "
                                                       "extracted")
    parser.add_argument("--out", help="CSV of the figures and every coupling's share")
    parser.add_argument("--gate", choices=("weight", "decay"), action="append",
                        help="figure whose target sets the exit status (repeatable); "
                             "by default both")
    args = parser.parse_args(argv)
    gated = tuple(args.gate or ("weight", "decay"))

    try:
        loaded = spec.load(args.spec)
        array = read(args.array)
        found_list = [figures(array, cap_set) for cap_set in kit.CAP_SETS]
        check_spec(array, loaded, found_list[0])
        path = write_csv(args.out, found_list) if args.out else None
    except (ModelError, kit.KitError, spec.SpecError, OSError) as error:
        print(f"array-predict: {error}", file=sys.stderr)
        return 2

    print(f"array-predict: {summary(array)}")
    print(figure_table(found_list))
    if array.couplings:
        print(share_table(found_list))
    if path:
        print(f"array-predict: wrote {path}")
    found = misses(found_list, gated)
    for line in misses(found_list):
        if line not in found:
            print(f"array-predict: not gated: {line}")
    for line in found:
        print(f"array-predict: FAIL {line}", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
