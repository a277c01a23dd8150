# ----------------------------------------------------------------------
# kit.py  Paths and parameters read from the process kit
# ----------------------------------------------------------------------

import functools
import os
import re
from dataclasses import dataclass
from pathlib import Path


class KitError(Exception):
    pass


CAP_SETS = ("nom", "high", "low")


def root(kit=None):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    kit = kit or os.environ.get("PDK", "sky130A")
    path = Path(pdk_root) / kit
    if not path.is_dir():
        raise KitError(f"no kit {kit} under {pdk_root}")
    return path


def combined(kit=None):
    return root(kit) / "libs.tech" / "combined"


def model_library(kit=None):
    path = combined(kit) / "sky130.lib.spice"
    if not path.is_file():
        raise KitError(f"{path}: model library missing")
    return path


def magicrc(kit=None):
    kit_root = root(kit)
    path = kit_root / "libs.tech" / "magic" / f"{kit_root.name}.magicrc"
    if not path.is_file():
        raise KitError(f"{path}: Magic start-up file missing")
    return path


# ----------------------------------------------------------------------
# MIM capacitor parameters
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Mim:
    area_cap: float       # F/um2
    edge: float           # um added to each drawn side
    mismatch: float       # sigma(dC/C) times sqrt(um2)

    def unit(self, width, length):
        return self.area_cap * (width + self.edge) * (length + self.edge)


def _read(path):
    if not path.is_file():
        raise KitError(f"{path}: kit model file missing")
    return path.read_text()


def _corner_param(text, name, path):
    match = re.search(rf"^\.param\s+{name}\s*=\s*\{{\s*([-+0-9.eE]+)\s*\+\s*"
                      rf"corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}}", text, re.M)
    if not match:
        raise KitError(f"{path}: no parameter {name}")
    return float(match.group(1)) + float(match.group(2))


def mim(cap="nom", kit=None):
    if cap not in CAP_SETS:
        raise KitError(f"no capacitor set {cap!r}, expected one of {', '.join(CAP_SETS)}")
    folder = combined(kit) / "continuous"

    path = folder / f"parameters_cap_{cap}.spice"
    text = _read(path)
    area_cap = _corner_param(text, "sw_cap_mim_ca", path)
    edge = _corner_param(text, "sw_cap_mim_dw", path) * 1e6

    path = folder / "models_global.spice"
    match = re.search(r"^\+\s*sw_mm_cmim\s*=\s*([-+0-9.eE]+)", _read(path), re.M)
    if not match:
        raise KitError(f"{path}: no parameter sw_mm_cmim")
    return Mim(area_cap, edge, float(match.group(1)))


# ----------------------------------------------------------------------
# Gate oxide
# ----------------------------------------------------------------------

EPSILON_OX = 3.9 * 8.854e-12     # F/m


def gate_cap(kit=None):
    path = combined(kit) / "continuous" / "models_global.spice"
    match = re.search(r"^\+\s*sw_tox_lv_nom\s*=\s*([-+0-9.eE]+)", _read(path), re.M)
    if not match:
        raise KitError(f"{path}: no parameter sw_tox_lv_nom")
    return EPSILON_OX / float(match.group(1)) * 1e-12     # F/um2


# ----------------------------------------------------------------------
# Corner sections of the model library
# ----------------------------------------------------------------------

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("nom", "high", "low")


def _section(path, name):
    text = _read(path)
    match = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not match:
        raise KitError(f"{path}: no section {name}")
    for line in match.group(1).splitlines():
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def corner_models(process, passives="nom", mismatch=False, kit=None):
    """Model cards of a process corner with its passives, as whole-path lines.

    The kit pairs its passive corners only with typical transistors, so the
    passive parameter files of the process section are swapped here.
    """
    if process not in PROCESSES:
        raise KitError(f"no process corner {process!r}, expected one of {', '.join(PROCESSES)}")
    if passives not in PASSIVES:
        raise KitError(f"no passive set {passives!r}, expected one of {', '.join(PASSIVES)}")
    section = process + ("_mm" if mismatch else "")
    lines = list(_section(model_library(kit), section))
    text = "\n".join(lines)
    for part in ("res_nom", "cap_nom", "res_typical__cap_typical"):
        if part not in text:
            raise KitError(f"section {section} of the model library names no {part}")
    if passives != "nom":
        text = (text.replace("res_nom", f"res_{passives}").replace("cap_nom", f"cap_{passives}")
                .replace("res_typical__cap_typical", f"res_{passives}__cap_{passives}"))
    for line in text.splitlines():
        if line.startswith(".include ") and not Path(line.split(None, 1)[1]).is_file():
            raise KitError(f"{line.split(None, 1)[1]}: kit model file missing")
    return text.splitlines()


# ----------------------------------------------------------------------
# Threshold shift of a corner against the device's width and length
# ----------------------------------------------------------------------

_FACTOR = r"\(\s*([-+0-9.eE]+)\s*\*\s*([-+0-9.eE]+)\s*/\s*{}\s*\+\s*([-+0-9.eE]+)\s*\)"


@dataclass(frozen=True)
class VthShift:
    corner: float         # V, the process corner's shift of the kit's vth0 switch
    by_length: tuple      # (a, b, c) of (a * b / l + c)
    by_width: tuple
    by_area: tuple

    def at(self, width, length):
        """The model's delvto for a device of total width and length in um."""
        def factor(terms, size):
            return terms[0] * terms[1] / size + terms[2]
        return (self.corner * factor(self.by_length, length) * factor(self.by_width, width)
                * factor(self.by_area, width * length))


@functools.lru_cache(maxsize=None)
def vth_shift(device, process, kit=None):
    """delvto of a 1.8 V device at a process corner, as the kit's subcircuit writes it."""
    if process not in PROCESSES:
        raise KitError(f"no process corner {process!r}, expected one of {', '.join(PROCESSES)}")
    name = f"sky130_fd_pr__{device}"
    folder = combined(kit) / "continuous"

    path = folder / f"parameters_fet_{process}.spice"
    match = re.search(rf"^\.param\s+sw_vth0_{name}\s*=\s*\{{\s*([-+0-9.eE]+)\s*\+\s*"
                      rf"corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}}", _read(path), re.M)
    if not match:
        raise KitError(f"{path}: no parameter sw_vth0_{name}")
    corner = float(match.group(1)) + float(match.group(2))

    path = folder / "models_fet.spice"
    text = _read(path)
    start = re.search(rf"^\.subckt\s+{name}\s", text, re.M)
    if not start:
        raise KitError(f"{path}: no subcircuit {name}")
    body = text[start.end():text.find(".ends", start.end())]
    line = re.search(r"^\+\s*delvto\s*=\s*\{(.*)\}\s*$", body, re.M)
    if not line:
        raise KitError(f"{path}: no delvto in {name}")
    terms = []
    for size in (r"l", r"w", r"\(\s*w\s*\*\s*l\s*\)"):
        found = re.search(_FACTOR.format(size), line.group(1))
        if not found:
            raise KitError(f"{path}: delvto of {name} has no factor in {size}")
        terms.append(tuple(float(value) for value in found.groups()))
    return VthShift(corner, *terms)
