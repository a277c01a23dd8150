# ----------------------------------------------------------------------
# test_refusals.py  Bad inputs refused on one line, exit status 2
# ----------------------------------------------------------------------

import importlib
import inspect
import pkgutil
from pathlib import Path

import pytest

import haus as package
from command import haus, haus_without, refused
from haus import cli, spec
from haus.layout import cap_array, emit
from haus.predictions import clock_gap, extracted_wiring

ROOT     = Path(__file__).resolve().parents[1]
SPEC     = ROOT / "specs" / "membrane.toml"
CASES    = ROOT / "tests" / "cases" / "spec"
REFUSALS = ROOT / "tests" / "cases" / "refusals"
WIRING   = ROOT / "tests" / "cases" / "extracted_wiring"
DELAYS   = ROOT / "tests" / "cases" / "delay_element"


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


# ----------------------------------------------------------------------
# Wiring on a net that the extracted cell does not have
# ----------------------------------------------------------------------

def predict(tmp_path, ota=WIRING / "ota.spice", array=WIRING / "cap_array.spice", clock=None):
    # the netlists are read first, so the sizing, tables and delays need not exist
    args = ["predict", SPEC, "--sizing", ROOT / "build" / "membrane" / "sizing.json",
            "--ota-netlist", ota, "--array", array,
            "--delays", ROOT / "build" / "delay_element" / "delays.csv",
            "--out", tmp_path / "predictions.csv"]
    return haus(*args, *(["--clock-netlist", clock] if clock else []))


@pytest.mark.parametrize("netlist, case, named", [
    ("clock", "noc_stray_net",       ":39: Cx phi1 nowhere 1e-15: net 'nowhere' has no device "
                                     "or pin of nonoverlap_clock"),
    ("ota",   "ota_stray_net",       ":11: Cx x1 vss 1e-15: net 'x1' has no device or pin of ota"),
    ("array", "cap_array_stray_net", ":10: Cx vg nowhere 1e-15: net 'nowhere' has no device or "
                                     "pin of cap_array"),
])
def test_predict_refuses_wiring_off_the_cell(tmp_path, netlist, case, named):
    refused(predict(tmp_path, **{netlist: REFUSALS / f"{case}.spice"}), f"{case}.spice{named}")
    assert not any(tmp_path.iterdir())


def clock_netlist(tmp_path, old, new):
    text = (REFUSALS / "noc_stray_net.spice").read_text()
    assert text.count(old) == 1
    path = tmp_path / "nonoverlap_clock.spice"
    path.write_text(text.replace(old, new))
    return path


def read_clock(path):
    return extracted_wiring.read(path, "nonoverlap_clock", clock_gap.PINS)


def test_clock_wiring_without_the_stray_is_read(tmp_path):
    capacitors = read_clock(clock_netlist(tmp_path, "Cx phi1 nowhere 1e-15\n", ""))
    assert len(capacitors) == 11 and ("phi1", "phi2", 5e-16) in capacitors


def test_net_of_one_device_is_in_the_cell(tmp_path):
    device = "X22 nowhere phi1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
    path = clock_netlist(tmp_path, "Cx phi1", device + "Cx phi1")
    assert ("phi1", "nowhere", 1e-15) in read_clock(path)


def test_net_of_capacitors_alone_is_refused(tmp_path):
    path = clock_netlist(tmp_path, "Cx phi1 nowhere 1e-15", "Cy nowhere vss 1e-15\n"
                                                            "Cx phi1 nowhere 1e-15")
    with pytest.raises(extracted_wiring.StrayError, match=":39: Cy nowhere vss 1e-15: net "
                                                          "'nowhere' has no device or pin"):
        read_clock(path)


# ----------------------------------------------------------------------
# Closing run without a good delay table
# ----------------------------------------------------------------------

CLOSING = ["--ota-netlist", WIRING / "ota.spice", "--array", WIRING / "cap_array.spice"]


def test_closing_run_without_delays(tmp_path):
    out = tmp_path / "out"
    refused(haus("size", SPEC, *CLOSING, "--out", out),
            "haus: the closing run needs --delays, the delay table of the delay-element study")
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("delays, named", [
    (REFUSALS / "missing.csv", "missing.csv: delay table missing"),
    (DELAYS / "header.csv",    "header.csv: header is not part,corner,rise_ns"),
])
def test_closing_run_with_a_bad_delay_table(tmp_path, delays, named):
    assert delays.name == "header.csv" or not delays.exists()
    out = tmp_path / "out"
    refused(haus("size", SPEC, *CLOSING, "--delays", delays, "--out", out), named)
    assert not any(tmp_path.iterdir())


# ----------------------------------------------------------------------
# Clock benches with a missing or empty netlist
# ----------------------------------------------------------------------

@pytest.mark.parametrize("command", ["clock-bench", "noc-reset"])
@pytest.mark.parametrize("netlist, named", [
    ("missing.spice", "missing.spice: netlist missing"),
    ("empty.spice",   "empty.spice: netlist is empty"),
])
def test_clock_bench_refuses_before_staging(tmp_path, command, netlist, named):
    path = REFUSALS / netlist
    assert path.exists() == (netlist == "empty.spice")
    result = haus(command, SPEC, "--noc", path, "--out", tmp_path / "out")
    refused(result, named)
    assert result.stderr.startswith(f"{command}: ")
    assert not any(tmp_path.iterdir())


# ----------------------------------------------------------------------
# Refusals that need no package the command does not use
# ----------------------------------------------------------------------

@pytest.mark.parametrize("packages", [("jinja2",), ("jinja2", "numpy", "scipy")])
def test_missing_key_without_packages(packages):
    refused(haus_without(packages, "check", REFUSALS / "missing_fclk.toml"),
            "missing_fclk.toml: missing key design.fclk")


def test_spec_checked_without_packages():
    result = haus_without(("jinja2", "numpy", "scipy"), "check", SPEC)
    assert result.returncode == 0 and not result.stderr, result.stderr


def test_size_names_jinja2(tmp_path):
    out = tmp_path / "out"
    refused(haus_without(("jinja2",), "size", SPEC, "--first", "--out", out),
            "haus: size needs the Python package jinja2, which is not installed")
    assert not any(tmp_path.iterdir())


def test_missing_module_of_haus_is_internal(monkeypatch, capsys):
    def broken(argv):
        raise ModuleNotFoundError("No module named 'haus.nothing'", name="haus.nothing")
    monkeypatch.setattr(cli, "_dispatch", broken)
    assert cli.main(["check", str(SPEC)]) == 2
    error = capsys.readouterr().err.splitlines()
    assert len(error) == 1 and error[0].startswith("haus: internal error, ModuleNotFoundError")


def test_every_error_class_is_a_refusal():
    found = set()
    for module in pkgutil.walk_packages(package.__path__, "haus."):
        if module.name.endswith("__main__"):
            continue
        loaded = importlib.import_module(module.name)
        found |= {(module.name, name) for name, value in vars(loaded).items()
                  if inspect.isclass(value) and issubclass(value, Exception)
                  and value.__module__ == module.name}
    assert found == set(cli.REFUSALS.items())
