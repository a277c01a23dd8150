# ----------------------------------------------------------------------
# phase_margin.py  The OTA's phase margin against its unity-gain frequency
# ----------------------------------------------------------------------
#
# Three sizings of one chip, each judged by haus's small-signal network from
# the gm/ID tables with the wiring of the first pass's extraction (the OTA's
# and the array's, build/CHIP/first/extracted and build/CHIP/extracted):
#
#   first     the sizing from the tables alone (haus size --first)
#   closed    the closed sizing of build/CHIP/sizing.json (widths scaled)
#   resized   haus's sizing run anew with the input gm times the closing
#             ratio, so that every length is chosen again
#
# It prints the least phase margin and the phase-2 unity-gain frequency at
# ss of each, or the reason that a sizing was refused.
#
#   python3 studies/ota/phase_margin.py specs/membrane.toml

import argparse
import json
import sys
from pathlib import Path

from haus import spec
from haus.predictions import extracted_wiring
from haus.sizing import ota, size, unit_capacitor


def judge(groups, tables, where, wiring):
    margins, ugf = [], None
    for corner in where:
        op = ota.operating_point(groups, tables[corner], where[corner])
        for phase in (1, 2):
            frequency, margin = ota.crossover(ota.FREQUENCIES, ota.loop_gain(
                groups, op, tables[corner], where[corner].loads, phase, where[corner].vdd,
                strays=wiring))
            margins.append((margin, corner, phase))
            if corner == "ss" and phase == 2:
                ugf = frequency
    return min(margins), ugf


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec")
    parser.add_argument("--tables", default="build/tables")
    args = parser.parse_args(argv)

    loaded = spec.load(args.spec)
    chip = Path("build") / loaded.name
    where = size.conditions(loaded, unit_capacitor.size_unit(loaded))
    window, step, _ = size.timing(loaded)
    tables = size.load_tables(args.tables, list(where))
    rules = size.rules(loaded, window, step)
    wiring = extracted_wiring.load(chip / "first" / "extracted" / "ota.spice",
                                   chip / "extracted" / "cap_array.spice")
    closing = json.loads((chip / "sizing.json").read_text())["closing"]
    ratio = closing["ratio"]

    print(f"{loaded.name}: {closing['ugf_needed_hz'] / 1e6:.3f} MHz needed at ss in phase 2, "
          f"closing ratio {ratio:.4f}, {wiring.total() * 1e15:.0f} fF of first-pass wiring")
    print(f"{'sizing':8} {'ss ugf2, MHz':>12} {'least PM, deg':>14}  where")
    sizings = [("first", lambda: size.read_sizing(chip / "first" / "sizing.json")),
               ("closed", lambda: size.read_sizing(chip / "sizing.json")),
               ("resized", lambda: ota.size(tables, where, rules, gm_scale=ratio).groups)]
    for name, make in sizings:
        try:
            groups = make()
        except (ota.SizingError, size.StepError) as error:
            print(f"{name:8} {'-':>12} {'-':>14}  refused: {error}")
            continue
        (margin, corner, phase), ugf = judge(groups, tables, where, wiring)
        print(f"{name:8} {ugf / 1e6:12.3f} {margin:14.1f}  {corner}, phase {phase}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
