# ----------------------------------------------------------------------
# test_check_layout.py  Planted faults against haus check-layout
# ----------------------------------------------------------------------

import json
import random
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from haus import spec
from haus.layout import cap_array, check_layout
from haus.sizing import unit_capacitor

ROOT    = Path(__file__).resolve().parents[1]
FAULTS  = ROOT / "tests" / "faults"
CASES   = ROOT / "tests" / "cases" / "check_layout"
SPEC    = "specs/membrane.toml"
GDS     = "build/membrane/cap_array/cap_array.gds"
CHIPS   = ["membrane", "membrane_250k"]
TIMEOUT = 600           # s, for one make or one patch


def run(command, cwd):
    return subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=TIMEOUT)


def project_copy(where, fault=None):
    where.mkdir(parents=True)
    shutil.copytree(ROOT / "haus", where / "haus", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "specs", where / "specs")
    shutil.copytree(ROOT / "studies", where / "studies", ignore=shutil.ignore_patterns("__pycache__"))
    for name in ("Makefile", "pyproject.toml"):
        shutil.copy2(ROOT / name, where / name)
    if fault:
        result = run(["patch", "-p1", "-i", str(FAULTS / f"{fault}.patch")], where)
        assert result.returncode == 0, result.stdout + result.stderr
    return where


def planted(where, fault):
    """Project copy whose generator carries a fault appended from CASES, built with make array."""
    project_copy(where)
    with (where / "haus" / "layout" / "cap_array.py").open("a") as source:
        source.write((CASES / f"{fault}.py").read_text())
    result = run(["make", "array"], where)
    assert result.returncode == 0, result.stdout + result.stderr
    return where


def check_cli(where, gds=GDS):
    return run([sys.executable, "-m", "haus", "check-layout", str(gds), "--spec", SPEC], where)


def edited(clean, target, change):
    layout = db.Layout()
    layout.read(str(clean / GDS))
    change(layout)
    layout.write(str(target))
    return target


def placement_of(membrane):
    unit = unit_capacitor.size_unit(membrane)
    return cap_array.place(unit.counts, unit.width, unit.length)


def instance_at(layout, row, col):
    """The unit instance whose capm sits at a place of the grid."""
    capm = layout.layer(*check_layout.CAPM)
    units = [(instance, instance.bbox(capm).center()) for instance in layout.top_cell().each_inst()]
    xs = sorted({centre.x for _, centre in units})
    ys = sorted({centre.y for _, centre in units})
    chosen = [instance for instance, centre in units if (centre.x, centre.y) == (xs[col], ys[row])]
    assert len(chosen) == 1
    return chosen[0]


def shift_columns(layout, chosen, dx):
    """Move the unit instances of some grid columns by dx um."""
    capm = layout.layer(*check_layout.CAPM)
    units = [(instance, instance.bbox(capm).center().x) for instance in layout.top_cell().each_inst()]
    xs = sorted({x for _, x in units})
    moved = [instance for instance, x in units if xs.index(x) in chosen]
    assert moved
    for instance in moved:
        instance.transform(db.Trans(db.Vector(round(dx / layout.dbu), 0)))


def port_texts(layout, port):
    """Shapes of the top cell's texts that carry a port name."""
    top = layout.top_cell()
    return [shape for index in layout.layer_indexes()
            for shape in top.shapes(index).each(db.Shapes.STexts) if shape.text.string == port]


# ----------------------------------------------------------------------
# Fixtures
# ----------------------------------------------------------------------

@pytest.fixture(scope="session")
def membrane():
    return spec.load(ROOT / SPEC)


@pytest.fixture(scope="session")
def clean(tmp_path_factory):
    where = project_copy(tmp_path_factory.mktemp("clean") / "project")
    for chip in CHIPS:
        result = run(["make", f"CHIP={chip}", "array"], where)
        assert result.returncode == 0, result.stdout + result.stderr
    return where


# ----------------------------------------------------------------------
# Clean array
# ----------------------------------------------------------------------

@pytest.mark.slow
@pytest.mark.parametrize("chip", CHIPS)
def test_clean_passes(clean, chip):
    gds = clean / "build" / chip / "cap_array" / "cap_array.gds"
    assert check_layout.check(gds, spec.load(ROOT / "specs" / f"{chip}.toml")) == []


@pytest.mark.slow
def test_clean_cli_and_make(clean):
    result = check_cli(clean)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "check-layout: PASS" in result.stdout

    result = run(["make", "check-layout"], clean)
    assert result.returncode == 0, result.stdout + result.stderr


# ----------------------------------------------------------------------
# Planted faults in the generator
# ----------------------------------------------------------------------

def test_both_chips_plant_the_same_faults():
    import tomllib
    planted = {}
    for chip in CHIPS:
        faults = tomllib.loads((ROOT / "signoff" / f"{chip}.toml").read_text()).get("fault", [])
        planted[chip] = sorted((fault["name"], fault["patch"]) for fault in faults)
        for fault in faults:
            for key in ("build", "command"):
                assert (f"CHIP={chip}" in fault[key]) == (chip != "membrane"), (chip, fault)
    assert planted["membrane"] and planted["membrane"] == planted["membrane_250k"]


@pytest.mark.slow
@pytest.mark.parametrize("fault, message, count", [
    ("dummy_missing",     "dummy missing at row 0, col 3",        1),
    ("guard_ring_open",   "guard ring open",                      1),
    ("c1_off_centroid",   "c1 expected at row 2, col 3, found c", 2),
    ("guard_ring_untied", "guard ring not tied to the vss port",  1),
])
def test_planted_fault(tmp_path, membrane, fault, message, count):
    where = project_copy(tmp_path / "project", fault)

    # the layout must build, so the failure is the checker's
    result = run(["make", "check-layout"], where)
    assert (where / GDS).is_file(), result.stdout + result.stderr
    assert result.returncode != 0
    assert f"check-layout: {message}" in result.stdout

    problems = check_layout.check(where / GDS, membrane)
    assert len(problems) == count and any(problem.startswith(message) for problem in problems), problems

    result = check_cli(where)
    assert result.returncode == 1
    assert "check-layout: FAIL" in result.stdout


# ----------------------------------------------------------------------
# Edited and broken GDS files
# ----------------------------------------------------------------------

def test_missing_gds(tmp_path, membrane):
    with pytest.raises(check_layout.LayoutError, match="no such file"):
        check_layout.check(tmp_path / "absent.gds", membrane)
    result = check_cli(ROOT, tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "REFUSED" in result.stderr and "Traceback" not in result.stderr


@pytest.mark.parametrize("header", [b"", check_layout.GDS_HEADER])
def test_random_bytes(tmp_path, membrane, header):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(header + random.Random(7).randbytes(8192))
    with pytest.raises(check_layout.LayoutError):
        check_layout.check(garbled, membrane)


@pytest.mark.slow
def test_truncated_gds(clean, tmp_path, membrane):
    data = (clean / GDS).read_bytes()
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(data[: len(data) // 2])
    with pytest.raises(check_layout.LayoutError, match="cannot be read"):
        check_layout.check(truncated, membrane)

    result = check_cli(clean, truncated)
    assert result.returncode == 2
    assert "check-layout: REFUSED" in result.stderr


@pytest.mark.slow
def test_no_tap(clean, tmp_path, membrane):
    gds = edited(clean, tmp_path / "no_tap.gds",
                 lambda layout: layout.clear_layer(layout.layer(*check_layout.TAP)))
    problems = check_layout.check(gds, membrane)
    assert len(problems) == 1 and problems[0].startswith("guard ring missing"), problems


@pytest.mark.slow
def test_no_capm(clean, tmp_path, membrane):
    gds = edited(clean, tmp_path / "no_capm.gds",
                 lambda layout: layout.clear_layer(layout.layer(*check_layout.CAPM)))
    problems = check_layout.check(gds, membrane)
    assert problems and "no capm" in problems[0]


@pytest.mark.slow
def test_two_top_cells(clean, tmp_path, membrane):
    gds = edited(clean, tmp_path / "two_tops.gds", lambda layout: layout.create_cell("stray"))
    problems = check_layout.check(gds, membrane)
    assert problems and "2 top cells" in problems[0]


@pytest.mark.slow
def test_interior_unit_missing(clean, tmp_path, membrane):
    placement = placement_of(membrane)
    row, col = 1, 2
    assert not placement.ring(row, col)

    gds = edited(clean, tmp_path / "interior.gds", lambda layout: instance_at(layout, row, col).delete())
    problems = check_layout.check(gds, membrane)
    assert problems[0] == f"{placement.kinds[row][col]} missing at row {row}, col {col}", problems

    # where top plates are joined through one another, the units beyond the gap float
    assert all(re.fullmatch(r"unit at row \d+, col \d+ matches no kind \(top plate on an unlabelled net, "
                            r"bottom plate on \w+\)", problem) for problem in problems[1:]), problems


@pytest.mark.slow
@pytest.mark.parametrize("dx, passes", [(0.009, True), (0.011, False), (-0.011, False)])
def test_column_pitch(clean, tmp_path, membrane, dx, passes):
    gds = edited(clean, tmp_path / "shifted.gds", lambda layout: shift_columns(layout, {3}, dx))
    problems = check_layout.check(gds, membrane)
    if passes:
        assert problems == []
    else:
        assert len(problems) == 1 and problems[0] == f"columns are not at the drawn pitch (column 3 is {dx:+.3f} um off)", problems


@pytest.mark.slow
def test_odd_columns_shifted_fail(clean, tmp_path, membrane):
    placement = placement_of(membrane)
    odd = set(range(1, placement.cols, 2))
    gds = edited(clean, tmp_path / "mirrored.gds", lambda layout: shift_columns(layout, odd, 0.1))
    problems = check_layout.check(gds, membrane)
    assert problems and problems[0].startswith("columns are not at the drawn pitch"), problems


# ----------------------------------------------------------------------
# Kind of unit at each place
# ----------------------------------------------------------------------

@pytest.mark.slow
@pytest.mark.parametrize("fault, moved", [
    ("c1_swapped", {"c1", "c"}),
    ("cl_in_ring", {"cl", "dummy"}),
])
def test_kind_at_place(tmp_path, membrane, fault, moved):
    where = planted(tmp_path / "project", fault)
    placement = placement_of(membrane)

    # the copy records what it drew, the package here what the spec asks for
    record = json.loads((where / GDS).with_suffix(".json").read_text())
    drawn = {(place["row"], place["col"]): place["kind"] for place in record["places"]}
    changed = [(row, col, kind) for row, col, kind in placement.places() if drawn[row, col] != kind]
    assert len(changed) == 2 and {kind for _, _, kind in changed} == moved
    if fault == "cl_in_ring":
        assert any(placement.ring(row, col) for row, col, _ in changed)

    expected = [f"{kind} expected at row {row}, col {col}, found {drawn[row, col]}"
                for row, col, kind in changed]
    assert check_layout.check(where / GDS, membrane) == expected

    result = run([sys.executable, "-m", "haus", "check-layout", str(where / GDS), "--spec", SPEC], ROOT)
    assert result.returncode == 1, result.stdout + result.stderr
    assert f"check-layout: {expected[0]}" in result.stdout


@pytest.mark.slow
@pytest.mark.parametrize("layer, plates", [
    ("via3", "top plate on an unlabelled net, bottom plate on a"),
    ("met3", "top plate on b, bottom plate on no met3"),
])
def test_unit_matching_no_kind(clean, tmp_path, membrane, layer, plates):
    placement = placement_of(membrane)
    row, col = next((row, col) for row, col, kind in placement.places() if kind == "c1")
    number = dict(check_layout.STACK)[layer]

    # flatten the C1 unit and clear its shapes of one layer under capm
    def cut(layout):
        instance = instance_at(layout, row, col)
        box = instance.bbox(layout.layer(*check_layout.CAPM))
        instance.flatten()
        shapes = layout.top_cell().shapes(layout.layer(*number))
        doomed = list(shapes.each_overlapping(box))
        assert doomed
        for shape in doomed:
            shapes.erase(shape)

    gds = edited(clean, tmp_path / f"no_{layer}.gds", cut)
    problems = check_layout.check(gds, membrane)
    assert problems == [f"unit at row {row}, col {col} matches no kind ({plates})"]


# ----------------------------------------------------------------------
# Port labels
# ----------------------------------------------------------------------

@pytest.mark.slow
@pytest.mark.parametrize("port", cap_array.PORTS)
def test_port_label_missing(clean, tmp_path, membrane, port):
    def remove(layout):
        texts = port_texts(layout, port)
        assert texts
        for shape in texts:
            shape.delete()

    gds = edited(clean, tmp_path / f"no_{port}.gds", remove)
    problems = check_layout.check(gds, membrane)
    assert problems[0] == f"port label {port} missing", problems

    # every unit with a plate on that port is left without a kind
    placement = placement_of(membrane)
    orphans = [f"unit at row {row}, col {col} matches no kind"
               for row, col, kind in placement.places() if port in cap_array.NETS[kind]]
    assert [problem.split(" (")[0] for problem in problems[1:]] == orphans


@pytest.mark.slow
def test_port_label_renamed(clean, tmp_path, membrane):
    def rename(layout):
        for shape in port_texts(layout, "vcm"):
            shape.text = db.Text("vcm_x", shape.text.trans)

    problems = check_layout.check(edited(clean, tmp_path / "renamed.gds", rename), membrane)
    assert problems and problems[0] == "port label vcm missing", problems


@pytest.mark.slow
def test_port_label_off_metal(clean, tmp_path, membrane):
    def move(layout):
        far = db.Trans(db.Vector(-int(200 / layout.dbu), 0))
        for shape in port_texts(layout, "vcm"):
            shape.transform(far)

    problems = check_layout.check(edited(clean, tmp_path / "off_metal.gds", move), membrane)
    assert problems and re.fullmatch(r"port label vcm at \(\S+, \S+\) is on no \w+ shape", problems[0]), problems
    assert not any("vcm missing" in problem for problem in problems)


@pytest.mark.slow
@pytest.mark.parametrize("moved, onto", [("a", "vss"), ("vss", "a")])
def test_port_labels_on_one_net(clean, tmp_path, membrane, moved, onto):
    def move(layout):
        target = port_texts(layout, onto)[0].text.trans
        for shape in port_texts(layout, moved):
            shape.text = db.Text(moved, target)

    problems = check_layout.check(edited(clean, tmp_path / "shared.gds", move), membrane)
    assert "ports a, vss share one net" in problems, problems


# ----------------------------------------------------------------------
# Guard ring tied to vss
# ----------------------------------------------------------------------

@pytest.mark.slow
@pytest.mark.parametrize("cut", ["licon", "mcon"])
def test_guard_ring_not_tied(clean, tmp_path, membrane, cut):
    number = dict(check_layout.STACK)[cut]
    gds = edited(clean, tmp_path / f"no_{cut}.gds", lambda layout: layout.clear_layer(layout.layer(*number)))
    problems = check_layout.check(gds, membrane)
    assert problems == ["guard ring not tied to the vss port (ring on an unlabelled net)"]


@pytest.mark.slow
def test_guard_ring_on_another_port(clean, tmp_path, membrane):
    def exchange(layout):
        vss, vcm = port_texts(layout, "vss")[0], port_texts(layout, "vcm")[0]
        vss.text, vcm.text = db.Text("vss", vcm.text.trans), db.Text("vcm", vss.text.trans)

    problems = check_layout.check(edited(clean, tmp_path / "exchanged.gds", exchange), membrane)
    assert "guard ring not tied to the vss port (ring on vcm)" in problems, problems


@pytest.mark.slow
def test_guard_ring_without_vss_label(clean, tmp_path, membrane):
    def remove(layout):
        for shape in port_texts(layout, "vss"):
            shape.delete()

    problems = check_layout.check(edited(clean, tmp_path / "no_vss.gds", remove), membrane)
    assert problems[0] == "port label vss missing"
    assert not any(problem.startswith("guard ring") for problem in problems)
