# ----------------------------------------------------------------------
# command.py  The haus command run as a user runs it
# ----------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def haus(*args):
    return subprocess.run([sys.executable, "-m", "haus", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def haus_without(packages, *args):
    """The haus command on an interpreter that cannot import the packages named."""
    blocked = "".join(f"sys.modules[{name!r}] = None; " for name in packages)
    code = f"import sys; {blocked}from haus import cli; sys.exit(cli.main(sys.argv[1:]))"
    return subprocess.run([sys.executable, "-c", code, *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def refused(result, named):
    """Exit status 2 with one line that names the cause, and no traceback."""
    assert result.returncode == 2, result.stdout + result.stderr
    assert "Traceback" not in result.stderr
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and named in lines[0], result.stderr
