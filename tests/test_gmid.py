# ----------------------------------------------------------------------
# test_gmid.py  gm/ID tables, their builder and their lookup
# ----------------------------------------------------------------------

import dataclasses
import json
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from haus import cli, ngspice
from haus.sizing import gmid
from haus.sizing.gmid import TableError

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases" / "gmid"
LIMITS = ROOT / "signoff" / "membrane.limits.toml"

# Grid of the committed raw cases (nfet_01v8 at tt)
TINY     = gmid.Grid((1.0,), (0.0, 0.6, 1.2, 1.8), (0.1, 0.9), (0.0, 0.4), (0.0, 0.9, 1.8))
SWEEP    = CASES / "nfet_tiny_sweep.bin"
JUNCTION = CASES / "nfet_tiny_junction.bin"

# Grid of the synthetic table
LENGTHS = (1.0, 4.0)
VGS     = tuple(round(0.015 * k, 6) for k in range(121))
VDS     = (0.05, 0.1, 0.3, 0.9, 1.8)
VSB     = (0.0, 0.4, 0.8)
BIAS    = tuple(round(0.1 * k, 6) for k in range(19))
WIDTH   = 2.0
THERMAL = 0.0257


# ----------------------------------------------------------------------
# Synthetic table
# ----------------------------------------------------------------------

def model(length, vsb, vds, vgs):
    """EKV-like device with a leakage floor, and a hump in gm at L = 4 um.

    The slope factor falls with VSB and rises with VDS, so the peak gm/ID
    of neighbouring grid points differs in both directions.
    """
    vgs = np.asarray(vgs, dtype=float)
    slope = 1.3 - 0.1 * vsb + 0.05 * vds
    threshold = 0.5 + 0.4 * (math.sqrt(0.7 + vsb) - math.sqrt(0.7))
    x = (vgs - threshold) / (2 * slope * THERMAL)
    soft = np.logaddexp(0, x)
    scale = 1e-6 * WIDTH / length * (1 + 0.05 * vds)
    current = scale * soft ** 2 + 1e-15
    gm = scale * soft / (slope * THERMAL) / (1 + np.exp(-x))
    if length == 4.0:
        gm = gm * (1 + 0.1 * np.exp(-((vgs - 1.0) / 0.03) ** 2))
    return {
        "id":    current,
        "gm":    gm,
        "gds":   0.05 * current / (1 + 0.05 * vds),
        "gmbs":  0.2 * gm,
        "vth":   np.full_like(vgs, threshold),
        "vdsat": 2 * slope * THERMAL * (soft + 2),
        "cgg":   WIDTH * length * 8e-15 * (0.3 + 0.7 / (1 + np.exp(-x))),
        "cgs":   WIDTH * length * 5e-15 * (0.3 + 0.7 / (1 + np.exp(-x))),
        "cgd":   np.full_like(vgs, WIDTH * 0.3e-15),
        "cdd":   np.full_like(vgs, WIDTH * 0.5e-15),
        "css":   WIDTH * length * 4e-15 * (0.3 + 0.7 / (1 + np.exp(-x))) + WIDTH * 0.6e-15,
        "cdg":   np.full_like(vgs, WIDTH * 0.3e-15),
        "csg":   WIDTH * length * 3e-15 * (0.3 + 0.7 / (1 + np.exp(-x))),
        "cds":   np.full_like(vgs, WIDTH * 0.05e-15),
        "csd":   np.full_like(vgs, WIDTH * 0.01e-15),
    }


def junction_model(bias):
    bias = np.asarray(bias, dtype=float)
    return {"junction_area":      1.3e-15 * (1 + bias / 0.73) ** -0.44,
            "junction_perimeter": 3.7e-17 * (1 + bias / 0.2) ** -0.01}


def synthetic_arrays():
    shape = (len(LENGTHS), len(VSB), len(VDS), len(VGS))
    arrays = {name: np.empty(shape) for name in gmid.QUANTITIES}
    for row, length in enumerate(LENGTHS):
        for layer, vsb in enumerate(VSB):
            for column, vds in enumerate(VDS):
                for name, values in model(length, vsb, vds, VGS).items():
                    arrays[name][row, layer, column] = values
    arrays.update(junction_model(BIAS))
    return arrays


def synthetic_meta(device="nfet_01v8", corner="tt"):
    return {"format": gmid.FORMAT, "kit": "nokit", "device": device,
            "corner": {"name": corner, "process": "tt", "temp": 27.0}, "width": WIDTH,
            "fingers": 1, "grid": {"lengths": list(LENGTHS), "vgs": list(VGS),
                                   "vds": list(VDS), "vsb": list(VSB), "junction": list(BIAS)},
            "units": dict(gmid.QUANTITIES, **gmid.JUNCTION), "command": "test_gmid"}


@pytest.fixture
def folder(tmp_path):
    gmid.save(gmid.table_path(tmp_path, "nfet_01v8", "tt"), synthetic_arrays(), synthetic_meta())
    return tmp_path


@pytest.fixture
def table(folder):
    return gmid.load(folder, "nfet_01v8", "tt")


def curve(length, vsb, vds):
    values = model(length, vsb, vds, VGS)
    return values["gm"] / values["id"], values["id"] / WIDTH


# ----------------------------------------------------------------------
# Lookup on the grid
# ----------------------------------------------------------------------

def test_point_on_a_grid_node_follows_the_model(table):
    point = table.point(1.0, 0.9, 0.4, gm_id=12.0)
    fine = np.arange(0.4, 1.2, 1e-5)
    values = model(1.0, 0.4, 0.9, fine)
    ratio = values["gm"] / values["id"]
    upper = fine > fine[np.argmax(ratio)]
    vgs = np.interp(12.0, ratio[upper][::-1], fine[upper][::-1])
    exact = model(1.0, 0.4, 0.9, [vgs])
    assert point.gm_id == pytest.approx(12.0, rel=1e-9)
    assert point.vgs == pytest.approx(vgs, abs=1e-3)
    assert point.density == pytest.approx(exact["id"][0] / WIDTH, rel=5e-3)
    assert point.ft == pytest.approx(exact["gm"][0] / (2 * math.pi * exact["cgg"][0]), rel=5e-3)
    assert point.gm_gds == pytest.approx(exact["gm"][0] / exact["gds"][0], rel=5e-3)
    assert point.cgg == pytest.approx(exact["cgg"][0] / WIDTH, rel=5e-3)
    assert point.css == pytest.approx(exact["css"][0] / WIDTH, rel=5e-3)


def test_point_between_grid_values(table):
    # midway in VDS (0.3 V to 0.9 V) and VSB (0 V to 0.4 V), on the VGS grid
    point = table.point(1.0, 0.6, 0.2, vgs=0.75)
    nodes = [model(1.0, vsb, vds, [0.75])["id"][0] for vsb in (0.0, 0.4) for vds in (0.3, 0.9)]
    assert point.density == pytest.approx(math.exp(np.mean(np.log(nodes))) / WIDTH, rel=1e-6)
    assert point.density == pytest.approx(model(1.0, 0.2, 0.6, [0.75])["id"][0] / WIDTH, rel=0.02)
    for name, value in (("gm_id", 12.5), ("density", 3e-7), ("vgs", 0.81)):
        found = table.point(4.0, 0.6, 0.2, **{name: value})
        assert getattr(found, name) == pytest.approx(value, rel=1e-9)


def test_gm_id_takes_the_branch_above_the_plateau(table):
    ratio, _ = curve(1.0, 0.0, 0.9)
    peak = int(np.argmax(ratio))
    target = 0.5 * (ratio[peak] + ratio[0])
    assert ratio[0] < target < ratio[peak]
    assert table.point(1.0, 0.9, 0.0, gm_id=target).vgs > VGS[peak]


def test_diode_vgs_sets_vds_to_vgs(table):
    vgs = table.vgs_for(1.0, 2e-7, vsb=0.4)
    assert table.point(1.0, vgs, 0.4, density=2e-7).vgs == pytest.approx(vgs, abs=1e-6)
    assert table.vgs_for(1.0, 2e-7, vsb=0.4, vds=1.2) == \
        pytest.approx(table.point(1.0, 1.2, 0.4, density=2e-7).vgs, abs=1e-12)


def test_junction_on_and_between_the_grid(table):
    for bias in (0.0, 0.7, 1.8):
        exact = junction_model([bias])
        assert table.junction(bias) == pytest.approx(
            (exact["junction_area"][0], exact["junction_perimeter"][0]), rel=1e-12)
    area, perimeter = table.junction(0.325)
    nodes = junction_model([0.3, 0.4])
    assert area == pytest.approx(0.75 * nodes["junction_area"][0]
                                 + 0.25 * nodes["junction_area"][1], rel=1e-12)
    assert perimeter == pytest.approx(0.75 * nodes["junction_perimeter"][0]
                                      + 0.25 * nodes["junction_perimeter"][1], rel=1e-12)


def test_exactly_one_target(table):
    with pytest.raises(TableError, match="exactly one"):
        table.point(1.0, 0.9, 0.0)
    with pytest.raises(TableError, match="exactly one"):
        table.point(1.0, 0.9, 0.0, gm_id=10, vgs=0.8)


# ----------------------------------------------------------------------
# Refusals at the edges
# ----------------------------------------------------------------------

def test_length_off_the_grid(table):
    with pytest.raises(TableError, match=r"L = 2 um is not on the grid \(1, 4 um\)"):
        table.point(2.0, 0.9, 0.0, gm_id=10)
    assert table.point(4.0, 0.9, 0.0, gm_id=10).length == 4.0


@pytest.mark.parametrize("quantity, edge, past", [
    ("vds", 0.05, -1e-9), ("vds", 1.8, 1e-9),
    ("vsb", 0.0, -1e-9), ("vsb", 0.8, 1e-9),
    ("vgs", 0.0, -1e-9), ("vgs", 1.8, 1e-9)])
def test_voltage_just_past_each_edge(table, quantity, edge, past):
    where = {"vds": 0.9, "vsb": 0.4, "vgs": 0.8}
    where[quantity] = edge
    table.point(1.0, where["vds"], where["vsb"], vgs=where["vgs"])
    where[quantity] = edge + past
    with pytest.raises(TableError, match=rf"{quantity.upper()} = \S+ V is past the table"):
        table.point(1.0, where["vds"], where["vsb"], vgs=where["vgs"])


@pytest.mark.parametrize("edge, past", [(0.0, -1e-9), (1.8, 1e-9)])
def test_junction_bias_just_past_each_end(table, edge, past):
    table.junction(edge)
    with pytest.raises(TableError, match=r"reverse bias = \S+ V is past the table "
                                         r"\(0 V to 1.8 V\)"):
        table.junction(edge + past)


def test_gm_id_just_above_the_peak(table):
    ratio, _ = curve(1.0, 0.4, 0.9)
    table.point(1.0, 0.9, 0.4, gm_id=ratio.max() * (1 - 1e-6))
    with pytest.raises(TableError, match=r"gm/ID = \S+ /V is above what the device reaches"):
        table.point(1.0, 0.9, 0.4, gm_id=ratio.max() * (1 + 1e-6))


def test_gm_id_just_below_the_sweep(table):
    ratio, _ = curve(1.0, 0.4, 0.9)
    table.point(1.0, 0.9, 0.4, gm_id=ratio[-1] * (1 + 1e-6))
    with pytest.raises(TableError, match=r"gm/ID = \S+ /V is below the sweep"):
        table.point(1.0, 0.9, 0.4, gm_id=ratio[-1] * (1 - 1e-6))


@pytest.mark.parametrize("vds, vsb, lower, higher", [
    (0.9, 0.2, (0.9, 0.0), (0.9, 0.4)),      # the lower peak on the left
    (0.6, 0.0, (0.9, 0.0), (0.3, 0.0))])     # the lower peak on the right
def test_gm_id_between_unequal_peaks(table, vds, vsb, lower, higher):
    low = curve(1.0, lower[1], lower[0])[0].max()
    high = curve(1.0, higher[1], higher[0])[0].max()
    assert low < high
    table.point(1.0, vds, vsb, gm_id=low * (1 - 1e-6))
    with pytest.raises(TableError, match=rf"at most {low:.4g} /V"):
        table.point(1.0, vds, vsb, gm_id=0.5 * (low + high))


def test_gm_id_with_three_answers(table):
    ratio, _ = curve(4.0, 0.0, 0.9)
    branch = ratio[int(np.argmax(ratio)):]
    rising = np.flatnonzero(np.diff(branch) > 0)
    assert len(rising) > 0
    target = 0.5 * (branch[rising[0]] + branch[rising[-1] + 1])
    with pytest.raises(TableError, match=r"gm/ID = \S+ /V has 3 answers"):
        table.point(4.0, 0.9, 0.0, gm_id=target)


@pytest.mark.parametrize("end, factor", [(0, -1), (-1, 1)])
def test_density_just_past_the_sweep(table, end, factor):
    _, density = curve(1.0, 0.4, 0.9)
    table.point(1.0, 0.9, 0.4, density=density[end] * (1 - factor * 1e-6))
    with pytest.raises(TableError, match=r"current density = \S+ A/um is past the sweep"):
        table.point(1.0, 0.9, 0.4, density=density[end] * (1 + factor * 1e-6))


# ----------------------------------------------------------------------
# Table files
# ----------------------------------------------------------------------

def test_missing_table(tmp_path):
    with pytest.raises(TableError, match="table missing"):
        gmid.load(tmp_path, "nfet_01v8", "tt")


def test_garbled_table(tmp_path):
    shutil.copy(CASES / "garbled.npz", gmid.table_path(tmp_path, "nfet_01v8", "tt"))
    with pytest.raises(TableError, match="not a readable table"):
        gmid.load(tmp_path, "nfet_01v8", "tt")


@pytest.mark.parametrize("keep", [0.1, 0.5, 0.99])
def test_truncated_table(folder, keep):
    path = gmid.table_path(folder, "nfet_01v8", "tt")
    data = path.read_bytes()
    path.write_bytes(data[:int(keep * len(data))])
    with pytest.raises(TableError, match="not a readable table"):
        gmid.load(folder, "nfet_01v8", "tt")


def test_corrupted_table(folder):
    path = gmid.table_path(folder, "nfet_01v8", "tt")
    data = bytearray(path.read_bytes())
    middle = len(data) // 2
    data[middle:middle + 64] = bytes(64)
    path.write_bytes(bytes(data))
    with pytest.raises(TableError, match="not a readable table"):
        gmid.load(folder, "nfet_01v8", "tt")


def test_table_of_another_device(folder):
    shutil.copy(gmid.table_path(folder, "nfet_01v8", "tt"),
                gmid.table_path(folder, "pfet_01v8", "tt"))
    with pytest.raises(TableError, match="holds nfet_01v8 at tt, not pfet_01v8 at tt"):
        gmid.load(folder, "pfet_01v8", "tt")


def write_table(folder, meta, **changes):
    """A table file with some arrays changed, and those given as None left out."""
    arrays = {name: values.astype(np.float32) for name, values in synthetic_arrays().items()}
    arrays.update(length=np.array(LENGTHS), vgs=np.array(VGS), vds=np.array(VDS),
                  vsb=np.array(VSB), junction_bias=np.array(BIAS))
    arrays.update(changes)
    arrays = {name: values for name, values in arrays.items() if values is not None}
    np.savez(gmid.table_path(folder, "nfet_01v8", "tt"), meta=np.array(meta), **arrays)


@pytest.mark.parametrize("meta, message", [
    ("{not json", "not a readable table"),
    (json.dumps({"format": gmid.FORMAT}), "incomplete metadata"),
    (json.dumps(dict(synthetic_meta(), format=gmid.FORMAT + 1)), "format"),
    (json.dumps(dict(synthetic_meta(), width=0)), "width"),
    (json.dumps(dict(synthetic_meta(), grid=dict(synthetic_meta()["grid"], lengths=[1.0, 3.0]))),
     "length grid differs"),
    (json.dumps(dict(synthetic_meta(), grid=dict(synthetic_meta()["grid"], junction=[0.0, 1.8]))),
     "junction_bias grid differs")])
def test_garbled_metadata(tmp_path, meta, message):
    write_table(tmp_path, meta)
    with pytest.raises(TableError, match=message):
        gmid.load(tmp_path, "nfet_01v8", "tt")


def test_values_that_are_not_finite(tmp_path):
    current = synthetic_arrays()["id"]
    current[1, 2, 3, 40] = np.nan
    write_table(tmp_path, json.dumps(synthetic_meta()), id=current)
    with pytest.raises(TableError, match="id holds values that are not finite"):
        gmid.load(tmp_path, "nfet_01v8", "tt")


def test_current_that_is_not_positive(tmp_path):
    current = synthetic_arrays()["id"]
    current[0, 0, 0, 0] = 0
    write_table(tmp_path, json.dumps(synthetic_meta()), id=current)
    with pytest.raises(TableError, match="id is not positive"):
        gmid.load(tmp_path, "nfet_01v8", "tt")


def test_array_off_the_grid(tmp_path):
    write_table(tmp_path, json.dumps(synthetic_meta()), gm=synthetic_arrays()["gm"][:, :, :-1])
    with pytest.raises(TableError, match="gm has shape"):
        gmid.load(tmp_path, "nfet_01v8", "tt")


def test_table_of_the_previous_format(tmp_path):
    meta = dict(synthetic_meta(), format=1, grid=dict(synthetic_meta()["grid"]))
    del meta["grid"]["junction"]
    write_table(tmp_path, json.dumps(meta), css=None, junction_bias=None, junction_area=None,
                junction_perimeter=None)
    with pytest.raises(TableError, match=rf"table format 1, this haus reads format {gmid.FORMAT}; "
                                         r"rebuild the tables with 'haus tables'"):
        gmid.load(tmp_path, "nfet_01v8", "tt")


@pytest.mark.parametrize("name", ["css", "junction_bias", "junction_area",
                                  "junction_perimeter"])
def test_array_missing(tmp_path, name):
    write_table(tmp_path, json.dumps(synthetic_meta()), **{name: None})
    with pytest.raises(TableError, match=rf"not a readable table \(KeyError: .*{name}"):
        gmid.load(tmp_path, "nfet_01v8", "tt")


@pytest.mark.parametrize("name, change, message", [
    ("junction_area", lambda values: values[:-1], "junction_area has shape"),
    ("junction_perimeter", lambda values: np.where(values == values[5], np.inf, values),
     "junction_perimeter holds values that are not finite"),
    ("junction_area", lambda values: np.where(values == values[0], 0.0, values),
     "junction_area is not positive"),
    ("junction_bias", lambda values: values[::-1].copy(), "junction bias grid is not a rising")])
def test_garbled_junction(tmp_path, name, change, message):
    arrays = dict(synthetic_arrays(), junction_bias=np.array(BIAS))
    meta = synthetic_meta()
    if name == "junction_bias":
        meta["grid"]["junction"] = list(change(arrays[name]))
    write_table(tmp_path, json.dumps(meta), **{name: change(arrays[name])})
    with pytest.raises(TableError, match=message):
        gmid.load(tmp_path, "nfet_01v8", "tt")


# ----------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------

def test_raw_case_assembles():
    arrays = gmid.assemble(gmid.read_raw(SWEEP), TINY, "nfet_tiny")
    assert set(arrays) == set(gmid.QUANTITIES)
    assert arrays["id"].shape == TINY.shape()
    assert np.all(np.diff(arrays["id"], axis=-1) > 0)
    assert np.all(arrays["cgg"] > arrays["cgs"])
    assert np.all(arrays["css"] > 0) and np.all(arrays["cdd"] > 0)


def test_junction_case_assembles():
    arrays = gmid.assemble_junction(gmid.read_raw(JUNCTION), TINY, "nfet_tiny")
    assert set(arrays) == set(gmid.JUNCTION)
    for values in arrays.values():
        assert values.shape == (3,) and np.all(np.diff(values) < 0)


def raw_bytes():
    return SWEEP.read_bytes()


def header_end(data, plot=1):
    position = -1
    for _ in range(plot):
        position = data.index(b"Binary:\n", position + 1)
    return position


@pytest.mark.parametrize("cut", [
    lambda data: data[:-1],
    lambda data: data[:header_end(data, 2) - 40],
    lambda data: data[:header_end(data, 2) + 20],
    lambda data: data[:100]])
def test_raw_cut_short(tmp_path, cut):
    path = tmp_path / "sweep.raw"
    path.write_bytes(cut(raw_bytes()))
    with pytest.raises(TableError, match="cut|no 'Binary:' line|no single"):
        gmid.assemble(gmid.read_raw(path), TINY, "cut")


@pytest.mark.parametrize("old, new, message", [
    (b"No. Points: 4", b"No. Points: four", "garbled variable or point count"),
    (b"No. Variables: 23", b"No. Variables: 22", "variable lines"),
    (b"Flags: real", b"Flags: complex", "flags"),
    (b"\t3\t@m.x0", b"\t7\t@m.x0", "garbled variable line"),
    (b"Variables:\n", b"Vectors:\n", "no 'Variables:' line")])
def test_raw_garbled_header(tmp_path, old, new, message):
    data = raw_bytes()
    assert old in data
    path = tmp_path / "sweep.raw"
    path.write_bytes(data.replace(old, new, 1))
    with pytest.raises(TableError, match=message):
        gmid.read_raw(path)


def test_raw_value_not_finite(tmp_path):
    data = bytearray(raw_bytes())
    start = header_end(bytes(data)) + len(b"Binary:\n") + 8 * 5
    data[start:start + 8] = np.array([np.nan]).tobytes()
    path = tmp_path / "sweep.raw"
    path.write_bytes(bytes(data))
    with pytest.raises(TableError, match="is not finite"):
        gmid.read_raw(path)


def test_raw_missing_or_empty(tmp_path):
    with pytest.raises(TableError, match="ngspice output missing"):
        gmid.read_raw(tmp_path / "sweep.raw")
    (tmp_path / "sweep.raw").write_bytes(b"")
    with pytest.raises(TableError, match="no plots"):
        gmid.read_raw(tmp_path / "sweep.raw")


def test_raw_sweep_missing():
    plots = gmid.read_raw(SWEEP)
    with pytest.raises(TableError, match="3 sweeps, expected 4"):
        gmid.assemble(plots[:-1], TINY, "short")


@pytest.mark.parametrize("order, message", [((1, 0, 2, 3), "VDS is 0.9 V, expected 0.1 V"),
                                            ((2, 3, 0, 1), "VSB is 0.4 V, expected 0 V")])
def test_raw_sweeps_out_of_order(order, message):
    plots = gmid.read_raw(SWEEP)
    with pytest.raises(TableError, match=message):
        gmid.assemble([plots[index] for index in order], TINY, "swapped")


@pytest.mark.parametrize("vector", ["gm", "css", "csg", "cdg", "capbs", "cgso"])
def test_raw_vector_missing(vector):
    plots = gmid.read_raw(SWEEP)
    del plots[2][f"@m.x0.msky130_fd_pr__nfet_01v8[{vector}]"]
    with pytest.raises(TableError, match=f"sweep 3: no {vector} of instance X0"):
        gmid.assemble(plots, TINY, "missing")


@pytest.mark.parametrize("vector, message", [
    ("@m.x0.msky130_fd_pr__nfet_01v8[capbd]", "no capbd of instance X0"),
    ("@m.x2.msky130_fd_pr__nfet_01v8[capbd]", "no capbd of instance X2"),
    ("v(d)", "no vector 'v\\(d\\)'")])
def test_junction_vector_missing(vector, message):
    plots = gmid.read_raw(JUNCTION)
    del plots[0][vector]
    with pytest.raises(TableError, match=message):
        gmid.assemble_junction(plots, TINY, "missing")


def test_junction_off_its_grid():
    plots = gmid.read_raw(JUNCTION)
    with pytest.raises(TableError, match="bias does not run over the junction grid"):
        gmid.assemble_junction(plots, dataclasses.replace(TINY, junction=(0.0, 0.8, 1.8)), "off")
    with pytest.raises(TableError, match="2 sweeps, expected 1"):
        gmid.assemble_junction(plots * 2, TINY, "twice")
    plots[0]["v(d)"] = plots[0]["v(d)"] * 0.5
    with pytest.raises(TableError, match="drain does not follow the bias"):
        gmid.assemble_junction(plots, TINY, "drain")


def test_junction_that_is_not_positive():
    plot, = gmid.read_raw(JUNCTION)
    plot["@m.x2.msky130_fd_pr__nfet_01v8[capbd]"] = plot["@m.x0.msky130_fd_pr__nfet_01v8[capbd]"]
    with pytest.raises(TableError, match="junction perimeter capacitance is not positive"):
        gmid.assemble_junction([plot], TINY, "flat")


def test_raw_current_changes_sign():
    plots = gmid.read_raw(SWEEP)
    plots[1]["i(@m.x0.msky130_fd_pr__nfet_01v8[id])"][2] *= -1
    with pytest.raises(TableError, match="changes sign"):
        gmid.assemble(plots, TINY, "sign")


# ----------------------------------------------------------------------
# Corners and command
# ----------------------------------------------------------------------

def test_corners_and_crossings():
    corners = gmid.table_corners(LIMITS)
    assert [(corner.name, corner.process, corner.temp) for corner in corners] == [
        ("tt", "tt", 27), ("ss", "ss", 85), ("ff", "ff", -40),
        ("ss_cold", "ss", -40), ("ff_hot", "ff", 85)]


def test_crossing_without_its_process():
    with pytest.raises(TableError, match="no locked corner of process ff for ff_hot"):
        gmid.table_corners(CASES / "limits_no_ff.toml")


def test_command_without_limits(tmp_path, capsys):
    status = cli.main(["tables", "--out", str(tmp_path), "--limits", str(tmp_path / "none.toml")])
    assert status == 2
    assert "limits file missing" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def test_unknown_device():
    with pytest.raises(TableError, match="no device 'nfet_5v0'"):
        gmid.model_name("nfet_5v0")


# ----------------------------------------------------------------------
# Against ngspice
# ----------------------------------------------------------------------

OPERATING = ("id", "gm", "gds", "cgg", "cgso", "cgdo", "cgbo", "css", "capbs")
FREQUENCY = 1e3     # Hz


def operating_point(folder, device, corner, length, vgs, vds, vsb):
    """Instance values at the operating point, and the source node's capacitance by AC."""
    model = gmid.model_name(device)
    sign = -1 if device.startswith("p") else 1
    deck = "\n".join([
        f"* op_{device}: operating point of one {device}",
        "* " + "-" * 64,
        f"* op_{device}.spice  Direct operating point against the table",
        "* " + "-" * 64,
        corner.header(),
        f"X1 d g s b {model} w={WIDTH:g} l={length:g} nf=1",
        f"Vg g 0 {sign * vgs:.9f} ac 0",
        f"Vd d 0 {sign * vds:.9f}",
        "Vs s 0 0 ac 1",
        f"Vb b 0 {-sign * vsb:.9f}",
        ".control", "op",
        "print " + " ".join(f"@m.x1.m{model}[{name}]" for name in OPERATING),
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        "let source_cap = imag(-i(vs)) / (2 * pi * real(frequency))",
        "print source_cap",
        "alter @vs[acmag]=0",
        "alter @vg[acmag]=1",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        "let from_gate_s = imag(i(vs)) / (2 * pi * real(frequency))",
        "let from_gate_d = imag(i(vd)) / (2 * pi * real(frequency))",
        "print from_gate_s from_gate_d",
        "echo haus: end", ".endc", ".end", ""])
    log = ngspice.run(deck, folder)
    values = dict(re.findall(r"^@m\.x1\.\S+\[(\w+)\] = (\S+)$", log, re.M))
    assert sorted(values) == sorted(OPERATING)
    source, = re.findall(r"^source_cap = (\S+)$", log, re.M)
    coupled = {name: float(value) for name, value in
               re.findall(r"^from_gate_(\w) = (\S+)$", log, re.M)}
    assert sorted(coupled) == ["d", "s"]
    return {name: float(value) for name, value in values.items()}, float(source), coupled


# Junction parameters of both devices at ss, 85 C, from the kit's models_fet.spice and
# parameters_fet_ss.spice; every bin carries the same ones. Tnom is 30 C.
KIT_JUNCTION = {
    "nfet_01v8": {"cj": 1.55e-3, "tcj": 7.92e-4, "pb": 0.729, "tpb": 1.2287e-3, "mj": 0.44,
                  "cjsw": 3.67354204e-11 * 1.55e-3 / 1.35e-3, "tcjsw": 1e-5, "pbsw": 0.2,
                  "tpbsw": 0.0, "mjsw": 9e-4},
    "pfet_01v8": {"cj": 7.871e-4, "tcj": 1.2407e-3, "pb": 0.6587, "tpb": 2.0386e-3,
                  "mj": 0.34629, "cjsw": 9.888892e-11 * 7.871e-4 / 7.3802e-4,
                  "tcjsw": 3.7357e-4, "pbsw": 0.7418, "tpbsw": 1.246e-3, "mjsw": 0.29781},
}


def kit_junction(device, bias, temp):
    """Area (F/um2) and perimeter (F/um) capacitance from the model card."""
    card = KIT_JUNCTION[device]
    rise = temp - 30.0
    area = card["cj"] * (1 + card["tcj"] * rise) * 1e-12
    area *= (1 + bias / (card["pb"] - card["tpb"] * rise)) ** -card["mj"]
    perimeter = card["cjsw"] * (1 + card["tcjsw"] * rise) * 1e-6
    perimeter *= (1 + bias / (card["pbsw"] - card["tpbsw"] * rise)) ** -card["mjsw"]
    return area, perimeter


@pytest.mark.slow
@pytest.mark.parametrize("device, gm_id", [("nfet_01v8", 15.3), ("pfet_01v8", 13.7)])
def test_lookup_against_operating_point(tmp_path, device, gm_id):
    corner = [corner for corner in gmid.table_corners(LIMITS) if corner.name == "ss"][0]
    grid = gmid.default_grid(lengths=(4.0,))
    written, _ = gmid.build(tmp_path, [corner], devices=(device,), grid=grid, jobs=1)
    assert [path.name for path in written] == [f"{device}_ss.npz"]
    table = gmid.load(tmp_path, device, "ss")
    assert table.meta["kit"] == "sky130A" and table.meta["width"] == WIDTH
    assert 0.63 not in grid.vds and 0.27 not in grid.vsb

    point = table.point(4.0, 0.63, 0.27, gm_id=gm_id)
    values, source, coupled = operating_point(tmp_path / "op", device, corner, 4.0, point.vgs,
                                              0.63, 0.27)
    current = abs(values["id"])
    cgg = values["cgg"] + values["cgso"] + values["cgdo"] + values["cgbo"]
    assert point.gm_id == pytest.approx(values["gm"] / current, rel=0.02)
    assert point.density == pytest.approx(current / WIDTH, rel=0.02)
    assert point.gm_gds == pytest.approx(values["gm"] / values["gds"], rel=0.02)
    assert point.ft == pytest.approx(values["gm"] / (2 * math.pi * cgg), rel=0.02)
    css = values["css"] + values["cgso"] + values["capbs"]
    assert point.css == pytest.approx(css / WIDTH, rel=0.02)
    assert point.css == pytest.approx(source / WIDTH, rel=0.05)
    assert point.csg == pytest.approx(coupled["s"] / WIDTH, rel=0.05)
    assert point.cdg == pytest.approx(coupled["d"] / WIDTH, rel=0.05)
    assert point.csg < 0.9 * point.cgs

    for bias in (0.0, 0.63, 1.8):
        assert table.junction(bias) == pytest.approx(kit_junction(device, bias, corner.temp),
                                                     rel=0.01)


@pytest.mark.slow
def test_raw_cases_match_the_builder(tmp_path):
    corner = [corner for corner in gmid.table_corners(LIMITS) if corner.name == "tt"][0]
    for deck, assemble, raw, case in (
            (gmid.deck, gmid.assemble, "sweep.raw", SWEEP),
            (gmid.junction_deck, gmid.assemble_junction, "junction.raw", JUNCTION)):
        ngspice.run(deck("nfet_01v8", corner, TINY), tmp_path / case.stem)
        built = gmid.read_raw(tmp_path / case.stem / raw)
        stored = gmid.read_raw(case)
        assert [sorted(plot) for plot in built] == [sorted(plot) for plot in stored]
        first = assemble(built, TINY, "built")
        second = assemble(stored, TINY, "case")
        assert sorted(first) == sorted(second)
        for name in first:
            assert np.allclose(first[name], second[name], rtol=1e-6, atol=0)
