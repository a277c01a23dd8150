# ----------------------------------------------------------------------
# clock.py  Gap of the clock generator from the element delays
# ----------------------------------------------------------------------

import csv
import math
from pathlib import Path

# The early taps sit this many elements after each NOR, and the family of one
# phase begins when the other's late tap has fallen through its NOR.
STAGES = 2
ELEMENT = "long_inverter"

# The phase-1 NOR (two inputs) starts phase 1, the phase-2 NOR (three
# inputs, rsti among them) starts phase 2.
NORS = {"gap_12": "nor3", "gap_21": "nor2"}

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

def gaps(table, corner, path="delay table"):
    """Both transitions' gap in ns: the NOR that starts a family, then the chain to its
    early tap, each edge rising."""
    chain = STAGES * _rise(table, ELEMENT, corner, path)
    return {name: _rise(table, nor, corner, path) + chain for name, nor in NORS.items()}


def predict(delays_path, corners):
    """Rows (figure, corner, value) of the least and greatest gap at each corner."""
    table = read_delays(delays_path)
    rows = []
    for corner in corners:
        both = gaps(table, corner, delays_path)
        rows += [("clock.gap_min_ns", corner, min(both.values())),
                 ("clock.gap_max_ns", corner, max(both.values()))]
    return rows
