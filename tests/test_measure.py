# Loop bench measurement tests

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

F_REF = 50e6
T_REF = 1 / F_REF
N = 18
VDD = 1.2
MID = VDD / 2


def clock(rises, falls, t_stop, ramp=30e-12, step=20e-12, start_high=False):
    """Return a sampled trapezoid clock whose mid-level crossings are rises and falls."""
    edges = sorted([(time, 1) for time in rises] + [(time, 0) for time in falls])
    corner_t, corner_v = [0.0], [VDD if start_high else 0.0]
    for time, high in edges:
        corner_t += [time - ramp / 2, time + ramp / 2]
        corner_v += [0.0, VDD] if high else [VDD, 0.0]
    corner_t.append(t_stop)
    corner_v.append(corner_v[-1])

    # Keep every corner as a sample, as ngspice does at source breakpoints
    t = np.union1d(np.arange(0.0, t_stop, step), corner_t)
    return t, np.interp(t, corner_t, corner_v)


def square(f, duty, cycles, delay=100e-12):
    """Return a sampled clock of frequency f and the given high fraction."""
    period = 1 / f
    rises = delay + period * np.arange(cycles)
    return clock(rises, rises + duty * period, delay + cycles * period, step=period / 50)


def write_wrdata(path, columns, names=None):
    """Write columns in the ngspice wrdata text layout."""
    lines = []
    if names is not None:
        lines.append("".join(f" {name:<15}" for name in names))
    for row in zip(*columns):
        lines.append("".join(f" {value: .8e} " for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def report(name, value):
    """Print one measured value."""
    print(f"{name} = {value}")


# read_wrdata

def sample_columns():
    """Return time, ref and fb columns for the reader tests."""
    t = np.linspace(0, 10e-9, 11)
    return t, np.sin(t * 1e9), np.cos(t * 1e9)


def test_read_pairs_by_count(tmp_path):
    t, ref, fb = sample_columns()
    path = write_wrdata(tmp_path / "plain.txt", [t, ref, t, fb])
    traces = measure.read_wrdata(path, 2)
    report("keys", list(traces))
    assert list(traces) == [0, 1]
    np.testing.assert_allclose(traces[0][0], t, rtol=1e-8)
    np.testing.assert_allclose(traces[0][1], ref, rtol=1e-7, atol=1e-15)
    np.testing.assert_allclose(traces[1][1], fb, rtol=1e-7, atol=1e-15)


def test_read_pairs_by_name(tmp_path):
    t, ref, fb = sample_columns()
    path = write_wrdata(tmp_path / "named.txt", [t, ref, t, fb], ["time", "v(ref)", "time", "v(fb)"])
    traces = measure.read_wrdata(path, ["v(ref)", "v(fb)"])
    assert list(traces) == ["v(ref)", "v(fb)"]
    np.testing.assert_allclose(traces["v(fb)"][1], fb, rtol=1e-7, atol=1e-15)
    np.testing.assert_allclose(traces["v(ref)"][1], ref, rtol=1e-7, atol=1e-15)


def test_read_single_scale(tmp_path):
    t, ref, fb = sample_columns()
    named = write_wrdata(tmp_path / "single.txt", [t, ref, fb], ["time", "v(ref)", "v(fb)"])
    traces = measure.read_wrdata(named, ["v(ref)", "v(fb)"])
    np.testing.assert_allclose(traces["v(fb)"][0], t, rtol=1e-8)
    np.testing.assert_allclose(traces["v(ref)"][1], ref, rtol=1e-7, atol=1e-15)
    np.testing.assert_allclose(traces["v(fb)"][1], fb, rtol=1e-7, atol=1e-15)

    # Refuse one without its header
    plain = write_wrdata(tmp_path / "single_plain.txt", [t, ref, fb])
    with pytest.raises(ValueError, match="columns"):
        measure.read_wrdata(plain, ["v(ref)", "v(fb)"], header=False)


def test_read_missing_file(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        measure.read_wrdata(tmp_path / "absent.txt", 2)


@pytest.mark.parametrize(
    "garble, message",
    [
        (lambda lines: lines[:3] + [lines[3].rsplit(maxsplit=1)[0]] + lines[4:], "columns"),
        (lambda lines: lines[:3] + [lines[3].replace("e", "x", 1)] + lines[4:], "non-numeric"),
        (lambda lines: lines[:3] + [lines[3].replace(lines[3].split()[1], "nan", 1)] + lines[4:], "NaN"),
        (lambda lines: lines[:4] + [lines[3]] + lines[5:], "does not increase"),
        (lambda lines: lines[:1], "at least 2"),
        (lambda lines: [], "empty"),
    ],
    ids=["short row", "non-numeric", "nan", "repeated time", "one row", "empty"],
)
def test_read_garbled(tmp_path, garble, message):
    t, ref, fb = sample_columns()
    path = write_wrdata(tmp_path / "good.txt", [t, ref, t, fb])
    path.write_text("\n".join(garble(path.read_text().splitlines())) + "\n")
    with pytest.raises(ValueError, match=message):
        measure.read_wrdata(path, 2)


def test_read_header_mismatch(tmp_path):
    t, ref, fb = sample_columns()
    named = write_wrdata(tmp_path / "named.txt", [t, ref, t, fb], ["time", "v(ref)", "time", "v(fb)"])
    plain = write_wrdata(tmp_path / "plain.txt", [t, ref, t, fb])
    with pytest.raises(ValueError, match="do not match"):
        measure.read_wrdata(named, ["v(fb)", "v(ref)"])
    with pytest.raises(ValueError, match="do not match"):
        measure.read_wrdata(plain, ["v(ref)", "v(fb)"])
    with pytest.raises(ValueError, match="expected 8"):
        measure.read_wrdata(named, ["v(ref)", "v(fb)", "v(vco)", "v(vctrl)"])
    with pytest.raises(ValueError, match="non-numeric"):
        measure.read_wrdata(named, 2)
    with pytest.raises(ValueError, match="columns"):
        measure.read_wrdata(plain, 3)
    with pytest.raises(ValueError):
        measure.read_wrdata(plain, 0)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not installed")
def test_read_ngspice_output(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text(
        "wrdata layout of an RC step\n"
        "v1 a 0 pulse(0 1.2 1n 100p 100p 4n 10n)\n"
        "r1 a b 1k\n"
        "c1 b 0 1p\n"
        ".tran 10p 20n\n"
        ".control\n"
        "set num_threads=1\n"
        "run\n"
        "wrdata plain.txt v(a) v(b)\n"
        "set wr_vecnames\n"
        "wrdata named.txt v(a) v(b)\n"
        ".endc\n"
        ".end\n"
    )
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, timeout=60, check=True)
    plain = measure.read_wrdata(tmp_path / "plain.txt", 2)
    named = measure.read_wrdata(tmp_path / "named.txt", ["v(a)", "v(b)"])
    np.testing.assert_array_equal(plain[1][1], named["v(b)"][1])
    rise = measure.crossings(*named["v(a)"], MID, "rise")
    report("v(a) rises", rise)
    np.testing.assert_allclose(rise, [1.05e-9, 11.05e-9], atol=1e-12)


# crossings

def test_crossings_interpolated():
    t = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
    v = np.array([0.0, 1.2, 1.2, 0.0, 0.0])
    rise = measure.crossings(t, v, 0.3, "rise")
    fall = measure.crossings(t, v, 0.3, "fall")
    report("rise", rise)
    report("fall", fall)
    np.testing.assert_allclose(rise, [0.25e-9], rtol=1e-12)
    np.testing.assert_allclose(fall, [2.75e-9], rtol=1e-12)


def test_crossings_on_level():
    t = np.arange(5) * 1e-9
    touch = measure.crossings(t, [0.0, MID, 0.0, MID, 0.0], MID, "rise")
    through = measure.crossings(t, [0.0, MID, VDD, MID, 0.0], MID, "rise")
    back = measure.crossings(t, [0.0, MID, VDD, MID, 0.0], MID, "fall")
    assert touch.size == 0
    np.testing.assert_allclose(through, [1e-9])
    np.testing.assert_allclose(back, [3e-9])


def test_crossings_bad_input():
    t = np.arange(4) * 1e-9
    v = [0.0, 1.2, 0.0, 1.2]
    for edge in ("Rise", "both", None):
        with pytest.raises(ValueError, match="edge"):
            measure.crossings(t, v, MID, edge)
    with pytest.raises(ValueError):
        measure.crossings(t[:3], v, MID, "rise")
    with pytest.raises(ValueError):
        measure.crossings([0.0, 2e-9, 1e-9, 3e-9], v, MID, "rise")
    with pytest.raises(ValueError):
        measure.crossings(t, [0.0, np.nan, 0.0, 1.2], MID, "rise")
    with pytest.raises(ValueError):
        measure.crossings([0.0], [0.0], MID, "rise")


# frequency and phases

def test_frequency_and_duty():
    t, v = square(900e6, 0.3, 40)
    f = measure.frequency(t, v, MID)
    pct = measure.min_phase_pct(t, v, MID, 1 / 900e6)
    report("frequency", f)
    report("min_phase_pct", pct)
    assert f == pytest.approx(900e6, rel=1e-9)
    assert pct == pytest.approx(30.0, abs=1e-6)


def test_frequency_window():
    period = 1 / 600e6
    fast = 50e-12 + np.arange(20) * period / 1.5
    slow = fast[-1] + period + np.arange(20) * period
    t, v = clock(np.concatenate([fast, slow]), np.concatenate([fast, slow]) + period / 3, slow[-1] + period)
    f = measure.frequency(t, v, MID, t_from=slow[0] - period / 4)
    report("windowed frequency", f)
    assert f == pytest.approx(600e6, rel=1e-9)
    assert measure.frequency(t, v, MID, t_to=fast[-1] + period / 4) == pytest.approx(900e6, rel=1e-9)


def test_frequency_too_few_edges():
    t, v = square(900e6, 0.5, 2)
    with pytest.raises(ValueError, match="at least 3"):
        measure.frequency(t, v, MID)
    t, v = square(900e6, 0.5, 20)
    with pytest.raises(ValueError, match="at least 3"):
        measure.frequency(t, v, MID, t_from=t[-1] - 1e-9)
    with pytest.raises(ValueError, match="not after"):
        measure.frequency(t, v, MID, t_from=5e-9, t_to=4e-9)


def test_average_known():
    t, v = square(900e6, 0.3, 40)
    period = 1 / 900e6
    mean = measure.average(t, v, 100e-12 + 3 * period, 100e-12 + 33 * period)
    report("average", mean)
    assert mean == pytest.approx(0.3 * VDD, rel=1e-9)

    # Cut the window inside a ramp and between samples
    ramp_t = np.array([0.0, 1e-9, 3e-9])
    ramp_v = np.array([0.0, 1e-3, 3e-3])
    assert measure.average(ramp_t, ramp_v, 0.5e-9, 2.5e-9) == pytest.approx(1.5e-3, rel=1e-12)
    assert measure.average(ramp_t, -ramp_v, 0.0, 1e-9) == pytest.approx(-0.5e-3, rel=1e-12)


def test_average_bad_window():
    t, v = square(900e6, 0.5, 10)
    with pytest.raises(ValueError, match="outside"):
        measure.average(t, v, -1e-9, 5e-9)
    with pytest.raises(ValueError, match="outside"):
        measure.average(t, v, 1e-9, t[-1] + 1e-12)
    with pytest.raises(ValueError, match="not after"):
        measure.average(t, v, 5e-9, 5e-9)


def test_phase_widths_known():
    rises = np.array([1e-9, 3e-9, 6e-9])
    falls = np.array([1.5e-9, 4e-9])
    t, v = clock(rises, falls, 8e-9)
    high, low = measure.phase_widths(t, v, MID)
    report("high", high)
    report("low", low)
    np.testing.assert_allclose(high, [0.5e-9, 1.0e-9], rtol=1e-9)
    np.testing.assert_allclose(low, [1.5e-9, 2.0e-9], rtol=1e-9)


def test_phase_widths_start_high():
    t, v = clock([2e-9, 5e-9], [1e-9, 3e-9, 5.7e-9], 8e-9, start_high=True)
    high, low = measure.phase_widths(t, v, MID)
    np.testing.assert_allclose(high, [1e-9, 0.7e-9], rtol=1e-9)
    np.testing.assert_allclose(low, [1e-9, 2e-9], rtol=1e-9)


@pytest.mark.parametrize(
    "widths, expected",
    [
        ([(0.35, 0.65)] + [(0.5, 0.5)] * 6, 35.0),
        ([(0.5, 0.5)] * 6 + [(0.35, 0.65)], 35.0),
        ([(0.62, 0.38)] + [(0.5, 0.5)] * 6, 38.0),
        ([(0.5, 0.5)] * 6 + [(0.62, 0.38)], 38.0),
    ],
    ids=["short high first", "short high last", "short low first", "short low last"],
)
def test_min_phase_picks_shortest(widths, expected):
    period = 1 / 800e6
    rises, falls, time = [], [], 100e-12
    for high, low in widths:
        rises.append(time)
        falls.append(time + high * period)
        time += (high + low) * period
    rises.append(time)
    t, v = clock(rises, falls, time + period, step=period / 50)
    pct = measure.min_phase_pct(t, v, MID, period)
    report("min_phase_pct", pct)
    assert pct == pytest.approx(expected, abs=1e-6)


def test_min_phase_needs_both_phases():
    t, v = clock([1e-9], [2e-9], 3e-9)
    with pytest.raises(ValueError, match="complete"):
        measure.min_phase_pct(t, v, MID, 1e-9)
    t, v = square(900e6, 0.5, 10)
    with pytest.raises(ValueError, match="positive"):
        measure.min_phase_pct(t, v, MID, 0.0)


# offsets

def reference_edges(count=100):
    """Return ideal reference rising edges."""
    return 5e-9 + T_REF * np.arange(count)


def test_offsets_sign():
    ref = reference_edges()
    lagging = measure.offsets(ref, ref + 50e-12)
    leading = measure.offsets(ref, ref - 30e-12)
    report("lagging offset", lagging[0])
    report("leading offset", leading[0])
    np.testing.assert_allclose(lagging, 50e-12, rtol=1e-6)
    np.testing.assert_allclose(leading, -30e-12, rtol=1e-6)


def test_offsets_pick_nearest():
    ref = reference_edges(10)
    fb = np.sort(np.concatenate([ref + 50e-12, ref + 7e-9]))
    np.testing.assert_allclose(measure.offsets(ref, fb), 50e-12, rtol=1e-6)
    fb = np.sort(np.concatenate([ref - 80e-12, ref - 6e-9]))
    np.testing.assert_allclose(measure.offsets(ref, fb), -80e-12, rtol=1e-6)


def test_offsets_missing_edges():
    ref = reference_edges(10)
    fb = ref + 50e-12
    with pytest.raises(ValueError, match="1 reference edges"):
        measure.offsets(ref, np.delete(fb, 4))
    with pytest.raises(ValueError, match="no feedback"):
        measure.offsets(ref, [])
    with pytest.raises(ValueError, match="half a period"):
        measure.offsets(ref, ref + 0.6 * T_REF)
    with pytest.raises(ValueError, match="at least 2"):
        measure.offsets(ref[:1], fb)
    with pytest.raises(ValueError, match="increasing"):
        measure.offsets(ref[::-1], fb)
    with pytest.raises(ValueError, match="NaN"):
        measure.offsets(ref, np.where(np.arange(10) == 3, np.nan, fb))


# lock

def vco_edges(ref, n=N, skew=-20e-12, cycles=None):
    """Return VCO rising edges with n per reference period, or cycles over the last 64 periods."""
    if cycles is None:
        return ref[0] + skew + np.arange((ref.size - 1) * n + 1) * (T_REF / n)
    start = ref[-65]
    period = (ref[-1] - start) / cycles
    count = int(round((ref[-1] + T_REF - ref[0]) / period))
    return start + skew + (np.arange(count) - int(round((start - ref[0]) / period))) * period


def test_lock_clean():
    ref = reference_edges()
    result = measure.lock(ref, ref + 20e-12, vco_edges(ref), N)
    report("lock", result)
    assert result.locked == 1
    assert result.worst_offset == pytest.approx(20e-12, rel=1e-6)
    assert result.vco_cycles == 64 * N


def test_lock_vco_edges_on_reference():
    ref = reference_edges()
    for skew in (-1e-15, 0.0, 1e-15):
        result = measure.lock(ref, ref, vco_edges(ref, skew=skew), N)
        assert result.locked == 1 and result.vco_cycles == 64 * N

    # Jitter the VCO edges at the window ends to opposite sides of the reference
    for sign in (1, -1):
        vco = vco_edges(ref, skew=0.0) + np.random.default_rng(2).uniform(-2e-12, 2e-12, (ref.size - 1) * N + 1)
        first = np.argmin(np.abs(vco - ref[-65]))
        last = np.argmin(np.abs(vco - ref[-1]))
        vco[first] = ref[-65] + sign * 1e-12
        vco[last] = ref[-1] - sign * 1e-12
        result = measure.lock(ref, ref, vco, N)
        report("jittered lock", result)
        assert result.locked == 1 and result.vco_cycles == 64 * N


@pytest.mark.parametrize("cycles", [64 * N - 1, 64 * N + 1])
def test_lock_fails_on_vco_count(cycles):
    ref = reference_edges()
    result = measure.lock(ref, ref + 20e-12, vco_edges(ref, cycles=cycles), N)
    report("lock", result)
    assert result.locked == 0
    assert result.vco_cycles == cycles


@pytest.mark.parametrize("position", [-65, -33, -1])
def test_lock_fails_on_one_offset(position):
    ref = reference_edges()
    fb = ref + 20e-12
    fb[position] = ref[position] + 150e-12
    result = measure.lock(ref, fb, vco_edges(ref), N)
    report("lock", result)
    assert result.locked == 0
    assert result.worst_offset == pytest.approx(150e-12, rel=1e-6)
    assert result.vco_cycles == 64 * N


@pytest.mark.parametrize("first, last, worst", [(60e-12, -80e-12, -80e-12), (80e-12, -60e-12, 80e-12)])
def test_lock_worst_offset(first, last, worst):
    ref = reference_edges()
    fb = ref.copy()
    fb[-65] += first
    fb[-1] += last
    result = measure.lock(ref, fb, vco_edges(ref), N)
    assert result.locked == 1
    assert result.worst_offset == pytest.approx(worst, rel=1e-6)


def test_lock_window_and_end_time():
    ref = reference_edges()
    fb = ref + 20e-12
    fb[-66] += 500e-12
    assert measure.lock(ref, fb, vco_edges(ref), N).locked == 1

    # Ignore edges after the reference stops
    fb = ref + 20e-12
    fb[-5:] += 3e-9
    assert measure.lock(ref, fb, vco_edges(ref), N).locked == 0
    result = measure.lock(ref, fb, vco_edges(ref), N, t_end=ref[-5] - 1e-9)
    assert result.locked == 1 and result.vco_cycles == 64 * N


def test_lock_missing_feedback_edge():
    ref = reference_edges()
    result = measure.lock(ref, np.delete(ref + 20e-12, -10), vco_edges(ref), N)
    assert result.locked == 0
    assert math.isinf(result.worst_offset)


def test_lock_bad_input():
    ref = reference_edges()
    with pytest.raises(ValueError, match="needs 65"):
        measure.lock(ref[:64], ref[:64], vco_edges(ref[:64]), N)
    with pytest.raises(ValueError, match="needs 65"):
        measure.lock(ref, ref, vco_edges(ref), N, t_end=ref[63])
    with pytest.raises(ValueError, match="no VCO"):
        measure.lock(ref, ref, [], N)
    with pytest.raises(ValueError, match="no feedback"):
        measure.lock(ref, [], vco_edges(ref), N)
    with pytest.raises(ValueError, match="whole number"):
        measure.lock(ref, ref, vco_edges(ref), 17.5)


# spur

def pm_output(beta, t_stop=600e-9, seed=1, sharp=False):
    """Return a 900 MHz output phase modulated by the reference, on uneven time steps."""
    generator = np.random.default_rng(seed)
    steps = (1 / (N * F_REF) / 100) * generator.uniform(0.7, 1.3, int(t_stop * N * F_REF * 100 * 1.1))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    t = t[t <= t_stop]
    phase = 2 * np.pi * N * F_REF * t + beta * np.sin(2 * np.pi * F_REF * t)
    wave = np.tanh(4 * np.cos(phase)) if sharp else np.cos(phase)
    return t, MID + MID * wave


@pytest.mark.parametrize("beta", [0.01, 0.05])
@pytest.mark.parametrize("sharp", [False, True], ids=["sine", "limited"])
def test_spur_phase_modulation(beta, sharp):
    t, v = pm_output(beta, sharp=sharp)
    result = measure.spur_dbc(t, v, 100e-9, F_REF, N)
    expected = 20 * math.log10(beta / 2)
    report("spur_dbc", f"{result.dbc:.3f} (expected {expected:.3f})")
    assert result.dbc == pytest.approx(expected, abs=0.5)
    assert result.carrier_hz == pytest.approx(N * F_REF, rel=1e-9)


@pytest.mark.parametrize("upper, lower", [(0.01, 0.003), (0.003, 0.01)])
def test_spur_picks_larger_sideband(upper, lower):
    t = np.linspace(0, 500e-9, 400001)
    carrier = 2 * np.pi * N * F_REF * t
    offset = 2 * np.pi * F_REF * t
    v = np.cos(carrier) + upper * np.cos(carrier + offset) + lower * np.cos(carrier - offset)
    result = measure.spur_dbc(t, v, 37e-9, F_REF, N)
    report("spur_dbc", result.dbc)
    assert result.dbc == pytest.approx(-40.0, abs=0.05)


def test_spur_record_too_short():
    t, v = pm_output(0.01, t_stop=400e-9)
    with pytest.raises(ValueError, match="does not hold"):
        measure.spur_dbc(t, v, 100e-9, F_REF, N)
    with pytest.raises(ValueError, match="does not hold"):
        measure.spur_dbc(t, v, -1e-9, F_REF, N, cycles=4)
    with pytest.raises(ValueError, match="whole number"):
        measure.spur_dbc(t, v, 0.0, F_REF, 12.5, cycles=4)
    with pytest.raises(ValueError, match="no output carrier"):
        measure.spur_dbc(t, np.full(t.size, MID), 0.0, F_REF, N, cycles=4)


# windowed spur

def pm_square(beta, t_stop=500e-9, rate=F_REF, drift=None, ramp=40e-12):
    """Return a 900 MHz trapezoid clock whose edges are phase modulated by beta at rate, and moved by drift(t)."""
    carrier = N * F_REF

    def edges(half):
        ideal = (np.arange(int(t_stop * carrier) + 1) + half) / carrier + 50e-12
        t = ideal
        for _ in range(6):
            t = ideal - beta / (2 * np.pi * carrier) * np.sin(2 * np.pi * rate * t)
        if drift is not None:
            t = t + drift(t)
        return t[t < t_stop - ramp]

    return clock(edges(0.0), edges(0.5), t_stop, ramp=ramp, step=7e-12)


@pytest.mark.parametrize("level", [-60.0, -50.0, -35.0])
@pytest.mark.parametrize("t0", [101e-9, 137.3e-9])
def test_windowed_spur_of_a_modulated_square_wave(level, t0):
    # Edges moved by beta/(2*pi*fc) peak give sidebands beta/2 below the carrier (1.12 ps peak at -50 dBc)
    beta = 2 * 10 ** (level / 20)
    t, v = pm_square(beta)
    result = measure.windowed_spur_dbc(t, v, t0, F_REF, N)
    report("windowed_spur_dbc", f"{result.dbc:.4f} (expected {level:.4f})")
    assert result.dbc == pytest.approx(level, abs=0.05)
    assert result.carrier_hz == pytest.approx(N * F_REF, rel=1e-4)


@pytest.mark.parametrize("upper, lower", [(0.01, 0.003), (0.003, 0.01)])
def test_windowed_spur_picks_larger_sideband(upper, lower):
    t = np.linspace(0, 500e-9, 400001)
    carrier = 2 * np.pi * N * F_REF * t
    offset = 2 * np.pi * F_REF * t
    v = MID + MID * (np.cos(carrier) + upper * np.cos(carrier + offset) + lower * np.cos(carrier - offset))
    result = measure.windowed_spur_dbc(t, v, 37e-9, F_REF, N)
    report("windowed_spur_dbc", result.dbc)
    assert result.dbc == pytest.approx(-40.0, abs=0.01)


def test_windowed_spur_reads_the_reference_and_not_its_harmonic():
    t, v = pm_square(0.02, rate=2 * F_REF)
    result = measure.windowed_spur_dbc(t, v, 101e-9, F_REF, N)
    report("windowed_spur_dbc at 2 fref only", result.dbc)
    assert result.dbc < -100


def test_windowed_spur_through_a_settling_drift():
    print("a 20 ps edge drift decaying over 150 ns under a -50 dBc spur")
    t, v = pm_square(2 * 10 ** -2.5, drift=lambda time: 20e-12 * np.exp(-time / 150e-9))
    result = measure.windowed_spur_dbc(t, v, 150e-9, F_REF, N)
    report("windowed_spur_dbc", result.dbc)
    assert result.dbc == pytest.approx(-50.0, abs=0.1)


def test_windowed_spur_record_too_short():
    t, v = pm_square(0.01, t_stop=400e-9)
    with pytest.raises(ValueError, match="does not hold"):
        measure.windowed_spur_dbc(t, v, 100e-9, F_REF, N)
    with pytest.raises(ValueError, match="does not hold"):
        measure.windowed_spur_dbc(t, v, -1e-9, F_REF, N, cycles=4)
    with pytest.raises(ValueError, match="at least 2"):
        measure.windowed_spur_dbc(t, v, 100e-9, F_REF, N, cycles=1)
    with pytest.raises(ValueError, match="whole number"):
        measure.windowed_spur_dbc(t, v, 100e-9, F_REF, N, cycles=4.5)


def test_windowed_spur_garbled_record():
    t, v = pm_square(0.01)
    garbled = v.copy()
    garbled[5000] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        measure.windowed_spur_dbc(t, garbled, 100e-9, F_REF, N)
    swapped = t.copy()
    swapped[[5000, 5001]] = swapped[[5001, 5000]]
    with pytest.raises(ValueError, match="not strictly increasing"):
        measure.windowed_spur_dbc(swapped, v, 100e-9, F_REF, N)
    with pytest.raises(ValueError, match="equal length"):
        measure.windowed_spur_dbc(t, v[:-1], 100e-9, F_REF, N)
    with pytest.raises(ValueError, match="no output carrier"):
        measure.windowed_spur_dbc(t, np.full(t.size, MID), 100e-9, F_REF, N)


@pytest.mark.parametrize("n", [17, 19])
def test_windowed_spur_fails_off_the_carrier(n):
    t, v = pm_square(0.01)
    with pytest.raises(ValueError, match="half a bin"):
        measure.windowed_spur_dbc(t, v, 100e-9, F_REF, n)


def test_windowed_spur_fails_a_carrier_between_bins():
    print("a sine at N*fref + 2 MHz, over half a 3.125 MHz bin off")
    t = np.linspace(0, 500e-9, 400001)
    v = MID + MID * np.cos(2 * np.pi * (N * F_REF + 2e6) * t)
    with pytest.raises(ValueError, match="half a bin"):
        measure.windowed_spur_dbc(t, v, 100e-9, F_REF, N)


# settling

def test_settle_time_known():
    ref = reference_edges(120)
    offset = np.full(ref.size, 10e-12)
    offset[:6] = [1e-9, -800e-12, 500e-12, 200e-12, -150e-12, 90e-12]
    settled = measure.settle_time(ref, ref + offset, 100e-12)
    report("settle_time", settled)
    assert settled == pytest.approx(ref[5], rel=1e-12)

    # Catch a late excursion of either sign
    for excursion in (-120e-12, 120e-12):
        late = offset.copy()
        late[40] = excursion
        assert measure.settle_time(ref, ref + late, 100e-12) == pytest.approx(ref[41], rel=1e-12)


def test_settle_time_missing_feedback():
    ref = reference_edges(80)
    fb = (ref + 10e-12)[10:]
    assert measure.settle_time(ref, fb, 100e-12) == pytest.approx(ref[10], rel=1e-12)


def test_settle_time_not_settled():
    ref = reference_edges(80)
    offset = np.full(ref.size, 10e-12)
    offset[-10] = 300e-12
    assert measure.settle_time(ref, ref + offset, 100e-12) is None
    assert measure.settle_time(ref, ref + offset, 100e-12, hold=9) == pytest.approx(ref[-9], rel=1e-12)
    assert measure.settle_time(ref, ref + offset, 100e-12, t_end=ref[-11]) == pytest.approx(ref[0], rel=1e-12)
    with pytest.raises(ValueError):
        measure.settle_time(ref, [], 100e-12)
    with pytest.raises(ValueError):
        measure.settle_time(ref, ref, 0.0)
