# ----------------------------------------------------------------------
# test_netlist.py  xschem netlists and their LVS form
# ----------------------------------------------------------------------

import os
import re
import shutil
import stat
from pathlib import Path

import pytest

from haus import netlist, ngspice
from haus.netlist import NetlistError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "netlist"
OTA = ROOT / "xschem" / "ota.sch"
PARAMS = CASES / "ota_dev.param"
REFERENCE = CASES / "ota_reference.spice"

PORTS = "vdd vss ibias inp inn out"
NODES = "t f1 f2 x1 y1 y2 vbp vbpc vbnc out".split()


def devices(text):
    """Instance name: (nodes, model, W, L, nf, m) of the X lines."""
    text = re.sub(r"\n\+", " ", text)
    found = {}
    for line in text.splitlines():
        if not line.upper().startswith("X"):
            continue
        words = line.split()
        sizes = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        found[words[0]] = (tuple(words[1:5]), words[5], sizes.get("W"), sizes.get("L"),
                           sizes.get("nf"), sizes.get("m", "1"))
    return found


# ----------------------------------------------------------------------
# .param include
# ----------------------------------------------------------------------

def test_params_as_written():
    values = netlist.read_params(PARAMS)
    assert len(values) == 36
    assert values["ota_in_w"] == "2.00"
    assert values["ota_ncasb_nf"] == "1"


def test_params_over_two_lines():
    values = netlist.read_params(CASES / "continued.param")
    assert values == {"ota_in_w": "2.00", "ota_in_l": "8.00", "ota_in_nf": "2"}


@pytest.mark.parametrize("case, says", [
    ("garbled_line.param", r":3: not a \.param line"),
    ("garbled_pair.param", r":2: 'ota_in_l' is no name=value pair"),
    ("set_twice.param",    r":3: parameter ota_in_w is set twice"),
    ("no_param.param",     r"no \.param line"),
    ("missing.param",      r"\.param include missing"),
])
def test_params_garbled(case, says):
    with pytest.raises(NetlistError, match=says):
        netlist.read_params(CASES / case)


# ----------------------------------------------------------------------
# Substitution
# ----------------------------------------------------------------------

def test_only_braces_change():
    text = REFERENCE.read_text()
    values = netlist.read_params(PARAMS)
    result = netlist.substitute(text, values)
    assert "{" not in result and "}" not in result

    # every number and every braced name read as one mark in both
    assert re.sub(r"[-+0-9.]+", "#", result) == re.sub(r"\{\w+\}|[-+0-9.]+", "#", text)
    assert devices(result)["XMN1"][2:5] == ("2.00", "8.00", "2")
    assert devices(result)["XMNB3"][2:5] == ("0.50", "8.00", "1")


def test_undefined_parameter():
    values = netlist.read_params(PARAMS)
    with pytest.raises(NetlistError, match="parameter ota_wide_w is not in the .param include"):
        netlist.substitute((CASES / "undefined.spice").read_text(), values)


def test_value_not_a_number():
    values = netlist.read_params(CASES / "not_a_number.param")
    with pytest.raises(NetlistError, match=r"parameter ota_in_w = 'wide' is not a number"):
        netlist.substitute((CASES / "good.spice").read_text(), values)


@pytest.mark.parametrize("value", ["nan", "inf", "2.0u", "{ota_in_l}"])
def test_value_spice_forms_refused(value):
    with pytest.raises(NetlistError, match="ota_in_w"):
        netlist.substitute("W={ota_in_w}", {"ota_in_w": value})


def test_brace_left():
    values = netlist.read_params(PARAMS)
    with pytest.raises(NetlistError, match=r":3: brace left after substitution"):
        netlist.substitute((CASES / "brace_left.spice").read_text(), values)
    with pytest.raises(NetlistError, match="brace left"):
        netlist.substitute("XM1 d g s b nfet W={ota_in_w", values)


def test_lvs_netlist_of_a_case(tmp_path):
    target = netlist.lvs_netlist(CASES / "good.spice", PARAMS, tmp_path / "good_lvs.spice")
    assert "L=8.00 W=2.00 nf=2 mult=1 m=1" in target.read_text()


def test_lvs_netlist_refuses_a_cut_netlist(tmp_path):
    with pytest.raises(NetlistError, match="cut off"):
        netlist.lvs_netlist(CASES / "cut_off.spice", PARAMS, tmp_path / "cut_lvs.spice")
    assert not (tmp_path / "cut_lvs.spice").exists()


# ----------------------------------------------------------------------
# Netlist checks
# ----------------------------------------------------------------------

def test_complete_netlist_passes():
    netlist.check_netlist(CASES / "good.spice")


@pytest.mark.parametrize("case, says", [
    ("cut_off.spice",        "cut off"),
    ("empty.spice",          "empty"),
    ("no_element.spice",     "no element"),
    ("missing_symbol.spice", "nosuch  IS MISSING"),
    ("missing.spice",        "wrote no netlist"),
])
def test_incomplete_netlist(case, says):
    with pytest.raises(NetlistError, match=says):
        netlist.check_netlist(CASES / case)


def test_other_schematic_read():
    with pytest.raises(NetlistError, match="expected '\\*\\* sch_path: /cases/other.sch'"):
        netlist.check_netlist(CASES / "good.spice", schematic="/cases/other.sch")


def test_subckt_of_another_name(tmp_path):
    case = tmp_path / "good.spice"
    case.write_text((CASES / "good.spice").read_text().replace("/cases/good.sch", "/cases/ota.sch"))
    with pytest.raises(NetlistError, match="no .subckt ota"):
        netlist.check_netlist(case, "/cases/ota.sch", subckt=True)


# ----------------------------------------------------------------------
# xschem runs, with a stand-in xschem
# ----------------------------------------------------------------------

# Writes what MODE asks into the folder and file named by -o and -N
STAND_IN = """#!/bin/sh
while [ $# -gt 1 ]; do
  case "$1" in
    -o) folder=$2; shift ;;
    -N) name=$2; shift ;;
  esac
  shift
done
case "$MODE" in
  fails)   echo "Error: undriven node: inp"; exit 10 ;;
  nothing) exit 0 ;;
  empty)   : > "$folder/$name" ;;
  cut)     head -n 3 "$CASE" > "$folder/$name" ;;
  whole)   cat "$CASE" > "$folder/$name" ;;
esac
"""


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    program = bin_folder / "xschem"
    program.write_text(STAND_IN)
    program.chmod(program.stat().st_mode | stat.S_IXUSR)
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)

    schematic = tmp_path / "ota.sch"
    schematic.write_text("v {xschem version=3.4.7 file_version=1.2}\n")
    (tmp_path / "xschemrc").write_text("\n")
    case = tmp_path / "case.spice"
    case.write_text(f"** sch_path: {schematic}\n" + REFERENCE.read_text())

    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("HOME", str(home))
    monkeypatch.setenv("CASE", str(case))
    return schematic


@pytest.mark.parametrize("mode, says", [
    ("fails",   r"xschem exited 10 \(Error: undriven node: inp\)"),
    ("nothing", "wrote no netlist"),
    ("empty",   "empty"),
    ("cut",     "cut off"),
])
def test_xschem_failures(stand_in, monkeypatch, tmp_path, mode, says):
    monkeypatch.setenv("MODE", mode)
    with pytest.raises(NetlistError, match=says):
        netlist.netlist(stand_in, tmp_path / "out", subckt=True)


def test_xschem_whole_netlist(stand_in, monkeypatch, tmp_path):
    monkeypatch.setenv("MODE", "whole")
    path = netlist.netlist(stand_in, tmp_path / "out", subckt=True)
    assert path == tmp_path / "out" / "ota.spice"


def test_old_netlist_removed_first(stand_in, monkeypatch, tmp_path):
    (tmp_path / "out").mkdir()
    shutil.copy(REFERENCE, tmp_path / "out" / "ota.spice")
    monkeypatch.setenv("MODE", "nothing")
    with pytest.raises(NetlistError, match="wrote no netlist"):
        netlist.netlist(stand_in, tmp_path / "out", subckt=True)


def test_missing_schematic(stand_in, tmp_path):
    with pytest.raises(NetlistError, match="none.sch: schematic missing"):
        netlist.netlist(tmp_path / "none.sch", tmp_path / "out")


def test_fresh_home_gets_xschem_folder(stand_in, monkeypatch, tmp_path):
    home = tmp_path / "fresh_home"
    home.mkdir()
    monkeypatch.setenv("HOME", str(home))
    monkeypatch.setenv("MODE", "whole")
    netlist.netlist(stand_in, tmp_path / "out", subckt=True)
    assert (home / ".xschem").is_dir()


def test_missing_home(stand_in, monkeypatch, tmp_path):
    monkeypatch.setenv("HOME", str(tmp_path / "no_home"))
    with pytest.raises(NetlistError, match=r"HOME \(.*no_home\) is not a folder"):
        netlist.netlist(stand_in, tmp_path / "out")
    assert not (tmp_path / "no_home").exists()


def test_xschem_folder_is_a_file(stand_in, monkeypatch, tmp_path):
    home = tmp_path / "odd_home"
    home.mkdir()
    (home / ".xschem").write_text("")
    monkeypatch.setenv("HOME", str(home))
    with pytest.raises(NetlistError, match=r"\.xschem cannot be made"):
        netlist.netlist(stand_in, tmp_path / "out")


def test_command_reports_failure(stand_in, monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("MODE", "cut")
    assert netlist.main([str(stand_in), "--out", str(tmp_path / "out"), "--subckt"]) == 2
    assert "cut off" in capsys.readouterr().err


# ----------------------------------------------------------------------
# The ota schematic
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def ota_netlist(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ota")
    return netlist.netlist(OTA, folder, subckt=True)


@pytest.mark.slow
def test_ota_ports_and_devices(ota_netlist):
    text = ota_netlist.read_text()
    heads = [line for line in text.splitlines() if line.startswith(".subckt")]
    assert heads == [f".subckt ota {PORTS}"]
    drawn, reference = devices(text), devices(REFERENCE.read_text())
    assert len(drawn) == 18
    assert drawn == reference
    assert all(" mult=1 m=1" in line for line in re.sub(r"\n\+", " ", text).splitlines()
               if line.startswith("X"))


@pytest.mark.slow
def test_ota_lvs_netlist(ota_netlist, tmp_path):
    target = netlist.lvs_netlist(ota_netlist, PARAMS, tmp_path / "ota_lvs.spice")
    text = target.read_text()
    assert "{" not in text
    assert devices(text)["XMP1"][2:5] == ("12.00", "4.00", "4")
    assert text == netlist.substitute(ota_netlist.read_text(), netlist.read_params(PARAMS))


@pytest.mark.slow
def test_command_writes_both(tmp_path, capsys):
    assert netlist.main([str(OTA), "--out", str(tmp_path), "--subckt",
                         "--params", str(PARAMS)]) == 0
    assert (tmp_path / "ota.spice").is_file() and (tmp_path / "ota_lvs.spice").is_file()


# ----------------------------------------------------------------------
# Same circuit as the reference: operating point at tt
# ----------------------------------------------------------------------

def operating_point(subcircuit, folder):
    header = ngspice.Corner("tt", "tt", 1.8, 27).header()
    probes = " ".join("v(out)" if node == "out" else f"v(x1.{node})" for node in NODES)
    deck = f"""* op_ota: operating point of the ota in unity gain
{header}.include {PARAMS}
.include {subcircuit}
Vdd   vdd   0     1.8
Ibias vdd   ibias 1u
Vinp  inp   0     0.9
X1    vdd   0     ibias inp out out ota
.control
op
print {probes}
echo {ngspice.END}
.endc
.end
"""
    log = ngspice.run(deck, folder)
    found = dict(re.findall(r"^v\((?:x1\.)?(\w+)\)\s*=\s*(\S+)", log, re.M))
    missing = [node for node in NODES if node not in found]
    if missing:
        raise AssertionError(f"{folder}: no voltage of {', '.join(missing)}")
    return {node: float(found[node]) for node in NODES}


@pytest.mark.slow
def test_ota_operating_point_as_reference(ota_netlist, tmp_path):
    drawn = operating_point(ota_netlist, tmp_path / "drawn")
    reference = operating_point(REFERENCE, tmp_path / "reference")
    worst = max(abs(drawn[node] - reference[node]) for node in NODES)
    assert worst < 1e-3, {node: drawn[node] - reference[node] for node in NODES}
    assert 0.85 < drawn["out"] < 0.95
