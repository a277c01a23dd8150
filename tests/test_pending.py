# ----------------------------------------------------------------------
# test_pending.py  Print of the open rows by make pending
# ----------------------------------------------------------------------

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def pending(path):
    return subprocess.run(["make", "-s", "pending", f"PENDING={path}"], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_rows_are_printed_without_comments(tmp_path):
    listed = tmp_path / "pending"
    listed.write_text("# heading\n\nhaus:cell:one   reason one\n  # indented note\n"
                      "haus:cell:two   reason two\n")
    result = pending(listed)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["haus:cell:one   reason one",
                                          "haus:cell:two   reason two"]


def test_empty_list_passes_and_says_so(tmp_path):
    listed = tmp_path / "pending"
    listed.write_text("# heading\n\n   \n")
    result = pending(listed)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["pending: no open rows"]


def test_missing_list_fails(tmp_path):
    result = pending(tmp_path / "absent")
    assert result.returncode != 0
    assert "no list at" in result.stderr


def test_folder_as_list_fails(tmp_path):
    assert pending(tmp_path).returncode != 0


def test_ci_prints_the_list_with_the_target():
    script = (ROOT / ".ci" / "run").read_text()
    assert "make -s pending" in script
    assert "grep -vE" not in script
