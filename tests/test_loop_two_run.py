# Two-run loop bench tests
import cmath
import re
import importlib.util
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
SPEC = importlib.util.spec_from_file_location("loop_two_run", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop)
import measure  # noqa: E402

T_REF = loop.T_REF
N = loop.N
VDD = 1.2
PS = 1e-12


def sampled(points, step=10e-12):
    """Sample a PWL point list as ngspice would, keeping every corner."""
    corner_t = np.array([t for t, _ in points])
    corner_v = np.array([v for _, v in points])
    t = np.union1d(np.arange(0.0, corner_t[-1] + 5 * T_REF, step), corner_t)
    return t, np.interp(t, corner_t, corner_v)


def pwl_points(text):
    numbers = [float(word) for word in text[len("pwl("):-1].split()]
    return list(zip(numbers[0::2], numbers[1::2]))


# Run B judge

def decaying(first=300 * PS, ratio=0.7, cycles=10):
    return first * ratio ** np.arange(cycles + 1)


def test_step_that_settles_with_the_right_count_holds():
    print("late fb_clk, vc rising, offset shrinking, 180 ring cycles")
    offsets = decaying()
    vc = 0.77 + np.linspace(0, 0.2e-3, 11)
    held, reason = loop.judge_step(offsets, vc, 10 * N, N, 10)
    assert held, reason


def test_early_feedback_needs_vc_to_fall():
    print("early fb_clk with vc falling holds, with vc rising fails")
    offsets = -decaying()
    falling = 0.77 - np.linspace(0, 0.2e-3, 11)
    assert loop.judge_step(offsets, falling, 10 * N, N, 10)[0]
    held, reason = loop.judge_step(offsets, falling[::-1], 10 * N, N, 10)
    assert not held and "vc moved" in reason


def test_wrong_sign_of_correction_fails():
    print("late fb_clk with vc falling")
    held, reason = loop.judge_step(decaying(), 0.77 - np.linspace(0, 0.2e-3, 11), 10 * N, N, 10)
    assert not held and "vc moved" in reason


@pytest.mark.parametrize("count", [10 * N - 1, 10 * N + 1, 10 * (N - 1)])
def test_one_ring_cycle_off_fails(count):
    print(f"{count} ring cycles in ten reference cycles")
    held, reason = loop.judge_step(decaying(), 0.77 + np.linspace(0, 0.2e-3, 11), count, N, 10)
    assert not held and "ring cycles" in reason


def test_growing_offset_fails():
    print("offset that grows over the window")
    held, reason = loop.judge_step(decaying(ratio=1.05), 0.77 + np.linspace(0, 0.2e-3, 11), 10 * N, N, 10)
    assert not held and "grew" in reason


def test_judge_needs_every_cycle():
    print("nine offsets for ten cycles")
    with pytest.raises(ValueError):
        loop.judge_step(decaying()[:-1], np.full(10, 0.77), 10 * N, N, 10)


# Reference stop and the flag count

@pytest.mark.parametrize("stop", ["high", "low"])
def test_reference_stops_at_the_last_rising_edge(stop):
    print(f"reference stopped {stop}")
    t_first, t_last = 12.3e-9, 12.3e-9 + 10 * T_REF
    t, v = sampled(pwl_points(loop.reference_pwl(t_first, t_last, VDD, stop)))
    rises = measure.crossings(t, v, VDD / 2, "rise")
    falls = measure.crossings(t, v, VDD / 2, "fall")
    np.testing.assert_allclose(rises, t_first + T_REF * np.arange(11), atol=1 * PS)
    assert falls.size == (11 if stop == "low" else 10)
    assert (v[-1] > VDD / 2) == (stop == "high")


@pytest.mark.parametrize("stop", ["high", "low"])
def test_flag_counted_from_the_first_missing_edge(stop):
    print(f"flag 2.5 periods after the first missing edge, reference stopped {stop}")
    t_first, t_last = 12.3e-9, 12.3e-9 + 10 * T_REF
    t, v = sampled(pwl_points(loop.reference_pwl(t_first, t_last, VDD, stop)))
    rises = measure.crossings(t, v, VDD / 2, "rise")
    flag = t_last + T_REF + 2.5 * T_REF
    assert loop.refloss_cycles(rises, flag) == pytest.approx(2.5, abs=1e-6)
    assert loop.refloss_cycles(rises, t_last + T_REF + 0.4 * T_REF) == pytest.approx(0.4, abs=1e-6)


def test_flag_missing_or_early_fails():
    print("no flag, and a flag before the last reference edge")
    rises = 10e-9 + T_REF * np.arange(11)
    with pytest.raises(ValueError):
        loop.refloss_cycles(rises, None)
    with pytest.raises(ValueError):
        loop.refloss_cycles(rises, rises[-1] - 1e-9)
    with pytest.raises(ValueError):
        loop.refloss_cycles(rises[:1], rises[0] + 3 * T_REF)


# Start timing
# The edges are written for an earliest release at 45 ns and move with the bench's own
SHIFT = loop.T_RELEASE_MIN - 45e-9


def test_compare_edge_leads_the_second_fb_edge():
    print("start timing with a 300 ps lead, second edge late enough")
    fb = np.array([27.4, 47.6, 67.8]) * 1e-9 + SHIFT
    t_first, t_compare, t_release = loop.timing(fb, 300 * PS)
    assert t_compare == pytest.approx(47.3e-9 + SHIFT, abs=1e-15)
    assert t_first == pytest.approx(27.3e-9 + SHIFT, abs=1e-15)
    assert t_release == pytest.approx(t_compare - loop.RELEASE_LEAD, abs=1e-15)
    # the reference starts before the first fb_clk edge, so that the PFD is idle at the release
    assert t_first < fb[0]


def test_release_waits_for_the_logic_reset():
    print("second fb_clk edge too early for the release, so the third is compared")
    fb = np.array([20.1, 40.2, 60.3]) * 1e-9 + SHIFT
    t_first, t_compare, t_release = loop.timing(fb, 2e-9)
    assert t_compare == pytest.approx(58.3e-9 + SHIFT, abs=1e-15)
    assert t_release >= loop.T_RELEASE_MIN
    periods = (t_compare - t_first) / T_REF
    assert periods == pytest.approx(2, abs=1e-9)
    assert t_first < fb[0]


def test_swapped_or_early_probe_edges_fail():
    print("fb_clk edges out of order, and edges that all come before the release")
    with pytest.raises(SystemExit):
        loop.timing(np.array([37.6e-9, 17.4e-9]) + SHIFT, 300 * PS)
    with pytest.raises(SystemExit):
        loop.timing(np.array([12e-9, 32e-9]) + SHIFT, 300 * PS)
    with pytest.raises(SystemExit):
        loop.timing(np.array([52e-9]) + SHIFT, 300 * PS)



def test_compare_edge_extrapolates_past_a_short_probe():
    print("two probed edges, the compare edge one period after the second")
    fb = np.array([8.44, 28.45]) * 1e-9 + SHIFT
    assert loop.compare_edge(fb, 20.01e-9, 200 * PS) == pytest.approx(48.46e-9 + SHIFT, abs=1e-15)


def test_compare_edge_agrees_with_timing_on_a_long_probe():
    print("with the edge inside the probe, the same edge as the start timing compares at")
    for fb in (np.array([8.44, 28.45, 48.46, 68.47]) * 1e-9 + SHIFT, np.array([20.1, 40.2, 60.3]) * 1e-9 + SHIFT):
        for phase in (200 * PS, 2e-9):
            t_compare = loop.timing(fb, phase)[1]
            assert loop.compare_edge(fb, 20e-9, phase) == pytest.approx(t_compare + phase, abs=1e-15)


def test_compare_edge_skips_an_edge_just_before_the_release():
    print("an edge 0.1 ns short of the earliest release is passed over")
    fb = np.array([25.6, 45.6]) * 1e-9 + SHIFT
    assert loop.compare_edge(fb, 20e-9, 200 * PS) == pytest.approx(65.6e-9 + SHIFT, abs=1e-15)
    print("a lone late edge is not compared, as the reference needs the edge before it")
    assert loop.compare_edge(np.array([50e-9]) + SHIFT, 20e-9, 200 * PS) == pytest.approx(70e-9 + SHIFT, abs=1e-15)


def test_compare_edge_fails_without_edges_period_or_order():
    print("no edges, no period, and edges out of order")
    with pytest.raises(SystemExit):
        loop.compare_edge(np.array([]), 20e-9, 200 * PS)
    with pytest.raises(SystemExit):
        loop.compare_edge(np.array([8.44e-9]), 0.0, 200 * PS)
    with pytest.raises(SystemExit):
        loop.compare_edge(np.array([28.45e-9, 8.44e-9]), 20e-9, 200 * PS)


# Spur deck

PROBED = 18.44e-9 + SHIFT + T_REF * np.arange(4)
DELAY = 35 * PS


def spur_start():
    return loop.Start(*loop.timing(PROBED - DELAY, loop.PHASE_STEP), DELAY)


def test_spur_reference_sits_on_the_probed_fb_edges():
    print("spur deck edges on the probed fb_clk edges, run B's 200 ps ahead of them")
    start = spur_start()
    first, last, stop = loop.spur_schedule(start)
    t, v = sampled(pwl_points(loop.reference_pwl(first, last, VDD, "low")))
    rises = measure.crossings(t, v, VDD / 2, "rise")
    probed = PROBED - DELAY
    np.testing.assert_allclose(rises[:probed.size], probed, atol=0.5 * PS)
    step = pwl_points(loop.reference_pwl(start.t_first, start.t_compare + 10 * T_REF, VDD, "low"))
    step_rises = measure.crossings(*sampled(step), VDD / 2, "rise")
    np.testing.assert_allclose(step_rises[:probed.size], probed - loop.PHASE_STEP, atol=0.5 * PS)

    # Settling and window edges after the compare edge, and the stop past the window's end at ref_clk
    compare = int(np.argmin(np.abs(rises - start.t_compare - loop.PHASE_STEP)))
    assert rises.size - compare == loop.SPUR_SETTLE_CYCLES + loop.SPUR_CYCLES + 1
    window_end = rises[compare + loop.SPUR_SETTLE_CYCLES] + DELAY + loop.SPUR_CYCLES * T_REF
    assert window_end < stop < window_end + 1e-9
    assert first < PROBED[0] - DELAY + PS


def test_spur_deck_outlasts_the_first_lock_window():
    print("the spur deck stops two reference periods or more after its first 16-period lock window")
    start = spur_start()
    _, _, stop = loop.spur_schedule(start)
    assert stop - start.t_release >= (16 + 2) * T_REF


def spur_waves(offset=5 * PS, beta=2 * 10 ** (-45 / 20), missing=None):
    """Waves of a spur deck in lock: ref_clk through the buffer, fb_clk offset from it, and a modulated output."""
    start = spur_start()
    first, last, stop = loop.spur_schedule(start)
    t, v = sampled(pwl_points(loop.reference_pwl(first, last, VDD, "low")), step=5 * PS)
    ref = measure.crossings(t, v, VDD / 2, "rise") + DELAY
    fb = ref + offset
    if missing is not None:
        fb = np.delete(fb, missing)
    fb_points = [(0.0, 0.0)] + [point for edge in fb for point in
                                ((edge - 30 * PS, 0.0), (edge + 30 * PS, VDD), (edge + T_REF / 2 - 30 * PS, VDD),
                                 (edge + T_REF / 2 + 30 * PS, 0.0))]
    time = np.arange(0.0, stop, 1 * PS)
    phase = 2 * np.pi * N * loop.F_REF * time + beta * np.sin(2 * np.pi * loop.F_REF * time)
    waves = {"ref": (t + DELAY, v), "fb": sampled(fb_points, step=5 * PS),
             "out": (time, VDD / 2 + VDD / 2 * np.cos(phase))}
    return start, waves


LOCKED_PINS = {"hold": 0, "gate_en": 1, "locked": 1, "ref_lost": 0}


@pytest.mark.parametrize("offset", [5 * PS, -12 * PS])
def test_spur_read_over_the_settled_window(offset):
    print(f"a -45 dBc spur with fb_clk {offset / PS:+.0f} ps from the reference")
    start, waves = spur_waves(offset)
    settled = loop.spur_figures(waves, start, LOCKED_PINS, VDD)
    assert settled.reason == ""
    assert settled.spur.dbc == pytest.approx(-45.0, abs=0.05)
    assert np.mean(settled.offsets) == pytest.approx(offset, abs=0.5 * PS)
    ref = measure.crossings(*waves["ref"], VDD / 2, "rise")
    compare = int(np.argmin(np.abs(ref - start.t_compare - loop.PHASE_STEP - DELAY)))
    assert settled.window[0] == pytest.approx(ref[compare + loop.SPUR_SETTLE_CYCLES], abs=1e-15)
    assert settled.window.size == loop.SPUR_CYCLES + 1


@pytest.mark.parametrize("pin", sorted(LOCKED_PINS))
def test_spur_not_read_out_of_lock(pin):
    print(f"logic pin {pin} not in lock at the end of the window")
    start, waves = spur_waves()
    pins = dict(LOCKED_PINS, **{pin: 1 - LOCKED_PINS[pin]})
    settled = loop.spur_figures(waves, start, pins, VDD)
    assert settled.spur is None and "logic pins" in settled.reason


def test_spur_not_read_with_a_missing_fb_edge():
    print("fb_clk edge missing inside the window")
    start, waves = spur_waves(missing=20)
    settled = loop.spur_figures(waves, start, LOCKED_PINS, VDD)
    assert settled.spur is None and "no phase offset" in settled.reason


def test_spur_deck_cut_short_fails():
    print("spur deck ending before its window")
    start, waves = spur_waves()
    t, v = waves["ref"]
    keep = t < measure.crossings(t, v, VDD / 2, "rise")[-1] - T_REF / 2
    waves["ref"] = (t[keep], v[keep])
    with pytest.raises(SystemExit):
        loop.spur_figures(waves, start, LOCKED_PINS, VDD)


# Locked start of the logic wrapper

# Two reference periods later than the first cut's release, past the wrapper's power-up reset
START_SHIFT = 2 * T_REF


def run_locked_start(tmp_path, offset, period=T_REF, cycles=40):
    """Run the wrapper from its locked start in Icarus with clean clocks, and return the pins at the end."""
    events = []
    for index in range(cycles):
        edge = START_SHIFT + 10.78e-9 + index * T_REF
        fb = START_SHIFT + 10.78e-9 + index * period + offset
        events += [(edge, "ref_clk", 1), (edge + T_REF / 2, "ref_clk", 0), (fb, "fb_clk", 1), (fb + 6e-9, "fb_clk", 0)]
    lines = ["`timescale 1ns / 1ps", "module locked_start_tb;", "  logic ref_clk = 0, fb_clk = 0, pclk = 0;",
             "  initial begin", "    #3.7;", "    forever #10 pclk = ~pclk;", "  end",
             "  logic [4:0] band, n;", "  logic [5:0] icp;",
             "  logic hold, preset, gate_en, gate_clr, bias_en, reg_en, cnt_rstb, ref_lost, locked;",
             "  loop_logic #(.START(1), .BAND(7), .ICP_CODE(16), .N(18), .T_COUNTER_NS(0.05), "
             f".T_RELEASE_NS({(START_SHIFT + 50.04e-9) * 1e9:.2f}))",
             "    u_wrapper (.*);", "  initial begin"]
    last = 0.0
    for time, name, level in sorted(events):
        lines.append(f"    #({(time - last) * 1e9:.4f}) {name} = {level};")
        last = time
    lines += ['    $display("pins locked=%b gate_en=%b hold=%b", locked, gate_en, hold);', "    $finish;", "  end",
              "endmodule"]
    bench = tmp_path / "locked_start_tb.sv"
    bench.write_text("\n".join(lines) + "\n")
    sources = [str(ROOT / line.strip()) for line in (ROOT / "rtl" / "sim.f").read_text().splitlines()
               if line.strip() and not line.strip().startswith("//")]
    compiled = tmp_path / "locked_start.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "locked_start_tb", "-o", str(compiled), *sources,
                    str(loop.WRAPPER), str(bench)], check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(compiled)], check=True, capture_output=True, text=True)
    found = re.search(r"pins locked=(\d) gate_en=(\d) hold=(\d)", result.stdout)
    assert found, result.stdout
    return dict(zip(("locked", "gate_en", "hold"), map(int, found.groups())))


@pytest.mark.parametrize("offset", [-30 * PS, -2 * PS, 2 * PS, 200 * PS])
def test_locked_start_holds_over_two_lock_windows(tmp_path, offset):
    print(f"fb_clk {offset / PS:+.0f} ps from the reference for 40 cycles from the locked start")
    assert run_locked_start(tmp_path, offset) == {"locked": 1, "gate_en": 1, "hold": 0}


def test_locked_start_drops_lock_on_a_slipping_feedback(tmp_path):
    print("fb_clk 12.5% slow, 14 edges a 16-cycle window")
    assert run_locked_start(tmp_path, 0.0, period=T_REF * 8 / 7)["locked"] == 0


def release_logic(tmp_path, t_release_ns, chain_cell_ns):
    """Compile the wrapper alone with a release time and chain cell delay, run it past the release, return its output."""
    bench = tmp_path / "release_tb.sv"
    bench.write_text("\n".join([
        "`timescale 1ns / 1ps", "module release_tb;", "  logic ref_clk = 0, fb_clk = 0, pclk = 0;",
        "  always #10 pclk = ~pclk;",
        "  logic [4:0] band, n;", "  logic [5:0] icp;",
        "  logic hold, preset, gate_en, gate_clr, bias_en, reg_en, cnt_rstb, ref_lost, locked;",
        f"  loop_logic #(.START(1), .T_RELEASE_NS({t_release_ns}), .T_CHAIN_CELL_NS({chain_cell_ns})) u_wrapper (.*);",
        f"  initial #({t_release_ns + 1}) $finish;", "endmodule", ""]))
    sources = [str(ROOT / line.strip()) for line in (ROOT / "rtl" / "sim.f").read_text().splitlines()
               if line.strip() and not line.strip().startswith("//")]
    compiled = tmp_path / "release.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "release_tb", "-o", str(compiled), *sources, str(loop.WRAPPER),
                    str(bench)], check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True)
    return result.stdout + result.stderr


def test_short_chain_cells_end_the_reset_before_the_earliest_release(tmp_path):
    cell_ns = loop.T_CHAIN_CELL * 1e9
    print(f"release 7 ns in on {cell_ns:.3f} ns chain cells, and at the bench's earliest release")
    assert "preset at 7.000 ns" in release_logic(tmp_path, 7.0, cell_ns)
    earliest = loop.T_RELEASE_MIN * 1e9
    assert f"preset at {earliest:.3f} ns" in release_logic(tmp_path, earliest, cell_ns)


@pytest.mark.parametrize("release_ns, cell_ns", [(7.0, 0.0), (40.0, 0.0), (5.0, 0.01), (0.5, 0.01)])
def test_release_inside_the_reset_stops_the_logic(tmp_path, release_ns, cell_ns):
    print(f"release {release_ns} ns in with chain cells of {cell_ns or 'the model'} ns stops inside the reset")
    assert "inside the power-up reset" in release_logic(tmp_path, release_ns, cell_ns)


# Logic wrapper ports

WRAPPER = """module loop_logic #(parameter int START = 0, parameter real T_RELEASE_NS = 1.0) (
  input  logic       ref_clk,
  input  logic       fb_clk,
  input  logic       pclk,
  output logic [4:0] band,   // ring band
  output logic [5:0] icp,
  output logic       hold,
  output logic       preset,
  output logic       gate_en,
  output logic       gate_clr,
  output logic       bias_en,
  output logic       reg_en,
  output logic [4:0] n,
  output logic       cnt_rstb,
  output logic       ref_lost,
  output logic       locked
);
endmodule
"""


def test_wrapper_ports_are_read_in_order(tmp_path):
    print("wrapper ports and their bits, MSB first")
    path = tmp_path / "loop_logic.sv"
    path.write_text(WRAPPER)
    ports = loop.wrapper_ports(path)
    assert [name for name, _, _ in ports][:4] == ["ref_clk", "fb_clk", "pclk", "band"]
    assert loop.port_bits("band", 5) == ["band4", "band3", "band2", "band1", "band0"]
    assert loop.port_bits("hold", 1) == ["hold"]


@pytest.mark.parametrize("change", [("[4:0] band", "[3:0] band"), ("output logic       locked", "input logic locked"),
                                    ("ref_lost", "lost"), ("  input  logic       pclk,\n", "")])
def test_wrapper_with_other_ports_fails(tmp_path, change):
    print(f"wrapper changed: {change}")
    path = tmp_path / "loop_logic.sv"
    path.write_text(WRAPPER.replace(*change))
    with pytest.raises(SystemExit):
        loop.wrapper_ports(path)


def test_logic_lines_hold_the_parked_pins_through_the_operating_point(tmp_path):
    print("power-on hold on the driven pins that are high when parked, probes for the rest")
    path = tmp_path / "loop_logic.sv"
    path.write_text(WRAPPER)
    parked = loop.parked_state(0, 5, 13)
    text = loop.logic_lines(loop.wrapper_ports(path), "logic.vvp", parked, VDD, loop.SETTLING_BUFFERED)
    outputs = text.split("alogic [ref_clk_logic fb_clk_logic pclk_logic] [")[1].split("]")[0].split()
    assert outputs[:5] == ["band4_logic", "band3_logic", "band2_logic", "band1_logic", "band0_logic"]
    held = {line.split()[0][len("bpoweron"):] for line in text.splitlines() if line.startswith("bpoweron")}
    assert held == {"icp0", "icp2", "icp3", "hold", "preset", "bias_en", "reg_en"}
    inverters = {line.split()[1] for line in text.splitlines() if line.startswith("xinverter")}
    assert inverters == loop.SETTLING_BUFFERED
    probes = text.split("alogicprobe [")[1].split("] [")[1].split("]")[0].split()
    assert set(probes) == {pin for pin in parked if pin not in loop.SETTLING_BUFFERED}
    assert "delay=10p" in text


def test_host_clock_comes_from_the_deck(tmp_path):
    print("pclk is a 50 MHz pulse source in the deck, into the logic through the input bridge")
    path = tmp_path / "loop_logic.sv"
    path.write_text(WRAPPER)
    text = loop.logic_lines(loop.wrapper_ports(path), "logic.vvp", loop.parked_state(1, 5, 13), VDD,
                            loop.STEP_BUFFERED)
    assert "alogicin [ref_clk fb_clk pclk] [ref_clk_logic fb_clk_logic pclk_logic] logic_in" in text
    source = next(line for line in text.splitlines() if line.startswith("vpclk "))
    words = source.split("pulse(")[1].rstrip(")").split()
    low, high, delay, rise, fall, width, period = map(float, words)
    assert (low, high) == (0.0, VDD)
    assert period == pytest.approx(20e-9)
    assert width + (rise + fall) / 2 == pytest.approx(period / 2)
    assert delay + rise / 2 == pytest.approx(3.7e-9)


# Block figures

def test_filter_values_from_two_frequencies():
    print("R, C and Cp back from the impedance of a known filter")
    resistance, capacitance, cp = 4.0e3, 100e-12, 2e-12

    def impedance(f):
        s = 2j * math.pi * f
        return 1 / (s * cp + 1 / (resistance + 1 / (s * capacitance)))

    found = loop.filter_values(impedance(1e4), impedance(1e8))
    assert found[0] == pytest.approx(resistance, rel=2e-3)
    assert found[1] == pytest.approx(capacitance, rel=2e-3)
    assert found[2] == pytest.approx(cp, rel=2e-3)


def test_corner_frequency_of_one_pole(tmp_path):
    print("-3 dB point of a 150 MHz pole")
    frequency = np.logspace(0, 9, 91)
    magnitude = 0.98 / np.abs(1 + 1j * frequency / 150e6)
    path = tmp_path / "regulator.txt"
    rows = ["frequency vm(vregac)"] + [f"{f:.9e} {m:.9e}" for f, m in zip(frequency, magnitude)]
    path.write_text("\n".join(rows) + "\n")
    assert loop.corner_frequency(path) == pytest.approx(150e6, rel=0.03)


def write_divider(path, delay, n=N, skip=None):
    period = 1 / 900e6
    vco = 1e-9 + period * np.arange(int(60e-9 / period))
    fb = [edge + delay for index, edge in enumerate(vco) if index % n == 7 and edge > loop.T_DIVIDER_RESET]
    if skip is not None:
        fb = [edge if index < skip else edge + period for index, edge in enumerate(fb)]
    t, v_vco = sampled([(0.0, 0.0)] + [p for edge in vco for p in ((edge - 15 * PS, 0.0), (edge + 15 * PS, VDD),
                                                                   (edge + period / 2 - 15 * PS, VDD),
                                                                   (edge + period / 2 + 15 * PS, 0.0))], step=5e-12)
    fb_points = [(0.0, 0.0)] + [p for edge in fb for p in ((edge - 15 * PS, 0.0), (edge + 15 * PS, VDD),
                                                          (edge + 9 * period - 15 * PS, VDD),
                                                          (edge + 9 * period + 15 * PS, 0.0))]
    v_fb = np.interp(t, [p[0] for p in fb_points], [p[1] for p in fb_points])
    rows = ["time v(vco) v(fb_clk)"] + [f"{float(a)!r} {b:.6e} {c:.6e}" for a, b, c in zip(t, v_vco, v_fb)]
    path.write_text("\n".join(rows) + "\n")


def test_divider_delay_and_high_time(tmp_path):
    print("fb_clk 230 ps after the ring edge, high for 9 ring cycles")
    path = tmp_path / "divider.txt"
    write_divider(path, 230 * PS)
    divider = loop.divider_figures(path, VDD, N)
    assert divider.delay == pytest.approx(230 * PS, abs=2 * PS)
    assert divider.high_cycles == 9


def test_divider_that_slips_an_edge_fails(tmp_path):
    print("fb_clk one ring cycle late once")
    path = tmp_path / "divider.txt"
    write_divider(path, 230 * PS, skip=2)
    with pytest.raises(SystemExit):
        loop.divider_figures(path, VDD, N)


def test_interpolate_in_the_tuning_table():
    print("linear tuning table, inside and beyond")
    table = [loop.TunePoint(v, 900e6 + 3.6e9 * (v - 0.77), v + 0.001, 2e-3) for v in (0.745, 0.77, 0.795)]
    assert loop.interpolate(table, "frequency", 0.76) == pytest.approx(900e6 - 36e6, rel=1e-9)
    assert loop.interpolate(table, "frequency", 0.80) == pytest.approx(900e6 + 108e6, rel=1e-9)
    assert loop.interpolate(table, "vctrl", 0.771, by="vreg") == pytest.approx(0.770, rel=1e-9)


def test_ring_load_line():
    print("ring current line through known points")
    table = [loop.TunePoint(v, 9e8, v, (v - 0.605) / 85) for v in (0.745, 0.77, 0.795)]
    current, conductance, centre = loop.ring_load(table)
    assert conductance == pytest.approx(1 / 85, rel=1e-6)
    assert current == pytest.approx((centre - 0.605) / 85, rel=1e-6)


def test_pump_currents_from_the_added_charge():
    print("15 uA up and 14 uA down over a 300 ps lead, with 0.4 fC at an aligned comparison")
    offset = loop.PUMP_OFFSET
    up, dn = loop.pump_currents(0.4e-15 + 15e-6 * offset, 0.4e-15, 0.4e-15 - 14e-6 * offset)
    assert up == pytest.approx(15e-6, rel=1e-9)
    assert dn == pytest.approx(14e-6, rel=1e-9)


def test_pump_currents_of_the_wrong_sign_fail():
    print("reference lead that takes charge away")
    offset = loop.PUMP_OFFSET
    with pytest.raises(SystemExit):
        loop.pump_currents(-15e-6 * offset, 0.0, -14e-6 * offset)


def blocks(**changes):
    values = dict(preset_v=0.77, preset_r=4e3, filter_r=4e3, filter_c=100e-12, filter_cp=2e-12, icp_up=15e-6,
                  icp_dn=14e-6, icp_up_static=13e-6, icp_dn_static=13e-6, icp_leak=-3e-12,
                  charge_aligned=0.0, reg_tau=0.6e-9, pfd_reset_delay=450e-12, reference_delay=45e-12)
    values.update(changes)
    return loop.Blocks(**values)


def test_comparison_leak_carries_the_excess_charge():
    print("aligned comparison that adds exactly the up-down mismatch, and 0.2 fC more")
    mismatch = 1e-6 * 450e-12
    static = -3e-12 * loop.PAIR_SPACING
    assert loop.comparison_leak(blocks(charge_aligned=mismatch + static)) == pytest.approx(-3e-12, rel=1e-6)
    assert loop.comparison_leak(blocks(charge_aligned=mismatch + static + 0.2e-15)) == pytest.approx(
        -3e-12 + 0.2e-15 / T_REF, rel=1e-6)


def test_edge_pairs_put_the_edges_in_their_slots():
    print("reference edges at 0, 300 and 600 ps into their slots")
    text = loop.edge_pairs(VDD, [0, 300 * PS, 600 * PS])
    t, v = sampled(pwl_points(text), step=5e-12)
    rises = measure.crossings(t, v, VDD / 2, "rise")
    expected = loop.PAIR_START + loop.PAIR_SPACING * np.arange(3) + np.array([0, 300, 600]) * PS
    np.testing.assert_allclose(rises, expected, atol=0.5 * PS)


def loop_control(trtol, **options):
    text = loop.loop_deck("title", "header.spice", VDD, ("", ""), "", "0", 1e-6, 1e-9, ["v(ref_clk)"], [],
                          trtol=trtol, **options)
    return text[text.index(".control"):text.index(".endc")]


def test_loop_deck_in_pieces_saves_the_checked_pins_and_writes_no_record():
    print("a deck run in pieces saves the pins that its checks read, and leaves the checks and records to the driver")
    text = loop.loop_deck("title", "header.spice", VDD, ("", ""), "", "0", 1e-6, 1e-9, ["v(ref_clk)"],
                          [("hold", "parked", 0.5e-6)], "stop when time > 1e-07", pieces=True)
    control = text[text.index(".control"):text.index(".endc")]
    assert "save v(ref_clk) v(hold)" in control
    assert control.index("stop when time > 1e-07") < control.index("\nrun\n")
    assert "meas" not in control and "wrdata" not in control


def test_loop_deck_loosens_the_time_step_tolerance_only_when_asked():
    print("no xtrtol by default, and trtol 7 ahead of the transient when asked")
    assert "xtrtol" not in loop_control("")
    control = loop_control(loop.LOOSE_TRTOL)
    assert "set xtrtol=7" in control
    assert control.index("set xtrtol=7") < control.index("\nrun\n")


# Operating-point guesses of the tuning decks

def write_op(path, names, values):
    path.write_text(" ".join(f" {name}" for name in names) + "\n" + " ".join(f" {v:.12e}" for v in values) + "\n")
    return path


def test_op_record_keeps_node_voltages_only(tmp_path):
    print("operating point with branch currents, device nodes and a current vector")
    path = write_op(tmp_path / "op.txt", ["vreg", "xring.b1_0", "vdda#branch", "n.xmn1.nsg13_lv_nmos#GP", "i(vring)"],
                    [0.79, 1e-8, -6e-3, 0.5, 2e-3])
    assert loop.op_record(path) == {"vreg": 0.79, "xring.b1_0": 1e-8}


@pytest.mark.parametrize("text", ["", "vreg vctrl\n0.79\n", "vreg\n0.79\n0.80\n", "vreg\nnan\n", "vreg\nabc\n"])
def test_op_record_fails_on_a_missing_or_garbled_file(tmp_path, text):
    print(f"garbled operating point {text!r}")
    path = tmp_path / "op.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        loop.op_record(path)
    with pytest.raises(ValueError):
        loop.op_record(tmp_path / "missing.txt")


def test_nodesets_take_the_nodes_that_agree_at_their_mean():
    print("a node that moves with the band gets no nodeset, in either order of the guesses")
    band0 = {"vreg": 0.650, "xbias.p": 0.686, "xring.b1_0": 0.0, "vdda": 1.2, "only0": 0.3}
    band31 = {"vreg": 0.652, "xbias.p": 0.686, "xring.b1_0": 0.649, "vdda": 1.2}
    for records in ([band0, band31], [band31, band0]):
        text = loop.nodesets(records, {"vdda"})
        assert text.splitlines() == [".nodeset v(vreg)=0.651 v(xbias.p)=0.686"]
    assert "vreg" not in loop.nodesets([band0, band31], {"vdda"}, agree=0.001)


def test_nodesets_fail_without_a_shared_node():
    print("no guesses, and guesses that share no node")
    with pytest.raises(ValueError):
        loop.nodesets([], set())
    with pytest.raises(ValueError):
        loop.nodesets([{"a": 0.1}, {"b": 0.1}], set())
    with pytest.raises(ValueError):
        loop.nodesets([{"a": 0.1}, {"a": 0.5}], set())


def test_nodesets_split_long_lines():
    print("fourteen nodes over three lines")
    record = {f"n{index:02d}": index / 10 for index in range(14)}
    lines = loop.nodesets([record], set()).splitlines()
    assert [line.count("v(") for line in lines] == [6, 6, 2]
    assert all(line.startswith(".nodeset ") for line in lines)


def test_source_nodes_of_the_guess_deck():
    print("nodes driven by the guess deck's sources")
    deck = loop.guess_deck("header.spice", VDD)
    assert loop.source_nodes(deck) == {"vdda", "vddd", "bias_en", "vctrl", "band0", "band1", "band2", "band3",
                                       "band4", "ringhold", "mod"}


def test_guess_deck_writes_both_end_bands_at_the_window_bottom():
    print("guess deck's two operating points")
    deck = loop.guess_deck("header.spice", VDD)
    assert f"vctrl vctrl 0 {loop.GUESS_VCTRL:.6f}" in deck
    assert deck.count("\nop\n") == 2
    assert "wrdata guess_0.txt all" in deck and "wrdata guess_1.txt all" in deck
    assert all(f"alter vband{bit} dc = {VDD}" in deck for bit in range(5))
    assert ".tran" not in deck and "\ntran" not in deck


def test_tuning_header_appends_the_nodesets(monkeypatch, tmp_path):
    print("tuning header from two canned guesses")
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n")

    def fake_run(folder, name, text):
        write_op(folder / "guess_0.txt", ["vdda", "vreg", "xring.b1_0"], [1.2, 0.650, 0.0])
        write_op(folder / "guess_1.txt", ["vdda", "vreg", "xring.b1_0"], [1.2, 0.652, 0.649])
        return ""

    monkeypatch.setattr(loop, "run_deck", fake_run)
    path = Path(loop.tuning_header(tmp_path, str(header), VDD))
    text = path.read_text()
    assert text.startswith(".temp 27\n.param vdd=1.2\n")
    assert ".nodeset v(vreg)=0.651\n" in text
    assert "vdda" not in text.split("guesses")[1] and "b1_0" not in text


def test_tuning_header_fails_on_a_garbled_guess(monkeypatch, tmp_path):
    print("guess deck that wrote a NaN")
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")

    def fake_run(folder, name, text):
        write_op(folder / "guess_0.txt", ["vreg"], [float("nan")])
        write_op(folder / "guess_1.txt", ["vreg"], [0.65])
        return ""

    monkeypatch.setattr(loop, "run_deck", fake_run)
    with pytest.raises(SystemExit):
        loop.tuning_header(tmp_path, str(header), VDD)


# Blocks decks

BLOCKS_PRINTS = """preset_real = 1.818284e+03
low_real = 1.547049e+03
low_imag = -6.237883e+04
high_real = 6.023565e+01
high_imag = -3.049281e+02
icp_up = 3.277765e-05
icp_dn = 3.268784e-05
preset_voltage = 7.910203e-01
"""
PFD_PRINTS = """up_lead = 7.4892e-10
dn_lag = 4.4826e-10
up_lag = 4.4194e-10
dn_lead = 7.4261e-10
charge_up = 1.099684e-14
charge_aligned = 1.663103e-16
charge_dn = -1.00222e-14
reference_delay = 4.478965e-11
"""
IDLE_PRINTS = """idle_current = -3.0e-11
"""


def canned_blocks(monkeypatch, tmp_path, blocks_prints, pfd_prints, idle_prints=IDLE_PRINTS):
    frequency = np.logspace(0, 9, 91)
    magnitude = 1 / np.sqrt(1 + (frequency / 300e6) ** 2)
    (tmp_path / "regulator.txt").write_text(" frequency vm(vregac)\n" + "".join(
        f" {f:.9e} {m:.9e}\n" for f, m in zip(frequency, magnitude)))
    decks = {}

    def fake_run(folder, name, text):
        decks[name] = text
        return {"blocks": blocks_prints, "blocks_pfd": pfd_prints, "blocks_idle": idle_prints}[name]

    monkeypatch.setattr(loop, "run_deck", fake_run)
    found = loop.measure_blocks(tmp_path, "header.spice", VDD, 16, 0.79, (2e-3, 0.0125, 0.79))
    return found, decks


def test_blocks_from_the_two_decks(monkeypatch, tmp_path):
    print("blocks figures from the printed values of the static and the PFD deck")
    found, decks = canned_blocks(monkeypatch, tmp_path, BLOCKS_PRINTS, PFD_PRINTS)
    assert found.icp_up_static == pytest.approx(3.277765e-05)
    assert found.icp_dn_static == pytest.approx(3.268784e-05)
    assert found.icp_leak == pytest.approx(-3.0e-11)
    assert found.preset_v == pytest.approx(0.7910203)
    assert found.preset_r == pytest.approx(1818.284)
    assert found.icp_up == pytest.approx((1.099684e-14 - 1.663103e-16) / loop.PUMP_OFFSET)
    assert found.icp_dn == pytest.approx((1.663103e-16 + 1.00222e-14) / loop.PUMP_OFFSET)
    assert found.pfd_reset_delay == pytest.approx((4.4826e-10 + 4.4194e-10) / 2)
    assert found.reference_delay == pytest.approx(4.478965e-11)
    assert found.reg_tau == pytest.approx(1 / (2 * math.pi * 300e6), rel=0.02)
    assert found.filter_r == pytest.approx(1603.86, rel=1e-4)


def test_blocks_decks_split_the_static_parts_from_the_transient(monkeypatch, tmp_path):
    print("static pumps, filters and regulator in the AC deck, the PFD and its pump in one transient, the idle pump in another")
    _, decks = canned_blocks(monkeypatch, tmp_path, BLOCKS_PRINTS, PFD_PRINTS)
    static, pfd, idle = decks["blocks"], decks["blocks_pfd"], decks["blocks_idle"]
    for name in ("xpumpup", "xpumpdn", "xfilteron", "xfilteroff", "xregulator"):
        assert f"\n{name} " in static and f"\n{name} " not in pfd + idle
    for name in ("xpfd", "xpumpload", "xrefa", "xfbb"):
        assert f"\n{name} " in pfd and f"\n{name} " not in static + idle
    assert "\nxpumpidle " in idle and "\nxpumpidle " not in static + pfd
    assert "\ntran " in idle and "idle_current avg i(vctrlidle)" in idle
    assert "\ntran " in pfd and "\ntran " not in static and "\nac " in static and "\nac " not in pfd
    assert loop.OPTRAN_STATIC in static and loop.OPTRAN_BLOCKS in pfd
    for prints, deck in ((BLOCKS_PRINTS, static), (PFD_PRINTS, pfd), (IDLE_PRINTS, idle)):
        for name in re.findall(r"^(\w+) =", prints, re.M):
            assert re.search(rf"\b{name}\b", deck)


@pytest.mark.parametrize("deck, name", [("blocks_idle", "idle_current"), ("blocks", "icp_up"),
                                        ("blocks_pfd", "charge_aligned"), ("blocks_pfd", "reference_delay")])
def test_blocks_fail_on_a_value_missing_from_any_deck(monkeypatch, tmp_path, deck, name):
    print(f"{deck} deck without {name}")
    prints = {"blocks": BLOCKS_PRINTS, "blocks_pfd": PFD_PRINTS, "blocks_idle": IDLE_PRINTS}
    prints[deck] = re.sub(rf"^{name} = .*\n", "", prints[deck], flags=re.M)
    with pytest.raises(SystemExit):
        canned_blocks(monkeypatch, tmp_path, prints["blocks"], prints["blocks_pfd"], prints["blocks_idle"])


# Run A's end once settled

def settle_edges(offsets):
    """Reference edges after a release at 0 and fb_clk edges at the given offsets from them."""
    ref = 5e-9 + T_REF * np.arange(len(offsets))
    return ref, ref + np.asarray(offsets)


@pytest.mark.parametrize("entering", [0, 30])
def test_settled_after_the_margin_and_a_whole_window(entering):
    print(f"offsets inside 100 ps from cycle {entering}: settled once the margin and 64 cycles have passed")
    needed = entering + loop.SETTLE_MARGIN + loop.LOCK_CYCLES + 1
    offsets = [400 * PS] * entering + [-20 * PS] * (needed - entering)
    assert loop.settled(*settle_edges(offsets), 0.0)
    assert not loop.settled(*settle_edges(offsets[:-1]), 0.0)


@pytest.mark.parametrize("late", [True, False])
def test_settled_restarts_after_an_offset_outside(late):
    print(f"one offset of 101 ps {'late in' if late else 'before'} the window")
    count = 2 * (loop.SETTLE_MARGIN + loop.LOCK_CYCLES + 1)
    offsets = [5 * PS] * count
    at = count - 10 if late else count - loop.SETTLE_MARGIN - loop.LOCK_CYCLES - 2
    offsets[at] = -101 * PS
    assert loop.settled(*settle_edges(offsets), 0.0) is (not late)


def test_settled_counts_cycles_after_the_release_only():
    print("edges before the release do not count towards the margin")
    count = loop.SETTLE_MARGIN + loop.LOCK_CYCLES + 1
    ref, fb = settle_edges([0.0] * (count + 3))
    assert loop.settled(ref, fb, ref[2])
    assert not loop.settled(ref, fb, ref[3])


def test_settled_not_without_feedback_edges():
    print("a reference edge with no fb_clk edge within half a period is not settled")
    count = loop.SETTLE_MARGIN + loop.LOCK_CYCLES + 5
    ref, fb = settle_edges([0.0] * count)
    assert not loop.settled(ref, np.delete(fb, count - 3), 0.0)
    assert not loop.settled(ref, np.array([]), 0.0)


# Decks run in pieces

RC_DECK = """pieces of an RC transient
vin in 0 pulse(0 1 0 10p 10p 0.5n 1n)
r1 in out 1k
c1 out 0 100f
.tran 1p 5n 0 10p
.control
set num_threads=1
{control}
.endc
.end
"""


def rc_whole(folder):
    loop.run_deck(folder, "whole", RC_DECK.format(control="run\nset wr_singlescale\nset wr_vecnames\n"
                                                   "set numdgt=12\nwrdata whole.txt v(out)"))
    return measure.read_wrdata(folder / "whole.txt", ["v(out)"])["v(out)"]


def test_pieces_give_the_whole_run_and_stop_when_done(tmp_path):
    print("an RC transient in pieces to 1, 2 and 3 ns and its end, done once the record passes 1.5 ns")
    whole = rc_whole(tmp_path)
    ends = [1e-9, 2e-9, 3e-9, 5.0000004e-9]
    text = RC_DECK.format(control="stop when time > 1e-9\nrun")
    index, _ = loop.run_in_pieces(tmp_path, "pieces", text, ["v(out)", "v(in)"], ends,
                                  lambda path: measure.read_wrdata(path, ["v(out)", "v(in)"])["v(out)"][0][-1] > 1.5e-9)
    assert index == 1
    t, v = measure.read_wrdata(tmp_path / "loop.txt", ["v(out)", "v(in)"])["v(out)"]
    assert 2e-9 < t[-1] < 2.1e-9
    np.testing.assert_array_equal(t, whole[0][:t.size])
    np.testing.assert_array_equal(v, whole[1][:t.size])

    print("never done: the last piece runs to the transient's end, the same as the whole run, and checks run there")
    index, output = loop.run_in_pieces(tmp_path, "pieces", text, ["v(out)"], ends, lambda path: False,
                                       finish=lambda end: [f"meas tran vend find v(out) at={end - 0.5e-9:.6g}"])
    assert index == len(ends) - 1
    t, v = measure.read_wrdata(tmp_path / "loop.txt", ["v(out)"])["v(out)"]
    np.testing.assert_array_equal(t, whole[0])
    np.testing.assert_array_equal(v, whole[1])
    assert loop.value(output, "vend") == pytest.approx(np.interp(4.5e-9, *whole), abs=1e-4)
    assert loop.BENCH.decks["pieces"][1] > 0


def test_pieces_fail_on_a_broken_deck(tmp_path):
    print("a deck that ngspice cannot run fails the bench")
    text = RC_DECK.format(control="stop when time > 1e-9\nrun").replace("r1 in out 1k", "r1 in out")
    with pytest.raises(SystemExit):
        loop.run_in_pieces(tmp_path, "broken", text, ["v(out)"], [1e-9, 5e-9], lambda path: False)
