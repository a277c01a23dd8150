# ------------------------------------------------------------------
# gmid.py  gm/ID tables of nfet_01v8 and pfet_01v8
# ------------------------------------------------------------------

import dataclasses
import json
import math
import os
import re
import shutil
import subprocess
import time
import zipfile
import zlib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import kit, ngspice

FORMAT = 3

DEVICES = ("nfet_01v8", "pfet_01v8")

# Lengths in um, all inside the kit's bins (0.15 um up to 20.2 um)
LENGTHS = (0.15, 0.25, 0.5, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0, 12.0, 16.0)

REFERENCE_WIDTH = 2.0       # um, one finger
VGS_STEP        = 0.015     # V, log-interpolated current within 0.4 %
VGS_MAX         = 1.8
VDS = (tuple(round(0.05 + 0.025 * k, 4) for k in range(11))
       + tuple(round(0.35 + 0.05 * k, 4) for k in range(6))
       + tuple(round(0.7 + 0.1 * k, 4) for k in range(12)))
VSB = (0.0, 0.2, 0.4, 0.6, 0.8)

# Reverse bias of the junction sweep, and the drain diffusions that it compares
JUNCTION_BIAS      = tuple(round(0.05 * k, 4) for k in range(37))
JUNCTION_LENGTH    = 1.0            # um
JUNCTION_AREA      = 10.0           # um2
JUNCTION_PERIMETER = (6.0, 16.0)    # um, both longer than the gate edge

# Crossings of the locked corners: (name, process, temp in C)
CROSSINGS = (("ss_cold", "ss", -40.0), ("ff_hot", "ff", 85.0))

# Stored per grid point, at the reference width
QUANTITIES = {
    "id":    "A",
    "gm":    "S",
    "gds":   "S",
    "gmbs":  "S",
    "vth":   "V",
    "vdsat": "V",
    "cgg":   "F",
    "cgs":   "F",
    "cgd":   "F",
    "cdd":   "F",
    "css":   "F",
    "cdg":   "F",
    "csg":   "F",
    "cds":   "F",
    "csd":   "F",
}

# Stored per um2 and um of drain diffusion, over the junction bias
JUNCTION = {
    "junction_area":      "F/um2",
    "junction_perimeter": "F/um",
}

# Instance values that ngspice saves for each device
SAVED = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cdd", "css",
         "cdg", "csg", "cds", "csd", "cgso", "cgdo", "cgbo", "capbd", "capbs")

VECTOR = re.compile(r"(?:[iv]\()?@m\.x(\d+)\.m\w+\[(\w+)\]\)?")


class TableError(Exception):
    pass


@dataclass(frozen=True)
class Grid:
    lengths: tuple
    vgs: tuple
    vds: tuple
    vsb: tuple
    junction: tuple = JUNCTION_BIAS

    def shape(self):
        return (len(self.lengths), len(self.vsb), len(self.vds), len(self.vgs))


def default_grid(lengths=LENGTHS):
    steps = round(VGS_MAX / VGS_STEP)
    return Grid(tuple(lengths), tuple(round(VGS_STEP * k, 6) for k in range(steps + 1)),
                VDS, VSB)


def model_name(device):
    if device not in DEVICES:
        raise TableError(f"no device {device!r}, expected one of {', '.join(DEVICES)}")
    return f"sky130_fd_pr__{device}"


# ------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------

def table_corners(limits):
    """The locked corners of a limits file and the two crossings."""
    try:
        locked = ngspice.corners_of(limits)
    except ngspice.SimulationError as error:
        raise TableError(str(error)) from None
    corners = list(locked)
    for name, process, temp in CROSSINGS:
        base = [corner for corner in locked if corner.process == process]
        if not base:
            raise TableError(f"{limits}: no locked corner of process {process} for {name}")
        corners.append(dataclasses.replace(base[0], name=name, temp=temp))
    return corners


# ------------------------------------------------------------------
# Sweep deck
# ------------------------------------------------------------------

def _deck_head(name, what, title, corner):
    """The first lines of a generated deck: its banner and the corner's header."""
    return [f"* {name}: {what}",
            "* " + "-" * 64,
            f"* {name}.spice  {title}",
            "* " + "-" * 64,
            "",
            corner.header().rstrip(),
            ""]


def deck(device, corner, grid, width=REFERENCE_WIDTH, raw="sweep.raw"):
    model = model_name(device)
    name = f"tables_{device}_{corner.name}"
    lines = _deck_head(name, f"gm/ID sweep of {device} at {corner.name}",
                       f"DC sweeps of {device}, one instance a length", corner)

    # Every length on the same nodes
    for index, length in enumerate(grid.lengths):
        lines.append(f"X{index} d g 0 b {model} w={width:g} l={length:g} nf=1")

    # The pfet sources are reversed, so that every sweep runs over magnitudes
    if device.startswith("p"):
        lines += ["Vg 0 g 0", "Vd 0 d 0", "Vb b 0 0"]
    else:
        lines += ["Vg g 0 0", "Vd d 0 0", "Vb 0 b 0"]

    saves = ["v(d)", "v(b)"]
    for index in range(len(grid.lengths)):
        saves += [f"@m.x{index}.m{model}[{value}]" for value in SAVED]
    lines.append(".save " + " ".join(saves))

    step = grid.vgs[1] - grid.vgs[0]
    lines += ["", ".control", "set filetype=binary", "set appendwrite"]
    for vsb in grid.vsb:
        lines.append(f"alter vb {vsb:g}")
        for vds in grid.vds:
            lines += [f"alter vd {vds:g}",
                      f"dc vg {grid.vgs[0]:g} {grid.vgs[-1]:g} {step:g}",
                      f"write {raw}",
                      "destroy all"]
    lines += ["echo haus: end", ".endc", ".end", ""]
    return "\n".join(lines)


# The junctions come from a small deck of their own, so that the main sweep
# carries no extra instances. Three drain diffusions of devices held off,
# (pd1), (pd1 and an area) and (pd2), are swept over the drain's reverse bias
# and differenced, as the kit's permod = 1 takes the gate edge out of pd; that
# edge stays in cdd and css. Every pd is kept longer than the gate edge, since
# BSIM4.5 counts a shorter one as a negative sidewall at zero bias.
def junction_deck(device, corner, grid, width=REFERENCE_WIDTH, raw="junction.raw"):
    model = model_name(device)
    name = f"junction_{device}_{corner.name}"
    lines = _deck_head(name, f"drain junctions of {device} at {corner.name}",
                       "Reverse-bias sweep of drain diffusions", corner)

    first, second = JUNCTION_PERIMETER
    diffusions = ((0.0, first), (JUNCTION_AREA, first), (0.0, second))
    for index, (area, perimeter) in enumerate(diffusions):
        lines.append(f"X{index} d 0 0 0 {model} w={width:g} l={JUNCTION_LENGTH:g} nf=1 "
                     f"ad={area:g} pd={perimeter:g}")

    # The pfet drain runs below its bulk
    lines.append("Vd 0 d 0" if device.startswith("p") else "Vd d 0 0")

    saves = ["v(d)"] + [f"@m.x{index}.m{model}[capbd]" for index in range(len(diffusions))]
    step = grid.junction[1] - grid.junction[0]
    lines += [".save " + " ".join(saves),
              "",
              ".control",
              "set filetype=binary",
              f"dc vd {grid.junction[0]:g} {grid.junction[-1]:g} {step:g}",
              f"write {raw}",
              "echo haus: end",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


# ------------------------------------------------------------------
# ngspice raw file
# ------------------------------------------------------------------

def _header_value(lines, key, where):
    found = [line.split(":", 1)[1].strip() for line in lines if line.startswith(key + ":")]
    if len(found) != 1:
        raise TableError(f"{where}: no single '{key}' line in the header")
    return found[0]


def read_raw(path):
    """Plots of a binary ngspice raw file, each a dict of vector name to values."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: ngspice output missing")
    data = path.read_bytes()
    marker = b"Binary:\n"
    plots = []
    position = 0

    while position < len(data):
        where = f"{path}: plot {len(plots) + 1}"
        end = data.find(marker, position)
        if end < 0:
            raise TableError(f"{where}: no 'Binary:' line, the file is cut or garbled")
        try:
            lines = data[position:end].decode("ascii").splitlines()
        except UnicodeDecodeError:
            raise TableError(f"{where}: header is not text") from None

        if _header_value(lines, "Flags", where) != "real":
            raise TableError(f"{where}: flags are not 'real'")
        try:
            count = int(_header_value(lines, "No. Variables", where))
            points = int(_header_value(lines, "No. Points", where))
        except ValueError:
            raise TableError(f"{where}: garbled variable or point count") from None
        if count < 1 or points < 1:
            raise TableError(f"{where}: {count} variables and {points} points")
        if "Variables:" not in lines:
            raise TableError(f"{where}: no 'Variables:' line")
        start = lines.index("Variables:") + 1
        rows = lines[start:]
        if len(rows) != count:
            raise TableError(f"{where}: {len(rows)} variable lines, header says {count}")
        names = []
        for number, row in enumerate(rows):
            words = row.split()
            if len(words) < 3 or words[0] != str(number):
                raise TableError(f"{where}: garbled variable line {row!r}")
            names.append(words[1])
        if len(set(names)) != count:
            raise TableError(f"{where}: a vector is named twice")

        start = end + len(marker)
        size = count * points * 8
        if start + size > len(data):
            raise TableError(f"{where}: {len(data) - start} bytes of values, "
                             f"expected {size}, the file is cut short")
        values = np.frombuffer(data, dtype="<f8", count=count * points, offset=start)
        values = values.reshape(points, count)
        if not np.all(np.isfinite(values)):
            column = int(np.argwhere(~np.isfinite(values))[0][1])
            raise TableError(f"{where}: {names[column]} is not finite")
        plots.append(dict(zip(names, values.T.copy())))
        position = start + size

    if not plots:
        raise TableError(f"{path}: no plots")
    return plots


def assemble(plots, grid, where):
    """Grid arrays of the stored quantities from the plots of one sweep deck."""
    expected = len(grid.vsb) * len(grid.vds)
    if len(plots) != expected:
        raise TableError(f"{where}: {len(plots)} sweeps, expected {expected}")
    shape = grid.shape()
    saved = {value: np.empty(shape) for value in SAVED}
    sweep = np.array(grid.vgs)

    for number, plot in enumerate(plots):
        row, column = divmod(number, len(grid.vds))
        label = f"{where}: sweep {number + 1}"
        try:
            vgs = plot["v(v-sweep)"]
            vds = abs(plot["v(d)"])
            vsb = abs(plot["v(b)"])
        except KeyError as error:
            raise TableError(f"{label}: no vector {error}") from None
        if len(vgs) != len(sweep) or not np.allclose(vgs, sweep, rtol=0, atol=1e-9):
            raise TableError(f"{label}: VGS does not run over the grid")
        if not np.allclose(vds, grid.vds[column], rtol=0, atol=1e-9):
            raise TableError(f"{label}: VDS is {vds[0]:g} V, expected {grid.vds[column]:g} V")
        if not np.allclose(vsb, grid.vsb[row], rtol=0, atol=1e-9):
            raise TableError(f"{label}: VSB is {vsb[0]:g} V, expected {grid.vsb[row]:g} V")

        found = {}
        for name, values in plot.items():
            match = VECTOR.fullmatch(name)
            if match:
                found[int(match.group(1)), match.group(2)] = values
        for index in range(len(grid.lengths)):
            for value in SAVED:
                if (index, value) not in found:
                    raise TableError(f"{label}: no {value} of instance X{index}")
                saved[value][index, row, column] = found[index, value]

    current = saved["id"]
    if not (np.all(current > 0) or np.all(current < 0)):
        raise TableError(f"{where}: drain current is zero or changes sign")

    # BSIM4 reports cgg, cgs, cgd, cdd and css without the overlaps (cgso,
    # cgdo and cgbo, fringe included), so the totals are summed here. Its cgs
    # and cgd are dQg/dVs and dQg/dVd, which are negative; cdd and css are
    # positive. capbd and capbs are taken at the kit's default ad = pd = 0 and
    # as = ps = 0, the gate edge alone, so the diffusions of the layout come
    # on top (see junction).
    return {
        "id":    abs(current),
        "gm":    saved["gm"],
        "gds":   saved["gds"],
        "gmbs":  saved["gmbs"],
        "vth":   abs(saved["vth"]),
        "vdsat": abs(saved["vdsat"]),
        "cgg":   saved["cgg"] + saved["cgso"] + saved["cgdo"] + saved["cgbo"],
        "cgs":   saved["cgso"] - saved["cgs"],
        "cgd":   saved["cgdo"] - saved["cgd"],
        "cdd":   saved["cdd"] + saved["cgdo"] + saved["capbd"],
        "css":   saved["css"] + saved["cgso"] + saved["capbs"],
        # the couplings of the drain and source rows, which in weak inversion
        # are far from their gate-row twins, stored positive like cgs and cgd
        "cdg":   saved["cgdo"] - saved["cdg"],
        "csg":   saved["cgso"] - saved["csg"],
        "cds":   -saved["cds"],
        "csd":   -saved["csd"],
    }


def assemble_junction(plots, grid, where):
    """Junction capacitance per um2 and per um over the bias, from the junction deck."""
    if len(plots) != 1:
        raise TableError(f"{where}: {len(plots)} sweeps, expected 1")
    plot, = plots
    try:
        bias = plot["v(v-sweep)"]
        drain = abs(plot["v(d)"])
    except KeyError as error:
        raise TableError(f"{where}: no vector {error}") from None
    sweep = np.array(grid.junction)
    if len(bias) != len(sweep) or not np.allclose(bias, sweep, rtol=0, atol=1e-9):
        raise TableError(f"{where}: the bias does not run over the junction grid")
    if not np.allclose(drain, sweep, rtol=0, atol=1e-9):
        raise TableError(f"{where}: the drain does not follow the bias")

    found = {}
    for name, values in plot.items():
        match = VECTOR.fullmatch(name)
        if match and match.group(2) == "capbd":
            found[int(match.group(1))] = values
    for index in range(3):
        if index not in found:
            raise TableError(f"{where}: no capbd of instance X{index}")

    # ad and pd are in um2 and um under the kit's scale = 1u
    area = (found[1] - found[0]) / JUNCTION_AREA
    perimeter = (found[2] - found[0]) / (JUNCTION_PERIMETER[1] - JUNCTION_PERIMETER[0])
    for name, values in (("area", area), ("perimeter", perimeter)):
        if not np.all(values > 0):
            raise TableError(f"{where}: junction {name} capacitance is not positive")
    return {"junction_area": area, "junction_perimeter": perimeter}


# ------------------------------------------------------------------
# Table files
# ------------------------------------------------------------------

def table_path(folder, device, corner):
    return Path(folder) / f"{device}_{corner}.npz"


def save(path, arrays, meta):
    """Write a table atomically, so that a cut build leaves no half file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    grid = meta["grid"]
    partial = path.with_name(path.name + ".part")

    # Stored without compression: deflate takes only a fifth off these float32
    # arrays and would cost about 4 s of the 30 s build
    with partial.open("wb") as handle:
        np.savez(
            handle, meta=np.array(json.dumps(meta)),
            length=np.array(grid["lengths"]), vgs=np.array(grid["vgs"]),
            vds=np.array(grid["vds"]), vsb=np.array(grid["vsb"]),
            junction_bias=np.array(grid["junction"]),
            **{name: arrays[name].astype(np.float32) for name in QUANTITIES},
            **{name: np.asarray(arrays[name], dtype=float) for name in JUNCTION})
    os.replace(partial, path)
    return path


def _ngspice_version():
    try:
        text = subprocess.run(["ngspice", "--version"], capture_output=True, text=True,
                              timeout=30).stdout
    except (OSError, subprocess.SubprocessError):
        return "unknown"
    match = re.search(r"ngspice-\S+", text)
    return match.group(0) if match else "unknown"


def _table(device, corner, grid, width, folder, out, command, library, version):
    """Run both decks of one device and corner, and write its table."""
    ngspice.run(deck(device, corner, grid, width), folder,
                f"tables_{device}_{corner.name}.spice")
    ngspice.run(junction_deck(device, corner, grid, width), folder / "junction",
                f"junction_{device}_{corner.name}.spice")

    arrays = assemble(read_raw(folder / "sweep.raw"), grid, folder)
    arrays.update(assemble_junction(read_raw(folder / "junction" / "junction.raw"), grid,
                                    folder / "junction"))
    meta = {
        "format":    FORMAT,
        "kit":       kit.root().name,
        "library":   str(library),
        "simulator": version,
        "device":    device,
        "corner":    {"name": corner.name, "process": corner.process,
                      "temp": corner.temp},
        "width":     width,
        "fingers":   1,
        "grid":      {"lengths": list(grid.lengths), "vgs": list(grid.vgs),
                      "vds": list(grid.vds), "vsb": list(grid.vsb),
                      "junction": list(grid.junction)},
        "units":     dict(QUANTITIES, **JUNCTION),
        "command":   command,
    }
    path = save(table_path(out, device, corner.name), arrays, meta)
    (folder / "sweep.raw").unlink()
    (folder / "junction" / "junction.raw").unlink()
    return path


def build(out, corners, devices=DEVICES, grid=None, width=REFERENCE_WIDTH, jobs=None,
          command="haus tables"):
    """Sweep every device at every corner and write one table file each."""
    grid = grid or default_grid()
    out = Path(out)
    runs = out / "runs"
    work = []
    for device in devices:
        model_name(device)
        for corner in corners:
            folder = runs / f"{device}_{corner.name}"
            if folder.exists():
                shutil.rmtree(folder)
            work.append((device, corner, grid, width, folder, out, command))

    # Each table is read and written as soon as its runs end, while the
    # other runs go on
    library = kit.model_library()
    version = _ngspice_version()
    work = [job + (library, version) for job in work]
    workers = jobs or min(len(work), len(os.sched_getaffinity(0))) or 1
    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        written = list(pool.map(lambda job: _table(*job), work))
    return written, time.monotonic() - started


# ------------------------------------------------------------------
# Lookup
# ------------------------------------------------------------------

# Rows of the lookup array, interpolated linearly between grid points
ROWS = ("vgs", "ln_density", "gm_id", "ln_gds_id", "gmb_gm", "vdsat", "vth",
        "cgg", "cgs", "cgd", "cdd", "css", "cdg", "csg", "cds", "csd")
CAPACITANCES = ROWS[7:]
VGS, LN_DENSITY, GM_ID = 0, 1, 2


@dataclass(frozen=True)
class Point:
    length: float     # um
    vds: float        # V, magnitude
    vsb: float        # V, magnitude
    vgs: float        # V, magnitude
    density: float    # A/um
    gm_id: float      # 1/V
    gm_gds: float
    gmb_gm: float
    ft: float         # Hz
    vdsat: float      # V
    vth: float        # V
    cgg: float        # F/um
    cgs: float        # F/um
    cgd: float        # F/um
    cdd: float        # F/um
    css: float        # F/um
    cdg: float        # F/um, drain charge against gate voltage
    csg: float        # F/um, source charge against gate voltage
    cds: float        # F/um, drain charge against source voltage
    csd: float        # F/um, source charge against drain voltage


def _rising(values, least):
    return values.ndim == 1 and len(values) >= least and bool(np.all(np.diff(values) > 0))


def _check_format(meta, where):
    if meta["format"] != FORMAT:
        raise TableError(f"{where}: table format {meta['format']}, this haus reads format "
                         f"{FORMAT}; rebuild the tables with 'haus tables'")


def load(folder, device, corner):
    path = table_path(folder, device, corner)
    if not path.is_file():
        raise TableError(f"{path}: table missing, run 'haus tables'")
    try:
        with np.load(path, allow_pickle=False) as archive:
            meta = json.loads(str(archive["meta"]))

            # An older format is refused before its arrays are looked for
            if isinstance(meta, dict) and "format" in meta:
                _check_format(meta, path)
            grid = {name: np.asarray(archive[name], dtype=float)
                    for name in ("length", "vgs", "vds", "vsb", "junction_bias")}
            arrays = {name: np.asarray(archive[name], dtype=float)
                      for name in list(QUANTITIES) + list(JUNCTION)}
    except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile, zlib.error) as error:
        raise TableError(f"{path}: not a readable table ({type(error).__name__}: {error})") \
            from None
    return Table(path, meta, grid, arrays, device, corner)


class Table:

    def __init__(self, path, meta, grid, arrays, device, corner):
        self.path = Path(path)
        where = str(self.path)
        if not isinstance(meta, dict):
            raise TableError(f"{where}: metadata is not a record")
        try:
            _check_format(meta, where)
            if meta["device"] != device or meta["corner"]["name"] != corner:
                raise TableError(f"{where}: holds {meta['device']} at "
                                 f"{meta['corner']['name']}, not {device} at {corner}")
            self.width = float(meta["width"])
            for name, key in (("length", "lengths"), ("vgs", "vgs"), ("vds", "vds"),
                              ("vsb", "vsb"), ("junction_bias", "junction")):
                listed = np.asarray(meta["grid"][key], dtype=float)
                if listed.shape != grid[name].shape or not np.allclose(listed, grid[name]):
                    raise TableError(f"{where}: the {name} grid differs from the metadata")
        except (KeyError, TypeError, ValueError) as error:
            raise TableError(f"{where}: incomplete metadata ({error})") from None
        if not self.width > 0:
            raise TableError(f"{where}: width {self.width} um")

        self.meta = meta
        self.device = device
        self.corner = corner
        self.lengths = grid["length"]
        self.vgs = grid["vgs"]
        self.vds = grid["vds"]
        self.vsb = grid["vsb"]
        self.junction_bias = grid["junction_bias"]
        for name, values, least in (("length", self.lengths, 1), ("VGS", self.vgs, 2),
                                    ("VDS", self.vds, 2), ("VSB", self.vsb, 2),
                                    ("junction bias", self.junction_bias, 2)):
            if not _rising(values, least):
                raise TableError(f"{where}: {name} grid is not a rising list")
        shape = (len(self.lengths), len(self.vsb), len(self.vds), len(self.vgs))
        for name, values in arrays.items():
            expected = self.junction_bias.shape if name in JUNCTION else shape
            if values.shape != expected:
                raise TableError(f"{where}: {name} has shape {values.shape}, "
                                 f"expected {expected}")
            if not np.all(np.isfinite(values)):
                raise TableError(f"{where}: {name} holds values that are not finite")
        for name in ("id", "gm", "gds", "cgg", "junction_area", "junction_perimeter"):
            if not np.all(arrays[name] > 0):
                raise TableError(f"{where}: {name} is not positive everywhere")

        current = arrays["id"]
        rows = np.empty((len(ROWS),) + shape)
        rows[VGS] = self.vgs
        rows[LN_DENSITY] = np.log(current / self.width)
        rows[GM_ID] = arrays["gm"] / current
        rows[3] = np.log(arrays["gds"] / current)
        rows[4] = arrays["gmbs"] / arrays["gm"]
        rows[5] = arrays["vdsat"]
        rows[6] = arrays["vth"]
        for row, name in enumerate(CAPACITANCES, 7):
            rows[row] = arrays[name] / self.width
        self._rows = rows
        self._junction = np.array([arrays["junction_area"], arrays["junction_perimeter"]])

    def __repr__(self):
        return f"Table({self.device}, {self.corner}, {self.path})"

    # Grid position

    def _length_index(self, length):
        found = np.flatnonzero(np.isclose(self.lengths, length, rtol=0, atol=1e-6))
        if len(found) != 1:
            grid = ", ".join(f"{value:g}" for value in self.lengths)
            raise TableError(f"{self._name()}: L = {length:g} um is not on the grid "
                             f"({grid} um)")
        return int(found[0])

    def _bracket(self, grid, value, quantity):
        if not grid[0] <= value <= grid[-1]:
            raise TableError(f"{self._name()}: {quantity} = {value:g} V is past the table "
                             f"({grid[0]:g} V to {grid[-1]:g} V)")
        index = min(int(np.searchsorted(grid, value, side="right")) - 1, len(grid) - 2)
        return index, (value - grid[index]) / (grid[index + 1] - grid[index])

    def _name(self):
        return f"{self.device} {self.corner}"

    # One sweep of VGS

    def _solve(self, curve, kind, target, where):
        """Index and fraction along one VGS sweep where the target is met."""
        if kind == "vgs":
            return self._bracket(self.vgs, target, "VGS")

        if kind == "gm_id":
            values = curve[GM_ID]
            peak = int(np.argmax(values))
            branch = values[peak:]
            if target > branch[0]:
                raise TableError(f"{self._name()}: gm/ID = {target:g} /V is above what the "
                                 f"device reaches {where} (at most {branch[0]:.4g} /V)")
            if target < branch[-1]:
                raise TableError(f"{self._name()}: gm/ID = {target:g} /V is below the sweep "
                                 f"{where} (at least {branch[-1]:.4g} /V at VGS "
                                 f"{self.vgs[-1]:g} V)")
            offset = peak
            quantity, unit = "gm/ID", "/V"
        else:
            branch = curve[LN_DENSITY]
            low, high = math.exp(branch.min()), math.exp(branch.max())
            if not low <= target <= high:
                raise TableError(f"{self._name()}: current density = {target:g} A/um is past "
                                 f"the sweep {where} ({low:.4g} to {high:.4g} A/um)")
            target = math.log(target)
            offset = 0
            quantity, unit = "current density", "A/um"

        side = np.sign(branch - target)
        crossings = [k for k in range(len(branch) - 1)
                     if side[k] == 0 or side[k] != side[k + 1] and side[k + 1] != 0]
        if side[-1] == 0:
            crossings.append(len(branch) - 1)
        if len(crossings) != 1:
            value = math.exp(target) if kind == "density" else target
            raise TableError(f"{self._name()}: {quantity} = {value:g} {unit} has "
                             f"{len(crossings)} answers {where}")
        index = crossings[0]
        if index == len(branch) - 1:
            return offset + index - 1, 1.0
        return offset + index, (branch[index] - target) / (branch[index] - branch[index + 1])

    # Public lookup

    def point(self, length, vds, vsb=0.0, *, gm_id=None, density=None, vgs=None):
        """Operating point at one grid length from exactly one of gm_id, density and vgs."""
        given = {name: value for name, value in
                 (("gm_id", gm_id), ("density", density), ("vgs", vgs)) if value is not None}
        if len(given) != 1:
            raise TableError("give exactly one of gm_id, density and vgs")
        (kind, target), = given.items()
        target = float(target)

        row = self._length_index(length)
        column, across_vds = self._bracket(self.vds, vds, "VDS")
        layer, across_vsb = self._bracket(self.vsb, vsb, "VSB")
        where = f"at L = {length:g} um, VDS {vds:g} V, VSB {vsb:g} V"

        values = np.zeros(len(ROWS))
        for j, weight_vsb in ((layer, 1 - across_vsb), (layer + 1, across_vsb)):
            for i, weight_vds in ((column, 1 - across_vds), (column + 1, across_vds)):
                weight = weight_vsb * weight_vds
                if weight == 0:
                    continue
                curve = self._rows[:, row, j, i]
                index, fraction = self._solve(curve, kind, target, where)
                values += weight * ((1 - fraction) * curve[:, index]
                                    + fraction * curve[:, index + 1])

        vgs_value, ln_density, ratio, ln_gds_id, gmb_gm, vdsat, vth, *caps = \
            (float(value) for value in values)
        caps = dict(zip(CAPACITANCES, caps))
        density_value = math.exp(ln_density)
        return Point(length=float(self.lengths[row]), vds=float(vds), vsb=float(vsb),
                     vgs=vgs_value, density=density_value, gm_id=ratio,
                     gm_gds=ratio / math.exp(ln_gds_id), gmb_gm=gmb_gm,
                     ft=ratio * density_value / (2 * math.pi * caps["cgg"]),
                     vdsat=vdsat, vth=vth, **caps)

    def junction(self, reverse_bias):
        """Junction capacitance (F/um2 of diffusion area, F/um of perimeter) at a reverse bias.

        The perimeter is pd less the gate edge, as the kit's permod = 1 counts
        it; the gate edge itself is in cdd and css.
        """
        index, fraction = self._bracket(self.junction_bias, float(reverse_bias),
                                        "reverse bias")
        area, perimeter = ((1 - fraction) * self._junction[:, index]
                           + fraction * self._junction[:, index + 1])
        return float(area), float(perimeter)

    def vgs_for(self, length, density, vsb=0.0, vds=None):
        """VGS that carries a current density; without vds the device is a diode."""
        if vds is not None:
            return self.point(length, vds, vsb, density=density).vgs
        vgs = 0.9
        for _ in range(50):
            if vgs < self.vds[0]:
                raise TableError(f"{self._name()}: a diode at {density:g} A/um needs "
                                 f"VGS {vgs:.3g} V, below the VDS grid ({self.vds[0]:g} V)")
            update = self.point(length, vgs, vsb, density=density).vgs
            if abs(update - vgs) < 1e-7:
                return update
            vgs = update
        raise TableError(f"{self._name()}: diode VGS at {density:g} A/um does not settle")
