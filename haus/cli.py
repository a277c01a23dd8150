# ----------------------------------------------------------------------
# cli.py  The haus command
# ----------------------------------------------------------------------

import argparse
import json
import os
import sys

from . import emit, kit, matching, spec


def _check(args):
    loaded = spec.load(args.spec)
    print(f"{loaded.path}: {len(loaded.values)} keys, all within range")
    return 0


def _unit(args):
    loaded = spec.load(args.spec)
    print(json.dumps(emit.unit_report(loaded, matching.size_unit(loaded)), indent=1))
    return 0


def _emit(args):
    loaded = spec.load(args.spec)
    unit, placement, drawing = emit.cap_array_views(loaded, args.out)
    print(f"cap_array: {placement.rows} x {placement.cols} places, unit {unit.width} x "
          f"{unit.length} um set by {unit.set_by}, written to {args.out}")
    return 0


def _check_layout(args):
    from . import check_layout
    loaded = spec.load(args.spec)
    problems = check_layout.check(args.gds, loaded)
    for problem in problems:
        print(f"check-layout: {problem}")
    if problems:
        print(f"check-layout: FAIL {args.gds}")
        return 1
    print(f"check-layout: PASS {args.gds}")
    return 0


def _tables(args):
    from . import gmid, ngspice
    jobs = args.jobs or len(os.sched_getaffinity(0))
    command = (f"haus tables --out {args.out} --jobs {jobs} --limits {args.limits} "
               f"--width {args.width:g}")
    try:
        corners = gmid.table_corners(args.limits)
        written, elapsed = gmid.build(args.out, corners, jobs=jobs, width=args.width,
                                      command=command)
    except (gmid.TableError, ngspice.SimulationError) as error:
        print(f"haus: {error}", file=sys.stderr)
        return 2
    size = sum(path.stat().st_size for path in written)
    print(f"tables: {len(written)} ngspice runs, {elapsed:.1f} s of sweeps on {jobs} cores, "
          f"{size / 1e6:.1f} MB written to {args.out}")
    return 0


def main(argv=None):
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

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (spec.SpecError, kit.KitError, matching.SizingError) as error:
        print(f"haus: {error}", file=sys.stderr)
        return 2
