# ----------------------------------------------------------------------
# test_compare.py  haus compare: predictions against measured figures
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

from haus.predictions import compare

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "compare"

PREDICTED = CASES / "predictions.csv"


def measured_with(tmp_path, name, figure, value):
    """The measured case with one figure at tt replaced by value."""
    lines = (CASES / "measured.csv").read_text().splitlines()
    lines = [f"{figure},tt,{value!r},{line.split(',')[3]}" if line.startswith(figure + ",")
             else line for line in lines]
    path = tmp_path / name / "measured.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def run(capsys, *measured):
    status = compare.main([str(PREDICTED)] + [str(path) for path in measured])
    return status, capsys.readouterr()


def line_of(output, figure):
    return next(line for line in output.splitlines() if line.startswith(figure + " "))


# ----------------------------------------------------------------------
# Tolerances
# ----------------------------------------------------------------------

# figure, predicted value, tolerance as a measured offset just inside
EDGES = [
    ("ota.gain_db",      74.0,  3.0),
    ("ota.swing_low_v",  0.25,  0.05),
    ("ota.swing_high_v", 1.5,   0.05),
    ("ota.pm1_deg",      60.0,  10.0),
    ("ota.pm2_deg",      66.0,  10.0),
]
RELATIVE = [
    ("ota.current_ua",   2.8,   0.15),
    ("ota.ugf1_hz",      2.8e6, 0.25),
    ("ota.ugf2_hz",      2.2e6, 0.25),
]


@pytest.mark.parametrize("figure, predicted, limit", EDGES)
@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("scale, status", [(0.99, 0), (1.01, 1)])
def test_absolute_tolerance_on_each_side(tmp_path, capsys, figure, predicted, limit, side,
                                         scale, status):
    path = measured_with(tmp_path, "run", figure, predicted + side * scale * limit)
    code, output = run(capsys, path)
    assert code == status
    assert line_of(output.out, figure).endswith("pass" if status == 0 else "FAIL")


@pytest.mark.parametrize("figure, predicted, limit", RELATIVE)
@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("scale, status", [(0.99, 0), (1.01, 1)])
def test_relative_tolerance_on_each_side(tmp_path, capsys, figure, predicted, limit, side,
                                         scale, status):
    path = measured_with(tmp_path, "run", figure, predicted * (1 + side * scale * limit))
    code, output = run(capsys, path)
    assert code == status
    assert line_of(output.out, figure).endswith("pass" if status == 0 else "FAIL")


def test_clean_comparison_passes(capsys):
    code, output = run(capsys, CASES / "measured.csv")
    assert code == 0
    assert output.out.splitlines()[-1].endswith("8 of 8 within tolerance, PASS")
    assert "prediction only: ota.settling_pct, ota_input_quarter.settling_pct" in output.out


# ----------------------------------------------------------------------
# Worst of several measured files
# ----------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(75.0, 78.0), (78.0, 75.0)])
def test_worst_of_two_files_decides(tmp_path, capsys, first, second):
    one = measured_with(tmp_path, "schematic", "ota.gain_db", first)
    two = measured_with(tmp_path, "extracted", "ota.gain_db", second)
    code, output = run(capsys, one, two)
    assert code == 1
    row = line_of(output.out, "ota.gain_db")
    assert "+4 dB" in row and row.endswith("FAIL")
    assert output.out.splitlines()[0].split()[3:5] == ["schematic", "extracted"]


@pytest.mark.parametrize("first, second", [(2.8e6 * 0.9, 2.8e6 * 1.2), (2.8e6 * 1.2, 2.8e6 * 0.9)])
def test_worst_keeps_its_sign(tmp_path, capsys, first, second):
    one = measured_with(tmp_path, "schematic", "ota.ugf1_hz", first)
    two = measured_with(tmp_path, "extracted", "ota.ugf1_hz", second)
    code, output = run(capsys, one, two)
    assert code == 0
    assert "+20.0 %" in line_of(output.out, "ota.ugf1_hz")


def test_labels_given_by_hand(capsys):
    status = compare.main([str(PREDICTED), f"schematic={CASES / 'measured.csv'}"])
    assert status == 0
    assert capsys.readouterr().out.splitlines()[0].split()[3] == "schematic"


def split_measured(tmp_path, moved):
    """The measured case in two files, the figures named in moved in the second."""
    lines = (CASES / "measured.csv").read_text().splitlines()
    first = [lines[0]] + [line for line in lines[1:] if line.split(",")[0] not in moved]
    second = [lines[0]] + [line for line in lines[1:] if line.split(",")[0] in moved]
    paths = [tmp_path / "ota.csv", tmp_path / "clock.csv"]
    for path, body in zip(paths, (first, second)):
        path.write_text("\n".join(body) + "\n")
    return paths


def test_files_of_one_netlist_are_merged(tmp_path, capsys):
    ota, other = split_measured(tmp_path, {"ota.pm1_deg", "ota.pm2_deg"})
    status = compare.main([str(PREDICTED), f"schematic={ota},{other}"])
    output = capsys.readouterr().out
    assert status == 0
    assert output.splitlines()[0].split()[3] == "schematic"
    assert line_of(output, "ota.pm2_deg").split()[-1] == "pass"


def test_a_figure_in_two_merged_files_fails(tmp_path, capsys):
    ota, _ = split_measured(tmp_path, set())
    status = compare.main([str(PREDICTED), f"schematic={ota},{CASES / 'measured.csv'}"])
    assert status == 2
    assert "is also in" in capsys.readouterr().err


def test_an_empty_merged_path_fails(capsys):
    status = compare.main([str(PREDICTED), f"schematic={CASES / 'measured.csv'},"])
    assert status == 2
    assert "empty path" in capsys.readouterr().err


# ----------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name, words", [
    ("header.csv", "header is not"),
    ("garbled.csv", "'0.2.46' is not a number"),
    ("fields.csv", "3 fields, expected 4"),
    ("nan.csv", "is nan"),
    ("duplicate.csv", "given twice"),
    ("extra_figure.csv", "ota.gain_db at ss is measured but never predicted"),
    ("missing_figure.csv", "ota.ugf1_hz at tt is predicted but not measured"),
    ("unit.csv", "in A, predicted in uA"),
    ("empty.csv", "no figures"),
    ("settling_measured.csv", "prediction-only"),
    ("absent.csv", "file missing"),
])
def test_bad_measured_file_fails(capsys, name, words):
    code, output = run(capsys, CASES / name)
    assert code == 2
    assert words in output.err


@pytest.mark.parametrize("name, words", [
    ("predictions_unknown.csv", "weight.ratio: no tolerance"),
    ("predictions_zero.csv", "predicted 0"),
    ("garbled.csv", "is not a number"),
    ("absent.csv", "file missing"),
])
def test_bad_predictions_fail(capsys, name, words):
    status = compare.main([str(CASES / name), str(CASES / "measured.csv")])
    assert status == 2
    assert words in capsys.readouterr().err


def test_one_bad_file_among_good_ones_fails(capsys):
    code, output = run(capsys, CASES / "measured.csv", CASES / "missing_figure.csv")
    assert code == 2
    assert output.out == ""
