# ----------------------------------------------------------------------
# unit_capacitor.py  Unit capacitor and the mismatch of its ratios
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass, asdict
from fractions import Fraction

from .. import kit

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# S3 and S4 inject onto b every cycle; S6 is off in the injection row
INJECTING_SWITCHES = 2

# least side that the kit's MIM generator draws (its wmin and lmin); a smaller unit
# would be drawn at this size while the netlist kept the smaller one
UNIT_LEAST = 2.0


class SizingError(Exception):
    pass


def sigma(a0, area):
    if area <= 0:
        raise ValueError(f"area must be positive, got {area}")
    return a0 / math.sqrt(area)


def string_dac_sigma(a_rho, count, area):
    return sigma(a_rho, area) * math.sqrt(count) / 2


def ratio_sigma(mim, width, length, numerator, denominator):
    area = (width + mim.edge) * (length + mim.edge)
    return sigma(mim.mismatch, area) * math.sqrt(1 / numerator + 1 / denominator)


# ----------------------------------------------------------------------
# Unit counts of C, C1 and CL
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Counts:
    c: int
    c1: int
    cl: int


def unit_counts(weight, leak, most=64):
    for c in range(1, most + 1):
        c1 = weight * c
        cl = leak * c
        if abs(c1 - round(c1)) < 1e-9 and abs(cl - round(cl)) < 1e-9 and round(c1) >= 1:
            return Counts(c, round(c1), round(cl))
    raise SizingError(f"design.weight {weight:g} and design.leak {leak:g} need more than {most} "
                      f"units of C "
                      f"(nearest fractions {Fraction(weight).limit_denominator(most)} and "
                      f"{Fraction(leak).limit_denominator(most)})")


# ----------------------------------------------------------------------
# Unit capacitor: the largest of the matching, noise and injection areas
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Unit:
    width: float              # um, drawn
    length: float             # um, drawn
    counts: Counts
    set_by: str
    areas: dict               # um2 of effective area that each rule asks for
    capacitance: dict         # F of one unit in each capacitor set
    ratio_sigma: float        # relative sigma of C1/C at the drawn size

    def as_dict(self):
        return asdict(self)


def _side(area, aspect, edge, grid):
    width_eff = math.sqrt(area * aspect)
    width = max(width_eff - edge, 0.0)
    width = math.ceil(round(width / grid, 6)) * grid
    return round(width, 6)


def size_unit(spec, kit_name=None):
    nominal = kit.mim("nom", kit_name)
    low = kit.mim("low", kit_name)
    counts = unit_counts(spec["design.weight"], spec["design.leak"])

    # matching: three sigma of C1/C within the tolerance over the margin
    allowed = spec["capacitor.weight_tolerance"] / (3 * spec["capacitor.matching_margin"])
    spread = nominal.mismatch * math.sqrt(1 / counts.c1 + 1 / counts.c)
    matching = (spread / allowed) ** 2

    # kT/C of C1 and CL, sampled twice a cycle, referred to vout
    temperature = spec["temperature.max"] + KELVIN
    sampled = counts.c1 + counts.cl
    unit_noise = 2 * BOLTZMANN * temperature * sampled / (counts.c * spec["capacitor.noise_max"]) ** 2
    noise = unit_noise / low.area_cap

    # residual channel charge of the switches on b, at the highest supply
    channel = (spec["capacitor.switch_width"] * spec["capacitor.switch_length"]
               * kit.gate_cap(kit_name) * (spec["supply.vdd_max"] - spec["design.vcm"]))
    charge = INJECTING_SWITCHES * spec["capacitor.injection_left"] * channel / 2
    unit_injection = charge / (counts.c * spec["capacitor.injection_max"])
    injection = unit_injection / low.area_cap

    areas = {"matching": matching, "noise": noise, "injection": injection}
    set_by = max(areas, key=areas.get)
    aspect = spec["capacitor.aspect"]
    grid = spec["capacitor.grid"]
    width = _side(areas[set_by], aspect, nominal.edge, grid)
    length = _side(areas[set_by], 1 / aspect, nominal.edge, grid)
    if min(width, length) < UNIT_LEAST:
        scale = UNIT_LEAST / min(width, length)
        width = math.ceil(round(width * scale / grid, 6)) * grid
        length = math.ceil(round(length * scale / grid, 6)) * grid
        width, length = round(width, 6), round(length, 6)
        set_by = "least side"

    capacitance = {cap: kit.mim(cap, kit_name).unit(width, length) for cap in kit.CAP_SETS}
    return Unit(width, length, counts, set_by, areas, capacitance,
                ratio_sigma(nominal, width, length, counts.c1, counts.c))
