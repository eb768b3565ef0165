# Gate bench figure tests

import functools
import io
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


@functools.lru_cache(maxsize=None)
def case_text(clk_edges, out_edges, enable_edges, out_start_high):
    time, clk = square(clk_edges)
    _, enable = square(enable_edges)
    _, out = square(out_edges, start_high=out_start_high)
    table = np.column_stack([time, np.full_like(time, VDD), clk, enable, out])
    buffer = io.StringIO()
    np.savetxt(buffer, table, fmt="%.8e", header=" time v(vddd) v(ck) v(en) v(out)", comments="")
    return buffer.getvalue()


def write_case(path, clk_edges, out_edges, enable_edges=(2e-9, 9e-9), out_start_high=False):
    # reuse the text of a case already written, as most files are the same clean case
    text = case_text(tuple(clk_edges), tuple(out_edges), tuple(enable_edges), out_start_high)
    Path(path).write_text(text)


def restart_clock(stop=4.5e-9, restart=12.5e-9):
    """Clock frozen high from its rising edge at 4.25 ns, running again from 12.75 ns."""
    return [edge for edge in clock_edges() if edge < stop or edge > restart]


# Gate open from the start, clk_out held high from 4.25 ns until clr pulls it low at 8 ns.
RESTART_ENABLE = (0.1e-9, 6e-9)
RESTART_OUT = [0.25e-9 + k * 0.5e-9 for k in range(9)] + [8e-9]


def write_restart(path, out_edges=RESTART_OUT, clk_edges=None, enable_edges=RESTART_ENABLE):
    write_case(path, clk_edges or restart_clock(), list(out_edges), enable_edges=enable_edges)


def write_all(folder, special=None, start_out=(), restart_out=None):
    """Every case file with clean pulses, and optional replacements by name."""
    special = special or {}
    restart_out = restart_out or {}
    gated = (gate_figures.PHASE_CASES + gate_figures.RESET_CASES + gate_figures.STOP_CASES
             + gate_figures.BAND_CASES)
    for name in gated:
        out = special.get(name, gated_edges())
        write_case(folder / f"{name}.txt", clock_edges(), out)
    for name in gate_figures.RESTART_CASES:
        write_restart(folder / f"{name}.txt", special.get(name, RESTART_OUT) + restart_out.get(name, []))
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


@pytest.mark.parametrize("runt_case, other", [
    ("gate_phase00", "gate_band_change"),
    ("gate_band_change", "gate_phase00"),
    ("gate_reset_pulse", "gate_restart_low"),
    ("gate_restart_low", "gate_reset_pulse"),
])
def test_worst_case_wins_wherever_it_is(tmp_path, runt_case, other):
    print(f"runt of 30% in {runt_case}, 40% in {other}")
    special = {}
    for name, share in ((runt_case, 0.3), (other, 0.4)):
        if name in gate_figures.RESTART_CASES:
            edges = list(RESTART_OUT)
            edges[3] = edges[2] + share * PERIOD
        else:
            edges = gated_edges()
            edges[5] = edges[4] + share * PERIOD
        special[name] = edges
    write_all(tmp_path, special)
    code, figures, log = run_script(tmp_path)
    assert code == 0, log
    assert figures["min_phase_pct"] == pytest.approx(30, abs=1)
    assert figures["start_pulses"] == 0


def test_clean_restart_reads_fifty_and_no_pulses(tmp_path):
    print("ring stopped high with the gate open, cleared, restarted with gate_en low")
    path = tmp_path / "case.txt"
    write_restart(path)
    data = gate_figures.read_case(path)
    gate_figures.check_restart("case", data)
    assert gate_figures.case_min_phase_pct("case", data, must_close=False) == pytest.approx(50, abs=1)
    assert gate_figures.start_pulses("case", data) == 0


def test_restart_pulses_add_to_start_pulses(tmp_path):
    print("one pulse after the restart in one case, two in the other, one in each start case")
    write_all(tmp_path, start_out=[5.25e-9, 5.75e-9], restart_out={
        "gate_restart_high": [13.25e-9, 13.75e-9],
        "gate_restart_low": [13.25e-9, 13.75e-9, 15.25e-9, 15.75e-9],
    })
    code, figures, log = run_script(tmp_path)
    assert code == 0, log
    assert figures["start_pulses"] == 5


def test_stuck_high_phase_is_not_a_runt(tmp_path):
    print("clk_out held high through the stop reads as a long phase")
    write_all(tmp_path)
    code, figures, log = run_script(tmp_path)
    assert code == 0, log
    assert figures["min_phase_pct"] == pytest.approx(50, abs=1)


def test_reset_pulse_that_reopens_reads_zero(tmp_path):
    print("gate passes pulses again after the reset pulse while gate_en stays low")
    edges = gated_edges() + gated_edges(first=15, count=2)
    write_all(tmp_path, {"gate_reset_pulse": edges})
    code, figures, log = run_script(tmp_path)
    assert code == 0, log
    assert figures["min_phase_pct"] == 0


@pytest.mark.parametrize("fault", ["never_stops", "never_restarts", "enable_high_at_restart",
                                   "enable_low_at_stop"])
def test_restart_case_that_is_not_a_restart_fails(tmp_path, fault):
    print(f"stopped-ring case damaged: {fault}")
    write_all(tmp_path)
    path = tmp_path / "gate_restart_high.txt"
    if fault == "never_stops":
        write_restart(path, clk_edges=clock_edges())
    elif fault == "never_restarts":
        write_restart(path, clk_edges=[edge for edge in clock_edges() if edge < 4.5e-9])
    elif fault == "enable_high_at_restart":
        write_restart(path, enable_edges=(0.1e-9, 14e-9))
    elif fault == "enable_low_at_stop":
        write_restart(path, enable_edges=(0.1e-9, 3e-9))
    code, figures, log = run_script(tmp_path)
    assert code != 0, log
    assert "start_pulses" not in figures


def test_start_pulse_is_counted(tmp_path):
    print("one clk_out pulse with gate_en low in each start case")
    write_all(tmp_path, start_out=[5.25e-9, 5.75e-9])
    code, figures, log = run_script(tmp_path)
    assert code == 0, log
    assert figures["start_pulses"] == 2


@pytest.mark.parametrize("name", ["gate_stop_high", "gate_reset_pulse", "gate_restart_low"])
def test_missing_file_fails(tmp_path, name):
    print(f"case file {name} removed")
    write_all(tmp_path)
    (tmp_path / f"{name}.txt").unlink()
    code, figures, log = run_script(tmp_path)
    assert code != 0
    assert "min_phase_pct" not in figures
    assert "missing" in log


@pytest.mark.parametrize("name", ["gate_phase07", "gate_restart_high"])
@pytest.mark.parametrize("damage", ["text", "short_row", "nan", "header", "empty", "time"])
def test_garbled_file_fails(tmp_path, damage, name):
    print(f"case file {name} damaged: {damage}")
    write_all(tmp_path)
    path = tmp_path / f"{name}.txt"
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
