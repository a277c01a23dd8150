# ----------------------------------------------------------------------
# supply_merge.py  Supply resistors of an RC extraction merged
# ----------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from ..predictions.extracted_wiring import CAPACITOR, RESISTOR, element_value, net_of
from .common import BenchError

SUPPLIES = ("vdd", "vss")


def merge(text, path, supplies=SUPPLIES):
    """The netlist with every piece of the supply nets joined into the net itself.

    Returns the new text and the counts (resistors, merged). Resistors and
    capacitors left with both ends on one node are dropped.
    """
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise BenchError(f"{path}: continued lines are not read here")
    heads = [number for number, line in enumerate(lines) if line.lower().startswith(".subckt ")]
    if len(heads) != 1 or not any(line.lower().startswith(".ends") for line in lines):
        raise BenchError(f"{path}: expected one .subckt with its .ends, found {len(heads)} "
                         f".subckt lines")
    pins = lines[heads[0]].split()[2:]
    for supply in supplies:
        if supply not in pins:
            raise BenchError(f"{path}: supply {supply} is not a pin of .subckt "
                             f"{lines[heads[0]].split()[1]}")

    def rename(token):
        return net_of(token) if "=" not in token and net_of(token) in supplies else token

    written, resistors, merged = [], 0, 0
    for number, line in enumerate(lines, 1):
        if not line.strip() or line[0] in "*.":
            written.append(line)
            continue
        if line[0] in "Xx":
            written.append(" ".join(map(rename, line.split())))
            continue
        element = RESISTOR.match(line) if line[0] in "Rr" else CAPACITOR.match(line)
        if line[0] not in "RrCc" or not element:
            raise BenchError(f"{path}:{number}: not a device, resistor or capacitor: {line[:60]}")
        a, b, value = element.groups()
        element_value(line, value, f"{path}:{number}", BenchError)
        resistors += line[0] in "Rr"
        a, b = rename(a), rename(b)
        if a == b:
            merged += line[0] in "Rr"
            continue
        written.append(f"{line.split()[0]} {a} {b} {value}")
    if merged == 0:
        raise BenchError(f"{path}: no resistor on {' '.join(supplies)}; not an RC extraction")
    return "\n".join(written) + "\n", resistors, merged


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="haus merge-supply",
                                     description="join the pieces of the supply nets of an RC "
                                                 "extraction")
    parser.add_argument("netlist", help="extracted netlist of one cell (signoff extract, rc)")
    parser.add_argument("--out", required=True, help="netlist to write")
    parser.add_argument("--nets", default=",".join(SUPPLIES),
                        help=f"comma-separated supply nets (default {','.join(SUPPLIES)})")
    args = parser.parse_args(argv)

    path, out = Path(args.netlist), Path(args.out)
    try:
        if not path.is_file():
            raise BenchError(f"{path}: extracted netlist missing")
        if out.resolve() == path.resolve():
            raise BenchError(f"{out}: would overwrite the netlist it reads")
        supplies = tuple(net for net in args.nets.split(",") if net)
        text, resistors, merged = merge(path.read_text(errors="replace"), path, supplies)
    except BenchError as error:
        print(f"merge-supply: {error}", file=sys.stderr)
        return 2

    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"* {path.name} with the resistors of {' '.join(supplies)} merged by "
                   f"haus merge-supply\n" + text)
    print(f"merge-supply: {path}: {resistors:,} resistors, {merged:,} on "
          f"{' '.join(supplies)} merged, {resistors - merged:,} kept, written to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
