# ----------------------------------------------------------------------
# emit.py  Views written from the spec file
# ----------------------------------------------------------------------

import json
from pathlib import Path

from ..sizing import unit_capacitor
from . import cap_array


def unit_report(spec, unit):
    return {
        "generated": cap_array.GENERATED.format(spec=spec.path.as_posix()),
        "spec": str(spec.path),
        "width_um": unit.width,
        "length_um": unit.length,
        "set_by": unit.set_by,
        "areas_um2": {name: round(value, 3) for name, value in unit.areas.items()},
        "unit_fF": {name: round(value * 1e15, 3) for name, value in unit.capacitance.items()},
        "counts": {"c": unit.counts.c, "c1": unit.counts.c1, "cl": unit.counts.cl},
        "ratio_sigma_pct": round(unit.ratio_sigma * 100, 5),
    }


def plan(spec):
    """Unit, placement and drawing of the array, refused over the area budget."""
    unit = unit_capacitor.size_unit(spec)
    placement = cap_array.place(unit.counts, unit.width, unit.length)
    drawing = cap_array.draw(placement)
    taken = cap_array.area(drawing)
    if taken > spec["budget.area"]:
        raise unit_capacitor.SizingError(
            f"{spec.path}: budget.area: the cap_array alone takes {taken:,.0f} um2 ({placement.rows} x "
            f"{placement.cols} places of {unit.width:g} x {unit.length:g} um units set by "
            f"{unit.set_by}), over the {spec['budget.area']:,.0f} um2 of the budget")
    return unit, placement, drawing


def cap_array_views(spec, out):
    """Everything is computed first, so a failure writes nothing."""
    unit, placement, drawing = plan(spec)
    out = Path(out)
    name = spec.path.as_posix()
    files = {
        "cap_array.tcl": cap_array.magic_tcl(placement, drawing, name, "cap_array.gds"),
        "cap_array.spice": cap_array.netlist(placement, name),
        "cap_array.json": cap_array.placement_json(placement, drawing, name),
        "unit.json": json.dumps(unit_report(spec, unit) | {
            "array_um2": round(cap_array.area(drawing), 1),
            "places": [placement.rows, placement.cols]}, indent=1),
    }
    out.mkdir(parents=True, exist_ok=True)
    for filename, text in files.items():
        (out / filename).write_text(text)
    return unit, placement, drawing
