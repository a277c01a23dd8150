# ----------------------------------------------------------------------
# size.py  The sizing step: OTA, its predictions and the parameter files
# ----------------------------------------------------------------------

import csv
import io
import json
import math
from pathlib import Path

from .. import ngspice
from ..predictions import clock_gap
from . import gmid, ota, unit_capacitor

UNITS     = {**ota.UNITS, **clock_gap.UNITS}
SIZING_CORNER = "ss"


class StepError(Exception):
    pass


# ----------------------------------------------------------------------
# Inputs: the spec file, its locked limits and the unit capacitor
# ----------------------------------------------------------------------

def _limits(spec):
    path = Path(spec["design.limits"])
    try:
        return path, ngspice.read_limits(path)
    except ngspice.SimulationError as error:
        raise StepError(f"design.limits: {error}") from None


def row_limit(table, path, row, bound):
    for entry in table.get("spec", []):
        if entry.get("name") == row and bound in entry:
            return float(entry[bound])
    raise StepError(f"{path}: no {bound} of the row {row}")


def conditions(spec, unit):
    """Conditions of each locked corner, with the array's capacitors in its cap set."""
    path, table = _limits(spec)
    try:
        corners = ngspice.corners_of(path, table)
    except ngspice.SimulationError as error:
        raise StepError(str(error)) from None
    found = {}
    for corner in corners:
        params = dict(corner.params)
        for key, name in (("design.fclk", "fclk"), ("design.vcm", "vcm"),
                          ("output.cload", "cload")):
            if name not in params:
                raise StepError(f"{path}: corner {corner.name} has no parameter {name}")
            if not math.isclose(params[name], spec[key], rel_tol=1e-9):
                raise StepError(f"{spec.path}: {key} = {spec[key]:g} but corner {corner.name} "
                                f"of {path} sets {name} = {params[name]:g}")
        cap = unit.capacitance[corner.passives]
        loads = ota.Loads(unit.counts.c * cap, unit.counts.c1 * cap, unit.counts.cl * cap,
                          params["cload"])
        found[corner.name] = ota.Conditions(corner.name, corner.process, corner.vdd, params["vcm"],
                                            spec["bias.ibias"], loads)
    if SIZING_CORNER not in found:
        raise StepError(f"{path}: no corner named {SIZING_CORNER} to size at")
    return found


def timing(spec):
    """Settling window of phase 2, and the output steps of the sizing and of the row."""
    path, table = _limits(spec)
    gap = row_limit(table, path, "gap_max", "max") * 1e-9
    window = 1 / (2 * spec["design.fclk"]) - 2 * gap
    if window <= 0:
        raise StepError(f"{spec.path}: no time is left in a phase after two gaps of {gap:g} s")
    vcm = spec["design.vcm"]
    row_step = spec["design.weight"] * (spec["input.vin_max"] - vcm)
    leak_step = spec["design.leak"] * max(spec["output.vout_max"] - vcm,
                                          vcm - spec["output.vout_min"])
    return window, row_step + leak_step, row_step


def rules(spec, window, step):
    return ota.Rules(
        window=window, step=step,
        settling_error=spec["ota.settling_error"],
        input_gm_id=spec["ota.input_gm_id_max"],
        input_width_min=spec["ota.input_width_min"],
        output_gm_id=spec["ota.output_gm_id"],
        output_gm_id_min=18.0,
        tail_gm_id=spec["ota.tail_gm_id"],
        phase_margin_min=spec["ota.phase_margin_min"],
        gain_min_db=spec["ota.gain_min_db"],
        gain_margin_db=spec["ota.gain_margin_db"],
        cascode_margin=spec["ota.cascode_margin"],
        finger_width=spec["ota.finger_width"],
        vout_min=spec["output.vout_min"],
        vout_max=spec["output.vout_max"])


def load_tables(folder, names):
    try:
        return {name: {device: gmid.load(folder, device, name)
                       for device in (ota.NFET, ota.PFET)} for name in names}
    except gmid.TableError as error:
        raise StepError(str(error)) from None


# ----------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------

def predictions_csv(rows):
    out = io.StringIO()
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(["figure", "corner", "value", "unit"])
    for figure, corner, value in rows:
        writer.writerow([figure, corner, f"{value:.6g}", UNITS[figure]])
    return out.getvalue()


def sizing_json(sizing, spec_name, tables_folder, closing, window, step):
    from ..views.parameter_files import GENERATED
    return json.dumps({
        "generated": GENERATED.format(spec=spec_name),
        "tables": str(tables_folder),
        "corner": sizing.corner,
        "window_ns": round(window * 1e9, 3),
        "step_mv": round(step * 1e3, 3),
        "input_gm_s": sizing.gm,
        "ugf_needed_hz": sizing.ugf_needed,
        "closing": closing,
        "groups": {name: {"members": list(ota.GROUPS[name][1]), "device": group.device,
                          "w_um": group.w, "l_um": group.l, "nf": group.nf}
                   for name, group in sizing.groups.items()},
    }, indent=1) + "\n"


# ----------------------------------------------------------------------
# The step
# ----------------------------------------------------------------------

def closing_ratio(sizing, measured_ugf, predicted_ugf=None, rounds=8, within=0.01):
    """Current ratio of the closing step, floored where the input pair would narrow.

    predicted_ugf(groups, ratio) is the tables' unity-gain frequency of a
    sizing scaled by ratio. With it the ratio also covers what the scaling
    itself moves: wider devices load their own nodes, so the frequency grows
    less than the currents. The run's measurement corrects the tables by
    measured / predicted of the first sizing, and the ratio is found so that
    the corrected frequency of the scaled sizing is the one needed, within
    1 %. Where the drawn widths move the frequency in larger steps than that
    (fingers on the 0.01 um grid, finger counts of the ibias mirror), the
    ratio is the least that reaches the frequency needed. Without
    predicted_ugf the ratio is needed / measured.
    """
    if not (measured_ugf > 0 and math.isfinite(measured_ugf)):
        raise StepError(f"closing run measured a unity-gain frequency of {measured_ugf!r} Hz")
    floor = sizing.rules.input_width_min / sizing.groups["in"].w
    ratio = max(sizing.ugf_needed / measured_ugf, floor)
    if predicted_ugf is None:
        return ratio
    correction = measured_ugf / predicted_ugf(sizing.groups, 1.0)
    needed = sizing.ugf_needed

    def reached(value):
        frequency = correction * predicted_ugf(close(sizing, value).groups, value)
        if not (frequency > 0 and math.isfinite(frequency)):
            raise StepError(f"closing: the tables give {frequency!r} Hz for the scaled sizing")
        return frequency

    tried = {}
    for _ in range(rounds):
        tried[ratio] = reached(ratio)
        if abs(tried[ratio] / needed - 1) < within:
            return ratio
        ratio = max(ratio * needed / tried[ratio], floor)
        if ratio == floor:
            return ratio
    # the drawn widths move the frequency in steps; the least ratio that
    # reaches the frequency needed is then found between the two nearest tried
    short = [value for value, frequency in tried.items() if frequency < needed]
    enough = [value for value, frequency in tried.items() if frequency >= needed]
    if not short or not enough:
        raise StepError(f"closing: the ratio did not settle in {rounds} rounds (last "
                        f"{ratio:.4f}, {tried[max(tried)] / 1e6:.3f} MHz against "
                        f"{needed / 1e6:.3f} MHz needed)")
    low, high = max(short), min(enough)
    while high - low > 1e-4 * high:
        middle = (low + high) / 2
        if reached(middle) >= needed:
            high = middle
        else:
            low = middle
    return high


# the NMOS mirror of ibias: one finger width for all its members
IBIAS_MIRROR = ("nref", "tail", "nbias")


def close(sizing, ratio):
    """The sizing with its currents scaled by the closing ratio.

    Fingers widen by the ratio, except in the mirror of ibias: its reference
    keeps its width, so its members are drawn anew with one finger width
    between them, as the first sizing drew them; the model's width effect
    would otherwise move the tail's current away from the ratio.
    """
    groups = sizing.groups
    keep = {"nref"}
    if groups["ncasb"].w * ratio < ota.KIT_MIN_WIDTH:
        # the vbnc diode is already at the least width: it and its source keep their size
        keep |= {"ncasb", "pbias"}
    scaled = ota.scaled(groups, ratio, keep=keep)
    widths = {name: groups[name].w * (1 if name in keep else ratio) for name in IBIAS_MIRROR}
    scaled.update(ota.family(widths, groups["nref"].l, sizing.rules.finger_width))
    return ota.Sizing(scaled, sizing.rules, sizing.corner, sizing.gm * ratio,
                      sizing.ugf_needed, sizing.notes + [f"closing ratio {ratio:.4f}"])


def phase2_ugf(tables, where, corner, wiring=None):
    """The tables' phase-2 unity-gain frequency of groups scaled by a ratio.

    wiring (haus.predictions.extracted_wiring.Strays) is the extracted
    layout of the first sizing. It is held as it is while the fingers widen:
    in the layout of mag/ota.tcl the routing between rows carries most of
    it, and two extractions of the first chip's OTA, the second 8.5 % wider,
    differed by 1.3 % in wiring.
    """
    def predicted(groups, ratio):
        op = ota.operating_point(groups, tables[corner], where[corner])
        ugf, _ = ota.crossover(ota.FREQUENCIES, ota.loop_gain(
            groups, op, tables[corner], where[corner].loads, 2, where[corner].vdd,
            strays=wiring))
        return ugf
    return predicted


def gap_rows(delays, where, wiring=None):
    """The clock gap at each corner from the delay-element table, if one is given, with the
    extracted clock generator's wiring where given."""
    if delays is None:
        return []
    try:
        return clock_gap.predict(delays, list(where), wiring)
    except clock_gap.ClockError as error:
        raise StepError(str(error)) from None


def check_delays(delays, closing):
    """The closing run writes the chip's predictions.csv, which compare checks against the
    clock benches, so it must carry the clock gap."""
    if closing and delays is None:
        raise StepError("the closing run needs --delays, the delay table of the delay-element "
                        "study, for the clock gap in its predictions.csv")


def run(spec, tables_folder, out, measure=None, wiring=None, delays=None):
    """Size, close with one simulation, predict and write every view of the step.

    measure(sizing, folder) returns the phase-2 unity-gain frequency at the
    sizing corner; without it the sizing is written unclosed. wiring
    (haus.predictions.extracted_wiring.Strays) is the extracted wiring of
    what that run simulates, which the closing ratio then counts as it
    scales the OTA. delays is the delay-element study's table, from which
    the clock gap is predicted; the closing run needs it.
    """
    # The views need jinja2, which haus predict does not, so they are imported here and
    # before any work.
    from ..views.parameter_files import magic_parameters, param_include

    check_delays(delays, measure is not None)
    unit = unit_capacitor.size_unit(spec)
    where = conditions(spec, unit)
    # the gap first, so that a bad delay table costs no sizing or simulation
    gaps = gap_rows(delays, where)
    window, step, row_step = timing(spec)
    tables = load_tables(tables_folder, list(where))
    first = ota.size(tables, where, rules(spec, window, step))

    out = Path(out)
    closing = {"done": False}
    sizing = first
    if measure is not None:
        folder = out / "closing"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "membrane.param").write_text(param_include(first.groups, spec.path.as_posix()))
        measured = measure(first, folder)
        ratio = closing_ratio(first, measured, phase2_ugf(tables, where, first.corner, wiring))
        sizing = close(first, ratio)
        ota.check_rules(sizing, tables, where)
        closing = {"done": True, "corner": first.corner, "phase": 2,
                   "ugf_needed_hz": first.ugf_needed, "ugf_measured_hz": measured,
                   "ratio": ratio,
                   "wiring_ff": round(wiring.total() * 1e15, 3) if wiring is not None else 0.0}
    rows = ota.predict(sizing, tables, where, window, row_step) + gaps

    name = spec.path.as_posix()
    files = {
        "sizing.json": sizing_json(sizing, name, tables_folder, closing, window, step),
        "membrane.param": param_include(sizing.groups, name),
        "membrane_params.tcl": magic_parameters(sizing.groups, name),
        "predictions.csv": predictions_csv(rows),
    }
    out.mkdir(parents=True, exist_ok=True)
    for filename, text in files.items():
        (out / filename).write_text(text)
    return sizing, rows, closing


def read_sizing(path):
    """The groups of a sizing.json that haus size wrote."""
    path = Path(path)
    if not path.is_file():
        raise StepError(f"{path}: sizing missing")
    try:
        data = json.loads(path.read_text())
        groups = {name: ota.Group(name, float(group["w_um"]), float(group["l_um"]),
                                  int(group["nf"]))
                  for name, group in data["groups"].items()}
    except (ValueError, KeyError, TypeError) as error:
        raise StepError(f"{path}: not a sizing of haus size ({error})") from None
    if set(groups) != set(ota.GROUPS):
        raise StepError(f"{path}: groups {sorted(groups)}, expected {sorted(ota.GROUPS)}")
    return groups


def predict_wired(spec, tables_folder, sizing_path, wiring, out, delays=None, clock_wiring=None):
    """predictions.csv of a drawn sizing, its extracted wiring counted; no simulation."""
    unit = unit_capacitor.size_unit(spec)
    where = conditions(spec, unit)
    window, step, row_step = timing(spec)
    tables = load_tables(tables_folder, list(where))
    groups = read_sizing(sizing_path)
    sizing = ota.Sizing(groups, rules(spec, window, step), SIZING_CORNER, 0.0, 0.0, [])
    rows = ota.predict(sizing, tables, where, window, row_step, strays=wiring)
    rows += gap_rows(delays, where, clock_wiring)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(predictions_csv(rows))
    return rows
