# ------------------------------------------------------------------
# matching.py  Matching study: ratio sigma against a mismatch run
# ------------------------------------------------------------------

import argparse
import json
import math
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from ..sizing import unit_capacitor
from .common import StudyError

SAMPLES   = 200
TOLERANCE = 0.20       # of the prediction, as in the table of predictions
NOMINAL   = 1e-9       # relative error of C1/C allowed without mismatch

HEADER = re.compile(r"(seed|threads) (\d+)")
RATIO  = re.compile(r"ratio_(\d{3}) = (\S+)")
ERROR  = re.compile(r"\berror\b", re.IGNORECASE)


@dataclass(frozen=True)
class Run:
    seed: int
    threads: int
    ratios: tuple


@dataclass(frozen=True)
class Result:
    predicted: float       # relative sigma of C1/C
    simulated: float
    quotient: float        # simulated over predicted
    samples: int
    seed: int
    nominal_error: float   # largest relative error of C1/C at tt
    passed: bool


# ------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------

def check_log(path):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: ngspice log missing")
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if ERROR.search(line):
            raise StudyError(f"{path}:{number}: ngspice reported {line.strip()!r}")


def read_ratios(path):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: ngspice output missing")
    header = {}
    ratios = {}
    ended = False

    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        where = f"{path}:{number}"
        if ended:
            raise StudyError(f"{where}: text after the end line")
        if line == "end":
            ended = True
            continue

        match = HEADER.fullmatch(line)
        if match:
            if match.group(1) in header:
                raise StudyError(f"{where}: second {match.group(1)} line")
            header[match.group(1)] = int(match.group(2))
            continue

        match = RATIO.fullmatch(line)
        if not match:
            raise StudyError(f"{where}: cannot parse {line!r}")
        index, text = int(match.group(1)), match.group(2)
        try:
            value = float(text)
        except ValueError:
            raise StudyError(f"{where}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise StudyError(f"{where}: ratio {index} is {text}")
        if index in ratios:
            raise StudyError(f"{where}: second ratio {index}")
        ratios[index] = value

    # ngspice carries on after most errors in .control, so a run that
    # stopped early is recognised by the missing end line
    if not ended:
        raise StudyError(f"{path}: no end line, the ngspice run stopped early")
    for key in ("seed", "threads"):
        if key not in header:
            raise StudyError(f"{path}: no {key} line")
    if len(ratios) != SAMPLES:
        raise StudyError(f"{path}: {len(ratios)} ratios, expected {SAMPLES}")
    if sorted(ratios) != list(range(SAMPLES)):
        raise StudyError(f"{path}: ratios are not numbered 0 to {SAMPLES - 1}")
    return Run(header["seed"], header["threads"], tuple(ratios[i] for i in range(SAMPLES)))


def read_run(folder, seed):
    folder = Path(folder)
    check_log(folder / "ngspice.log")
    run = read_ratios(folder / "ratios.txt")
    if run.threads != 1:
        raise StudyError(f"{folder}: ngspice ran {run.threads} threads, expected 1")
    if run.seed != seed:
        raise StudyError(f"{folder}: ngspice used seed {run.seed}, expected {seed}")
    return run


# ------------------------------------------------------------------
# Prediction and comparison
# ------------------------------------------------------------------

def read_unit(path):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: unit report missing")
    try:
        unit = json.loads(path.read_text())
        return unit["width_um"], unit["length_um"], unit["counts"]["c1"], unit["counts"]["c"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise StudyError(f"{path}: not a haus unit report ({error})") from None


def relative_sigma(values):
    if len(values) < 2:
        raise StudyError("a sigma needs at least two samples")
    return statistics.stdev(values) / statistics.fmean(values)


def compare(predicted, simulated, tolerance=TOLERANCE):
    quotient = simulated / predicted
    return quotient, abs(quotient - 1) <= tolerance


def nominal_error(ratios, expected):
    return max(abs(value / expected - 1) for value in ratios)


def study(unit_path, nominal_folder, mismatch_folder, seed):
    width, length, numerator, denominator = read_unit(unit_path)
    predicted = unit_capacitor.ratio_sigma(kit.mim("nom"), width, length, numerator, denominator)

    nominal = read_run(nominal_folder, seed)
    error = nominal_error(nominal.ratios, numerator / denominator)

    mismatch = read_run(mismatch_folder, seed)
    simulated = relative_sigma(mismatch.ratios)
    quotient, close = compare(predicted, simulated)

    return Result(predicted, simulated, quotient, len(mismatch.ratios), mismatch.seed, error,
                  close and error <= NOMINAL)


# ------------------------------------------------------------------
# Command
# ------------------------------------------------------------------

def table(result):
    band = f"limit {1 - TOLERANCE:.2f} to {1 + TOLERANCE:.2f}"
    rows = [
        ("predicted sigma",     f"{result.predicted * 100:.5f} %", ""),
        ("simulated sigma",     f"{result.simulated * 100:.5f} %", ""),
        ("simulated/predicted", f"{result.quotient:.3f}",          band),
        ("samples",             f"{result.samples}",               ""),
        ("seed",                f"{result.seed}",                  ""),
        ("tt ratio error",      f"{result.nominal_error:.1e}",     f"limit {NOMINAL:.0e}"),
    ]
    lines = [f"  {name:<21}{value:<12}{limit}".rstrip() for name, value, limit in rows]
    lines.append(f"matching: {'PASS' if result.passed else 'FAIL'}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="haus.studies.matching",
                                     description="ratio sigma of haus against ngspice mismatch")
    parser.add_argument("unit", help="output of python3 -m haus unit")
    parser.add_argument("--seed", type=int, required=True, help="seed given to ngspice")
    parser.add_argument("--nominal", required=True, help="run folder of the tt run")
    parser.add_argument("--mismatch", required=True, help="run folder of the tt_mm run")
    args = parser.parse_args(argv)

    try:
        result = study(args.unit, args.nominal, args.mismatch, args.seed)
    except (StudyError, kit.KitError) as error:
        print(f"matching: {error}", file=sys.stderr)
        print("matching: FAIL")
        return 2
    print(table(result))
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
