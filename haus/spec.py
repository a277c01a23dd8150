# ----------------------------------------------------------------------
# spec.py  Loading and checking of the spec file
# ----------------------------------------------------------------------

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path


class SpecError(Exception):
    pass


# ----------------------------------------------------------------------
# Schema: section.key -> (kind, least, greatest)
# ----------------------------------------------------------------------

SCHEMA = {
    "design.name":                  (str,   None,   None),
    "design.limits":                (str,   None,   None),
    "design.weight":                (float, 1e-3,   1.0),
    "design.leak":                  (float, 0.0,    0.5),
    "design.fclk":                  (float, 1e3,    1e8),
    "design.vcm":                   (float, 0.5,    1.3),
    "input.vin_min":                (float, 0.0,    1.8),
    "input.vin_max":                (float, 0.0,    1.8),
    "output.vout_min":              (float, 0.0,    1.8),
    "output.vout_max":              (float, 0.0,    1.8),
    "output.cload":                 (float, 0.0,    10e-12),
    "bias.ibias":                   (float, 1e-8,   1e-4),
    "supply.vdd_min":               (float, 1.6,    1.95),
    "supply.vdd_nom":               (float, 1.6,    1.95),
    "supply.vdd_max":               (float, 1.6,    1.95),
    "temperature.min":              (float, -55.0,  125.0),
    "temperature.nom":              (float, -55.0,  125.0),
    "temperature.max":              (float, -55.0,  125.0),
    "budget.supply_current":        (float, 1e-7,   1e-2),
    "budget.area":                  (float, 100.0,  1e7),
    "capacitor.weight_tolerance":   (float, 1e-4,   0.2),
    "capacitor.matching_margin":    (float, 1.0,    10.0),
    "capacitor.noise_max":          (float, 1e-7,   1e-1),
    "capacitor.injection_max":      (float, 1e-5,   1e-1),
    "capacitor.injection_left":     (float, 0.0,    1.0),
    "capacitor.switch_width":       (float, 0.84,   100.0),
    "capacitor.switch_length":      (float, 0.15,   10.0),
    "capacitor.aspect":             (float, 0.1,    10.0),
    "capacitor.grid":               (float, 0.005,  1.0),
    "ota.settling_error":           (float, 1e-6,   2e-3),
    "ota.input_gm_id_max":          (float, 4.0,    16.0),
    "ota.input_width_min":          (float, 1.68,   100.0),
    "ota.output_gm_id":             (float, 18.0,   28.0),
    "ota.tail_gm_id":               (float, 4.0,    24.0),
    "ota.gain_min_db":              (float, 60.0,   120.0),
    "ota.phase_margin_min":         (float, 45.0,   89.0),
    "ota.gain_margin_db":           (float, 0.0,    20.0),
    "ota.cascode_margin":           (float, 0.0,    0.3),
    "ota.finger_width":               (float, 0.42,   20.0),
}

# Orderings between keys: (lower, upper, strict)
ORDER = [
    ("input.vin_min",    "design.vcm",      True),
    ("design.vcm",       "input.vin_max",   True),
    ("output.vout_min",  "design.vcm",      True),
    ("design.vcm",       "output.vout_max", True),
    ("supply.vdd_min",   "supply.vdd_nom",  False),
    ("supply.vdd_nom",   "supply.vdd_max",  False),
    ("temperature.min",  "temperature.nom", False),
    ("temperature.nom",  "temperature.max", False),
    ("output.vout_max",  "supply.vdd_min",  True),
    ("input.vin_max",    "supply.vdd_min",  True),
]


@dataclass(frozen=True)
class Spec:
    path: Path
    values: dict

    def __getitem__(self, key):
        return self.values[key]

    @property
    def name(self):
        return self.values["design.name"]


def _flatten(table, prefix=""):
    flat = {}
    for key, value in table.items():
        full = f"{prefix}{key}"
        if isinstance(value, dict):
            flat.update(_flatten(value, full + "."))
        else:
            flat[full] = value
    return flat


def _convert(key, value):
    kind, least, greatest = SCHEMA[key]
    if kind is str:
        if not isinstance(value, str) or not value:
            raise SpecError(f"{key}: expected a non-empty string, got {value!r}")
        return value
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SpecError(f"{key}: expected a number, got {value!r}")
    try:
        value = float(value)
    except OverflowError:
        raise SpecError(f"{key}: {len(str(abs(value)))}-digit integer is outside "
                        f"{least:g} to {greatest:g}") from None
    if not math.isfinite(value):
        raise SpecError(f"{key}: {value} is not a finite number")
    if value < least or value > greatest:
        raise SpecError(f"{key}: {value:g} is outside {least:g} to {greatest:g}")
    return value


def _decode_error(path, text, error):
    """The TOML parser's message, with the key of the line that it points at."""
    message = str(error)
    found = re.search(r"\(at line (\d+), column \d+\)", message)
    if not found:
        return f"{path}: not a TOML file ({message})"
    number = int(found.group(1))
    reason = message[:found.start()].strip()
    table = ""
    key = None
    for index, line in enumerate(text.splitlines()[:number], start=1):
        header = re.match(r"\s*\[\s*([A-Za-z0-9_.\s]+?)\s*\]", line)
        if header and index < number:
            table = header.group(1).replace(" ", "") + "."
        elif index == number:
            assigned = re.match(r"\s*([A-Za-z0-9_.-]+)\s*=", line)
            key = table + assigned.group(1) if assigned else None
    if key and reason == "Cannot overwrite a value":
        return f"{path}: {key} is given twice (line {number})"
    where = f"line {number}, key {key}" if key else f"line {number}"
    return f"{path}: not a TOML file at {where} ({reason})"


def load(path):
    path = Path(path)
    if path.is_dir():
        raise SpecError(f"{path}: is a folder, not a spec file")
    if not path.exists():
        raise SpecError(f"{path}: no such spec file")
    try:
        text = path.read_bytes().decode()
    except UnicodeDecodeError as error:
        raise SpecError(f"{path}: not a TOML file ({error})") from error
    except OSError as error:
        raise SpecError(f"{path}: cannot be read ({error.strerror})") from error
    try:
        raw = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SpecError(_decode_error(path, text, error)) from error

    flat = _flatten(raw)
    unknown = sorted(set(flat) - set(SCHEMA))
    if unknown:
        raise SpecError(f"{path}: unknown key {unknown[0]}")
    missing = [key for key in SCHEMA if key not in flat]
    if missing:
        raise SpecError(f"{path}: missing key {missing[0]}")

    try:
        values = {key: _convert(key, flat[key]) for key in SCHEMA}
    except SpecError as error:
        raise SpecError(f"{path}: {error}") from None
    for lower, upper, strict in ORDER:
        if values[lower] > values[upper] or (strict and values[lower] == values[upper]):
            relation = "below" if strict else "at most"
            raise SpecError(f"{path}: {lower} = {values[lower]:g} must be {relation} "
                            f"{upper} = {values[upper]:g}")

    # the array always holds CL; leak_en switches the leak off
    if values["design.leak"] == 0:
        raise SpecError(f"{path}: design.leak = 0 leaves the array's ports l and vcm with "
                        f"nothing on them; give the leak ratio, and hold leak_en low to run "
                        f"without it")
    return Spec(path, values)
