"""Tests of the oscillator bench's preset reading, band windows and readings"""

import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

BENCHES = pathlib.Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
import osc  # noqa: E402


def square(period, duty, t_stop, delay=0.0, points=200):
    """A clock from 0 to 1.2 V with short edges, sampled finely."""
    t = np.linspace(0, t_stop, int(points * t_stop / period) + 1)
    phase = np.mod(t - delay, period) / period
    v = np.where(phase < duty, 1.2, 0.0)
    return t, np.convolve(v, np.ones(3) / 3, mode="same")


def test_reads_the_printed_preset():
    print("reading a preset deck's output")
    output = "Circuit: osc\nDoing analysis at TEMP = 27\nv(vpreset) = 7.9101841844e-01\nngspice-45 done\n"
    assert osc.read_preset(output) == pytest.approx(0.7910184)


@pytest.mark.parametrize("output", [
    "ngspice-45 done\n",
    "v(vpreset) = nan\n",
    "v(vpreset) = 0.79V\n",
    "v(vpreset) = 0.79\nv(vpreset) = 0.80\n",
], ids=["missing", "not finite", "garbled", "twice"])
def test_a_missing_or_garbled_preset_reads_none(output):
    print(f"reading {output!r}")
    assert osc.read_preset(output) is None


def test_reads_the_newton_iterations_of_a_transient():
    print("reading rusage output")
    assert osc.read_iterations("Total iterations = 24436\nTransient iterations = 24194\n") == 24194
    assert osc.read_iterations("Transient iterations for the last time point = 0\n") is None
    assert osc.read_iterations("ngspice-45 done\n") is None


def test_reads_frequency_and_duty_of_a_known_clock():
    print("reading a 1 GHz clock at 40% duty")
    t, v = square(1e-9, 0.4, 20e-9, delay=0.3e-9)
    reading = osc.read_band(t, v, 0.6, 2e-9, 20e-9)
    assert reading.frequency == pytest.approx(1e9, rel=1e-3)
    assert reading.duty_pct == pytest.approx(40, abs=0.5)
    assert reading.first_period == pytest.approx(1e-9, rel=1e-3)


@pytest.mark.parametrize("duty", [0.4, 0.7])
@pytest.mark.parametrize("t_from", [2.0e-9, 2.5e-9, 2.95e-9], ids=["2.0 ns", "2.5 ns", "2.95 ns"])
def test_reads_from_the_first_rising_edge(duty, t_from):
    print(f"reading a 1 GHz clock at {duty:.0%} duty from {t_from * 1e9:g} ns")
    t, v = square(1e-9, duty, 20e-9, delay=0.3e-9)
    reading = osc.read_band(t, v, 0.6, t_from, t_from + (osc.PERIODS + 1) * 1e-9)
    assert reading.frequency == pytest.approx(1e9, rel=1e-3)
    assert reading.duty_pct == pytest.approx(100 * duty, abs=0.5)


def test_a_window_of_just_over_the_periods_is_read():
    print("reading four periods from a rising edge 0.1 ns after the window opens")
    t, v = square(1e-9, 0.5, 20e-9, delay=0.3e-9)
    assert osc.read_band(t, v, 0.6, 2.2e-9, 6.35e-9).frequency == pytest.approx(1e9, rel=1e-3)
    assert osc.read_band(t, v, 0.6, 2.2e-9, 6.25e-9).frequency is None


def test_reads_the_mean_of_alternating_periods():
    print("reading periods of 0.9 and 1.1 ns in turn, high for 0.4 ns each")
    rises = 0.5e-9 + np.cumsum([0] + [0.9e-9, 1.1e-9] * 5)
    t = np.linspace(0, rises[-1] + 1e-9, 60001)
    since = t - rises[np.clip(np.searchsorted(rises, t, side="right") - 1, 0, None)]
    v = np.where((t >= rises[0]) & (since < 0.4e-9), 1.2, 0.0)
    reading = osc.read_band(t, v, 0.6, 0.1e-9, t[-1])
    assert reading.frequency == pytest.approx(1e9, rel=1e-3)
    assert reading.duty_pct == pytest.approx(40, abs=0.5)


def test_reads_only_inside_the_window():
    print("reading two clocks one after the other")
    t1, v1 = square(1e-9, 0.5, 20e-9)
    t2, v2 = square(2e-9, 0.7, 40e-9)
    t = np.concatenate([t1, 20e-9 + t2[1:]])
    v = np.concatenate([v1, v2[1:]])
    fast = osc.read_band(t, v, 0.6, 1e-9, 20e-9)
    slow = osc.read_band(t, v, 0.6, 21e-9, 60e-9)
    assert fast.frequency == pytest.approx(1e9, rel=1e-3)
    assert slow.frequency == pytest.approx(0.5e9, rel=1e-3)
    assert slow.duty_pct == pytest.approx(70, abs=0.5)


def test_too_few_cycles_give_no_frequency_but_the_first_period():
    print("reading a window with 3 cycles")
    t, v = square(1e-9, 0.5, 20e-9, delay=0.5e-9)
    reading = osc.read_band(t, v, 0.6, 1e-9, 4.2e-9)
    assert reading.frequency is None
    assert reading.first_period == pytest.approx(1e-9, rel=1e-3)
    assert reading.cycles == pytest.approx(2, rel=1e-3)


def test_a_flat_window_reads_nothing():
    print("reading a stopped clock")
    t = np.linspace(0, 20e-9, 2001)
    reading = osc.read_band(t, np.zeros_like(t), 0.6, 1e-9, 20e-9)
    assert reading == osc.Reading(None, None, None, 0.0)


def test_a_window_that_ends_before_it_starts_fails():
    t, v = square(1e-9, 0.5, 20e-9)
    with pytest.raises(ValueError):
        osc.read_band(t, v, 0.6, 10e-9, 5e-9)


def test_schedule_places_each_band_after_the_one_before():
    print("scheduling three bands")
    windows, step, stop = osc.schedule([(2, 0.8), (3, 0.8), (4, 0.8)], [1e-9, 1.1e-9, 1.2e-9])
    assert windows[0].t_code == 0 and windows[0].t_from == pytest.approx(osc.FIRST_SETTLE)
    for before, after in zip(windows, windows[1:]):
        assert after.t_code == pytest.approx(before.t_to)
        assert after.t_from == pytest.approx(after.t_code + osc.BAND_SETTLE)
    span = windows[2].t_to - windows[2].t_from
    assert span == pytest.approx(osc.WINDOW_PERIODS * osc.MARGIN * 1.2e-9)
    assert span > (osc.PERIODS + 1) * 1.2e-9
    assert step == pytest.approx(1e-9 / osc.STEPS)
    assert stop == windows[-1].t_to


def test_schedule_takes_the_narrower_margin_for_settled_estimates():
    print("scheduling one band with either margin")
    wide, _, _ = osc.schedule([(2, 0.8)], [1e-9])
    narrow, _, _ = osc.schedule([(2, 0.8)], [1e-9], margin=osc.SETTLED_MARGIN)
    assert wide[0].t_to - wide[0].t_from == pytest.approx(osc.WINDOW_PERIODS * osc.MARGIN * 1e-9)
    assert narrow[0].t_to - narrow[0].t_from == pytest.approx(osc.WINDOW_PERIODS * osc.SETTLED_MARGIN * 1e-9)
    assert osc.WINDOW_PERIODS * osc.SETTLED_MARGIN / 1.013 > osc.PERIODS + 1


def test_schedule_settles_longer_after_a_step_of_vctrl():
    print("scheduling one band below and above a preset")
    windows, _, _ = osc.schedule([(6, 0.766), (6, 0.816)], [1.3e-9, 1e-9])
    assert windows[1].t_code == pytest.approx(windows[0].t_to)
    assert windows[1].t_from == pytest.approx(windows[1].t_code + osc.VCTRL_SETTLE)
    assert osc.VCTRL_SETTLE > osc.BAND_SETTLE


def test_vctrl_source_steps_with_a_real_edge():
    print("stepping vctrl from 0.766 to 0.816 V, then holding it")
    windows, _, _ = osc.schedule([(6, 0.766), (6, 0.816)], [1.3e-9, 1e-9])
    t = windows[1].t_code
    assert osc.vctrl_source(windows) == (f"Vctl vctrl_src 0 pwl(0 0.766000 {t:.6g} 0.766000 "
                                         f"{t + osc.CODE_RAMP:.6g} 0.816000)")
    windows, _, _ = osc.schedule([(1, 0.65), (2, 0.65)], [1e-9, 1e-9])
    assert osc.vctrl_source(windows) == "Vctl vctrl_src 0 0.650000"


def test_groups_hold_every_band_once():
    print(f"grouping {osc.GROUPS}")
    assert sum(osc.GROUPS) == osc.BANDS and min(osc.GROUPS) > 0


def test_code_sources_step_only_the_bits_that_change():
    print("stepping the code from 7 to 8")
    windows, _, _ = osc.schedule([(7, 0.8), (8, 0.8)], [1e-9, 1e-9])
    lines = osc.code_sources(windows).splitlines()
    t = f"{windows[1].t_code:.6g}"
    assert lines[0] == f"Vsel0 sel0 0 pwl(0 1 {t} 1 {windows[1].t_code + osc.CODE_RAMP:.6g} 0)"
    assert lines[3] == f"Vsel3 sel3 0 pwl(0 0 {t} 0 {windows[1].t_code + osc.CODE_RAMP:.6g} 1)"
    assert lines[4] == "Vsel4 sel4 0 pwl(0 0)"


def test_sweep_deck_keeps_the_title_first_and_gives_the_sources():
    print("building a sweep deck")
    windows, step, stop = osc.schedule([(1, 0.7910184), (2, 0.7910184)], [1e-9, 1.1e-9])
    text = "* osc: a title\n* body\n"
    deck = osc.sweep_deck("/corner/header.spice", windows, step, stop, text).splitlines()
    assert deck[0] == "* osc: a title, vctrl 0.791018 V, bands 1 2"
    assert deck[1:4] == [".include /corner/header.spice", ".include cells.spice", "Vctl vctrl_src 0 0.791018"]
    assert "* body" in deck and deck[-1] == ".end"
    assert f"tran {step:.4g} {stop:.6g} 0 {step:.4g}" in deck


def test_the_circuit_holds_no_filter_and_no_band_sources():
    print("reading benches/osc.sp")
    lines = [line for line in osc.CIRCUIT.read_text().splitlines() if not line.startswith("*")]
    text = " ".join(lines).lower()
    assert "filter" not in text
    assert "vsel" not in text and "vctl" not in text


def test_estimates_scale_a_shape_from_the_slowest_band_read():
    print("estimating bands 8 and 9 from a shape")
    shape = {0: 1.0, 7: 1.5, 8: 1.6, 9: 1.7}
    estimates = osc.Sweeper.estimate({0: 2.0, 7: 3.3}, [8, 9], shape)
    assert estimates == pytest.approx([1.6 * 2.2, 1.7 * 2.2])


def test_estimates_without_a_shape_grow_by_the_bank_step_then_by_the_mean_ratio():
    print("estimating bands 1 and 2 from band 0 alone, then from a fast and a slow-growing pair")
    assert osc.Sweeper.estimate({0: 1e-9}, [1, 2], None) == pytest.approx([1.06e-9, 1.06 ** 2 * 1e-9])
    assert osc.Sweeper.estimate({0: 1e-9, 1: 1.1e-9}, [2], None) == pytest.approx([1.21e-9])
    assert osc.Sweeper.estimate({0: 1e-9, 2: 1.0404e-9}, [3, 4], None) == pytest.approx([1.0612e-9, 1.0824e-9],
                                                                                    rel=1e-4)


@pytest.mark.parametrize("text", [None, "time v(clk) v(vddd)\n0 0 1.2\n1e-9 nan 1.2\n", "garbled\n"],
                         ids=["missing", "not finite", "garbled"])
def test_a_missing_or_garbled_waveform_fails_the_bench(tmp_path, monkeypatch, text):
    print(f"reading a sweep waveform {text!r}")

    def fake_deck(folder, name, deck):
        if text is not None:
            (folder / "sweep.txt").write_text(text)
        return ""

    monkeypatch.setattr(osc, "run_deck", fake_deck)
    with pytest.raises(SystemExit):
        osc.run_waves(tmp_path, "sweep00", "")


def test_bench_fails_without_its_inputs(tmp_path):
    print("running the bench with no header")
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(BENCHES / "osc.py"), "--dir", str(tmp_path)],
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "header, netlist, run folder and vdd are needed" in result.stderr
