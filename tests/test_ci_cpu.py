# CI CPU records and table
import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CPU_SH = ROOT / ".ci" / "cpu.sh"
SPEC = importlib.util.spec_from_file_location("cpu_report", ROOT / ".ci" / "cpu_report.py")
cpu_report = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cpu_report)

# A child that spends exactly this much CPU of its own before it exits
BURN_S = 0.6
BURN = f"import time\nwhile time.process_time() < {BURN_S}: pass\n"


def run_bash(tmp_path, body):
    script = tmp_path / "steps.sh"
    script.write_text(f"set -euo pipefail\nsource {CPU_SH} {tmp_path}\n{body}\n")
    return subprocess.run([shutil.which("bash"), str(script)], capture_output=True, text=True)


def test_step_records_a_child_cpu(tmp_path):
    result = run_bash(tmp_path, f"{sys.executable} -c '{BURN}'\nstep burn\nstep idle")
    assert result.returncode == 0, result.stderr
    steps = dict(cpu_report.read_steps(tmp_path / "cpu.tsv"))
    print(f"recorded {steps}")
    # The child's own burn plus its interpreter's start
    assert BURN_S <= steps["burn"] < BURN_S + 0.5
    assert steps["idle"] < 0.05


def test_cpu_of_fails_on_a_garbled_record(tmp_path):
    (tmp_path / "bad.times").write_text("0m0.01s 0m0.00s\nsoon later\n")
    result = run_bash(tmp_path, f"seconds=$(cpu_of {tmp_path / 'bad.times'})\necho \"read $seconds\"")
    assert result.returncode != 0


def test_cpu_of_reads_minutes(tmp_path):
    (tmp_path / "long.times").write_text("0m0.01s 0m0.00s\n75m3.50s 1m0.25s\n")
    result = run_bash(tmp_path, f"cpu_of {tmp_path / 'long.times'}")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip().splitlines()[-1] == f"{75 * 60 + 3.5 + 60.25:.2f}"


def test_read_steps(tmp_path):
    path = tmp_path / "cpu.tsv"
    path.write_text("packages\t12.50\nmake test\t130\n  of which signoff/ring.toml\t400.25\n")
    assert cpu_report.read_steps(path) == [("packages", 12.5), ("make test", 130.0),
                                           ("  of which signoff/ring.toml", 400.25)]


@pytest.mark.parametrize("text", ["make test 130\n", "make test\tsoon\n", "\t12\n", "make test\t-3\n", "make\t1\t2\n",
                                  "\n"])
def test_read_steps_fails_on_garbled_or_empty(tmp_path, text):
    path = tmp_path / "cpu.tsv"
    path.write_text(text)
    with pytest.raises(cpu_report.ReportError):
        cpu_report.read_steps(path)


def test_read_steps_fails_when_missing(tmp_path):
    with pytest.raises(cpu_report.ReportError):
        cpu_report.read_steps(tmp_path / "cpu.tsv")


def write_log(folder, path, text):
    log = folder / path
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(text)


def test_read_benches_sums_each_bench_and_keeps_faults_apart(tmp_path):
    write_log(tmp_path, "spec/loop/tt/command.log", "locked = 1\ncpu_s = 100.5\n")
    write_log(tmp_path, "spec/loop/slow/command.log", "cpu_s = 50\nlocked = 1\n")
    write_log(tmp_path, "spec/gate/tt/run.log", "min_phase_pct = 49.9\ncpu_s = 3\n")
    write_log(tmp_path, "spec/gate/slow/run.log", "ngspice stopped early\n")
    write_log(tmp_path, "faults/gate_latch/run/spec/gate/tt/run.log", "cpu_s = 4.25\n")
    write_log(tmp_path, "cells/ring/extract.log", "cpu_s = 99\n")
    found = cpu_report.read_benches(tmp_path)
    assert sorted(found[("spec", "loop")]) == [50.0, 100.5]
    assert sorted(found[("spec", "gate")], key=lambda seconds: seconds is None) == [3.0, None]
    assert found[("faults/gate_latch", "gate")] == [4.25]
    assert len(found) == 3
    lines = cpu_report.table([("make test", 130.0)], 12500.0, {"shrike": found})
    print("\n".join(lines))
    assert any("loop" in line and "2 runs" in line and line.split()[-1] == "150" for line in lines)
    assert any("gate" in line and "1 without cpu_s" in line for line in lines)
    assert lines[-1] == "ci: CPU of the whole run 12500 s, over the budget of 12000 s"
    assert cpu_report.table([], 11999.0, {})[-1] == "ci: CPU of the whole run 11999 s, within the budget of 12000 s"


@pytest.mark.parametrize("text", ["cpu_s = 3\ncpu_s = 4\n", "cpu_s = fast\n", "cpu_s = -2\n", "cpu_s = nan\n"])
def test_read_benches_fails_on_garbled_figures(tmp_path, text):
    write_log(tmp_path, "spec/osc/tt/command.log", text)
    with pytest.raises(cpu_report.ReportError):
        cpu_report.read_benches(tmp_path)


def test_main_fails_without_a_signoff_folder(tmp_path, capsys):
    steps = tmp_path / "cpu.tsv"
    steps.write_text("make test\t1\n")
    assert cpu_report.main([str(steps), "--total", "10", "--config", f"shrike={tmp_path / 'none'}"]) == 1
    assert "no signoff folder" in capsys.readouterr().err
    assert cpu_report.main([str(steps), "--total", "nan"]) == 1
    assert cpu_report.main([str(steps), "--total", "10"]) == 0
