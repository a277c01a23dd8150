# ----------------------------------------------------------------------
# netlist.py  SPICE netlists of the xschem schematics
# ----------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path


class NetlistError(Exception):
    pass


NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
NAME = re.compile(r"[A-Za-z_]\w*")
BRACED = re.compile(r"\{\s*([A-Za-z_]\w*)\s*\}")


# ----------------------------------------------------------------------
# xschem
# ----------------------------------------------------------------------

def _environment():
    # xschem stops without ~/.xschem, which a fresh HOME lacks, so it is made here
    home = os.environ.get("HOME", "")
    if not home or not Path(home).is_dir():
        raise NetlistError(f"HOME ({home or 'unset'}) is not a folder; xschem needs "
                           f"$HOME/.xschem")
    try:
        (Path(home) / ".xschem").mkdir(exist_ok=True)
    except OSError as error:
        raise NetlistError(f"{home}/.xschem cannot be made ({error.strerror}); xschem needs "
                           f"that folder") from None
    # xschem waits for an X server that DISPLAY names, even with -x
    environment = dict(os.environ)
    environment.pop("DISPLAY", None)
    return environment


def check_netlist(path, schematic=None, subckt=False):
    """Fails on an empty, cut-off or incomplete netlist that xschem wrote."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: xschem wrote no netlist")
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines()]
    lines = [line for line in lines if line]
    if not lines:
        raise NetlistError(f"{path}: netlist is empty")

    # A relative path is looked up in XSCHEM_LIBRARY_PATH first, so the
    # schematic that was read is checked by its path.
    if schematic is not None:
        expected = f"** sch_path: {Path(schematic).resolve()}"
        if lines[0] != expected:
            raise NetlistError(f"{path}: first line {lines[0]!r}, expected {expected!r}")

    for line in lines:
        if "IS MISSING" in line:
            raise NetlistError(f"{path}: {line.lstrip('* ')}")

    opened = sum(1 for line in lines if line.lower().startswith(".subckt "))
    closed = sum(1 for line in lines if line.lower().split()[0] == ".ends")
    last = lines[-1].lower().split()[0]
    if last not in (".end", ".ends") or opened != closed:
        raise NetlistError(f"{path}: netlist is cut off ({opened} .subckt, {closed} .ends, "
                           f"last line {lines[-1][:60]!r})")
    if subckt:
        name = Path(schematic).stem if schematic is not None else None
        heads = [line for line in lines if line.lower().startswith(".subckt ")]
        if not heads or (name and heads[0].split()[1] != name):
            raise NetlistError(f"{path}: no .subckt {name or ''} at the top level".rstrip())

    elements = [line for line in lines if line[0] not in "*.+"]
    if not elements:
        raise NetlistError(f"{path}: netlist holds no element")


def netlist(schematic, folder, name=None, subckt=False, rcfile=None):
    """Netlists a schematic with xschem into folder; returns the netlist's path.

    subckt writes the top level as a .subckt with the port order of the
    schematic's symbol. rcfile defaults to the xschemrc beside the schematic.
    """
    schematic = Path(schematic).resolve()
    if not schematic.is_file():
        raise NetlistError(f"{schematic}: schematic missing")
    rcfile = Path(rcfile).resolve() if rcfile else schematic.parent / "xschemrc"
    if not rcfile.is_file():
        raise NetlistError(f"{rcfile}: xschemrc missing")
    if shutil.which("xschem") is None:
        raise NetlistError("xschem is not on the PATH")
    environment = _environment()

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    name = name or f"{schematic.stem}.spice"
    target = folder / name
    log = folder / f"{Path(name).stem}.xschem.log"
    target.unlink(missing_ok=True)
    log.unlink(missing_ok=True)

    tcl = "set undo_type memory"
    if subckt:
        tcl += "; set top_is_subckt 1"
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile), "--tcl", tcl,
               "-l", str(log), "-o", str(folder), "-N", name, str(schematic)]
    run = subprocess.run(command, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                         env=environment)

    # xschem exits 10 after its own checks found an error, such as an
    # undriven node, and lists them in the log
    if run.returncode != 0:
        text = log.read_text(errors="replace") if log.is_file() else ""
        found = [line.strip() for line in "\n".join((text, run.stdout, run.stderr)).splitlines()
                 if re.search(r"\b(error|warning)\b|not found", line, re.IGNORECASE)]
        raise NetlistError(f"{schematic}: xschem exited {run.returncode}"
                           + (f" ({'; '.join(found)[:300]})" if found else ""))
    check_netlist(target, schematic, subckt)
    return target


# ----------------------------------------------------------------------
# Netlist for LVS
# ----------------------------------------------------------------------

def read_params(path):
    """Values of a .param include as written, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: .param include missing")
    values = {}
    statement = None
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.lower().startswith(".param "):
            statement = text[7:]
        elif text.startswith("+") and statement is not None:
            statement = text[1:]
        else:
            raise NetlistError(f"{path}:{number}: not a .param line: {text[:60]!r}")

        for pair in re.sub(r"\s*=\s*", "=", statement.strip()).split():
            key, _, value = pair.partition("=")
            if not NAME.fullmatch(key) or not value:
                raise NetlistError(f"{path}:{number}: {pair!r} is no name=value pair")
            if key.lower() in values:
                raise NetlistError(f"{path}:{number}: parameter {key} is set twice")
            values[key.lower()] = value
    if not values:
        raise NetlistError(f"{path}: no .param line")
    return values


def substitute(text, values, where="netlist"):
    """Replaces every {name} of the text by its value; nothing else changes."""
    def value_of(match):
        key = match.group(1)
        if key.lower() not in values:
            raise NetlistError(f"{where}: parameter {key} is not in the .param include")
        value = values[key.lower()]
        if not NUMBER.fullmatch(value):
            raise NetlistError(f"{where}: parameter {key} = {value!r} is not a number")
        return value

    result = BRACED.sub(value_of, text)
    for number, line in enumerate(result.splitlines(), 1):
        if "{" in line or "}" in line:
            raise NetlistError(f"{where}:{number}: brace left after substitution: "
                               f"{line.strip()[:80]!r}")
    return result


def lvs_netlist(source, params, target):
    """Writes the netlist with the values of the .param include in place."""
    source, target = Path(source), Path(target)
    if not source.is_file():
        raise NetlistError(f"{source}: netlist missing")
    check_netlist(source)
    text = substitute(source.read_text(), read_params(params), str(source))
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    return target


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="haus.netlist",
                                     description="netlist an xschem schematic")
    parser.add_argument("schematic")
    parser.add_argument("--out", required=True, help="folder of the netlists")
    parser.add_argument("--subckt", action="store_true", help="top level as a .subckt")
    parser.add_argument("--params", help=".param include; also writes NAME_lvs.spice")
    parser.add_argument("--rcfile", help="xschemrc (default: the one beside the schematic)")
    args = parser.parse_args(argv)

    try:
        path = netlist(args.schematic, args.out, subckt=args.subckt, rcfile=args.rcfile)
        print(f"netlist: {path}")
        if args.params:
            lvs = lvs_netlist(path, args.params, path.with_name(f"{path.stem}_lvs.spice"))
            print(f"netlist: {lvs}")
    except NetlistError as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
