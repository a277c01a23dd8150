# ----------------------------------------------------------------------
# extracted_wiring.py  Wiring capacitances of extracted netlists
# ----------------------------------------------------------------------
#
# signoff extract writes each cell flat, with the schematic's net names and
# one C line for each pair of nets that the wiring couples. These are read
# here and placed on the nodes of haus's small-signal network, so that the
# sizing and the predictions count the layout's wiring as the extracted
# benches see it. In an RC extraction a net is split into pieces (NET__*)
# joined by resistors; the pieces are folded back into their net and the
# resistors are left out of the network.

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

# OTA nets by their network node; None is an AC ground in the loop bench
OTA_NETS = {
    "inn": "inn", "inp": None, "t": "t", "f1": "f1", "f2": "f2", "x1": "x1",
    "y1": "y1", "y2": "y2", "out": "out", "ibias": "vbn", "vbp": "vbp", "vbpc": "vbpc",
    "vbnc": "vbnc", "vdd": None, "vss": None,
}
# pins of the OTA, in signoff's order (the schematic's)
OTA_PINS = ("vdd", "vss", "ibias", "inp", "inn", "out")

# array pins by their network node in each phase of the loop bench
ARRAY_NETS = {
    1: {"vg": "vg", "vout": "out", "a": None, "b": None, "l": "out", "vcm": None, "vss": None},
    2: {"vg": "vg", "vout": "out", "a": None, "b": "vg", "l": "vg", "vcm": None, "vss": None},
}
ARRAY_PINS = ("vg", "vout", "a", "b", "l", "vcm", "vss")

CAPACITOR = re.compile(r"^[Cc]\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
RESISTOR  = re.compile(r"^[Rr]\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


class StrayError(Exception):
    pass


def read(path, cell, pins):
    """Capacitors (a, b, F) of one cell's extracted netlist, checked against its pins.

    Device lines (X) are passed over, and so are the resistors of an RC extraction, whose
    pieces of a net are read as the net. Any other element, a capacitor or resistor that is
    not two nets and a number in plain or e notation, a net that the cell does not know or a
    value that is not a positive number fails. So does a capacitor on a net that no device
    terminal and no pin touches: such a net is not in the cell.
    """
    path = Path(path)
    if not path.is_file():
        raise StrayError(f"{path}: extracted netlist missing")
    lines = [line.rstrip() for line in path.read_text(errors="replace").splitlines()]
    heads = [line.split() for line in lines if line.lower().startswith(".subckt ")]
    if len(heads) != 1 or heads[0][1] != cell:
        raise StrayError(f"{path}: expected one .subckt {cell}, found "
                         f"{[head[1] for head in heads if len(head) > 1] or 'none'}")
    if tuple(heads[0][2:]) != tuple(pins):
        raise StrayError(f"{path}: .subckt {cell} has pins {' '.join(heads[0][2:])}, "
                         f"expected {' '.join(pins)}")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise StrayError(f"{path}: .subckt {cell} has no .ends")
    capacitors = []
    touched = set(pins)
    wired = []
    for number, line in enumerate(lines, 1):
        if line.startswith("+"):
            raise StrayError(f"{path}:{number}: a continued line is not read here")
    for number, line in enumerate(lines, 1):
        if not line or line[0] in "*.":
            continue
        if line[0] in "Xx":
            touched.update(map(net_of, terminals(line)))
            continue
        found = (RESISTOR if line[0] in "Rr" else CAPACITOR).match(line)
        if not found:
            raise StrayError(f"{path}:{number}: not a device, a resistor or a capacitor: "
                             f"{line[:60]}")
        a, b, text = found.groups()
        value = element_value(line, text, f"{path}:{number}")
        a, b = net_of(a), net_of(b)
        if line[0] in "Rr":
            touched.update((a, b))
            continue
        if a != b:
            capacitors.append((a, b, value))
        wired.append((number, line, a, b))

    # nets of capacitors alone
    for number, line, a, b in wired:
        for net in (a, b):
            if net not in touched:
                raise StrayError(f"{path}:{number}: {line}: net {net!r} has no device or pin "
                                 f"of {cell}")
    return capacitors


def element_value(line, text, where, error=StrayError):
    """The value of a resistor or capacitor line, which must be a positive number."""
    quantity = "resistance" if line[0] in "Rr" else "capacitance"
    try:
        value = float(text)
    except ValueError:
        raise error(f"{where}: {quantity} {text!r} is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise error(f"{where}: {quantity} {text!r} is not positive")
    return value


def net_of(node):
    """The net of a piece of an RC extraction: vdd__label0xt240 is a piece of vdd."""
    return node.split("__", 1)[0]


def terminals(line):
    """Nets of a device line: the words between its name and its subcircuit."""
    nodes = [word for word in line.split()[1:] if "=" not in word]
    return nodes[:-1]


def _place(capacitors, nets, where):
    placed = []
    for a, b, value in capacitors:
        for net in (a, b):
            if net not in nets:
                raise StrayError(f"{where}: net {net!r} is not one of the network's")
        node_a, node_b = nets[a], nets[b]
        if node_a != node_b:
            placed.append((node_a, node_b, value))
    return placed


@dataclass(frozen=True)
class Strays:
    """Wiring of the OTA and of the array, as capacitors between network nodes."""
    ota: list = field(default_factory=list)       # (a, b, F) in OTA net names
    array: list = field(default_factory=list)     # (a, b, F) in array pin names

    def capacitors(self, phase):
        """Capacitors (node or None, node or None, F) of the loop bench's phase."""
        if phase not in ARRAY_NETS:
            raise StrayError(f"no phase {phase!r}, expected 1 or 2")
        return (_place(self.ota, OTA_NETS, "ota")
                + _place(self.array, ARRAY_NETS[phase], "cap_array"))

    def total(self):
        return sum(value for _, _, value in self.ota + self.array)


def load(ota_path=None, array_path=None):
    """Strays of the extracted OTA and array; either may be left out."""
    ota = read(ota_path, "ota", OTA_PINS) if ota_path else []
    array = read(array_path, "cap_array", ARRAY_PINS) if array_path else []
    strays = Strays(ota, array)
    for phase in ARRAY_NETS:
        strays.capacitors(phase)         # every net is known
    return strays
