# ----------------------------------------------------------------------
# cli.py  The haus command
# ----------------------------------------------------------------------

import argparse
import json
import os
import sys
import traceback
from pathlib import Path

from . import kit, spec
from .layout import cap_array, emit
from .sizing import unit_capacitor


def _check(args):
    loaded = spec.load(args.spec)
    unit, placement, drawing = emit.plan(loaded)
    print(f"{loaded.path}: {len(loaded.values)} keys, all within range; cap_array of "
          f"{placement.rows} x {placement.cols} places, {cap_array.area(drawing):,.0f} um2 "
          f"within the {loaded['budget.area']:,.0f} um2 budget")
    return 0


def _unit(args):
    loaded = spec.load(args.spec)
    print(json.dumps(emit.unit_report(loaded, unit_capacitor.size_unit(loaded)), indent=1))
    return 0


def _emit(args):
    loaded = spec.load(args.spec)
    unit, placement, drawing = emit.cap_array_views(loaded, args.out)
    print(f"cap_array: {placement.rows} x {placement.cols} places, unit {unit.width} x "
          f"{unit.length} um set by {unit.set_by}, written to {args.out}")
    return 0


def _check_layout(args):
    from .layout import check_layout
    loaded = spec.load(args.spec)
    try:
        problems = check_layout.check(args.gds, loaded)
    except check_layout.LayoutError as error:
        print(f"check-layout: REFUSED {error}", file=sys.stderr)
        return 2
    for problem in problems:
        print(f"check-layout: {problem}")
    if problems:
        print(f"check-layout: FAIL {args.gds}")
        return 1
    print(f"check-layout: PASS {args.gds}")
    return 0


def _tables(args):
    from .sizing import gmid
    jobs = args.jobs or len(os.sched_getaffinity(0))
    command = (f"haus tables --out {args.out} --jobs {jobs} --limits {args.limits} "
               f"--width {args.width:g}")
    corners = gmid.table_corners(args.limits)
    written, elapsed = gmid.build(args.out, corners, jobs=jobs, width=args.width,
                                  command=command)
    size = sum(path.stat().st_size for path in written)
    print(f"tables: {len(written)} tables, {elapsed:.1f} s of sweeps on {jobs} cores, "
          f"{size / 1e6:.1f} MB written to {args.out}")
    return 0


def _size(args):
    from . import netlist, ngspice
    from .benches import ota_bench
    from .predictions import extracted_wiring
    from .sizing import size

    size.check_delays(args.delays, not args.first)
    loaded = spec.load(args.spec)
    out = Path(args.out or f"build/{loaded.name}")
    array = Path(args.array or out / "cap_array" / "cap_array.spice")
    schematic = Path(__file__).resolve().parents[1] / "xschem" / "ota.sch"

    def measure(sizing, folder):
        corners = {corner.name: corner for corner in ngspice.corners_of(loaded["design.limits"])}
        if args.ota_netlist:
            ota_netlist = Path(args.ota_netlist)
        else:
            ota_netlist = netlist.netlist(schematic, folder, subckt=True)
        netlists = ota_bench.Netlists(ota_netlist, array, folder / "membrane.param")
        return ota_bench.loop_at(corners[sizing.corner], 2, netlists, folder).ugf_hz

    if args.first:
        sizing, rows, closing = size.run(loaded, args.tables, out, delays=args.delays)
        print("size: first sizing from the tables, not closed")
    else:
        # the wiring of what the closing run simulates; a schematic has none
        wiring = extracted_wiring.load(args.ota_netlist, array)
        sizing, rows, closing = size.run(loaded, args.tables, out, measure, wiring, args.delays)
        print(f"size: closing at {closing['corner']}, phase 2, on "
              f"{args.ota_netlist or 'the schematic'} and {array}: "
              f"{closing['ugf_needed_hz'] / 1e6:.3f} MHz needed, "
              f"{closing['ugf_measured_hz'] / 1e6:.3f} MHz measured, "
              f"{closing['wiring_ff']:.0f} fF of wiring, currents times {closing['ratio']:.4f}")
    for name, group in sizing.groups.items():
        print(f"size: {name:6} {group.device:10} W {group.w:8.2f} um  L {group.l:5.2f} um  "
              f"nf {group.nf}")
    margin, figure, corner = min((value, figure, corner) for figure, corner, value in rows
                                 if figure in ("ota.pm1_deg", "ota.pm2_deg"))
    limit = loaded["ota.phase_margin_min"]
    print(f"size: least predicted phase margin {margin:.1f} deg ({figure}, {corner}), "
          f"{'at or above' if margin >= limit else 'BELOW'} the spec file's {limit:g} deg")
    _print_gaps("size", rows, args.delays)
    print(f"size: wrote sizing.json, membrane.param, membrane_params.tcl and predictions.csv "
          f"to {out}")
    return 0


def _print_gaps(step, rows, delays):
    if delays is None:
        print(f"{step}: no delay table given, so no clock gap is predicted")
        return
    gaps = {(figure, corner): value for figure, corner, value in rows
            if figure.startswith("clock.gap")}
    for corner in dict.fromkeys(corner for _, corner in gaps):
        print(f"{step}: clock gap at {corner:3} {gaps['clock.gap_min_ns', corner]:6.3f} ns to "
              f"{gaps['clock.gap_max_ns', corner]:6.3f} ns, from {delays}")


def _predict(args):
    from .predictions import clock_gap, extracted_wiring
    from .sizing import size
    loaded = spec.load(args.spec)
    wiring = extracted_wiring.load(args.ota_netlist, args.array)
    clock_wiring = None
    if args.clock_netlist:
        clock_wiring = extracted_wiring.read(args.clock_netlist, "nonoverlap_clock", clock_gap.PINS)
    rows = size.predict_wired(loaded, args.tables, args.sizing, wiring, args.out, args.delays,
                              clock_wiring)
    _print_gaps("predict", rows, args.delays)
    print(f"predict: {len(rows)} figures of {args.sizing} with "
          f"{wiring.total() * 1e15:.0f} fF of extracted wiring, written to {args.out}")
    return 0


# commands whose own modules parse their arguments
DELEGATED = {
    "netlist":       ("netlist", "netlist an xschem schematic"),
    "ota-bench":     ("benches.ota_bench", "DC and loop-gain benches of the OTA"),
    "clock-bench":   ("benches.clock_bench", "non-overlap gaps of the clock generator"),
    "noc-reset":     ("benches.noc_reset", "reset and leak gating of the clock generator"),
    "compare":       ("predictions.compare", "predictions against measured figures"),
    "array-predict": ("predictions.array_predict", "weight and leak decay of the wired array"),
    "merge-supply":  ("benches.supply_merge", "supply pieces of an RC extraction joined"),
}


def main(argv=None):
    """Exit status 0 for a pass, 1 for a check's finding, 2 for a refused input or any error."""
    argv = sys.argv[1:] if argv is None else list(argv)
    try:
        return _dispatch(argv)
    except _refusals() as error:
        print(f"haus: {error}", file=sys.stderr)
    except ModuleNotFoundError as error:
        package = (error.name or "haus").partition(".")[0]
        if package == "haus":
            _internal(error)
        else:
            command = next((word for word in argv if not word.startswith("-")), "haus")
            print(f"haus: {command} needs the Python package {package}, which is not installed",
                  file=sys.stderr)
    except OSError as error:
        print(f"haus: {error.filename or ''}: {error.strerror or error}", file=sys.stderr)
    except Exception as error:
        _internal(error)
    return 2


def _internal(error):
    # a fault of haus itself: one line with its place, so that no traceback reaches a caller
    frame = traceback.extract_tb(error.__traceback__)[-1]
    print(f"haus: internal error, {type(error).__name__} at {Path(frame.filename).name}:"
          f"{frame.lineno}: {error}", file=sys.stderr)


# error class of each module whose errors are refused inputs
REFUSALS = {
    "haus.spec":                         "SpecError",
    "haus.kit":                          "KitError",
    "haus.netlist":                      "NetlistError",
    "haus.ngspice":                      "SimulationError",
    "haus.layout.cap_array":             "RoutingError",
    "haus.layout.check_layout":          "LayoutError",
    "haus.sizing.unit_capacitor":        "SizingError",
    "haus.sizing.ota":                   "SizingError",
    "haus.sizing.gmid":                  "TableError",
    "haus.sizing.size":                  "StepError",
    "haus.benches.common":               "BenchError",
    "haus.predictions.extracted_wiring": "StrayError",
    "haus.predictions.clock_gap":        "ClockError",
    "haus.predictions.compare":          "CompareError",
    "haus.predictions.array_predict":    "ModelError",
    "haus.studies.common":               "StudyError",
}


def _refusals():
    # Only modules already loaded are asked. One that was never imported cannot have raised,
    # and importing it here could fail on a package that the refused command does not use.
    return tuple(getattr(sys.modules[name], error) for name, error in REFUSALS.items()
                 if hasattr(sys.modules.get(name), error))


def _dispatch(argv):
    if argv and argv[0] in DELEGATED:
        import importlib
        return importlib.import_module(f"haus.{DELEGATED[argv[0]][0]}").main(argv[1:])

    parser = argparse.ArgumentParser(prog="haus", description="Hand Analysis Up to Silicon")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("check", help="load and check a spec file")
    command.add_argument("spec")
    command.set_defaults(run=_check)

    command = commands.add_parser("unit", help="size the unit capacitor")
    command.add_argument("spec")
    command.set_defaults(run=_unit)

    command = commands.add_parser("emit", help="write the cap_array views")
    command.add_argument("spec")
    command.add_argument("--out", required=True)
    command.set_defaults(run=_emit)

    command = commands.add_parser("check-layout", help="dummy ring and guard ring of the array's GDS")
    command.add_argument("gds")
    command.add_argument("--spec", default="specs/membrane.toml")
    command.set_defaults(run=_check_layout)

    command = commands.add_parser("tables", help="gm/ID tables of nfet_01v8 and pfet_01v8")
    command.add_argument("--out", default="build/tables")
    command.add_argument("--jobs", type=int, default=None,
                         help="ngspice runs at a time, by default the cores available")
    command.add_argument("--limits", default="signoff/membrane.limits.toml",
                         help="locked limits file that gives the corners")
    command.add_argument("--width", type=float, default=2.0, help="reference width in um")
    command.set_defaults(run=_tables)

    command = commands.add_parser("size", help="size the OTA, close it with one simulation, "
                                               "predict its figures")
    command.add_argument("spec")
    command.add_argument("--tables", default="build/tables")
    command.add_argument("--out", help="default build/NAME of the spec")
    command.add_argument("--array", help="array netlist of the closing run, default "
                                          "OUT/cap_array/cap_array.spice")
    command.add_argument("--ota-netlist", help="OTA netlist of the closing run: the extraction "
                                               "of the first sizing's layout (default: the "
                                               "schematic)")
    command.add_argument("--delays", help="delay table of the delay-element study, for the "
                                           "clock gap")
    command.add_argument("--first", action="store_true",
                         help="write the sizing from the tables alone, without the closing run")
    command.set_defaults(run=_size)

    command = commands.add_parser("predict", help="predictions of a drawn sizing with its "
                                                  "extracted wiring")
    command.add_argument("spec")
    command.add_argument("--tables", default="build/tables")
    command.add_argument("--sizing", required=True, help="sizing.json of haus size")
    command.add_argument("--ota-netlist", required=True, help="extracted OTA")
    command.add_argument("--array", required=True, help="extracted array")
    command.add_argument("--delays", help="delay table of the delay-element study, for the "
                                           "clock gap")
    command.add_argument("--clock-netlist", help="extracted clock generator, whose wiring the "
                                                 "gap counts")
    command.add_argument("--out", required=True, help="predictions file to write")
    command.set_defaults(run=_predict)

    for name, (module, text) in DELEGATED.items():
        commands.add_parser(name, help=text, add_help=False)

    args = parser.parse_args(argv)
    return args.run(args)
