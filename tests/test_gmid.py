# ----------------------------------------------------------------------
# test_gmid.py  gm/ID tables, their builder and their lookup
# ----------------------------------------------------------------------

import json
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from haus import cli, gmid, ngspice
from haus.gmid import TableError

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases" / "gmid"
LIMITS = ROOT / "signoff" / "membrane.limits.toml"

# Grid of the committed raw case (nfet_01v8 at tt)
TINY = gmid.Grid((1.0,), (0.0, 0.6, 1.2, 1.8), (0.1, 0.9), (0.0, 0.4))

# Grid of the synthetic table
LENGTHS = (1.0, 4.0)
VGS     = tuple(round(0.015 * k, 6) for k in range(121))
VDS     = (0.05, 0.1, 0.3, 0.9, 1.8)
VSB     = (0.0, 0.4, 0.8)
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
    }


def synthetic_arrays():
    shape = (len(LENGTHS), len(VSB), len(VDS), len(VGS))
    arrays = {name: np.empty(shape) for name in gmid.QUANTITIES}
    for row, length in enumerate(LENGTHS):
        for layer, vsb in enumerate(VSB):
            for column, vds in enumerate(VDS):
                for name, values in model(length, vsb, vds, VGS).items():
                    arrays[name][row, layer, column] = values
    return arrays


def synthetic_meta(device="nfet_01v8", corner="tt"):
    return {"format": gmid.FORMAT, "kit": "nokit", "device": device,
            "corner": {"name": corner, "process": "tt", "temp": 27.0}, "width": WIDTH,
            "fingers": 1, "grid": {"lengths": list(LENGTHS), "vgs": list(VGS),
                                   "vds": list(VDS), "vsb": list(VSB)},
            "units": gmid.QUANTITIES, "command": "test_gmid"}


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
    arrays = {name: values.astype(np.float32) for name, values in synthetic_arrays().items()}
    arrays.update(changes)
    np.savez_compressed(gmid.table_path(folder, "nfet_01v8", "tt"), meta=np.array(meta),
                        length=np.array(LENGTHS), vgs=np.array(VGS), vds=np.array(VDS),
                        vsb=np.array(VSB), **arrays)


@pytest.mark.parametrize("meta, message", [
    ("{not json", "not a readable table"),
    (json.dumps({"format": gmid.FORMAT}), "incomplete metadata"),
    (json.dumps(dict(synthetic_meta(), format=gmid.FORMAT + 1)), "format"),
    (json.dumps(dict(synthetic_meta(), width=0)), "width"),
    (json.dumps(dict(synthetic_meta(), grid=dict(synthetic_meta()["grid"], lengths=[1.0, 3.0]))),
     "length grid differs")])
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


# ----------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------

def test_raw_case_assembles():
    arrays = gmid.assemble(gmid.read_raw(CASES / "nfet_tiny.raw"), TINY, "nfet_tiny")
    assert set(arrays) == set(gmid.QUANTITIES)
    assert arrays["id"].shape == TINY.shape()
    assert np.all(np.diff(arrays["id"], axis=-1) > 0)
    assert np.all(arrays["cgg"] > arrays["cgs"])


def raw_bytes():
    return (CASES / "nfet_tiny.raw").read_bytes()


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
    (b"No. Variables: 17", b"No. Variables: 16", "16 variables|variable lines"),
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
    plots = gmid.read_raw(CASES / "nfet_tiny.raw")
    with pytest.raises(TableError, match="3 sweeps, expected 4"):
        gmid.assemble(plots[:-1], TINY, "short")


@pytest.mark.parametrize("order, message", [((1, 0, 2, 3), "VDS is 0.9 V, expected 0.1 V"),
                                            ((2, 3, 0, 1), "VSB is 0.4 V, expected 0 V")])
def test_raw_sweeps_out_of_order(order, message):
    plots = gmid.read_raw(CASES / "nfet_tiny.raw")
    with pytest.raises(TableError, match=message):
        gmid.assemble([plots[index] for index in order], TINY, "swapped")


def test_raw_vector_missing():
    plots = gmid.read_raw(CASES / "nfet_tiny.raw")
    del plots[2]["@m.x0.msky130_fd_pr__nfet_01v8[gm]"]
    with pytest.raises(TableError, match="sweep 3: no gm of instance X0"):
        gmid.assemble(plots, TINY, "missing")


def test_raw_current_changes_sign():
    plots = gmid.read_raw(CASES / "nfet_tiny.raw")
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

OPERATING = ("id", "gm", "gds", "cgg", "cgso", "cgdo", "cgbo")


def operating_point(folder, device, corner, length, vgs, vds, vsb):
    model = gmid.model_name(device)
    sign = -1 if device.startswith("p") else 1
    deck = "\n".join([
        f"* op_{device}: operating point of one {device}",
        "* " + "-" * 64,
        f"* op_{device}.spice  Direct operating point against the table",
        "* " + "-" * 64,
        corner.header(),
        f"X1 d g 0 b {model} w={WIDTH:g} l={length:g} nf=1",
        f"Vg g 0 {sign * vgs:.9f}",
        f"Vd d 0 {sign * vds:.9f}",
        f"Vb b 0 {-sign * vsb:.9f}",
        ".control", "op",
        "print " + " ".join(f"@m.x1.m{model}[{name}]" for name in OPERATING),
        "echo haus: end", ".endc", ".end", ""])
    log = ngspice.run(deck, folder)
    values = dict(re.findall(r"^@m\.x1\.\S+\[(\w+)\] = (\S+)$", log, re.M))
    assert sorted(values) == sorted(OPERATING)
    return {name: float(value) for name, value in values.items()}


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
    values = operating_point(tmp_path / "op", device, corner, 4.0, point.vgs, 0.63, 0.27)
    current = abs(values["id"])
    cgg = values["cgg"] + values["cgso"] + values["cgdo"] + values["cgbo"]
    assert point.gm_id == pytest.approx(values["gm"] / current, rel=0.02)
    assert point.density == pytest.approx(current / WIDTH, rel=0.02)
    assert point.gm_gds == pytest.approx(values["gm"] / values["gds"], rel=0.02)
    assert point.ft == pytest.approx(values["gm"] / (2 * math.pi * cgg), rel=0.02)


@pytest.mark.slow
def test_raw_case_matches_the_builder(tmp_path):
    corner = [corner for corner in gmid.table_corners(LIMITS) if corner.name == "tt"][0]
    ngspice.run(gmid.deck("nfet_01v8", corner, TINY), tmp_path)
    built = gmid.read_raw(tmp_path / "sweep.raw")
    case = gmid.read_raw(CASES / "nfet_tiny.raw")
    assert [sorted(plot) for plot in built] == [sorted(plot) for plot in case]
    first = gmid.assemble(built, TINY, "built")
    second = gmid.assemble(case, TINY, "case")
    for name in gmid.QUANTITIES:
        assert np.allclose(first[name], second[name], rtol=1e-6, atol=0)
