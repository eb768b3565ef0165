# Loop bench measurements

import math
from pathlib import Path
from typing import NamedTuple

import numpy as np

POINTS_PER_CYCLE = 64


class LockResult(NamedTuple):
    """Lock verdict over the last reference cycles before the end time."""

    locked: int
    worst_offset: float
    vco_cycles: int


class SpurResult(NamedTuple):
    """Reference spur of the output in dBc and the output's frequency."""

    dbc: float
    carrier_hz: float


def _trace(t, v):
    """Return time and value as checked float arrays of one waveform."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.size != v.size:
        raise ValueError(f"time and value must be 1-D of equal length, got {t.shape} and {v.shape}")
    if t.size < 2:
        raise ValueError(f"waveform has {t.size} points, needs at least 2")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds NaN or infinite values")
    if np.any(np.diff(t) <= 0):
        raise ValueError("waveform time is not strictly increasing")
    return t, v


def _edges(edges, what):
    """Return edge times as a checked, strictly increasing float array."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise ValueError(f"{what} edges must be a 1-D array")
    if not np.all(np.isfinite(edges)):
        raise ValueError(f"{what} edges hold NaN or infinite values")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{what} edges are not strictly increasing")
    return edges


def _count(value, what):
    """Return value as an int, checking that it is a whole number of at least 1."""
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ValueError(f"{what} must be a whole number, got {value!r}")
    if value != int(value) or value < 1:
        raise ValueError(f"{what} must be a whole number of at least 1, got {value}")
    return int(value)


def _header_layout(tokens, names, path):
    """Return 'pairs' or 'single' from a wr_vecnames header line."""
    count = len(names)
    if len(tokens) == 2 * count and len(set(tokens[0::2])) == 1:
        layout, found = "pairs", tokens[1::2]
    elif len(tokens) == count + 1:
        layout, found = "single", tokens[1:]
    else:
        raise ValueError(f"{path}: header has {len(tokens)} fields, expected {2 * count} for {count} vectors")
    expected = [str(name).lower() for name in names]
    if [token.lower() for token in found] != expected:
        raise ValueError(f"{path}: header names {found} do not match {list(names)}")
    return layout


def read_wrdata(path, names, header=None):
    """Read an ngspice wrdata file into a dict of name -> (time, value)."""
    # Expect a header with names and none with a count
    if isinstance(names, (int, np.integer)):
        keys = list(range(_count(names, "vector count")))
        header = False if header is None else header
        if header:
            raise ValueError("a header can only be checked against vector names, not a count")
    else:
        keys = list(names)
        if not keys or len(set(keys)) != len(keys) or not all(isinstance(key, str) and key for key in keys):
            raise ValueError(f"vector names must be unique non-empty strings, got {names!r}")
        header = True if header is None else header

    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), 1) if line.strip()]
    if not lines:
        raise ValueError(f"{path}: file is empty")

    # Read a wr_singlescale file only with its header, because without one its
    # column count can match a pair layout of another vector count.
    count = len(keys)
    layout = "pairs"
    if header:
        layout = _header_layout(lines[0][1], keys, path)
        lines = lines[1:]
    columns = 2 * count if layout == "pairs" else count + 1

    # Parse the rows
    rows = []
    for number, fields in lines:
        if len(fields) != columns:
            raise ValueError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric field in {fields}") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} data rows, needs at least 2")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        number = lines[int(np.argmax(~np.all(np.isfinite(data), axis=1)))][0]
        raise ValueError(f"{path}:{number}: NaN or infinite value")

    # Split into traces
    result = {}
    for index, key in enumerate(keys):
        if layout == "pairs":
            t, v = data[:, 2 * index], data[:, 2 * index + 1]
        else:
            t, v = data[:, 0], data[:, index + 1]
        steps = np.diff(t)
        if np.any(steps <= 0):
            number = lines[int(np.argmax(steps <= 0)) + 1][0]
            raise ValueError(f"{path}:{number}: time of {key} does not increase")
        result[key] = (t.copy(), v.copy())
    return result


def crossings(t, v, level, edge):
    """Return the interpolated times where v crosses level on the given edge."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")
    t, v = _trace(t, v)

    # Skip samples exactly on the level so a touch is not counted as two edges
    side = np.sign(v - level)
    off_level = np.flatnonzero(side != 0)
    change = np.flatnonzero(side[off_level][1:] != side[off_level][:-1])
    start = off_level[change]
    wanted = side[start] < 0 if edge == "rise" else side[start] > 0
    start = start[wanted]

    # Interpolate on the segment leaving the old side
    t0, t1 = t[start], t[start + 1]
    v0, v1 = v[start], v[start + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(t, v, level, t_from=None, t_to=None):
    """Return the mean frequency from rising crossings inside the window."""
    if t_from is not None and t_to is not None and t_to <= t_from:
        raise ValueError(f"window end {t_to} is not after its start {t_from}")
    edges = crossings(t, v, level, "rise")
    if t_from is not None:
        edges = edges[edges >= t_from]
    if t_to is not None:
        edges = edges[edges <= t_to]
    if edges.size < 3:
        raise ValueError(f"{edges.size} rising edges in the window, needs at least 3")
    return (edges.size - 1) / (edges[-1] - edges[0])


def average(t, v, t_from, t_to):
    """Return the time average of a waveform over a window, by the trapezoid rule."""
    t, v = _trace(t, v)
    if not t_to > t_from:
        raise ValueError(f"window end {t_to} is not after its start {t_from}")
    if t_from < t[0] or t_to > t[-1]:
        raise ValueError(f"window {t_from:.6e} to {t_to:.6e} s is outside the record {t[0]:.6e} to {t[-1]:.6e} s")

    # Add the window ends as samples
    inside = (t > t_from) & (t < t_to)
    times = np.concatenate([[t_from], t[inside], [t_to]])
    values = np.interp(times, t, v)
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1])) / 2 / (t_to - t_from))


def phase_widths(t, v, level):
    """Return the durations of the complete high and low phases."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    times = np.concatenate([rises, falls])
    rising = np.concatenate([np.ones(rises.size, bool), np.zeros(falls.size, bool)])
    order = np.argsort(times, kind="stable")
    times, rising = times[order], rising[order]
    widths = np.diff(times)
    return widths[rising[:-1]], widths[~rising[:-1]]


def min_phase_pct(t, v, level, period):
    """Return the shortest high or low phase in percent of period."""
    if not period > 0:
        raise ValueError(f"period must be positive, got {period}")
    high, low = phase_widths(t, v, level)
    if high.size == 0 or low.size == 0:
        raise ValueError(f"needs a complete high and low phase, found {high.size} high and {low.size} low")
    return 100.0 * min(high.min(), low.min()) / period


def _nearest_offsets(ref_edges, fb_edges):
    """Return fb - ref per reference edge, NaN where no fb edge is within half a period."""
    if ref_edges.size < 2:
        raise ValueError(f"{ref_edges.size} reference edges, needs at least 2 to know the period")
    if fb_edges.size == 0:
        raise ValueError("no feedback edges")
    half_period = 0.5 * np.median(np.diff(ref_edges))

    after = np.searchsorted(fb_edges, ref_edges)
    before = np.clip(after - 1, 0, fb_edges.size - 1)
    after = np.clip(after, 0, fb_edges.size - 1)
    lead = fb_edges[before] - ref_edges
    lag = fb_edges[after] - ref_edges
    offset = np.where(np.abs(lead) <= np.abs(lag), lead, lag)
    return np.where(np.abs(offset) <= half_period, offset, np.nan)


def offsets(ref_edges, fb_edges):
    """Return the signed fb - ref offset for every reference edge."""
    ref_edges = _edges(ref_edges, "reference")
    fb_edges = _edges(fb_edges, "feedback")
    offset = _nearest_offsets(ref_edges, fb_edges)
    missing = np.isnan(offset)
    if np.any(missing):
        first = ref_edges[np.argmax(missing)]
        raise ValueError(
            f"{int(missing.sum())} reference edges have no feedback edge within half a period, first at {first:.6e} s"
        )
    return offset


def lock(ref_edges, fb_edges, vco_edges, n, cycles=64, tol=100e-12, t_end=None):
    """Return the lock verdict over the last cycles reference periods before t_end."""
    ref_edges = _edges(ref_edges, "reference")
    fb_edges = _edges(fb_edges, "feedback")
    vco_edges = _edges(vco_edges, "VCO")
    n = _count(n, "n")
    cycles = _count(cycles, "cycles")
    if not tol > 0:
        raise ValueError(f"tol must be positive, got {tol}")
    if vco_edges.size == 0:
        raise ValueError("no VCO edges")

    # Select the window
    if t_end is not None:
        ref_edges = ref_edges[ref_edges <= t_end]
    if ref_edges.size < cycles + 1:
        raise ValueError(f"{ref_edges.size} reference edges before the end time, needs {cycles + 1}")
    window = ref_edges[-(cycles + 1):]

    # Check every phase offset
    offset = _nearest_offsets(window, fb_edges)
    if np.any(np.isnan(offset)):
        worst = math.inf
    else:
        worst = float(offset[np.argmax(np.abs(offset))])

    # Start the VCO count half a VCO period before the VCO edge nearest the first
    # reference edge, because that edge can jitter to either side of the reference.
    span = window[-1] - window[0]
    nearest = vco_edges[np.argmin(np.abs(vco_edges - window[0]))]
    start = nearest - 0.5 * span / (cycles * n)
    vco_cycles = int(np.count_nonzero((vco_edges >= start) & (vco_edges < start + span)))

    locked = int(abs(worst) <= tol and vco_cycles == cycles * n)
    return LockResult(locked, worst, vco_cycles)


def spur_dbc(t, v, t0, f_ref, n, cycles=16):
    """Return the largest reference spur in dBc and the strongest bin's frequency."""
    t, v = _trace(t, v)
    n = _count(n, "n")
    cycles = _count(cycles, "cycles")
    if not f_ref > 0:
        raise ValueError(f"f_ref must be positive, got {f_ref}")
    span = cycles / f_ref
    if t0 < t[0] or t0 + span > t[-1]:
        raise ValueError(
            f"record {t[0]:.6e} to {t[-1]:.6e} s does not hold {cycles} reference periods from {t0:.6e} s"
        )

    # Resample coherently and remove the mean
    carrier_bin = cycles * n
    points = carrier_bin * POINTS_PER_CYCLE
    uniform = t0 + np.arange(points) * (span / points)
    record = np.interp(uniform, t, v)
    record -= record.mean()

    # Compare the reference sidebands with the carrier
    spectrum = np.abs(np.fft.rfft(record))
    carrier = spectrum[carrier_bin]
    if not carrier > 0:
        raise ValueError("no output carrier in the record")
    spur = max(spectrum[carrier_bin - cycles], spectrum[carrier_bin + cycles])
    if not spur > 0:
        raise ValueError("reference sidebands are exactly zero")
    strongest = 1 + int(np.argmax(spectrum[1:]))
    return SpurResult(20.0 * math.log10(spur / carrier), strongest / span)


def _fourier(t, v, t0, span, frequencies):
    """Fourier integrals over t0 to t0 + span of the record taken as linear between its samples."""
    inside = (t > t0) & (t < t0 + span)
    times = np.concatenate([[t0], t[inside], [t0 + span]])
    values = np.interp(times, t, v)
    start = times[:-1] - t0
    width = np.diff(times)
    slope = np.diff(values) / width
    lines = []
    for frequency in frequencies:
        omega = 2 * math.pi * frequency
        turn = np.exp(-1j * omega * width)

        # Integrals of exp(-jwt) and of t*exp(-jwt) over each segment, t from the segment's start
        flat = (1 - turn) / (1j * omega)
        ramp = (turn * (1 + 1j * omega * width) - 1) / omega**2
        lines.append(np.sum(np.exp(-1j * omega * start) * (values[:-1] * flat + slope * ramp)))
    return np.array(lines)


def windowed_spur_dbc(t, v, t0, f_ref, n, cycles=16):
    """Return the larger reference sideband in dBc over cycles reference periods from t0, and the output's frequency.

    The record is windowed by a Hann window over exactly cycles reference periods and its lines are
    the exact Fourier integrals of the record taken as linear between samples, so no resampling
    aliases the output's harmonics onto the sidebands.
    """
    t, v = _trace(t, v)
    n = _count(n, "n")
    cycles = _count(cycles, "cycles")
    if not f_ref > 0:
        raise ValueError(f"f_ref must be positive, got {f_ref}")
    if cycles < 2:
        raise ValueError(f"needs at least 2 reference periods to part the sidebands from the carrier, got {cycles}")
    span = cycles / f_ref
    if t0 < t[0] or t0 + span > t[-1]:
        raise ValueError(
            f"record {t[0]:.6e} to {t[-1]:.6e} s does not hold {cycles} reference periods from {t0:.6e} s"
        )

    # The output must run at n*f_ref to within half a bin, or its lines miss the bins
    inside = (t >= t0) & (t <= t0 + span)
    level = 0.5 * (v[inside].max() + v[inside].min())
    rises = crossings(t, v, level, "rise")
    rises = rises[(rises >= t0) & (rises <= t0 + span)]
    if rises.size < 2:
        raise ValueError(f"no output carrier in the record: {rises.size} rising edges in the window")
    carrier_hz = (rises.size - 1) / (rises[-1] - rises[0])
    if abs(carrier_hz - n * f_ref) > 0.5 / span:
        raise ValueError(f"the output runs at {carrier_hz:.6g} Hz, over half a bin from {n} x {f_ref:.6g} Hz")

    # A Hann window over exactly cycles reference periods. In lock the output repeats every reference
    # period, so its lines sit on bins, where the window reads carrier and sidebands alike; what is left
    # of the settling does not, and it leaks into the sidebands as 1/k^3 rather than 1/k unwindowed.
    carrier_bin = cycles * n
    centres = [carrier_bin - cycles, carrier_bin, carrier_bin + cycles]
    bins = [centre + offset for centre in centres for offset in (-1, 0, 1)]
    raw = _fourier(t, v, t0, span, [b / span for b in bins]).reshape(3, 3)
    lower, carrier, upper = np.abs(0.5 * raw[:, 1] - 0.25 * raw[:, 0] - 0.25 * raw[:, 2])
    if not carrier > 0:
        raise ValueError("no output carrier in the record")
    spur = max(lower, upper)
    if not spur > 0:
        raise ValueError("reference sidebands are exactly zero")
    return SpurResult(20.0 * math.log10(spur / carrier), float(carrier_hz))


def settle_time(ref_edges, fb_edges, tol, t_end=None, hold=16):
    """Return the reference edge time from which every offset stays within tol, else None."""
    ref_edges = _edges(ref_edges, "reference")
    fb_edges = _edges(fb_edges, "feedback")
    hold = _count(hold, "hold")
    if not tol > 0:
        raise ValueError(f"tol must be positive, got {tol}")
    if t_end is not None:
        ref_edges = ref_edges[ref_edges <= t_end]

    # Treat a missing feedback edge as out of tolerance
    offset = _nearest_offsets(ref_edges, fb_edges)
    outside = ~(np.abs(offset) <= tol)
    first_settled = int(np.flatnonzero(outside)[-1]) + 1 if np.any(outside) else 0
    if ref_edges.size - first_settled < hold:
        return None
    return float(ref_edges[first_settled])
