# CPU figures of the benches
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import bench  # noqa: E402

DECK_CPU = ROOT / "benches" / "deck_cpu.sh"
BURN = "i=0; while [ $i -lt {count} ]; do i=$((i+1)); done"


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def cpu_figure(text):
    found = re.findall(r"^cpu_s = ([0-9.]+)$", text, re.M)
    assert len(found) == 1, text
    return float(found[0])


def shell_named(tmp_path, name):
    """A POSIX shell that runs under another process name, as ngspice's shell command runs the script."""
    link = tmp_path / name
    link.symlink_to(shutil.which("dash") or shutil.which("sh"))
    return link


def test_cpu_seconds_counts_a_waited_child():
    print("burning CPU in a child process")
    before = bench.cpu_seconds()
    subprocess.run(["sh", "-c", BURN.format(count=400000)], check=True)
    spent = bench.cpu_seconds() - before
    print(f"cpu_seconds rose by {spent:.3f} s")
    assert spent > 0.1


def test_print_cpu_prints_one_figure(capsys):
    bench.print_cpu()
    printed = cpu_figure(capsys.readouterr().out)
    assert 0 < printed <= bench.cpu_seconds() + 0.01


def test_deck_cpu_reads_its_ngspice_parent(tmp_path):
    parent = shell_named(tmp_path, "ngspice")
    before = children_cpu()
    result = subprocess.run([str(parent), "-c", f"{BURN.format(count=600000)}; sh {DECK_CPU}"],
                            capture_output=True, text=True, check=True)
    spent = children_cpu() - before
    printed = cpu_figure(result.stdout)
    print(f"deck_cpu printed {printed:.2f} s, the parent and its script took {spent:.2f} s")
    # The parent's own CPU, without the script's, in ticks of 10 ms
    assert spent > 0.2
    assert 0.8 * spent - 0.05 <= printed <= spent + 0.02


def test_deck_cpu_skips_a_parent_of_another_name(tmp_path):
    outer = shell_named(tmp_path, "ngspice")
    inner = shell_named(tmp_path, "ngspice_x")
    before = children_cpu()
    command = f"{BURN.format(count=300000)}; {inner} -c 'sh {DECK_CPU}'"
    result = subprocess.run([str(outer), "-c", command], capture_output=True, text=True, check=True)
    spent = children_cpu() - before
    printed = cpu_figure(result.stdout)
    print(f"deck_cpu printed {printed:.2f} s for the outer ngspice, {spent:.2f} s in all")
    assert printed > 0.5 * spent - 0.05


def test_deck_cpu_fails_without_ngspice():
    result = subprocess.run(["sh", str(DECK_CPU)], capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no ngspice process" in result.stderr


@pytest.mark.parametrize("deck", ["bias", "divider", "duty", "gate", "pump", "pump_match", "regulator", "regulator_offset", "ring"])
def test_every_deck_bench_prints_its_cpu(deck):
    text = (ROOT / "benches" / f"{deck}.sp").read_text()
    control = text[text.rindex(".control"):text.rindex(".endc")]
    assert "shell sh $ROOT/benches/deck_cpu.sh" in control
    # A plain quit ends the control block before the line could print
    shell = control.index("shell sh $ROOT/benches/deck_cpu.sh")
    assert all(line.strip() != "quit" for line in control[:shell].splitlines())
