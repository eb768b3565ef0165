# CI tool checks
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CHECK = ROOT / ".ci" / "verilator_version"


def check_with(tmp_path, answer):
    """Run the version check with a stand-in verilator that prints the given first line (None: no verilator)."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    if answer is not None:
        tool = bin_dir / "verilator"
        tool.write_text(f"#!/bin/sh\necho '{answer}'\n")
        tool.chmod(0o755)
    for tool in ("head", "sed"):
        (bin_dir / tool).symlink_to(shutil.which(tool))
    return subprocess.run([shutil.which("bash"), str(CHECK)], capture_output=True, text=True,
                          env={**os.environ, "PATH": str(bin_dir)})


@pytest.mark.parametrize("answer", ["Verilator 5.046 2026-02-28 rev conda-forge build 0", "Verilator 5.006",
                                    "Verilator 12.001 2031-01-01"])
def test_verilator_5_or_later_is_accepted(tmp_path, answer):
    print(f"accepts {answer!r}")
    result = check_with(tmp_path, answer)
    assert result.returncode == 0, result.stderr
    assert answer in result.stdout


@pytest.mark.parametrize("answer", ["Verilator 4.228 2022-01-17 rev v4.228", "Verilator 3.916"])
def test_verilator_before_5_is_refused(tmp_path, answer):
    print(f"refuses {answer!r}")
    result = check_with(tmp_path, answer)
    assert result.returncode != 0
    assert "older than Verilator 5" in result.stderr


@pytest.mark.parametrize("answer", [None, "", "verilator version five", "Verilator 5", "Verilator x.1",
                                    "Icarus Verilog version 12.0"])
def test_unreadable_or_missing_verilator_fails(tmp_path, answer):
    print(f"fails on {answer!r}")
    result = check_with(tmp_path, answer)
    assert result.returncode != 0
    assert "cannot read a Verilator version" in result.stderr
