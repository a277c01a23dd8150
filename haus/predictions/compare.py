# ----------------------------------------------------------------------
# compare.py  Predictions of haus against measured figures
# ----------------------------------------------------------------------

import argparse
import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

HEADER = ["figure", "corner", "value", "unit"]


class CompareError(Exception):
    pass


@dataclass(frozen=True)
class Tolerance:
    kind: str             # "abs" in the figure's unit, "rel" as a fraction of the prediction
    limit: float
    unit: str

    def deviation(self, predicted, measured):
        if self.kind == "abs":
            return measured - predicted
        return (measured - predicted) / predicted

    def show(self, value):
        if self.kind == "abs":
            return f"{value:+.3g} {self.unit}"
        return f"{100 * value:+.1f} %"

    def text(self):
        if self.kind == "abs":
            return f"{self.limit:g} {self.unit}"
        return f"{100 * self.limit:g} %"


# Tolerances of the table of predictions and their checks
TOLERANCES = {
    "ota.gain_db":      Tolerance("abs", 3.0,  "dB"),
    "ota.ugf1_hz":      Tolerance("rel", 0.25, "Hz"),
    "ota.ugf2_hz":      Tolerance("rel", 0.25, "Hz"),
    "ota.pm1_deg":      Tolerance("abs", 10.0, "deg"),
    "ota.pm2_deg":      Tolerance("abs", 10.0, "deg"),
    "ota.swing_low_v":  Tolerance("abs", 0.05, "V"),
    "ota.swing_high_v": Tolerance("abs", 0.05, "V"),
    "ota.current_ua":   Tolerance("rel", 0.15, "uA"),
    "clock.gap_min_ns": Tolerance("rel", 0.30, "ns"),
    "clock.gap_max_ns": Tolerance("rel", 0.30, "ns"),
}

# Predicted, but measured by no bench that compare reads
PREDICTION_ONLY = frozenset({"ota.settling_pct", "ota_input_quarter.settling_pct"})


@dataclass(frozen=True)
class Row:
    figure: str
    corner: str
    predicted: float
    measured: tuple       # one value a measured file
    tolerance: Tolerance
    worst: float          # deviation of largest size, signed

    @property
    def passed(self):
        return abs(self.worst) <= self.tolerance.limit


# ----------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------

def read_figures(path):
    """{(figure, corner): (value, unit)} of a figure,corner,value,unit file."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"{path}: file missing")
    try:
        lines = path.read_text().splitlines()
    except UnicodeDecodeError:
        raise CompareError(f"{path}: not a text file") from None
    rows = list(csv.reader(lines))
    if not rows or rows[0] != HEADER:
        raise CompareError(f"{path}: header is not {','.join(HEADER)}")

    figures = {}
    for number, row in enumerate(rows[1:], 2):
        where = f"{path}:{number}"
        if len(row) != len(HEADER):
            raise CompareError(f"{where}: {len(row)} fields, expected {len(HEADER)}")
        figure, corner, text, unit = (field.strip() for field in row)
        if not figure or not corner or not unit:
            raise CompareError(f"{where}: empty field in {','.join(row)!r}")
        try:
            value = float(text)
        except ValueError:
            raise CompareError(f"{where}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise CompareError(f"{where}: {figure} at {corner} is {text}")
        if (figure, corner) in figures:
            raise CompareError(f"{where}: {figure} at {corner} is given twice")
        figures[figure, corner] = (value, unit)
    if not figures:
        raise CompareError(f"{path}: no figures")
    return figures


# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------

def compare(predicted, measured):
    """Rows of the table and the prediction-only keys.

    predicted is one read_figures result, measured a list of (label, figures).
    """
    for label, figures in measured:
        for key, (value, unit) in figures.items():
            if key not in predicted:
                raise CompareError(f"{label}: {key[0]} at {key[1]} is measured but never predicted")
            if key[0] in PREDICTION_ONLY:
                raise CompareError(f"{label}: {key[0]} is a prediction-only figure")
            if unit != predicted[key][1]:
                raise CompareError(f"{label}: {key[0]} at {key[1]} in {unit}, predicted in "
                                   f"{predicted[key][1]}")

    rows, only = [], []
    for key, (value, unit) in predicted.items():
        figure, corner = key
        if figure in PREDICTION_ONLY:
            only.append(key)
            continue
        tolerance = TOLERANCES.get(figure)
        if tolerance is None:
            raise CompareError(f"{figure}: no tolerance and not prediction-only")
        if unit != tolerance.unit:
            raise CompareError(f"{figure} at {corner}: predicted in {unit}, expected "
                               f"{tolerance.unit}")
        if tolerance.kind == "rel" and value == 0:
            raise CompareError(f"{figure} at {corner}: predicted 0, so a relative tolerance "
                               f"is undefined")
        values = []
        for label, figures in measured:
            if key not in figures:
                raise CompareError(f"{label}: {figure} at {corner} is predicted but not measured")
            values.append(figures[key][0])
        deviations = [tolerance.deviation(value, each) for each in values]
        worst = max(deviations, key=abs)
        rows.append(Row(figure, corner, value, tuple(values), tolerance, worst))
    if not rows:
        raise CompareError("no predicted figure to compare")
    return rows, only


def table(rows, labels):
    """The printed table, one line a figure and corner."""
    head = ["figure", "corner", "predicted"] + list(labels) + ["tolerance", "worst", "result"]
    body = [[row.figure, row.corner, f"{row.predicted:.5g}"]
            + [f"{value:.5g}" for value in row.measured]
            + [row.tolerance.text(), row.tolerance.show(row.worst),
               "pass" if row.passed else "FAIL"]
            for row in rows]
    widths = [max(len(line[column]) for line in [head] + body) for column in range(len(head))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip()
                     for line in [head] + body)


def _labelled(argument):
    """LABEL=PATH[,PATH...] or PATH; the label defaults to the first file's folder."""
    label, separator, paths = argument.partition("=")
    if not (separator and label and paths):
        label, paths = "", argument
    paths = [Path(path) for path in paths.split(",")]
    if any(not str(path) or str(path) == "." for path in paths):
        raise CompareError(f"{argument}: empty path")
    return label or paths[0].parent.name or paths[0].stem, paths


def read_merged(paths):
    """The figures of one or more measured files of one netlist, each figure from one file."""
    merged, source = {}, {}
    for path in paths:
        for key, value in read_figures(path).items():
            if key in merged:
                raise CompareError(f"{path}: {key[0]} at {key[1]} is also in {source[key]}")
            merged[key], source[key] = value, path
    return merged


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="haus compare",
                                     description="predictions against measured figures")
    parser.add_argument("predictions", help="predictions.csv of haus size")
    parser.add_argument("measured", nargs="+",
                        help="measured.csv, optionally as LABEL=PATH[,PATH...], files of one "
                             "netlist merged (default label: the first file's folder)")
    args = parser.parse_args(argv)

    try:
        predicted = read_figures(args.predictions)
        measured, labels = [], []
        for argument in args.measured:
            label, paths = _labelled(argument)
            if label in labels:
                label = f"{label}#{len(labels) + 1}"
            labels.append(label)
            measured.append((label, read_merged(paths)))
        rows, only = compare(predicted, measured)
    except CompareError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 2

    print(table(rows, labels))
    if only:
        names = sorted({figure for figure, _ in only})
        print(f"prediction only: {', '.join(names)}")
    failed = [row for row in rows if not row.passed]
    print(f"compare: {len(rows) - len(failed)} of {len(rows)} within tolerance, "
          f"{'PASS' if not failed else 'FAIL'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
