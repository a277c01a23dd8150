# ----------------------------------------------------------------------
# array_study.py  The array in an ideal integrator against its model
# ----------------------------------------------------------------------

import argparse
import csv
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import kit, ngspice, spec
from ..predictions import array_predict
from .common import StudyError, finite_number

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "studies" / "array" / "tb_array.spice"

PROCESS          = "tt"
NETLISTS         = ("schematic", "extracted")
JOBS             = 2        # ngspice runs at a time
WEIGHT_TOLERANCE = 2e-4     # relative, simulated against predicted
DECAY_TOLERANCE  = 0.02
STEP_MIN         = 0.1      # V, least vin - vcm of a weight step
VOUT_MIN         = 0.01     # V, least vout - vcm of a decay cycle
AT_VCM           = 1e-6     # V, vin - vcm of a decay cycle
FCLK_TOLERANCE   = 1e-6     # relative, the run's fclk against the spec file's
VCM_TOLERANCE    = 1e-6     # V

HEADER = ("netlist", "cap", "figure", "predicted", "simulated", "deviation_pct",
          "tolerance_pct")

LINE   = re.compile(r"haus_(fclk|vcm) = (\S+)|haus_(vin|leak|x)_(\d+) = (\S+)")
FAILED = re.compile(r"\bfailed!")


@dataclass(frozen=True)
class Record:
    vin: tuple             # V, vin - vcm sampled in phase 2 of each cycle
    leak: tuple            # leak on in phase 1 of each cycle
    vout: tuple            # V, vout - vcm at the end of phase 1 of each cycle


@dataclass(frozen=True)
class Row:
    netlist: str
    cap_set: str
    figure: str            # weight or decay
    predicted: float
    simulated: float

    @property
    def deviation(self):
        return (self.simulated - self.predicted) / self.predicted

    @property
    def tolerance(self):
        return WEIGHT_TOLERANCE if self.figure == "weight" else DECAY_TOLERANCE

    @property
    def passed(self):
        return abs(self.deviation) <= self.tolerance


# ----------------------------------------------------------------------
# ngspice log
# ----------------------------------------------------------------------

def read_log(text, fclk, vcm, where="ngspice.log"):
    """The record of one run, with its clock and vcm checked against the spec file's."""
    try:
        ngspice.check_log(text, where)
    except ngspice.SimulationError as error:
        raise StudyError(str(error)) from None

    single, cycles = {}, {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        here = f"{where}:{number}"
        if FAILED.search(line):
            raise StudyError(f"{here}: ngspice reported {line[:80]!r}")
        if not line.startswith("haus_"):
            continue
        match = LINE.fullmatch(line)
        if not match:
            raise StudyError(f"{here}: cannot parse {line[:80]!r}")
        if match.group(1):
            key, table, text_value = match.group(1), single, match.group(2)
        else:
            key, table, text_value = (match.group(3), int(match.group(4))), cycles, match.group(5)
        if key in table:
            raise StudyError(f"{here}: second {line.split()[0]} line")
        table[key] = finite_number(text_value, here)

    for name in ("fclk", "vcm"):
        if name not in single:
            raise StudyError(f"{where}: no haus_{name} line")
    if abs(single["fclk"] - fclk) > FCLK_TOLERANCE * fclk:
        raise StudyError(f"{where}: the run's fclk is {single['fclk']:g} Hz, the spec file's "
                         f"{fclk:g} Hz")
    if abs(single["vcm"] - vcm) > VCM_TOLERANCE:
        raise StudyError(f"{where}: the run's vcm is {single['vcm']:g} V, the spec file's "
                         f"{vcm:g} V")

    count = 1 + max((cycle for _, cycle in cycles), default=-1)
    if count < 2:
        raise StudyError(f"{where}: no cycles read")
    series = {}
    for name in ("vin", "leak", "x"):
        for cycle in range(count):
            if (name, cycle) not in cycles:
                raise StudyError(f"{where}: no haus_{name}_{cycle} line")
        series[name] = tuple(cycles[name, cycle] for cycle in range(count))
    for cycle, level in enumerate(series["leak"]):
        if min(abs(level), abs(level - 1)) > 1e-3:
            raise StudyError(f"{where}: leak of cycle {cycle} is {level:g}, neither off nor on")
    return Record(series["vin"], tuple(level > 0.5 for level in series["leak"]), series["x"])


def weight_of(record, where="ngspice.log"):
    """-(x(n+1) - x(n))/vin fitted over the steps with the leak off."""
    steps = [(record.vout[n + 1] - record.vout[n], record.vin[n])
             for n in range(len(record.vin) - 1)
             if not record.leak[n] and not record.leak[n + 1] and abs(record.vin[n]) >= STEP_MIN]
    if not any(vin > 0 for _, vin in steps) or not any(vin < 0 for _, vin in steps):
        raise StudyError(f"{where}: the record holds no rising and falling step of vin with "
                         f"the leak off")
    return -sum(change * vin for change, vin in steps) / sum(vin * vin for _, vin in steps)


def decay_of(record, where="ngspice.log"):
    """1 - x(n+1)/x(n) fitted over the cycles with the leak on and vin at vcm."""
    pairs = [(record.vout[n], record.vout[n + 1]) for n in range(len(record.vin) - 1)
             if record.leak[n] and record.leak[n + 1] and abs(record.vin[n]) <= AT_VCM
             and abs(record.vout[n]) >= VOUT_MIN]
    if len(pairs) < 2:
        raise StudyError(f"{where}: {len(pairs)} cycles with the leak on, vin at vcm and vout "
                         f"{VOUT_MIN * 1e3:g} mV or more from vcm, expected 2 or more")
    return 1 - sum(now * after for now, after in pairs) / sum(now * now for now, _ in pairs)


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def stage(folder, netlist, cap_set, loaded):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner = ngspice.Corner(f"{PROCESS}_{cap_set}", PROCESS, loaded["supply.vdd_nom"],
                            loaded["temperature.nom"], cap_set)
    (folder / "corner.spice").write_text(corner.header())
    (folder / "clock.spice").write_text(f".param fclk={loaded['design.fclk']:.9g}\n"
                                        f".param vcm={loaded['design.vcm']:.9g}\n")
    shutil.copyfile(netlist, folder / "cap_array.spice")
    return folder


def _run(job):
    folder, deck = job
    start = time.monotonic()
    text = ngspice.run(deck, folder, DECK.name)
    return text, time.monotonic() - start


def run(loaded, netlists, out, cap_sets=kit.CAP_SETS, jobs=JOBS):
    """Rows of every netlist at every cap set, and the run times in s.

    netlists maps a label to a cap_array netlist.
    """
    if not DECK.is_file():
        raise StudyError(f"{DECK}: testbench missing")
    deck = DECK.read_text()
    fclk, vcm = loaded["design.fclk"], loaded["design.vcm"]

    predicted, work = {}, []
    for label, path in netlists.items():
        array = array_predict.read(path)
        for cap_set in cap_sets:
            found = array_predict.figures(array, cap_set)
            array_predict.check_spec(array, loaded, found)
            predicted[label, cap_set] = found
            folder = stage(Path(out) / f"{label}_{cap_set}", path, cap_set, loaded)
            work.append(((label, cap_set), folder))

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        done = list(pool.map(_run, [(folder, deck) for _, folder in work]))

    rows, times = [], []
    for ((label, cap_set), folder), (text, seconds) in zip(work, done):
        where = folder / "ngspice.log"
        record = read_log(text, fclk, vcm, where)
        found = predicted[label, cap_set]
        rows.append(Row(label, cap_set, "weight", found.weight, weight_of(record, where)))
        rows.append(Row(label, cap_set, "decay", found.decay, decay_of(record, where)))
        times.append((label, cap_set, seconds))
    return rows, times, predicted


def write_csv(path, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(HEADER)
        for row in rows:
            writer.writerow([row.netlist, row.cap_set, row.figure, f"{row.predicted:.9g}",
                             f"{row.simulated:.9g}", f"{row.deviation * 100:.6g}",
                             f"{row.tolerance * 100:g}"])
    return path


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def table(rows):
    lines = [f"  {'netlist':<11}{'cap':<6}{'figure':<8}{'predicted':>11}{'simulated':>11}"
             f"{'deviation':>11}{'limit':>8}  result"]
    for row in rows:
        lines.append(f"  {row.netlist:<11}{row.cap_set:<6}{row.figure:<8}{row.predicted:11.6f}"
                     f"{row.simulated:11.6f}{row.deviation * 100:+10.4f}%"
                     f"{row.tolerance * 100:7g}%  {'holds' if row.passed else 'misses'}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="haus.studies.array_study",
                                     description="the array in an ideal integrator against "
                                                 "the charge model")
    parser.add_argument("spec", help="spec file; gives fclk, vcm, the weight and the leak")
    parser.add_argument("--schematic", required=True, help="cap_array netlist of haus emit")
    parser.add_argument("--extracted", required=True, help="extracted cap_array netlist")
    parser.add_argument("--out", required=True, help="folder of the runs and measured.csv")
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at a time")
    args = parser.parse_args(argv)
    out = Path(args.out)

    # a failed run leaves no table of an earlier one behind
    (out / "measured.csv").unlink(missing_ok=True)
    try:
        loaded = spec.load(args.spec)
        netlists = {"schematic": Path(args.schematic), "extracted": Path(args.extracted)}
        rows, times, _ = run(loaded, netlists, out, jobs=args.jobs)
        path = write_csv(out / "measured.csv", rows)
    except (StudyError, array_predict.ModelError, ngspice.SimulationError, kit.KitError,
            spec.SpecError, OSError) as error:
        print(f"array-study: {error}", file=sys.stderr)
        return 2

    for label, cap_set, seconds in times:
        print(f"  run {label:<10} {cap_set:<5}{seconds:6.1f} s")
    print(table(rows))
    print(f"array-study: wrote {path}")
    misses = [row for row in rows if not row.passed]
    for row in misses:
        print(f"array-study: FAIL {row.netlist} {row.figure} at {row.cap_set}: simulated "
              f"{row.simulated:.6f} against {row.predicted:.6f} predicted, "
              f"{row.deviation * 100:+.4f} % beyond {row.tolerance * 100:g} %", file=sys.stderr)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
