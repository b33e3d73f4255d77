"""The print step of .ci/run on an empty, a filled and a missing open list."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def print_pending(path):
    return subprocess.run(["bash", str(ROOT / ".ci" / "print-pending"), str(path)], capture_output=True, text=True)


def test_empty_list_is_no_error(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("\n  \n")

    run = print_pending(pending)

    assert run.returncode == 0
    assert run.stdout.splitlines()[-1] == "none"


def test_rows_are_printed_without_blank_lines(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# GROUP\nrhd:routed   the block is not built\n\n")

    run = print_pending(pending)

    assert run.returncode == 0
    assert run.stdout.splitlines()[1:] == ["# GROUP", "rhd:routed   the block is not built"]


def test_missing_list_fails(tmp_path):
    run = print_pending(tmp_path / "pending")

    assert run.returncode != 0 and "no open list" in run.stderr
