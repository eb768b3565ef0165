"""Tests of the oscillator bench's band windows and readings"""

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
    """A clock from 0 to 1.2 V with 10 ps edges, sampled finely."""
    t = np.linspace(0, t_stop, int(points * t_stop / period) + 1)
    phase = np.mod(t - delay, period) / period
    v = np.where(phase < duty, 1.2, 0.0)
    return t, np.convolve(v, np.ones(3) / 3, mode="same")


def test_reads_frequency_and_duty_of_a_known_clock():
    print("reading a 1 GHz clock at 40% duty")
    t, v = square(1e-9, 0.4, 20e-9, delay=0.3e-9)
    reading = osc.read_band(t, v, 0.6, 2e-9, 20e-9)
    assert reading.frequency == pytest.approx(1e9, rel=1e-3)
    assert reading.duty_pct == pytest.approx(40, abs=0.5)
    assert reading.first_period == pytest.approx(1e-9, rel=1e-3)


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
    print("reading a window with 4 cycles")
    t, v = square(1e-9, 0.5, 20e-9, delay=0.5e-9)
    reading = osc.read_band(t, v, 0.6, 1e-9, 5.2e-9)
    assert reading.frequency is None
    assert reading.first_period == pytest.approx(1e-9, rel=1e-3)
    assert reading.cycles == pytest.approx(3, rel=1e-3)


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
    windows, step, stop = osc.schedule([2, 3, 4], [1e-9, 1.1e-9, 1.2e-9])
    assert windows[0].t_code == 0 and windows[0].t_from == pytest.approx(osc.FIRST_SETTLE)
    for before, after in zip(windows, windows[1:]):
        assert after.t_code == pytest.approx(before.t_to)
        assert after.t_from == pytest.approx(after.t_code + osc.BAND_SETTLE)
    span = windows[2].t_to - windows[2].t_from
    assert span == pytest.approx(osc.WINDOW_PERIODS * osc.MARGIN * 1.2e-9)
    assert span > (osc.PERIODS + 1) * 1.2e-9
    assert step == pytest.approx(1e-9 / osc.STEPS)
    assert stop == windows[-1].t_to


def test_code_sources_step_only_the_bits_that_change():
    print("stepping the code from 7 to 8")
    windows, _, _ = osc.schedule([7, 8], [1e-9, 1e-9])
    lines = osc.code_sources(windows).splitlines()
    t = f"{windows[1].t_code:.6g}"
    assert lines[0] == f"Vsel0 sel0 0 pwl(0 1 {t} 1 {windows[1].t_code + osc.CODE_RAMP:.6g} 0)"
    assert lines[3] == f"Vsel3 sel3 0 pwl(0 0 {t} 0 {windows[1].t_code + osc.CODE_RAMP:.6g} 1)"
    assert lines[4] == "Vsel4 sel4 0 pwl(0 0)"


def test_bench_fails_without_its_inputs(tmp_path):
    print("running the bench with no header")
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(BENCHES / "osc.py"), "--dir", str(tmp_path)],
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "header, netlist, run folder and vdd are needed" in result.stderr
