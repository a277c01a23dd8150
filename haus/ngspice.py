# ----------------------------------------------------------------------
# ngspice.py  Batch runs of ngspice, one thread each
# ----------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import kit


class SimulationError(Exception):
    pass


# Read before the deck is parsed, as the kit's spinit asks. ngspice asks
# OpenMP for two threads at circuit set-up unless num_threads is set.
SPICEINIT = """\
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

# Lines that make a run worthless, checked case-insensitively. A failed gmin
# stepping is not among them: ngspice goes on to true gmin and source stepping,
# and only the last of those decides the operating point.
FAILURES = re.compile(
    r"\berror\b|\bfatal\b|simulation\(s\) aborted|timestep too small|"
    r"could not find a valid modelname|unable to find definition of model|"
    r"no such vector|unknown subckt|too (few|many) parameters for subcircuit|"
    r"undefined parameter|is not a valid .* line|no such command|"
    r"cannot open|can't open|unable to open|singular matrix|"
    r"source stepping failed|doAnalyses: ",
    re.IGNORECASE)

# The last line that every deck of haus prints, so a run cut short is seen
END = "haus: end"


# ----------------------------------------------------------------------
# Corner header
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name: str
    process: str          # tt ss ff sf fs
    vdd: float            # V
    temp: float           # C
    passives: str = "nom" # nom high low: res and cap together, as the kit pairs them
    params: tuple = ()    # (name, value) pairs of .param lines

    def header(self, mismatch=False, seed=None):
        lines = kit.corner_models(self.process, self.passives, mismatch)
        lines += [f".temp {self.temp:g}", f".param vdd={self.vdd:g}"]
        lines += [f".param {name}={value:g}" for name, value in self.params]
        if seed is not None:
            lines.append(f".options seed={seed}")
        return "\n".join(lines) + "\n"


def read_limits(limits_path):
    """The parsed table of a locked limits file."""
    path = Path(limits_path)
    if not path.is_file():
        raise SimulationError(f"{path}: limits file missing")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SimulationError(f"{path}: not a TOML file ({error})") from None


def corners_of(limits_path, table=None):
    """The corners of a locked limits file, in its order; table is the file's table where
    the caller has already read it."""
    path = Path(limits_path)
    if table is None:
        table = read_limits(path)
    found = []
    for entry in table.get("corner", []):
        try:
            res, cap = entry.get("res", "nom"), entry.get("cap", "nom")
            if res != cap:
                raise SimulationError(f"{path}: corner {entry['name']} moves res and cap apart")
            params = tuple(sorted(entry.get("params", {}).items()))
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                float(entry["temp"]), res, params))
        except (KeyError, TypeError, ValueError) as error:
            raise SimulationError(f"{path}: corner entry {entry!r} is incomplete ({error})") from None
    if not found:
        raise SimulationError(f"{path}: no [[corner]] entries")
    return found


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def check_log(text, where):
    for number, line in enumerate(text.splitlines(), 1):
        if FAILURES.search(line):
            raise SimulationError(f"{where}:{number}: ngspice reported {line.strip()[:160]!r}")
    if END not in text:
        raise SimulationError(f"{where}: no '{END}' line, the run stopped early")


def run(deck, folder, name="deck.spice"):
    """Write the deck into its own folder, run it and return the log text."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on the PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / name).write_text(deck)
    log = folder / "ngspice.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with log.open("w") as handle:
        status = subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, env=environment).returncode
    text = log.read_text(errors="replace")
    if status != 0:
        tail = " | ".join(text.strip().splitlines()[-3:])
        raise SimulationError(f"{log}: ngspice exited {status} ({tail[:200]})")
    check_log(text, log)
    return text


def run_many(jobs, workers=None):
    """Run (deck, folder) pairs over the cores, one thread each; returns the logs in order."""
    jobs = list(jobs)
    workers = workers or min(len(jobs), len(os.sched_getaffinity(0))) or 1
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: run(*job), jobs))
