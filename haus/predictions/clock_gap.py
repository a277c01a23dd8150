# ----------------------------------------------------------------------
# clock_gap.py  Gap of the clock generator from the element delays
# ----------------------------------------------------------------------

import csv
import math
from pathlib import Path

# The early taps sit this many elements after each NOR, and the family of one
# phase begins when the other's late tap has fallen through its NOR.
STAGES = 2
ELEMENT = "long_inverter"

PINS = ("vdd", "vss", "clk", "rst", "leak_en", "phi1", "phi1_b", "phi1e", "phi1e_b", "phi2",
        "phi2_b", "phi2e", "phi2e_b", "phi1_leak", "phi1_leak_b", "phi2e_leak",
        "phi2e_leak_b", "reset", "reset_b")

# The phase-1 NOR (two inputs) starts phase 1, the phase-2 NOR (three
# inputs, rsti among them) starts phase 2.
NORS = {"gap_12": "nor3", "gap_21": "nor2"}

# nets of each transition's path: the NOR's output, then the nodes of the
# elements up to the early tap, as the extracted netlist names them
PATHS = {
    "gap_12": ("n2", ("xd21_m", "d21", "xd22_m", "e2")),
    "gap_21": ("n1", ("xd11_m", "d11", "xd12_m", "e1")),
}

# The study's loaded rows add this much to each output node of the part
# (both nodes of an element), which gives the delay's slope against wiring.
EXTRA_FF = 10.0
LOADED = "_loaded"

HEADER = ["part", "corner", "rise_ns", "fall_ns", "high_v", "low_v", "current_ua"]

UNITS = {
    "clock.gap_min_ns": "ns",
    "clock.gap_max_ns": "ns",
}


class ClockError(Exception):
    pass


# ----------------------------------------------------------------------
# Delay table of the study
# ----------------------------------------------------------------------

def read_delays(path):
    """{(part, corner): {column: value}} of the delay-element study's table."""
    path = Path(path)
    if not path.is_file():
        raise ClockError(f"{path}: delay table missing (make delay-element writes it)")
    try:
        rows = list(csv.reader(path.read_text().splitlines()))
    except UnicodeDecodeError:
        raise ClockError(f"{path}: not a text file") from None
    if not rows or rows[0] != HEADER:
        raise ClockError(f"{path}: header is not {','.join(HEADER)}")

    table = {}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(HEADER):
            raise ClockError(f"{path}:{number}: {len(row)} fields, expected {len(HEADER)}")
        part, corner = row[0].strip(), row[1].strip()
        values = {}
        for name, text in zip(HEADER[2:], row[2:]):
            try:
                value = float(text)
            except ValueError:
                raise ClockError(f"{path}:{number}: {name} {text!r} is not a number") from None
            if not math.isfinite(value):
                raise ClockError(f"{path}:{number}: {name} of {part} at {corner} is {text}")
            values[name] = value
        if (part, corner) in table:
            raise ClockError(f"{path}:{number}: {part} at {corner} is given twice")
        table[part, corner] = values
    return table


def _rise(table, part, corner, path):
    if (part, corner) not in table:
        raise ClockError(f"{path}: no {part} at {corner}")
    value = table[part, corner]["rise_ns"]
    if value <= 0:
        raise ClockError(f"{path}: rise delay of {part} at {corner} is {value:g} ns, not positive")
    return value


# ----------------------------------------------------------------------
# Prediction
# ----------------------------------------------------------------------

def slope(table, part, corner, nodes, path="delay table"):
    """Rise delay added per fF of wiring on each of the part's output nodes, in ns/fF."""
    added = _rise(table, part + LOADED, corner, path) - _rise(table, part, corner, path)
    if added <= 0:
        raise ClockError(f"{path}: {part}{LOADED} at {corner} is not slower than {part}")
    return added / (nodes * EXTRA_FF)


def node_wiring(capacitors, net):
    """Every extracted capacitance that touches net, in fF, coupling counted as to ground."""
    return 1e15 * sum(value for a, b, value in capacitors if net in (a, b) and a != b)


def gaps(table, corner, path="delay table", wiring=None):
    """Both transitions' gap in ns: the NOR that starts a family, then the chain to its
    early tap, each edge rising. wiring, the capacitors of the extracted cell, adds each
    path node's wiring times the slope of the part that drives it."""
    chain = STAGES * _rise(table, ELEMENT, corner, path)
    found = {}
    for name, nor in NORS.items():
        gap = _rise(table, nor, corner, path) + chain
        if wiring is not None:
            output, nodes = PATHS[name]
            gap += slope(table, nor, corner, 1, path) * node_wiring(wiring, output)
            per_stage = slope(table, ELEMENT, corner, 2, path)
            gap += per_stage * sum(node_wiring(wiring, node) for node in nodes)
        found[name] = gap
    return found


def predict(delays_path, corners, wiring=None):
    """Rows (figure, corner, value) of the least and greatest gap at each corner."""
    table = read_delays(delays_path)
    if wiring is not None:
        nets = {net for a, b, _ in wiring for net in (a, b)}
        for output, nodes in PATHS.values():
            missing = [net for net in (output,) + nodes if net not in nets]
            if missing:
                raise ClockError(f"extracted clock generator: no wiring on {', '.join(missing)}")
    rows = []
    for corner in corners:
        both = gaps(table, corner, delays_path, wiring)
        rows += [("clock.gap_min_ns", corner, min(both.values())),
                 ("clock.gap_max_ns", corner, max(both.values()))]
    return rows
