# Gate bench figure tests

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
SCRIPT = BENCHES / "gate_figures.py"
sys.path.insert(0, str(BENCHES))

import gate_figures  # noqa: E402

VDD = 1.2
PERIOD = 1e-9
SLEW = 20e-12
STEP = 2e-12
T_END = 20e-9


def square(edges, start_high=False):
    """Trapezoid wave that toggles at each edge time (50% points)."""
    times = [0.0]
    levels = [VDD if start_high else 0.0]
    level = levels[0]
    for edge in edges:
        times += [edge - SLEW / 2, edge + SLEW / 2]
        levels += [level, VDD - level]
        level = VDD - level
    times.append(T_END)
    levels.append(level)
    grid = np.arange(0.0, T_END, STEP)
    return grid, np.interp(grid, times, levels)


def clock_edges(period=PERIOD, start=0.25e-9, stop=T_END - 0.5e-9):
    return list(np.arange(start, stop, period / 2))


def gated_edges(first=4, count=6, period=PERIOD, high=None):
    """clk_out edges of count pulses, each high for high (default half a period)."""
    high = period / 2 if high is None else high
    edges = []
    for k in range(count):
        rise = 0.25e-9 + (first + k) * period
        edges += [rise, rise + high]
    return edges


def write_case(path, clk_edges, out_edges, enable_edges=(2e-9, 9e-9), out_start_high=False):
    time, clk = square(clk_edges)
    _, enable = square(list(enable_edges))
    _, out = square(out_edges, start_high=out_start_high)
    table = np.column_stack([time, np.full_like(time, VDD), clk, enable, out])
    header = " time v(vddd) v(ck) v(en) v(out)"
    np.savetxt(path, table, fmt="%.8e", header=header, comments="")


def write_all(folder, special=None, start_out=()):
    """Every case file with clean pulses, and optional replacements by name."""
    special = special or {}
    for name in gate_figures.PHASE_CASES + gate_figures.STOP_CASES + gate_figures.BAND_CASES:
        out = special.get(name, gated_edges())
        write_case(folder / f"{name}.txt", clock_edges(), out)
    for name in gate_figures.START_CASES:
        write_case(folder / f"{name}.txt", clock_edges(), list(start_out), enable_edges=())


def run_script(folder):
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder)],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name] = float(value)
    return result.returncode, figures, result.stdout + result.stderr


def case_pct(tmp_path, out_edges, clk=None):
    path = tmp_path / "case.txt"
    write_case(path, clk or clock_edges(), out_edges)
    return gate_figures.case_min_phase_pct("case", gate_figures.read_case(path), must_close=True)


def test_clean_gate_reads_fifty(tmp_path):
    print("clean pulses at 50% duty")
    assert case_pct(tmp_path, gated_edges()) == pytest.approx(50, abs=1)


def test_high_runt_reads_thirty(tmp_path):
    print("one high phase cut to 30% of the period")
    edges = gated_edges()
    edges[5] = edges[4] + 0.3 * PERIOD
    assert case_pct(tmp_path, edges) == pytest.approx(30, abs=1)


def test_low_runt_reads_thirty(tmp_path):
    print("one low phase cut to 30% of the period by an early rising edge")
    edges = gated_edges()
    edges[6] = edges[5] + 0.3 * PERIOD
    assert case_pct(tmp_path, edges) == pytest.approx(30, abs=1)


def test_runt_at_first_pulse_is_seen(tmp_path):
    print("runt as the first pulse after the gate opens")
    edges = gated_edges()
    edges[1] = edges[0] + 0.3 * PERIOD
    assert case_pct(tmp_path, edges) == pytest.approx(30, abs=1)


@pytest.mark.parametrize("high_share", [0.4, 0.6])
def test_unequal_phases_in_both_orders(tmp_path, high_share):
    print(f"high {high_share:.0%} of the period, low the rest")
    edges = gated_edges(high=high_share * PERIOD)
    assert case_pct(tmp_path, edges) == pytest.approx(40, abs=1)


def test_constant_levels_outside_the_edges_are_ignored(tmp_path):
    print("clk_out starts high and ends high")
    edges = [3.75e-9] + gated_edges(count=4)[:-1]
    path = tmp_path / "case.txt"
    write_case(path, clock_edges(), edges, out_start_high=True)
    data = gate_figures.read_case(path)
    assert gate_figures.case_min_phase_pct("case", data, must_close=False) == pytest.approx(50, abs=1)


def test_period_is_the_shortest_clock_cycle(tmp_path):
    print("clock changes from 2 ns to 1 ns, pulses of 0.5 ns read 50")
    clk = list(np.arange(0.25e-9, 8e-9, 1e-9)) + list(np.arange(8.25e-9, 19e-9, 0.5e-9))
    assert case_pct(tmp_path, gated_edges(), clk=clk) == pytest.approx(50, abs=1)


def test_gate_that_never_opens_reads_zero(tmp_path):
    print("no clk_out edges at all")
    assert case_pct(tmp_path, []) == 0


def test_gate_that_never_closes_reads_zero(tmp_path):
    print("clk_out toggles to the end")
    assert case_pct(tmp_path, gated_edges(first=2, count=16)) == 0


@pytest.mark.parametrize("runt_case", ["gate_phase00", "gate_band_change"])
def test_worst_case_wins_wherever_it_is(tmp_path, runt_case):
    print(f"runt of 30% in {runt_case}, 40% in the other end")
    edges_runt = gated_edges()
    edges_runt[5] = edges_runt[4] + 0.3 * PERIOD
    other = "gate_band_change" if runt_case == "gate_phase00" else "gate_phase00"
    write_all(tmp_path, {runt_case: edges_runt, other: gated_edges(high=0.4 * PERIOD)})
    code, figures, log = run_script(tmp_path)
    assert code == 0, log
    assert figures["min_phase_pct"] == pytest.approx(30, abs=1)
    assert figures["start_pulses"] == 0


def test_start_pulse_is_counted(tmp_path):
    print("one clk_out pulse with gate_en low in each start case")
    write_all(tmp_path, start_out=[5.25e-9, 5.75e-9])
    code, figures, log = run_script(tmp_path)
    assert code == 0, log
    assert figures["start_pulses"] == 2


def test_missing_file_fails(tmp_path):
    print("one case file removed")
    write_all(tmp_path)
    (tmp_path / "gate_stop_high.txt").unlink()
    code, figures, log = run_script(tmp_path)
    assert code != 0
    assert "min_phase_pct" not in figures
    assert "missing" in log


@pytest.mark.parametrize("damage", ["text", "short_row", "nan", "header", "empty", "time"])
def test_garbled_file_fails(tmp_path, damage):
    print(f"case file damaged: {damage}")
    write_all(tmp_path)
    path = tmp_path / "gate_phase07.txt"
    lines = path.read_text().splitlines()
    if damage == "text":
        lines[100] = lines[100].replace("e", "x", 1)
    elif damage == "short_row":
        lines[100] = " ".join(lines[100].split()[:3])
    elif damage == "nan":
        lines[100] = " ".join(lines[100].split()[:4] + ["nan"])
    elif damage == "header":
        lines[0] = " time v(ck) v(en) v(out)"
    elif damage == "empty":
        lines = []
    elif damage == "time":
        lines[100], lines[101] = lines[101], lines[100]
    path.write_text("\n".join(lines) + "\n")
    code, figures, log = run_script(tmp_path)
    assert code != 0, log
    assert "min_phase_pct" not in figures
