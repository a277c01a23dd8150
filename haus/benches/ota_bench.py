# ----------------------------------------------------------------------
# ota_bench.py  DC and loop-gain benches of the OTA
# ----------------------------------------------------------------------

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import netlist, ngspice, spec
from ..sizing import ota
from . import common
from .common import (ROOT, XSCHEM, BenchError, corner_param, expected_rows, limits_path,
                     read_table, run_jobs, select_corners, strip_subckt, timed,
                     write_measured)

GAIN_MIN_DB = 60.0     # dB, default of ota.gain_min_db
BENCH_NAMES = ("tb_ota_dc", "tb_ota_loop")
PHASES      = (1, 2)

DC_DATA         = "tb_ota_dc.txt"
LOOP_VOLTAGE    = "tb_ota_loop_voltage.txt"
LOOP_CURRENT    = "tb_ota_loop_current.txt"

# wrdata writes a complex vector as two columns under one name
DC_COLUMNS      = ("sweep", "v(out)", "i(vdd)")
VOLTAGE_COLUMNS = ("frequency", "v(vg1)", "v(vg1)", "v(inn1)", "v(inn1)",
                   "v(vg2)", "v(vg2)", "v(inn2)", "v(inn2)")
CURRENT_COLUMNS = ("frequency", "i(vinj1)", "i(vinj1)", "i(vprobe1)", "i(vprobe1)",
                   "i(vinj2)", "i(vinj2)", "i(vprobe2)", "i(vprobe2)")

# the figures of the benches, in haus's units
UNITS = {figure: unit for figure, unit in ota.UNITS.items()
         if not figure.endswith("settling_pct")}

OP   = re.compile(r"^haus: op (out[12]) (\S+)\s*$", re.M)


@dataclass(frozen=True)
class DcResult:
    gain_db: float         # least gain with the output in the range
    swing_low_v: float
    swing_high_v: float
    current_ua: float      # out of the vdd source, output at vcm


@dataclass(frozen=True)
class LoopResult:
    ugf_hz: float
    pm_deg: float


@dataclass(frozen=True)
class Netlists:
    ota: Path
    cap_array: Path
    params: Path


# ----------------------------------------------------------------------
# DC gain, swing and current
# ----------------------------------------------------------------------

def _level_index(vout, level):
    """Index k with vout[k] >= level > vout[k + 1], or None."""
    above = vout >= level
    found = np.nonzero(above[:-1] & ~above[1:])[0]
    return int(found[0]) if len(found) else None


def _at_level(vout, values, k, level):
    fraction = (vout[k] - level) / (vout[k] - vout[k + 1])
    return values[k] + fraction * (values[k + 1] - values[k])


def measure_dc(sweep, vout, supply, vcm, vout_min, vout_max, gain_min_db=GAIN_MIN_DB):
    """Gain, swing and current from a falling transfer curve vout(inn).

    sweep is inn - inp in V, supply the current i(vdd) in A (negative when
    the source delivers).
    """
    sweep, vout, supply = (np.asarray(array, dtype=float) for array in (sweep, vout, supply))
    if not (len(sweep) == len(vout) == len(supply)) or len(sweep) < 3:
        raise BenchError("transfer curve: columns of unequal length or fewer than 3 points")
    if not np.all(np.diff(sweep) > 0):
        raise BenchError("transfer curve: the sweep does not rise strictly")
    if not vout_min < vcm < vout_max:
        raise BenchError(f"transfer curve: vcm {vcm:g} V is not inside {vout_min:g} V to "
                         f"{vout_max:g} V")

    # first falling crossings of the range ends and of vcm
    top = _level_index(vout, vout_max)
    bottom = _level_index(vout, vout_min)
    middle = _level_index(vout, vcm)
    if top is None or bottom is None or middle is None or not top <= middle <= bottom:
        raise BenchError(f"transfer curve: the output runs from {vout[0]:.4g} V to "
                         f"{vout[-1]:.4g} V and does not fall through {vout_max:g} V and "
                         f"{vout_min:g} V, so the sweep does not reach past the range or the "
                         f"output rises with inn")
    inside = slice(top, bottom + 2)
    if not np.all(np.diff(vout[inside]) < 0):
        raise BenchError(f"transfer curve: the output does not fall steadily between "
                         f"{vout_max:g} V and {vout_min:g} V")

    slope = -np.gradient(vout, sweep)
    with np.errstate(divide="ignore"):
        gain_db = np.where(slope > 0, 20 * np.log10(np.where(slope > 0, slope, 1.0)), -np.inf)

    # least gain over the range, ends interpolated
    candidates = [_at_level(vout, gain_db, top, vout_max),
                  _at_level(vout, gain_db, bottom, vout_min)]
    candidates += list(gain_db[top + 1:bottom + 1])
    least = float(min(candidates))

    # swing: walk out from vcm while the gain holds
    if _at_level(vout, gain_db, middle, vcm) < gain_min_db:
        raise BenchError(f"transfer curve: gain at vcm is below {gain_min_db:g} dB, so the swing "
                         f"is undefined")
    high = middle
    while gain_db[high] >= gain_min_db:
        high -= 1
        if high < 0:
            raise BenchError(f"transfer curve: gain stays at or above {gain_min_db:g} dB up to the "
                             f"start of the sweep ({vout[0]:.4g} V); widen the sweep")
    low = middle + 1
    while gain_db[low] >= gain_min_db:
        low += 1
        if low == len(vout):
            raise BenchError(f"transfer curve: gain stays at or above {gain_min_db:g} dB down to "
                             f"the end of the sweep ({vout[-1]:.4g} V); widen the sweep")

    def crossing(outer, inner):
        fraction = (gain_min_db - gain_db[outer]) / (gain_db[inner] - gain_db[outer])
        if not math.isfinite(fraction):
            return float(vout[inner])
        return float(vout[outer] + fraction * (vout[inner] - vout[outer]))

    current = -float(_at_level(vout, supply, middle, vcm))
    return DcResult(least, crossing(low, low - 1), crossing(high, high + 1), current * 1e6)


def read_dc(folder, log_text, vcm, vout_min, vout_max, gain_min_db=GAIN_MIN_DB):
    folder = Path(folder)
    rows = expected_rows(log_text, "dc", folder / "ngspice.log")
    table = read_table(folder / DC_DATA, DC_COLUMNS, rows)
    try:
        return measure_dc(table[:, 0], table[:, 1], table[:, 2], vcm, vout_min, vout_max,
                          gain_min_db)
    except BenchError as error:
        raise BenchError(f"{folder / DC_DATA}: {error}") from None


# ----------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------

def middlebrook(voltage_ratio, current_ratio):
    """Loop gain from the voltage and current return ratios of the double injection."""
    tv, ti = np.asarray(voltage_ratio), np.asarray(current_ratio)
    return (tv * ti - 1) / (tv + ti + 2)


def measure_loop(frequency, loop):
    """Unity-gain frequency and phase margin of a loop gain T(f).

    T is the loop gain of negative feedback, so it is positive at low
    frequency. The phase starts within -270 to 90 degrees, so a loop that is
    positive feedback at low frequency starts near -180 degrees and reads as
    a margin near or below zero.
    """
    frequency, loop = np.asarray(frequency, dtype=float), np.asarray(loop, dtype=complex)
    if len(frequency) != len(loop) or len(frequency) < 3:
        raise BenchError("loop gain: columns of unequal length or fewer than 3 points")
    if not (np.all(frequency > 0) and np.all(np.diff(frequency) > 0)):
        raise BenchError("loop gain: frequencies are not positive and rising")
    magnitude = np.abs(loop)
    if not (np.all(np.isfinite(loop)) and np.all(magnitude > 0)):
        raise BenchError("loop gain: a value is zero or not finite")

    level = np.log(magnitude)
    above = level > 0
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    if len(crossings) != 1:
        raise BenchError(f"loop gain: |T| crosses 1 {len(crossings)} times between "
                         f"{frequency[0]:.3g} Hz and {frequency[-1]:.3g} Hz, expected once")
    k = int(crossings[0])
    if not above[k]:
        raise BenchError(f"loop gain: |T| rises through 1 near {frequency[k]:.3g} Hz")

    phase = np.degrees(np.unwrap(np.angle(loop)))
    start = math.degrees(np.angle(loop[0]))
    if start > 90:
        start -= 360
    phase += start - phase[0]

    fraction = level[k] / (level[k] - level[k + 1])
    log_f = np.log(frequency)
    ugf = math.exp(log_f[k] + fraction * (log_f[k + 1] - log_f[k]))
    at_ugf = phase[k] + fraction * (phase[k + 1] - phase[k])
    return LoopResult(ugf, float(180 + at_ugf))


def _complex(table, column):
    return table[:, column] + 1j * table[:, column + 1]


def read_loop(folder, log_text, vout_min, vout_max):
    """Loop gain of both phases from the injection runs of one folder."""
    folder = Path(folder)
    where = folder / "ngspice.log"
    levels = dict(OP.findall(log_text))
    for phase in PHASES:
        name = f"out{phase}"
        try:
            level = float(levels[name])
        except (KeyError, ValueError):
            raise BenchError(f"{where}: no operating point of {name}") from None
        if not vout_min <= level <= vout_max:
            raise BenchError(f"{where}: phase {phase} output sits at {level:.4g} V, outside "
                             f"{vout_min:g} V to {vout_max:g} V, so the loop has no valid "
                             f"operating point")

    voltage = read_table(folder / LOOP_VOLTAGE, VOLTAGE_COLUMNS,
                         expected_rows(log_text, "voltage", where))
    current = read_table(folder / LOOP_CURRENT, CURRENT_COLUMNS,
                         expected_rows(log_text, "current", where))
    if voltage.shape != current.shape or not np.array_equal(voltage[:, 0], current[:, 0]):
        raise BenchError(f"{folder}: the voltage and current runs have different frequencies")

    results = {}
    for phase in PHASES:
        column = 1 + 4 * (phase - 1)
        # Vinj runs from the array's vg (return) to inn (forward), Iinj feeds the node between
        # Vinj and Vprobe: i(Vinj) flows into the network, i(Vprobe) into the OTA
        voltage_ratio = -_complex(voltage, column) / _complex(voltage, column + 2)
        current_ratio = _complex(current, column) / _complex(current, column + 2)
        try:
            results[phase] = measure_loop(voltage[:, 0], middlebrook(voltage_ratio, current_ratio))
        except BenchError as error:
            raise BenchError(f"{folder}: phase {phase}: {error}") from None
    return results


# ----------------------------------------------------------------------
# Testbench netlists and run folders
# ----------------------------------------------------------------------

def testbench(name, folder):
    """Netlists xschem/NAME.sch into folder for the run folders to include.

    xschem 3.4.7 writes the subcircuit of ota.sch below the testbench and
    ignores instance attributes that would stop it (spice_stop, and
    spice_sym_def with schematic, which crashes it), so that block is cut
    here. The run folder's ota.spice takes its place, so one netlist serves
    the schematic and the extracted OTA.
    """
    path = netlist.netlist(XSCHEM / f"{name}.sch", folder)
    text = strip_subckt(path.read_text(), "ota")
    if ".include ota.spice" not in text:
        raise BenchError(f"{path}: the testbench does not include ota.spice")
    stripped = Path(folder) / f"{name}.deck.spice"
    stripped.write_text(text)
    return text


def stage(folder, corner, name, deck, netlists):
    """Fills a run folder with the files that the testbench netlist includes."""
    return common.stage(folder, corner, name, deck,
                        {"membrane.param": netlists.params, "ota.spice": netlists.ota,
                         "cap_array.spice": netlists.cap_array},
                        stale=(DC_DATA, LOOP_VOLTAGE, LOOP_CURRENT))


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def loop_at(corner, phase, netlists, folder, deck=None):
    """Loop gain of one phase at one corner, for the closing step of the sizing.

    Both phases share one run, so the other is measured as well and dropped.
    """
    if phase not in PHASES:
        raise BenchError(f"no phase {phase!r}, expected 1 or 2")
    folder = Path(folder)
    deck = deck or testbench("tb_ota_loop", folder)
    job = stage(folder / f"{corner.name}_loop", corner, "tb_ota_loop", deck, netlists)
    log, _ = timed(job)
    return read_loop(job[1], log, 0.0, corner.vdd)[phase]


def run_benches(corners, netlists, folder, vout_min, vout_max, gain_min_db=GAIN_MIN_DB,
                benches=BENCH_NAMES, workers=None):
    """Runs the benches at every corner; returns the rows of measured.csv and run times."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    decks = {name: testbench(name, folder) for name in benches}
    jobs, keys = [], []
    for corner in corners:
        for name in benches:
            jobs.append(stage(folder / corner.name / name, corner, name, decks[name], netlists))
            keys.append((corner, name))
    done = run_jobs(jobs, workers)

    rows, times = [], []
    for (corner, name), (_, run_folder, _), (log, seconds) in zip(keys, jobs, done):
        times.append((corner.name, name, seconds))
        if name == "tb_ota_dc":
            result = read_dc(run_folder, log, corner_param(corner, "vcm"), vout_min, vout_max,
                             gain_min_db)
            rows += [("ota.gain_db", corner.name, result.gain_db),
                     ("ota.swing_low_v", corner.name, result.swing_low_v),
                     ("ota.swing_high_v", corner.name, result.swing_high_v),
                     ("ota.current_ua", corner.name, result.current_ua)]
        else:
            result = read_loop(run_folder, log, vout_min, vout_max)
            for phase in PHASES:
                rows += [(f"ota.ugf{phase}_hz", corner.name, result[phase].ugf_hz),
                         (f"ota.pm{phase}_deg", corner.name, result[phase].pm_deg)]
    return rows, times


def gain_misses(rows, gain_min_db):
    """Corners whose least DC gain over the output range is below gain_min_db."""
    gains = [(corner, value) for figure, corner, value in rows if figure == "ota.gain_db"]
    if not gains and any(figure.startswith("ota.swing") for figure, _, _ in rows):
        raise BenchError("measured rows hold a swing but no gain")
    return [(corner, value) for corner, value in gains
            if not (math.isfinite(value) and value >= gain_min_db)]


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="haus ota-bench",
                                     description="DC and loop-gain benches of the OTA")
    parser.add_argument("spec", help="spec file; names the limits file and the output range")
    parser.add_argument("--out", required=True, help="folder of the runs and measured.csv")
    parser.add_argument("--params", help=".param include (default build/CHIP/membrane.param)")
    parser.add_argument("--ota", help="OTA netlist (default: xschem/ota.sch, netlisted)")
    parser.add_argument("--cap-array", help="array netlist (default build/CHIP/cap_array/"
                                            "cap_array.spice)")
    parser.add_argument("--corners", help="comma-separated corners (default: all of the lock)")
    parser.add_argument("--bench", choices=("dc", "loop", "all"), default="all")
    parser.add_argument("--gain-min-db", type=float,
                        help=f"gain that bounds the swing (default ota.gain_min_db, else "
                             f"{GAIN_MIN_DB:g})")
    parser.add_argument("--jobs", type=int,
                        help="ngspice runs at a time (default: the cores this process may use)")
    args = parser.parse_args(argv)

    try:
        loaded = spec.load(args.spec)
        chip = ROOT / "build" / loaded.name
        out = Path(args.out)
        corners = select_corners(limits_path(loaded), args.corners)

        ota_netlist = Path(args.ota) if args.ota else netlist.netlist(XSCHEM / "ota.sch", out,
                                                                      subckt=True)
        netlists = Netlists(ota_netlist,
                            Path(args.cap_array or chip / "cap_array" / "cap_array.spice"),
                            Path(args.params or chip / "membrane.param"))
        gain_min_db = args.gain_min_db
        if gain_min_db is None:
            gain_min_db = loaded.values.get("ota.gain_min_db", GAIN_MIN_DB)
        benches = BENCH_NAMES if args.bench == "all" else (f"tb_ota_{args.bench}",)

        rows, times = run_benches(corners, netlists, out, loaded["output.vout_min"],
                                  loaded["output.vout_max"], gain_min_db, benches, args.jobs)
        path = write_measured(out / "measured.csv", rows, UNITS)
    except (BenchError, ngspice.SimulationError, netlist.NetlistError, spec.SpecError) as error:
        print(f"ota-bench: {error}", file=sys.stderr)
        return 2

    for corner, name, seconds in times:
        print(f"ota-bench: {corner:3} {name:12} {seconds:6.1f} s")
    for figure, corner, value in rows:
        print(f"{figure:18} {corner:3} {value:12.6g} {UNITS[figure]}")
    print(f"ota-bench: wrote {path}")
    # the architecture's rule: at least gain_min_db over the whole output range
    misses = gain_misses(rows, gain_min_db)
    for corner, value in misses:
        print(f"ota-bench: FAIL at {corner}: least DC gain {value:.4g} dB over "
              f"{loaded['output.vout_min']:g} V to {loaded['output.vout_max']:g} V, below "
              f"{gain_min_db:g} dB", file=sys.stderr)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
