# ----------------------------------------------------------------------
# delay_element.py  Delay-element study of the clock generator
# ----------------------------------------------------------------------

import argparse
import csv
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import kit, ngspice
from .common import StudyError, finite_number

ROOT   = Path(__file__).resolve().parents[2]
DECK   = ROOT / "studies" / "delay_element" / "tb_delay.spice"
LIMITS = ROOT / "signoff" / "membrane.limits.toml"

HEADER    = ("part", "corner", "rise_ns", "fall_ns", "high_v", "low_v", "current_ua")
TARGET_NS = 5.0        # gap at tt that sets the stage count
CHAIN     = 5          # elements in each chain of the testbench
JOBS      = 3          # ngspice runs at a time
VDD_TOL   = 1e-6       # V, supply echoed by the run against the corner's

LINE  = re.compile(r"haus: (\w+) (\w+) (\S+)")
VDD   = re.compile(r"haus: vdd (\S+)")


@dataclass(frozen=True)
class Part:
    name: str
    label: str             # node prefix in tb_delay.spice
    outputs: int           # outputs whose levels are read
    transistors: int
    capacitors: int        # MOS capacitors
    inverts: bool
    element: bool          # a delay element, else a gate of the latch


PARTS = (
    Part("inverter_pair",     "pair", CHAIN, 4, 0, False, True),
    Part("inverted_inverter", "invd", CHAIN, 4, 0, True,  True),
    Part("long_inverter",     "long", CHAIN, 4, 4, False, True),
    Part("nor2",              "nor2", 1,     4, 0, False, False),
    Part("nor3",              "nor3", 1,     6, 0, False, False),
    # 10 fF more on each output node, for the gap's slope against wiring
    Part("long_inverter_loaded", "lload", CHAIN, 4, 4, False, False),
    Part("nor2_loaded",          "n2ld",  1,     4, 0, False, False),
    Part("nor3_loaded",          "n3ld",  1,     6, 0, False, False),
)
BY_NAME  = {part.name: part for part in PARTS}
ELEMENTS = tuple(part for part in PARTS if part.element)

# process, vdd and temperature apart from the lock's corners
CROSSINGS = (
    ngspice.Corner("ss_cold", "ss", 1.71, -40),
    ngspice.Corner("ff_hot",  "ff", 1.71, 85),
)


@dataclass(frozen=True)
class Row:
    part: str
    corner: str
    rise_ns: float         # input rising, 50 % to 50 %
    fall_ns: float
    high_v: float          # lowest settled high
    low_v: float           # highest settled low
    current_ua: float      # mean vdd current of one element or gate at 1 MHz


@dataclass(frozen=True)
class Limits:
    gap_min_ns: float
    gap_max_ns: float


@dataclass(frozen=True)
class Assessment:
    part: str
    stages: int            # elements before the early tap
    step: int              # elements from the early to the late tap
    gaps: dict             # corner -> ns
    least: tuple           # (corner, ns)
    greatest: tuple
    margin_min_ns: float   # least gap over gap_min
    margin_max_ns: float   # gap_max over the greatest gap
    holds: bool
    elements: int          # in both chains
    transistors: int
    capacitors: int
    currents: dict         # corner -> uA of both chains
    current_ua: float      # greatest over the corners


# ----------------------------------------------------------------------
# Corners and limits
# ----------------------------------------------------------------------

def corners(limits_path=LIMITS):
    """The lock's corners in its order, then the crossings."""
    found = ngspice.corners_of(limits_path)
    names = {corner.name for corner in found}
    for crossing in CROSSINGS:
        if crossing.name in names:
            raise StudyError(f"{limits_path}: corner {crossing.name} is also a crossing")
    return found + list(CROSSINGS)


def gap_limits(limits_path=LIMITS):
    table = ngspice.read_limits(limits_path)
    rows = {entry.get("name"): entry for entry in table.get("spec", [])}
    try:
        return Limits(float(rows["gap_min"]["min"]), float(rows["gap_max"]["max"]))
    except (KeyError, TypeError, ValueError) as error:
        raise StudyError(f"{limits_path}: no gap_min min or gap_max max ({error})") from None


# ----------------------------------------------------------------------
# ngspice log
# ----------------------------------------------------------------------

def read_log(text, corner, where="ngspice.log"):
    """Rows of every part from the log of one corner's run."""
    try:
        ngspice.check_log(text, where)
    except ngspice.SimulationError as error:
        raise StudyError(str(error)) from None

    values, vdd = {}, None
    labels = {part.label for part in PARTS}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line.startswith("haus: ") or line == ngspice.END:
            continue
        here = f"{where}:{number}"
        match = VDD.fullmatch(line)
        if match:
            if vdd is not None:
                raise StudyError(f"{here}: second vdd line")
            vdd = finite_number(match.group(1), here)
            continue
        match = LINE.fullmatch(line)
        if not match or match.group(1) not in labels:
            raise StudyError(f"{here}: cannot parse {line[:80]!r}")
        key = match.group(1), match.group(2)
        if key in values:
            raise StudyError(f"{here}: second {' '.join(key)} line")
        values[key] = finite_number(match.group(3), here)

    if vdd is None:
        raise StudyError(f"{where}: no vdd line")
    if abs(vdd - corner.vdd) > VDD_TOL:
        raise StudyError(f"{where}: the run's vdd is {vdd:g} V, corner {corner.name} has "
                         f"{corner.vdd:g} V")

    def value(part, quantity):
        if (part.label, quantity) not in values:
            raise StudyError(f"{where}: no '{part.label} {quantity}' line")
        return values[(part.label, quantity)]

    rows = []
    for part in PARTS:
        rise, fall = value(part, "rise") * 1e9, value(part, "fall") * 1e9
        if rise <= 0 or fall <= 0:
            raise StudyError(f"{where}: {part.name} delay is not positive ({rise:g} ns, "
                             f"{fall:g} ns)")

        # the source delivers the chain's current, so i(v) is negative
        count = part.outputs
        current = -value(part, "supply") * 1e6 / count
        if current <= 0:
            raise StudyError(f"{where}: {part.name} draws {current:g} uA, expected a current "
                             f"out of its supply")

        # the higher of the two settled samples of an output is its high
        highs, lows = [], []
        for output in range(1, part.outputs + 1):
            samples = value(part, f"after_rise{output}"), value(part, f"after_fall{output}")
            highs.append(max(samples))
            lows.append(min(samples))
        rows.append(Row(part.name, corner.name, rise, fall, min(highs), max(lows), current))
    return rows


# ----------------------------------------------------------------------
# Table of delays
# ----------------------------------------------------------------------

def write_csv(path, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(HEADER)
        for row in rows:
            writer.writerow([row.part, row.corner] +
                            [f"{value:.6g}" for value in (row.rise_ns, row.fall_ns, row.high_v,
                                                          row.low_v, row.current_ua)])
    return path


def read_csv(path, corner_names):
    """Rows of delays.csv keyed by (part, corner); every part at every corner named."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: delay table missing")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or tuple(lines[0].split(",")) != HEADER:
        raise StudyError(f"{path}: header is not {','.join(HEADER)}")

    table = {}
    for number, fields in enumerate(csv.reader(lines[1:]), 2):
        where = f"{path}:{number}"
        if len(fields) != len(HEADER):
            raise StudyError(f"{where}: {len(fields)} fields, expected {len(HEADER)}")
        part, corner = fields[0], fields[1]
        if part not in BY_NAME:
            raise StudyError(f"{where}: no part {part!r}")
        if corner not in corner_names:
            raise StudyError(f"{where}: no corner {corner!r}")
        if (part, corner) in table:
            raise StudyError(f"{where}: second row of {part} at {corner}")
        numbers = [finite_number(text, where) for text in fields[2:]]
        if numbers[0] <= 0 or numbers[1] <= 0 or numbers[4] <= 0:
            raise StudyError(f"{where}: delay or current of {part} is not positive")
        table[(part, corner)] = Row(part, corner, *numbers)

    for part in PARTS:
        for corner in corner_names:
            if (part.name, corner) not in table:
                raise StudyError(f"{path}: no row of {part.name} at {corner}")
    return table


# ----------------------------------------------------------------------
# Stage count, gap and choice
# ----------------------------------------------------------------------

def path_delay(part, stages, row):
    """Delay of the first stages elements of a chain whose input rises."""
    if part.inverts:
        return stages // 2 * (row.rise_ns + row.fall_ns)
    return stages * row.rise_ns


def stage_count(part, row, gate_ns, target_ns=TARGET_NS):
    """Elements before the early tap that bring the gap closest to target_ns, fewer on a tie.

    An inverting element is counted in pairs, so that both taps keep the
    polarity of the chain's input.
    """
    step = 2 if part.inverts else 1
    unit = path_delay(part, step, row)
    whole = max(1, math.floor((target_ns - gate_ns) / unit))
    candidates = [whole * step, (whole + 1) * step]
    return min(candidates, key=lambda stages: abs(path_delay(part, stages, row) + gate_ns
                                                  - target_ns))


def assess(part, table, corner_names, limits, gate="nor3", target_ns=TARGET_NS):
    typical = corner_names[0]
    stages = stage_count(part, table[(part.name, typical)], table[(gate, typical)].rise_ns,
                         target_ns)
    step = 2 if part.inverts else 1
    elements = 2 * (stages + step)

    gaps = {corner: path_delay(part, stages, table[(part.name, corner)])
            + table[(gate, corner)].rise_ns for corner in corner_names}
    least = min(gaps.items(), key=lambda item: item[1])
    greatest = max(gaps.items(), key=lambda item: item[1])
    margin_min = least[1] - limits.gap_min_ns
    margin_max = limits.gap_max_ns - greatest[1]

    currents = {corner: elements * table[(part.name, corner)].current_ua
                for corner in corner_names}
    return Assessment(part.name, stages, step, gaps, least, greatest, margin_min, margin_max,
                      margin_min >= 0 and margin_max >= 0, elements,
                      elements * part.transistors, elements * part.capacitors, currents,
                      max(currents.values()))


def choose(assessments):
    """The element that holds both rows with the least chain current, or None."""
    holding = [entry for entry in assessments if entry.holds]
    if not holding:
        return None
    return min(holding, key=lambda entry: entry.current_ua)


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def _run(job):
    corner, folder, deck = job
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.spice").write_text(corner.header())
    start = time.monotonic()
    text = ngspice.run(deck, folder, DECK.name)
    return text, time.monotonic() - start


def run_corners(corner_list, out, jobs=JOBS):
    """Rows of every part at every corner, and the run times in s."""
    if not DECK.is_file():
        raise StudyError(f"{DECK}: testbench missing")
    deck = DECK.read_text()
    work = [(corner, Path(out) / corner.name, deck) for corner in corner_list]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        done = list(pool.map(_run, work))

    rows, times = [], {}
    for (corner, folder, _), (text, seconds) in zip(work, done):
        rows += read_log(text, corner, folder / "ngspice.log")
        times[corner.name] = seconds
    return rows, times


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def delay_table(table, corner_names):
    lines = [f"  {'part':<22}{'corner':<9}{'rise ns':>9}{'fall ns':>9}{'high V':>8}"
             f"{'low V':>8}{'uA':>9}"]
    for part in PARTS:
        for corner in corner_names:
            row = table[(part.name, corner)]
            lines.append(f"  {part.name:<22}{corner:<9}{row.rise_ns:9.3f}{row.fall_ns:9.3f}"
                         f"{row.high_v:8.3f}{row.low_v:8.3f}{row.current_ua:9.4f}")
    return "\n".join(lines)


def gap_table(assessments, corner_names, limits, chosen):
    lines = [f"gap = k elements + nor3 rise, k set for {TARGET_NS:g} ns at {corner_names[0]}, "
             f"limits {limits.gap_min_ns:g} ns to {limits.gap_max_ns:g} ns"]
    head = "".join(f"{name:>9}" for name in corner_names)
    lines.append(f"  {'element':<19}{'k':>4}{head}{'to min':>9}{'to max':>9}{'elements':>10}"
                 f"{'fets':>6}{'mos caps':>10}{'uA':>9}  result")
    for entry in assessments:
        gaps = "".join(f"{entry.gaps[name]:9.3f}" for name in corner_names)
        lines.append(f"  {entry.part:<19}{entry.stages:>4}{gaps}{entry.margin_min_ns:+9.3f}"
                     f"{entry.margin_max_ns:+9.3f}{entry.elements:>10}{entry.transistors:>6}"
                     f"{entry.capacitors:>10}{entry.current_ua:9.3f}  "
                     f"{'holds' if entry.holds else 'misses'}")
    lines.append("  gaps and margins to gap_min and gap_max in ns, uA the greatest current of "
                 "both chains")
    if chosen is None:
        lines.append("delay_element: no element holds gap_min and gap_max at every corner")
    else:
        lines.append(f"delay_element: choice {chosen.part}, k = {chosen.stages}, gap "
                     f"{chosen.least[1]:.3f} ns ({chosen.least[0]}) to {chosen.greatest[1]:.3f} ns "
                     f"({chosen.greatest[0]}), chains {chosen.current_ua:.3f} uA")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="haus.studies.delay_element",
                                     description="delay elements of the non-overlapping clock")
    parser.add_argument("--out", required=True, help="folder of the runs, delays.csv and "
                                                     "choice.txt")
    parser.add_argument("--limits", default=str(LIMITS), help="locked limits file")
    parser.add_argument("--csv", help="judge this delays.csv instead of running ngspice")
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at a time")
    args = parser.parse_args(argv)
    out = Path(args.out)

    # a failed run leaves no table of an earlier one behind
    (out / "choice.txt").unlink(missing_ok=True)
    if not args.csv:
        (out / "delays.csv").unlink(missing_ok=True)

    try:
        corner_list = corners(args.limits)
        names = [corner.name for corner in corner_list]
        limits = gap_limits(args.limits)
        if args.csv:
            table = read_csv(args.csv, names)
        else:
            start = time.monotonic()
            rows, times = run_corners(corner_list, out, args.jobs)
            table = read_csv(write_csv(out / "delays.csv", rows), names)
            for name, seconds in times.items():
                print(f"  run {name:<9}{seconds:6.1f} s")
            print(f"  all runs {time.monotonic() - start:6.1f} s")
        assessments = [assess(part, table, names, limits) for part in ELEMENTS]
    except (StudyError, ngspice.SimulationError, kit.KitError) as error:
        print(f"delay_element: {error}", file=sys.stderr)
        return 2

    chosen = choose(assessments)
    gaps = gap_table(assessments, names, limits, chosen)
    print(delay_table(table, names))
    print(gaps)
    out.mkdir(parents=True, exist_ok=True)
    (out / "choice.txt").write_text(gaps + "\n")
    return 0 if chosen else 1


if __name__ == "__main__":
    sys.exit(main())
