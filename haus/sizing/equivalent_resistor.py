# ----------------------------------------------------------------------
# equivalent_resistor.py  Resistor against switched capacitor
# ----------------------------------------------------------------------

import math


def switched(fclk, capacitance):
    if fclk <= 0 or capacitance <= 0:
        raise ValueError("fclk and capacitance must be positive")
    return 1 / (fclk * capacitance)


def pole_capacitance(resistance, pole_hz):
    if resistance <= 0 or pole_hz <= 0:
        raise ValueError("resistance and pole frequency must be positive")
    return 1 / (2 * math.pi * pole_hz * resistance)


def plate_area(capacitance, density):
    return capacitance / density
