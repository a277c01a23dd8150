# ----------------------------------------------------------------------
# metal5_coupling.py  Coupling of a metal5 wire and shield to the array
# ----------------------------------------------------------------------

import json
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from haus import kit

SCALE = {"f": 1.0, "p": 1000.0}
NETS = ["vg", "b", "l", "vout", "a", "vcm", "vss"]


def extract(folder, name, box):
    script = folder / f"{name}.tcl"
    script.write_text("\n".join([
        "load cap_array",
        "box {}um {}um {}um {}um".format(*box),
        "paint metal5",
        f"label {name} FreeSans 0.3 0 0 0 c metal5",
        "port make 8",
        "extract all",
        "ext2spice cthresh 0",
        f"ext2spice -o {name}.spice",
        "quit -noprompt", ""]))
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), script.name],
                         cwd=folder, capture_output=True, text=True, timeout=300)
    netlist = folder / f"{name}.spice"
    if run.returncode or not netlist.is_file():
        sys.exit(f"metal5_coupling: extraction of {name} failed")
    coupling = {}
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0].startswith("C") and name in fields[1:3]:
            other = fields[2] if fields[1] == name else fields[1]
            value = re.fullmatch(r"([0-9.eE+-]+)([fp])", fields[3])
            if not value:
                sys.exit(f"metal5_coupling: unparsed line {line!r}")
            coupling[other] = float(value.group(1)) * SCALE[value.group(2)]
    return coupling


def main(array):
    # a probe over an array that already draws metal5 would join its lanes
    if any("<< metal5 >>" in mag.read_text() for mag in array.glob("*.mag")):
        sys.exit(f"metal5_coupling: {array} already draws metal5, so a probe wire would "
                 f"join its lanes; the probe applies to an array without metal5")
    placement = json.loads((array / "cap_array.json").read_text())
    x0, y0, x1, y1 = placement["ring"]
    rows = sorted({place["y"] for place in placement["places"]})
    middle = rows[len(rows) // 2]

    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        for mag in array.glob("*.mag"):
            shutil.copy(mag, folder)
        wire = extract(folder, "wire", (x0, middle - 0.8, x1, middle + 0.8))
        for mag in array.glob("*.mag"):
            shutil.copy(mag, folder)
        shield = extract(folder, "shield", (x0, y0, x1, y1))

    print(f"{'net':6s} {'wire fF':>9s} {'shield fF':>10s}")
    for net in NETS:
        print(f"{net:6s} {wire.get(net, 0.0):9.2f} {shield.get(net, 0.0):10.2f}")


if __name__ == "__main__":
    main(Path(sys.argv[1] if len(sys.argv) > 1 else "build/membrane/cap_array"))
