# ----------------------------------------------------------------------
# test_refusals.py  Bad inputs refused on one line, exit status 2
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

from command import haus, refused
from haus import cli, spec
from haus.layout import cap_array, emit

ROOT  = Path(__file__).resolve().parents[1]
SPEC  = ROOT / "specs" / "membrane.toml"
CASES = ROOT / "tests" / "cases" / "spec"


# ----------------------------------------------------------------------
# Spec files refused by check and by emit alike
# ----------------------------------------------------------------------

REFUSED = [
    ("area_overflow", "budget.area: 401-digit integer"),
    ("weight_1_67",   "design.weight 0.0149254 and design.leak 0.125 need more than 64"),
    ("weight_1e-3",   "design.weight 0.001 and design.leak 0.125 need more than 64"),
    ("noise_1e-7",    "units set by noise), over the 20,000 um2 of the budget"),
    ("area_1000",     "units set by matching), over the 1,000 um2 of the budget"),
    ("weight_twice",  "design.weight is given twice (line 11)"),
    ("leak_0",        "design.leak = 0 leaves the array's ports l and vcm"),
]


@pytest.mark.parametrize("case, named", REFUSED)
def test_check_refuses(case, named):
    refused(haus("check", CASES / f"{case}.toml"), named)


@pytest.mark.parametrize("case, named", REFUSED)
def test_emit_refuses_and_writes_nothing(tmp_path, case, named):
    out = tmp_path / "out"
    refused(haus("emit", CASES / f"{case}.toml", "--out", out), named)
    assert not out.exists()


def test_folder_as_spec():
    refused(haus("check", CASES), "is a folder, not a spec file")


def test_unreadable_spec(monkeypatch, capsys):
    # root reads a file of mode 000, so the refusal of the read is simulated
    def denied(self):
        raise PermissionError(13, "Permission denied", str(self))
    monkeypatch.setattr(Path, "read_bytes", denied)
    assert cli.main(["check", str(SPEC)]) == 2
    error = capsys.readouterr().err
    assert error.splitlines() == [f"haus: {SPEC}: cannot be read (Permission denied)"]


# ----------------------------------------------------------------------
# The area budget at and just below the array
# ----------------------------------------------------------------------

def budget_of(tmp_path, area):
    path = tmp_path / "membrane.toml"
    path.write_text(SPEC.read_text().replace("area           = 20000",
                                             f"area           = {area!r}", 1))
    return path


def test_budget_just_met_and_just_missed(tmp_path):
    _, _, drawing = emit.plan(spec.load(SPEC))
    taken = cap_array.area(drawing)
    assert haus("check", budget_of(tmp_path, taken)).returncode == 0
    refused(haus("check", budget_of(tmp_path, taken * (1 - 1e-6))), "budget.area")


def spec_with(tmp_path, old, new):
    path = tmp_path / "membrane.toml"
    path.write_text(SPEC.read_text().replace(old, new, 1))
    return path


def test_leak_of_one_sixteenth_is_drawn(tmp_path):
    assert haus("check", spec_with(tmp_path, "leak    = 0.125", "leak    = 0.0625")).returncode == 0


@pytest.mark.parametrize("old, new, named", [
    ("leak    = 0.125", "leak    = 0.015625",
     "no grid leads every unit of 64 C, 8 C1 and 1 CL out of the array"),
    ("weight  = 0.125", "weight  = 0.1875",
     "no grid leads every unit of 16 C, 3 C1 and 2 CL out of the array"),
])
def test_array_that_cannot_be_led_out_is_refused(tmp_path, old, new, named):
    refused(haus("check", spec_with(tmp_path, old, new)), named)


# ----------------------------------------------------------------------
# Any other error is one line and exit status 2
# ----------------------------------------------------------------------

def test_internal_error_is_one_line(monkeypatch, capsys):
    def broken(loaded):
        raise ZeroDivisionError("division by zero")
    monkeypatch.setattr(emit, "plan", broken)
    assert cli.main(["check", str(SPEC)]) == 2
    error = capsys.readouterr().err.splitlines()
    assert len(error) == 1
    assert error[0].startswith("haus: internal error, ZeroDivisionError at test_refusals.py:")


def test_unwritable_output(tmp_path):
    blocker = tmp_path / "file"
    blocker.write_text("")
    refused(haus("emit", SPEC, "--out", blocker / "out"), str(blocker))
