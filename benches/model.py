#!/usr/bin/env python3
# SHRIKE model bench
import argparse
import csv
import math
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import loop  # noqa: E402
import measure  # noqa: E402
import model_noise  # noqa: E402
from bench import Bench  # noqa: E402
from loop_full import icp_reset_fields, netlist_text, preset_deck  # noqa: E402

F_REF = loop.F_REF
N_VALUES = range(12, 19)
N_DRIFT = (12, 18)
N_ISF = 15
WINDOW = (0.65, 0.90)
INNER_POINTS = 2
MERGE = 0.015
MODEL = ROOT / "build" / "model" / "shrike_model"
REGISTERS = ROOT / "rtl" / "shrike_pkg.sv"

# Tuning decks
SETTLE = 5e-9
CYCLES_PRESET = 4
CYCLES_WINDOW = 4
STEPS_PRESET = 25
STEPS_WINDOW = 45

# The last measured edge comes at most cycles + 2 periods after SETTLE. A record runs STOP_EDGES
# periods beyond that at the lowest frequency a point is given, and a point that still stops short
# runs again longer, at most RERUNS times.
STOP_EDGES = 0.2
RERUNS = 2

# Lowest likely frequencies of the end bands at the preset, where the model bench of ec06035 gave 0.84
# and 0.28 GHz at slow_cold, its slowest corner
END_GUESS = {0: 0.8e9, 31: 0.27e9}

# Margins under the estimate: the inner bands from the ends (within 1.7% at tt and fast_hot, model bench
# on the tree of commit bae38ba), the first window row from the slope guesses,
# the other window rows from the first row's shape
MARGIN_BANDS = 0.06
MARGIN_GUESS_BELOW = 0.25
MARGIN_GUESS_ABOVE = 0.2
MARGIN_SHAPE = 0.06

# Brackets of the window points assume d ln f / dV near 5 per volt, as measured on the first cut
SLOPE_GUESS = 5.0
# Below the preset the ring nears its threshold, and d ln f/dV reaches 7.5/V at slow_cold
SLOPE_BELOW = 6.5

# The logic's band search: a binary search from band 16 over 64 reference cycles a step, then the
# final band and its neighbour towards N*fref over 256 cycles
SEARCH_START = 16
SEARCH_STEPS = 5
SEARCH_COUNT = 64

# A count can fall either way within one count of SEARCH_COUNT, and the table's preset point of a band
# with a row comes from the window sweep, which reads up to 0.2% above the preset sweep. The search
# follows both branches where f/(N*fref) - 1 lies within these bounds. On the ends' estimate of the
# bands, within 1.7% of the measurements, it takes bounds 1% wider, and a band that the estimate missed
# is measured in the next round.
SEARCH_TIE = (-0.015, 1 / SEARCH_COUNT + 0.015)
SEARCH_TIE_GUESS = (-0.025, 1 / SEARCH_COUNT + 0.025)
SEARCH_ROUNDS = 4

# The divider deck's lowest frequency against the table's at the N = 18 lock point
DIVIDER_LOW = 0.95

# Each temperature end runs its inner bands and its window points as two decks side by side
SWEEP_PARTS = 2

# Impulse sensitivity transient
KICKS = 24

# Kicks 4.618 periods apart step round the cycle by the golden ratio, so they cover it evenly
KICK_SPACING = 3 + (1 + math.sqrt(5)) / 2
KICK_SETTLE = 2

# A kick of 1% of the node's charge swing keeps the phase response linear and still moves the
# following edges by about a picosecond, far above the solver's scatter at 200 steps a cycle.
KICK_SHARE = 0.01
KICK_WIDTH = 10e-12
KICK_RAMP = 2e-12
ISF_STEPS = 200
ISF_LEAD = 4

# The stages are taken as equal, so the output node's ISF and noise stand for all three nodes
RING_NODES = 3

# Noise decks
NOISE_SWEEP = "dec 4 1e3 1e8"

# The ring noise deck finds its 24 operating points by source stepping alone. Gmin stepping took five
# times the iterations at tt, slow, fast and fast_hot, and both give the same spectra to 2 ppm at all
# five corners.
RING_NOISE_OPTRAN = "optran 1 0 1 1n 1u 0"
REG_FIT_MAX = 1e7
REF_NOISE = -150.0

# Model runs
MISSING_BAND = re.compile(r"the ring (runs|drifts) in band (\d+), which the (second )?tuning table does not hold")
MISSING_POINT = re.compile(r"the ring runs in band (\d+) at vreg \S+ V, on tune_vreg point (\d+) \(\S+ V\), "
                           r"which the (second )?tuning table marks as not measured")
MISSING_ROW = re.compile(r"the ring runs in band (\d+) at vreg \S+ V with the filter's preset low, which the "
                         r"(second )?tuning table holds at the preset alone")

# Each round measures the bands and window points that the model's runs stopped on, in the order they
# reach them, and a run can need its final band, the points on either side of its row and the start band's
MODEL_ROUNDS = 8
NOISE_SEED = 1
NOISE_CYCLES = 65536
OFFSETS = [1e4, 2e4, 5e4, 1e5, 2e5, 5e5, 1e6, 2e6, 5e6, 1e7, 2.5e7]
SOURCES = ["ref", "pump", "resistor", "regulator", "ring"]

BENCH = Bench("model")
fail, note, figure, run_deck = BENCH.fail, BENCH.note, BENCH.figure, BENCH.run_deck


def children_cpu():
    """CPU seconds of the ngspice and model runs that this bench has reaped so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


class Timer:
    """The bench's part timer, which also keeps the part's CPU seconds in its decks and model runs."""

    def __init__(self, part):
        self.part = part
        self.wall = BENCH.timer(part)

    def __enter__(self):
        self.cpu = children_cpu()
        self.wall.__enter__()
        return self

    def __exit__(self, *exc):
        self.wall.__exit__(*exc)
        BENCH.times[f"{self.part} CPU"] = children_cpu() - self.cpu


def deck_values(output, names):
    """The 'name = number' lines that a deck printed for every name; a missing one ends the bench."""
    try:
        found, _ = model_noise.read_figures(
            "\n".join(line for line in output.splitlines() if model_noise.FIGURE.match(line)), names)
    except ValueError as error:
        fail(f"deck output: {error}")
    return [found[name] for name in names]


def register_resets(path=REGISTERS):
    """Reset values of icp_base, icp_scale and band_offset, read from the logic's package."""
    if not Path(path).is_file():
        raise ValueError(f"{path} is missing")
    return icp_reset_fields(path)


def register_code(n, band, resets):
    """Pump code of the logic: icp_base + icp_scale*N*(band_offset + band)/1024, clamped to 1 to 63."""
    product = resets["icp_scale"] * n * (resets["band_offset"] + band) // 1024
    return min(63, max(1, resets["icp_base"] + product))


def other_temperature(temperature):
    return -40.0 if temperature > 50 else 125.0


def header_at(header, temperature, path):
    """A copy of the corner's header at another temperature."""
    text = Path(header).read_text()
    text, count = re.subn(r"^\.temp\s+\S+\s*$", f".temp {temperature:g}", text, flags=re.M | re.I)
    if count != 1:
        fail(f"{header} holds {count} .temp lines, expected 1")
    Path(path).write_text(text)
    return str(path)


def sources(prefix, number, width, vdd):
    return loop.constant_sources(prefix, number, width, vdd)


# Tuning table

OSCILLATOR = """.include {header}
.include {stdcells}
.include cells.spice
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vbias bias_en 0 {vdd}
vctrl vctrl 0 {vctrl:.6f}
{bands}
xbias bias_en ib_pump ib_reg ib_shift vdda 0 bias
rpump ib_pump 0 30k
xregulator vctrl vreg bias_en ib_reg vdda 0 regulator
vring vreg ring_supply 0
xring ring_supply band0 band1 band2 band3 band4 ring_out 0 ring
xshifter ring_out vco ib_shift vreg vddd 0 shifter
xprescaler vco mod prescaled vddd 0 prescaler
cgate vco 0 10f
vmod mod 0 0
cprescaled prescaled 0 5f
{shunt}

* Hold the ring's output at 0 through the operating point, so that the odd ring starts from one
* DC state and not from its metastable one. The switch opens at the first step.
vringhold ringhold 0 pwl(0 1 1p 1 2p 0)
sringstart ring_out 0 ringhold 0 ring_start
.model ring_start sw(vt=0.5 vh=0.1 ron=1 roff=1e15)
"""


def oscillator(header, vdd, band, vctrl):
    return OSCILLATOR.format(header=header, stdcells=loop.STDCELLS, vdd=vdd, vctrl=vctrl,
                             bands=sources("band", band, 5, vdd), shunt=loop.SHUNT)


class SweepPoint(NamedTuple):
    """One transient of a sweep deck: its band, control voltage, steps, stop time and plausible range."""

    band: int
    vctrl: float
    t_max: float
    t_stop: float
    f_low: float
    f_high: float


def sweep_point(band, vctrl, expected, f_low, f_high, steps, cycles, margin, f_step=None):
    """A point whose stop time covers the measured edges at down to (1 - margin) of the expected frequency.

    The time step is tied to f_step, by default f_high, the top of the point's plausible range.
    """
    t_stop = SETTLE + (cycles + 2 + STOP_EDGES) / ((1 - margin) * expected)
    return SweepPoint(band, vctrl, 1 / (steps * (f_step or f_high)), t_stop, f_low, f_high)


def sweep_deck(header, vdd, points, name):
    """One deck that runs a transient for each point and writes the ring's output, vreg and current."""
    lines = ["set num_threads=1", loop.OPTRAN, "option method=trap", "set wr_singlescale", "set wr_vecnames",
             "set numdgt=12", "save v(vco) v(vreg) i(vring)"]
    for index, point in enumerate(points):
        lines.append(f"alter vctrl dc = {point.vctrl:.6f}")
        lines += [f"alter vband{bit} dc = {level * vdd}" for bit, level in enumerate(loop.bits(point.band, 5))]
        lines.append(f"tran {point.t_max:.4g} {point.t_stop:.4g} 0 {point.t_max:.4g}")
        lines.append(f"wrdata {name}_{index}.txt v(vco) v(vreg) i(vring)")
        lines.append("destroy all")
    control = "\n".join(lines)
    return f"""ring frequency, vreg and ring current over bands and control voltages
{oscillator(header, vdd, points[0].band, points[0].vctrl)}
.control
{control}
.endc
.end
"""


def meas_rises(t, v, level, td):
    """Rising crossings of level as ngspice's meas ... when ... rise=k td=td counts them.

    Counting starts on the segment that leaves the first sample at or after td, so a crossing inside
    the segment across td is not counted, and a sample on the level counts as crossed.
    """
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2 or not np.all(np.isfinite(t) & np.isfinite(v)):
        raise ValueError("a record needs matching finite time and value arrays of two samples or more")
    if np.any(np.diff(t) <= 0):
        raise ValueError("record time does not increase")
    start = int(np.searchsorted(t, td))
    rises = []
    above = v[start] >= level if start < t.size else False
    for index in range(start + 1, t.size):
        if not above and v[index] >= level:
            t0, t1, v0, v1 = t[index - 1], t[index], v[index - 1], v[index]
            rises.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
            above = True
        elif above and v[index] <= level:
            above = False
    return np.array(rises)


def meas_average(t, v, t_from, t_to):
    """Mean of v as ngspice's meas ... avg from= to= gives it: the trapezoids of the samples inside."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    inside = (t >= t_from) & (t <= t_to)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two samples from {t_from:.6e} to {t_to:.6e} s")
    t, v = t[inside], v[inside]
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (t[-1] - t[0]))


def ring_figures(path, level, settle, cycles):
    """Frequency, mean vreg and mean ring current over cycles periods from the second rising edge after settle.

    The edges and means follow ngspice's meas, so a point reads as it did when its deck measured it.
    Returns (frequency, vreg, current, None) when the record holds the edges, and (None, None, None,
    period) when it stops short, with the period of the edges it holds (None for fewer than two).
    """
    waves = measure.read_wrdata(path, ["v(vco)", "v(vreg)", "i(vring)"])
    edges = meas_rises(*waves["v(vco)"], level, settle)
    if edges.size < cycles + 2:
        period = float(np.mean(np.diff(edges))) if edges.size >= 2 else None
        return None, None, None, period
    first, last = float(edges[1]), float(edges[cycles + 1])
    return (cycles / (last - first), meas_average(*waves["v(vreg)"], first, last),
            meas_average(*waves["i(vring)"], first, last), None)


def run_sweep(folder, name, header, vdd, points, cycles):
    """Run a sweep deck and return TunePoints in the order of the points.

    Points whose records stop before their last edge run again in a rerun deck, with a stop time from
    the period they did show (or twice the old one), up to RERUNS times.
    """
    found = [None] * len(points)
    waiting = list(range(len(points)))
    current = list(points)
    for attempt in range(RERUNS + 1):
        deck = name if attempt == 0 else f"{name}_rerun{attempt}"
        run_deck(folder, deck, sweep_deck(header, vdd, [current[index] for index in waiting], deck))
        short = []
        for slot, index in enumerate(waiting):
            try:
                frequency, vreg, ring_current, period = ring_figures(folder / f"{deck}_{slot}.txt", vdd / 2, SETTLE,
                                                                     cycles)
            except ValueError as error:
                fail(f"{deck}: {error}")
            if frequency is None:
                stop = current[index].t_stop
                longer = SETTLE + (cycles + 2 + STOP_EDGES) * period / 0.9 if period else 2 * stop
                current[index] = current[index]._replace(t_stop=max(longer, 1.5 * stop))
                short.append(index)
                continue
            point = current[index]
            if not 0.8 * point.f_low < frequency < 1.2 * point.f_high:
                fail(f"{deck}: band {point.band} at {point.vctrl:.4f} V runs at {frequency / 1e6:.1f} MHz, outside "
                     f"the deck's {point.f_low / 1e6:.0f} to {point.f_high / 1e6:.0f} MHz")
            found[index] = loop.TunePoint(point.vctrl, frequency, vreg, ring_current)
        if short:
            note(f"{deck}: {len(short)} of {len(waiting)} points stopped before their last edge, run again longer")
        waiting = short
        if not waiting:
            return found
    fail(f"{name}: {len(waiting)} points still stop before their last edge after {RERUNS} longer runs")


def run_sweeps(folder, name, header, vdd, points, cycles, parts=SWEEP_PARTS):
    """run_sweep on contiguous parts of the points side by side; every point has its own operating point."""
    size = math.ceil(len(points) / parts)
    chunks = [points[start:start + size] for start in range(0, len(points), size)]
    names = [name] + [f"{name}_part{part + 1}" for part in range(1, len(chunks))]
    found = side_by_side(*(lambda chunk=chunk, deck=deck: run_sweep(folder, deck, header, vdd, chunk, cycles)
                           for chunk, deck in zip(chunks, names)))
    return [point for part in found for point in part]


def search_bands(frequency, n_values, tie=SEARCH_TIE):
    """Bands that the logic's search can count for each N, and the bands it needs that are not known.

    frequency(band) gives the band's frequency at the preset, or None for a band not measured, where
    a walk stops. Where f/(N*fref) - 1 lies within tie the count can go either way, so both branches
    are followed, and both neighbours of every final band are taken.
    """
    counted, unknown = set(), set()

    def known(band):
        found = frequency(band)
        if found is None:
            unknown.add(band)
            return None
        if not (math.isfinite(found) and found > 0):
            raise ValueError(f"band {band} has frequency {found}")
        counted.add(band)
        return found

    for n in n_values:
        walks = [(SEARCH_START, 0)]
        while walks:
            band, step = walks.pop()
            found = known(band)
            if found is None:
                continue
            if step == SEARCH_STEPS:
                for neighbour in (band - 1, band + 1):
                    if 0 <= neighbour <= 31:
                        known(neighbour)
                continue

            # A slow ring clears the bit, a fast one keeps it, and the next bit is set either way
            bit = SEARCH_STEPS - 1 - step
            following = (1 << (bit - 1)) if bit > 0 else 0
            error = found / (n * F_REF) - 1
            if error <= tie[1]:
                walks.append(((band & ~(1 << bit)) | following, step + 1))
            if error >= tie[0]:
                walks.append((band | following, step + 1))
    return counted, unknown - counted


def bracket_gaps(at_preset, n_values):
    """Bands between the measured bands on either side of N*fref where those two are not neighbours."""
    bands = sorted(at_preset)
    gaps = set()
    for n in n_values:
        target = n * F_REF
        for faster, slower in zip(bands, bands[1:]):
            if at_preset[faster].frequency >= target > at_preset[slower].frequency and slower - faster > 1:
                gaps.add((faster + slower) // 2)
    return gaps


def band_estimate(at_preset, band):
    """A band's frequency at the preset from the ends, taking the period as linear in the band."""
    fastest, slowest = at_preset[0].frequency, at_preset[31].frequency
    step = (1 / slowest - 1 / fastest) / 31
    return 1 / (1 / fastest + band * step)


def preset_points(folder, name, header, vdd, preset, at_preset, bands):
    """Measure bands at the preset, bracketed from the ends' estimate, and add them to at_preset."""
    points = []
    for band in bands:
        expected = band_estimate(at_preset, band)
        points.append(sweep_point(band, preset, expected, 0.85 * expected, 1.2 * expected, STEPS_PRESET,
                                  CYCLES_PRESET, MARGIN_BANDS))
    at_preset.update(zip(bands, run_sweeps(folder, name, header, vdd, points, CYCLES_PRESET)))


def preset_sweep(folder, name, header, vdd, preset, n_values):
    """The bands that the logic's search can count for n_values, at the filter's preset.

    The ends run first. The search is then walked on their estimate of every band, and the bands it
    reaches are measured, and walked again on the measurements until it needs no other band.
    """
    ends = run_sweep(folder, f"{name}_ends", header, vdd,
                     [sweep_point(0, preset, END_GUESS[0], 0.3e9, 3.0e9, STEPS_PRESET, CYCLES_PRESET, 0),
                      sweep_point(31, preset, END_GUESS[31], 0.08e9, 1.5e9, STEPS_PRESET, CYCLES_PRESET, 0)],
                     CYCLES_PRESET)
    if not ends[0].frequency > ends[1].frequency:
        fail(f"{name}: band 0 ({ends[0].frequency / 1e6:.1f} MHz) is not faster than band 31 "
             f"({ends[1].frequency / 1e6:.1f} MHz)")
    at_preset = {0: ends[0], 31: ends[1]}

    # Walk the search on the estimates, then on the measurements
    try:
        wanted, _ = search_bands(
            lambda band: at_preset[band].frequency if band in at_preset else band_estimate(at_preset, band),
            n_values, SEARCH_TIE_GUESS)
        for attempt in range(SEARCH_ROUNDS + 1):
            wanted = sorted(set(wanted) - set(at_preset))
            if not wanted:
                return at_preset
            if attempt == SEARCH_ROUNDS:
                break
            deck = f"{name}_bands" if attempt == 0 else f"{name}_more{attempt}"
            preset_points(folder, deck, header, vdd, preset, at_preset, wanted)
            _, unknown = search_bands(lambda band: at_preset[band].frequency if band in at_preset else None,
                                      n_values)
            wanted = unknown | bracket_gaps(at_preset, n_values)
    except ValueError as error:
        fail(f"{name}: {error}")
    fail(f"{name}: the search still needs bands {wanted} after {SEARCH_ROUNDS} rounds")


def window_points(preset):
    """Window ends, evenly spaced inner points and the preset, merged where closer than MERGE."""
    grid = list(np.linspace(WINDOW[0], WINDOW[1], INNER_POINTS + 2))
    points = [preset]
    for vctrl in grid:
        if all(abs(vctrl - taken) > MERGE for taken in points):
            points.append(float(vctrl))
    return sorted(points)


def nearest_band(at_preset, n):
    """Band whose frequency at the preset is nearest N*fref, which the search keeps."""
    target = n * F_REF
    return min(at_preset, key=lambda band: (abs(at_preset[band].frequency - target), band))


def candidate_bands(at_preset, n, margin=0.01):
    """The band nearest N*fref at the preset, and the one across N*fref where the two are near a tie.

    The search compares counts over 256 cycles, and the model's table takes the preset point of a
    measured row from the window sweep, so a tie within a percent can go either way.
    """
    target = n * F_REF
    above = [band for band in at_preset if at_preset[band].frequency >= target]
    below = [band for band in at_preset if at_preset[band].frequency < target]
    sides = []
    if above:
        sides.append(min(above, key=lambda band: at_preset[band].frequency))
    if below:
        sides.append(max(below, key=lambda band: at_preset[band].frequency))
    distance = {band: abs(at_preset[band].frequency - target) for band in sides}
    nearest = min(sides, key=lambda band: (distance[band], band))
    return {band for band in sides if distance[band] - distance[nearest] < margin * target}


def window_guess(at_preset, band, vctrl, preset):
    """Expected frequency and plausible range of a window point from the slope guesses."""
    f_preset = at_preset[band].frequency
    if vctrl < preset:
        expected = f_preset * math.exp(SLOPE_BELOW * (vctrl - preset))
        return expected, 0.45 * expected, 1.6 * expected
    expected = f_preset * math.exp(SLOPE_GUESS * (vctrl - preset))
    return expected, 0.7 * expected, 1.45 * expected


class Window(NamedTuple):
    """What a temperature end's window points are run from: the reference row's shape and the kept bands."""

    vctrls: list
    preset: float
    at_preset: dict
    shape: dict
    kept: frozenset


def shape_point(window, band, vctrl):
    """A window point read from the reference row's shape, with its step from the top of its margin.

    The rows of kept bands take their step from the top of the plausible range instead.
    """
    _, f_low, f_high = window_guess(window.at_preset, band, vctrl, window.preset)
    expected = window.at_preset[band].frequency * window.shape[vctrl]
    f_step = None if band in window.kept else (1 + MARGIN_SHAPE) * expected
    return sweep_point(band, vctrl, expected, f_low, f_high, STEPS_WINDOW, CYCLES_WINDOW, MARGIN_SHAPE, f_step)


def check_rows(name, rows, near):
    """Every row holds the points next to the preset and speeds up with vctrl."""
    for band, row in rows.items():
        held = {round(point.vctrl, 6) for point in row}
        if not all(round(vctrl, 6) in held for vctrl in near):
            fail(f"{name}: band {band} lacks points about the preset ({sorted(held)} V)")
        frequency = [point.frequency for point in row]
        if any(b <= a for a, b in zip(frequency, frequency[1:])):
            fail(f"{name}: band {band} does not speed up with vctrl ({[round(f / 1e6, 1) for f in frequency]} MHz)")


def window_sweep(folder, name, header, vdd, preset, at_preset, bands, near_bands=(), kept=(), full=()):
    """Rows of the tuning table: the points next to the preset for bands and near_bands, all for full.

    One full row, the middle one of bands, runs first on the slope guesses. Rows of bands scale with
    their frequency at the preset, so that row then gives every other point a close estimate, which
    sets its stop time and its step. The other window points are measured when a model run reaches
    them (more_points).
    """
    vctrls = window_points(preset)
    index = vctrls.index(preset)
    near = vctrls[max(0, index - 1):index + 2]
    reference = sorted(bands)[len(bands) // 2]

    # Run the reference row on the slope guesses
    first = []
    for vctrl in vctrls:
        expected, f_low, f_high = window_guess(at_preset, reference, vctrl, preset)
        margin = MARGIN_GUESS_BELOW if vctrl < preset else MARGIN_GUESS_ABOVE
        first.append(sweep_point(reference, vctrl, expected, f_low, f_high, STEPS_WINDOW, CYCLES_WINDOW, margin))
    rows = {reference: run_sweep(folder, f"{name}_first", header, vdd, first, CYCLES_WINDOW)}
    shape = {vctrl: point.frequency / at_preset[reference].frequency for vctrl, point in zip(vctrls, rows[reference])}
    window = Window(vctrls, preset, at_preset, shape, frozenset(kept))

    # Run every other point on the reference row's shape
    others = [shape_point(window, band, vctrl)
              for band in sorted((set(bands) | set(near_bands) | set(full)) - {reference})
              for vctrl in (vctrls if band in full else near)]
    found = run_sweeps(folder, name, header, vdd, others, CYCLES_WINDOW) if others else []
    for point, result in zip(others, found):
        rows.setdefault(point.band, []).append(result)
    rows = dict(sorted(rows.items()))
    check_rows(name, rows, near)
    return window, rows


def more_points(folder, name, header, vdd, window, rows, wanted):
    """Measure the window points (band, index) that the model's runs reached, and add them to rows.

    An index of None starts the band's row with the points about the preset.
    """
    preset = window.vctrls.index(window.preset)
    near = window.vctrls[max(0, preset - 1):preset + 2]
    requests = {}
    for band, index in wanted:
        if index is None:
            if band in rows:
                fail(f"{name}: band {band} has a row, which the model reports as measured at the preset alone")
            requests.setdefault(band, set()).update(near)
            continue
        if band not in rows and (band, None) not in wanted:
            fail(f"{name}: band {band} has no row over the window, so point {index} cannot be added")
        vctrl = window.vctrls[index]
        if any(abs(point.vctrl - vctrl) < 1e-9 for point in rows.get(band, [])):
            fail(f"{name}: band {band} already holds {vctrl:.4f} V, which the model reports as not measured")
        requests.setdefault(band, set()).add(vctrl)
    points = [shape_point(window, band, vctrl) for band in sorted(requests) for vctrl in sorted(requests[band])]
    for point, result in zip(points, run_sweeps(folder, name, header, vdd, points, CYCLES_WINDOW)):
        rows[point.band] = sorted(rows.get(point.band, []) + [result], key=lambda measured: measured.vctrl)
    rows_sorted = dict(sorted(rows.items()))
    rows.clear()
    rows.update(rows_sorted)
    check_rows(name, rows, near)


def bracket_row(folder, name, header, vdd, window, rows, band, n):
    """The lock point of band at N, measuring outer window points of a partial row until they hold it."""
    for attempt in range(len(window.vctrls)):
        found = lock_point(rows[band], n)
        if found is not None:
            return found
        held = [index for index, vctrl in enumerate(window.vctrls)
                if any(abs(point.vctrl - vctrl) < 1e-9 for point in rows[band])]
        below = rows[band][0].frequency > n * F_REF
        outer = min(held) - 1 if below else max(held) + 1
        if not 0 <= outer < len(window.vctrls):
            return None
        more_points(folder, f"{name}{attempt + 1}", header, vdd, window, rows, {(band, outer)})
    return None


def lock_point(row, n):
    """vctrl at which a band's row runs at N*fref, interpolated inside the window."""
    target = n * F_REF
    frequency = [point.frequency for point in row]
    if not frequency[0] <= target <= frequency[-1]:
        return None
    return loop.interpolate(row, "vctrl", target, by="frequency")


class Table:
    """Tuning of one temperature: every band at the preset and full rows for the bands that lock."""

    def __init__(self, preset, at_preset, vctrls, rows):
        self.preset = preset
        self.at_preset = at_preset
        self.vctrls = vctrls
        self.rows = rows

    def measured(self):
        """The model's marks for every band: 1 at each window point measured, 0 elsewhere.

        A band measured at the preset alone is marked there alone, and the model lets it run only while
        the filter's preset is high, since the logic only counts it during the search.
        """
        marks = {}
        for band in sorted(set(self.at_preset) | set(self.rows)):
            held = {round(point.vctrl, 6) for point in self.rows.get(band, [])} or {round(self.preset, 6)}
            marks[band] = [int(round(vctrl, 6) in held) for vctrl in self.vctrls]
        return marks

    def reg_offset(self):
        return float(np.mean([point.vreg - point.vctrl for row in self.rows.values() for point in row]))

    def band_lines(self, reg_offset):
        """tune_vreg on the window points moved by reg_offset, and a frequency list per band.

        The model holds one vreg grid for every band. A band measured at the preset alone is only
        counted during the search, where vreg sits on the preset point, and the model runs a band with
        a row only between its measured points (measured). Every point not measured takes the shape of
        the nearest row that holds it, scaled to the band's own nearest measured point.
        """
        shapes = {band: {round(point.vctrl, 6): point.frequency for point in row} for band, row in self.rows.items()}
        if not any(len(shape) == len(self.vctrls) for shape in shapes.values()):
            raise ValueError("no band has a full row over the window")
        lines, scaled = {}, []
        for band in sorted(self.at_preset):
            measured = dict(shapes.get(band, {}))
            measured.setdefault(round(self.preset, 6), self.at_preset[band].frequency)
            line = []
            for vctrl in self.vctrls:
                key = round(vctrl, 6)
                if key in measured:
                    line.append(measured[key])
                    continue
                anchor = min(measured, key=lambda v: abs(v - key))
                nearest = min((other for other, shape in shapes.items() if key in shape and anchor in shape),
                              key=lambda other: (abs(other - band), other))
                line.append(measured[anchor] * shapes[nearest][key] / shapes[nearest][anchor])
                scaled.append((band, vctrl, nearest))
            lines[band] = line
        return [vctrl + reg_offset for vctrl in self.vctrls], lines, scaled


# Impulse sensitivity of the ring

def stage_input(netlist_path, port="out"):
    """Gate node of the stage that drives the ring's output, read from the ring's subcircuit."""
    text = Path(netlist_path).read_text()
    block = re.search(r"^\.subckt\s+ring\s+(.*?)$(.*?)^\.ends\b", text, re.M | re.S | re.I)
    if not block:
        fail(f"{netlist_path} holds no .subckt ring")
    ports = block.group(1).split()
    gates = set()
    for line in block.group(2).splitlines():
        fields = line.split(";")[0].split()
        if len(fields) < 6 or fields[0][0].lower() not in "xm":
            continue
        drain, gate, source, model = fields[1], fields[2], fields[3], fields[5].lower()
        if drain == port and ("nmos" in model or "pmos" in model) and source in (ports[0], ports[-1]):
            gates.add(gate)
    if len(gates) != 1:
        fail(f"the ring's output is driven from {sorted(gates)}, expected one stage input")
    return gates.pop()


def isf_deck(header, vdd, band, vctrl, period, charge, kicks, gate, t_stop):
    """The ring at one point with charge kicks into its output, or with none for a probe of its period."""
    width = KICK_WIDTH - KICK_RAMP
    amplitude = charge / width
    points = ["0 0"]
    for kick in kicks:
        start = kick - KICK_WIDTH / 2
        points.append(f"{start:.6e} 0 {start + KICK_RAMP:.6e} {amplitude:.6e} "
                      f"{start + width:.6e} {amplitude:.6e} {start + width + KICK_RAMP:.6e} 0")
    quiet = kicks[0] - period if len(kicks) else t_stop
    t_max = period / ISF_STEPS
    return f"""ring impulse sensitivity from small charge kicks at different phases of the cycle
{oscillator(header, vdd, band, vctrl)}
* charge kicks into the ring's output
ikick 0 ring_out pwl({" ".join(points)})

.tran {t_max:.4g} {t_stop:.6g} 0 {t_max:.4g}
.control
set num_threads=1
{loop.OPTRAN}
option method=trap
save v(ring_out) v(xring.{gate}) v(ring_supply) i(vring)
run
meas tran ring_current avg i(vring) from={SETTLE:.4g} to={quiet:.6g}
print ring_current
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata isf.txt v(ring_out) v(xring.{gate}) v(ring_supply)
.endc
.end
"""


def isf_run(folder, name, header, vdd, band, vctrl, period, charge, kicks, gate, t_stop):
    """Run one ISF deck; the ring's current, its waveforms and its rising edges after the settling."""
    output = run_deck(folder, name, isf_deck(header, vdd, band, vctrl, period, charge, kicks, gate, t_stop))
    current, = deck_values(output, ["ring_current"])
    names = ["v(ring_out)", f"v(xring.{gate})", "v(ring_supply)"]
    try:
        waves = measure.read_wrdata(folder / "isf.txt", names)
    except ValueError as error:
        fail(f"{name} deck: {error}")
    t, out = waves["v(ring_out)"]
    settled = t > SETTLE
    level = (out[settled].max() + out[settled].min()) / 2
    edges = measure.crossings(t, out, level, "rise")
    edges = edges[edges > SETTLE]
    if edges.size < 4:
        fail(f"{name} deck: {edges.size} ring edges after the settling")
    return current, [waves[name] for name in names], edges


def measure_isf(folder, header, vdd, band, point, gate):
    """Gamma(x) of the ring's output node from one transient of kicks, and the bias at each kick phase."""
    q_estimate = point.current / (RING_NODES * point.frequency)
    charge = KICK_SHARE * q_estimate

    # Probe the period at the kick deck's own time step, since the kicks' phases hang on it
    guess = 1 / point.frequency
    _, _, edges = isf_run(folder, "isf_probe", header, vdd, band, point.vctrl, guess, charge, [], gate,
                          SETTLE + (ISF_LEAD + 8) * guess)
    period = float(np.mean(np.diff(edges)))
    kicks = SETTLE + period * (ISF_LEAD + KICK_SPACING * np.arange(KICKS))
    current, waves, edges = isf_run(folder, "isf", header, vdd, band, point.vctrl, period, charge, kicks, gate,
                                    kicks[-1] + KICK_SPACING * period)

    # Take q_max as the charge each node swings through a cycle, from the ring's supply current. It
    # scales Gamma only, since the frequency noise depends on Gamma / q_max.
    frequency = 1 / float(np.median(np.diff(edges)))
    q_max = abs(current) / (RING_NODES * frequency)
    try:
        isf = model_noise.impulse_sensitivity(edges, kicks, charge, q_max, KICK_SETTLE)
    except ValueError as error:
        fail(f"isf deck: {error}")

    # Bias of the output stage one cycle before each kick, at the kick's phase
    biases = [tuple(float(np.interp(kick - isf.period, *wave)) for wave in waves) for kick in isf.time]
    with open(folder / "isf.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["phase_rad", "gamma", "v_out", "v_gate", "v_supply"])
        for x, gamma, bias in zip(isf.phase, isf.gamma, biases):
            writer.writerow([f"{x:.5f}", f"{gamma:.5f}", *(f"{v:.5f}" for v in bias)])
    return isf, biases, frequency, charge


# Noise decks

def ring_noise_deck(header, vdd, band, biases, gate):
    """Current noise into the ring's output with the stage's input and output held at each bias point."""
    lines = ["set num_threads=1", RING_NOISE_OPTRAN, "set wr_singlescale", "set wr_vecnames", "set numdgt=12"]
    for index, (v_out, v_gate, v_supply) in enumerate(biases):
        lines += [f"alter vforceout dc = {v_out:.6f}", f"alter vforcegate dc = {v_gate:.6f}",
                  f"alter vsupply dc = {v_supply:.6f}", f"noise v(sense) vforceout {NOISE_SWEEP}",
                  f"setplot noise{2 * index + 1}", f"wrdata ring_noise_{index}.txt onoise_spectrum"]
    control = "\n".join(lines)
    v_out, v_gate, v_supply = biases[0]
    return f"""ring device noise into the output node at bias points of the cycle
.include {header}
.include {loop.STDCELLS}
.include cells.spice
.option sparse
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vbias bias_en 0 {vdd}
{sources("band", band, 5, vdd)}
xbias bias_en ib_pump ib_reg ib_shift vdda 0 bias
rpump ib_pump 0 30k
rreg ib_reg 0 30k

* vreg is held by a source so that only the ring's own devices are counted; the regulator has its own deck
vsupply vreg 0 dc {v_supply:.6f}
xring vreg band0 band1 band2 band3 band4 ring_out 0 ring
xshifter ring_out vco ib_shift vreg vddd 0 shifter
xprescaler vco mod prescaled vddd 0 prescaler
cgate vco 0 10f
vmod mod 0 0
cprescaled prescaled 0 5f

* hold the output stage at the bias point and read the output's short-circuit current
vforceout ring_out 0 dc {v_out:.6f} ac 1
vforcegate xring.{gate} 0 dc {v_gate:.6f}
hsense sense 0 vforceout 1
{loop.SHUNT}

.control
{control}
.endc
.end
"""


def regulator_noise_deck(header, vdd, v_lock, load):
    current, conductance, centre = load
    return f"""regulator noise at vreg referred to vctrl, at the lock-point load
.include {header}
.include {loop.STDCELLS}
.include cells.spice
.option sparse
vdda vdda 0 {vdd}
vhigh high 0 {vdd}
xbias high ib_pump ib_reg ib_shift vdda 0 bias
rpump ib_pump 0 30k
rshift ib_shift 0 30k
vctrl ctrl 0 dc {v_lock:.6f} ac 1
xregulator ctrl vreg high ib_reg vdda 0 regulator

* ring load as a noiseless current line
iring vreg 0 dc {current - conductance * centre:.6g}
gring vreg 0 vreg 0 {conductance:.6g}
{loop.SHUNT}

.control
set num_threads=1
{loop.OPTRAN}
noise v(vreg) vctrl {NOISE_SWEEP}
setplot noise1
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata regulator_noise.txt inoise_spectrum
.endc
.end
"""


def pump_noise_deck(header, vdd, code, v_lock):
    icp_nodes = " ".join(f"icp{index}" for index in range(6))
    return f"""pump output current noise with both sources on
.include {header}
.include {loop.STDCELLS}
.include cells.spice
.option sparse
vdda vdda 0 {vdd}
vhigh high 0 {vdd}
{sources("icp", code, 6, vdd)}
xbias high ib_pump ib_reg ib_shift vdda 0 bias
rreg ib_reg 0 20k
rshift ib_shift 0 20k
xpump high 0 high 0 {icp_nodes} 0 ib_pump ctrl vdda 0 pump

* hold vctrl at the lock point and read the pump's current into it
vout ctrl 0 dc {v_lock:.6f} ac 1
hsense sense 0 vout 1
{loop.SHUNT}

.control
set num_threads=1
{loop.OPTRAN}
noise v(sense) vout {NOISE_SWEEP}
setplot noise1
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata pump_noise.txt onoise_spectrum
.endc
.end
"""


def read_spectrum(path, name, f_max=None):
    """Frequency and power density of one noise spectrum written by wrdata."""
    try:
        f, amplitude = measure.read_wrdata(path, [name])[name]
        keep = f <= f_max if f_max else np.ones_like(f, dtype=bool)
        return f[keep], model_noise.spectrum_density(amplitude[keep])
    except ValueError as error:
        fail(f"noise spectrum: {error}")


def fit(path, name, what, f_max=None):
    try:
        return model_noise.fit_white_flicker(*read_spectrum(path, name, f_max))
    except ValueError as error:
        fail(f"{what}: {error}")


def measure_noise(folder, header, vdd, band, isf, biases, gate, code, v_lock, load):
    run_deck(folder, "ring_noise", ring_noise_deck(header, vdd, band, biases, gate))
    ring = [fit(folder / f"ring_noise_{index}.txt", "onoise_spectrum", f"ring noise at bias point {index}")
            for index in range(len(biases))]
    fm_white, fm_flicker = model_noise.ring_frequency_noise(isf, [w for w, _ in ring], [k for _, k in ring],
                                                            RING_NODES)
    run_deck(folder, "regulator_noise", regulator_noise_deck(header, vdd, v_lock, load))
    reg_white, reg_flicker = fit(folder / "regulator_noise.txt", "inoise_spectrum", "regulator noise", REG_FIT_MAX)
    run_deck(folder, "pump_noise", pump_noise_deck(header, vdd, code, v_lock))
    pump_white, pump_flicker = fit(folder / "pump_noise.txt", "onoise_spectrum", "pump noise")
    return {"ring_fm_white": fm_white, "ring_fm_flicker": fm_flicker,
            "reg_noise_white": reg_white, "reg_noise_flicker": reg_flicker,
            "pump_noise_white": pump_white / code, "pump_noise_flicker": pump_flicker / code}


# Parameter files

UNITS = {**{key: unit for key, unit in loop.agreement.UNITS.items()},
         "temperature": "K", "ring_noise_f": "Hz", "ring_fm_white": "Hz^2/Hz", "ring_fm_flicker": "Hz^2",
         "reg_noise_white": "V^2/Hz", "reg_noise_flicker": "V^2", "pump_noise_white": "A^2/Hz",
         "pump_noise_flicker": "A^2", "ref_noise": "dBc/Hz"}


def write_params(path, title, entries, vreg, bands, band_note, measured=None):
    """Write a parameter file: every scalar with the deck that gave it, the tuning table and its marks."""
    unknown = [key for key, _, _ in entries if key not in UNITS]
    if unknown:
        raise ValueError(f"unknown parameter keys {unknown}")
    for key, found, _ in entries:
        if not math.isfinite(found):
            raise ValueError(f"parameter {key} is {found}")
    lines = [f"# {title}", "#", "# Keys and units:"]
    lines += [f"#   {key:<20} {UNITS[key]}" for key, _, _ in entries]
    lines += ["#   tune_vreg            V", "#   tune_band            Hz, band index first"]
    if measured:
        lines.append("#   tune_measured        1 for a measured point, 0 for one not measured, band index first")
    lines.append("")
    for key, found, source in entries:
        lines += [f"# {source}", f"{key} = {found!r}", ""]
    lines.append(f"# {band_note}")
    lines.append("tune_vreg = " + " ".join(repr(float(v)) for v in vreg))
    for band in sorted(bands):
        lines.append(f"tune_band = {band} " + " ".join(repr(float(f)) for f in bands[band]))
    if measured:
        lines += ["", "# The model runs each band only on segments whose two ends were measured, and a band measured "
                      "at the preset alone only while the filter's preset is high"]
        for band in sorted(measured):
            if band not in bands or len(measured[band]) != len(vreg) or set(measured[band]) - {0, 1}:
                raise ValueError(f"band {band}: marks {measured[band]} do not match the tuning table")
            lines.append(f"tune_measured = {band} " + " ".join(str(mark) for mark in measured[band]))
    Path(path).write_text("\n".join(lines) + "\n")
    try:
        read_back = model_noise.read_params(path)
    except ValueError as error:
        raise ValueError(f"the parameter file just written does not read back: {error}") from None
    if len(read_back.get("tune_band", [])) != len(bands):
        raise ValueError(f"{path}: {len(bands)} bands written, {len(read_back.get('tune_band', []))} read back")
    if len(read_back.get("tune_measured", [])) != len(measured or {}):
        raise ValueError(f"{path}: {len(measured or {})} mark lines written, "
                         f"{len(read_back.get('tune_measured', []))} read back")


# Model runs

def run_model(folder, name, arguments, required, rows_key=None):
    """Run one model command; None and the reason when it exits non-zero, its figures otherwise."""
    command = [str(MODEL), *arguments]
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        return None, f"exit {result.returncode}: {result.stderr.strip()[-300:]}"
    if required is None:
        return result.stdout, None
    try:
        figures, rows = model_noise.read_figures(result.stdout, required, rows_key)
    except ValueError as error:
        fail(f"shrike_model {arguments[0]} ({name}.log): {error}")
    return (figures, rows), None


def worst(values, key=max):
    """The N whose value is worst, the first N among equals."""
    if not values:
        raise ValueError("no values to choose from")
    found = [(n, v) for n, v in values.items() if v is not None and math.isfinite(v)]
    if len(found) != len(values):
        raise ValueError("a value is missing or not finite")
    best = key(v for _, v in found)
    return min(n for n, v in found if v == best), best


def model_arguments(resets):
    return ["--icp-base", str(resets["icp_base"]), "--icp-scale", str(resets["icp_scale"]),
            "--band-offset", str(resets["band_offset"])]


def missing_bands(folder, resets, corner, other_label):
    """Bands and window points that the model's lock and drift runs reach but a file does not hold measured.

    The model stops on such a band or point, so its runs here only look for these stops; the figures
    come from run_the_model. Returns the bands by file and the points (band, index) by file, where an
    index of None asks for a row about the preset in a band measured at the preset alone.
    """
    files = {"corner": str(folder / "model.params"), "other": str(folder / "model_other.params")}
    runs = [(f"model_check_lock_n{n}", ["lock", "--params", files["corner"], "--n", str(n)], "corner", None)
            for n in N_VALUES]
    for search, run, label in (("corner", "other", f"search_{corner}_run_{other_label}"),
                               ("other", "corner", f"search_{other_label}_run_{corner}")):
        runs += [(f"model_check_drift_{label}_n{n}", ["drift", "--params-search", files[search], "--params-run",
                                                      files[run], "--n", str(n)], search, run) for n in N_DRIFT]
    missing = {"corner": set(), "other": set()}
    points = {"corner": set(), "other": set()}
    for name, arguments, search, run in runs:
        found, error = run_model(folder, name, arguments + model_arguments(resets), None)
        if found is None:
            for _, band, second in MISSING_BAND.findall(error):
                missing[run if second else search].add(int(band))
            for band, index, second in MISSING_POINT.findall(error):
                points[run if second else search].add((int(band), int(index)))
            for band, second in MISSING_ROW.findall(error):
                points[run if second else search].add((int(band), None))
    return missing, points


def lock_all(folder, params, resets):
    locks = {}
    arguments = model_arguments(resets)
    for n in N_VALUES:
        found, error = run_model(folder, f"model_lock_n{n}", ["lock", "--params", str(params), "--n", str(n),
                                                              *arguments],
                                 ["band", "icp_code", "vctrl_v", "vreg_v", "lock_us", "relock_us"])
        if found is None:
            note(f"N = {n} does not lock in the model ({error})")
        locks[n] = found[0] if found else None
    return locks


def phase_at(folder, params, n, lock, offsets=None):
    arguments = ["phase", "--params", str(params), "--band", str(int(lock["band"])),
                 "--code", str(int(lock["icp_code"])), "--vreg", repr(lock["vreg_v"])]
    if offsets:
        arguments += ["--offsets", ",".join(f"{f:g}" for f in offsets)]
    required = ["kvco_hz_per_v", "fc_mhz", "pm_deg", "jitter_ps"] + [f"jitter_{s}_ps" for s in SOURCES]
    name = f"model_phase_n{n}" + ("_offsets" if offsets else "")
    found, error = run_model(folder, name, arguments, required, "offset_hz")
    if found is None:
        fail(f"shrike_model phase at N = {n} failed ({error})")
    return found


def write_phase_noise(path, rows):
    """The phase noise by source at each offset, as the model printed it."""
    if not rows:
        fail("the model printed no offset rows for the phase-noise table")
    keys = list(rows[0])
    if any(list(row) != keys for row in rows):
        fail("the model's offset rows do not share one set of figures")
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(keys)
        for row in rows:
            writer.writerow([f"{row[key]:.6g}" for key in keys])


def drift_runs(folder, corner_params, other_params, resets, corner, other_label):
    arguments = model_arguments(resets)
    results = []
    for search, run, label, short in ((corner_params, other_params, f"search_{corner}_run_{other_label}", "corner"),
                                      (other_params, corner_params, f"search_{other_label}_run_{corner}", "other")):
        for n in N_DRIFT:
            found, error = run_model(folder, f"model_drift_{label}_n{n}",
                                     ["drift", "--params-search", str(search), "--params-run", str(run),
                                      "--n", str(n), *arguments],
                                     ["band", "icp_code", "vctrl_v", "fc_mhz", "pm_deg", "vctrl_min_v",
                                      "vctrl_max_v", "in_window", "gate_held"])
            if found is None:
                note(f"drift {label} at N = {n} failed ({error})")
                results.append(None)
                continue
            figure(f"drift_fc_n{n}_search_{short}_mhz", f"{found[0]['fc_mhz']:.3f}",
                   f"the model's drift run {label}, band {found[0]['band']:.0f}, vctrl {found[0]['vctrl_v']:.4f} V")
            results.append(found[0])
    return results


# Bench

def side_by_side(*jobs):
    """Run independent groups of decks at once, one thread and one ngspice process each, in order of results.

    The two temperature ends and the blocks, ISF and noise decks share no files, so the bench takes the
    time of its longest chain rather than of all its decks."""
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = [pool.submit(job) for job in jobs]
        return [future.result() for future in futures]


def main():
    parser = argparse.ArgumentParser(description="SHRIKE model bench")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--temp", type=float, default=float(os.environ.get("SIGNOFF_TEMP", "nan")))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--measure-only", action="store_true",
                        help="stop after the measurements and the parameter files (hand runs)")
    args = parser.parse_args()
    if not (args.header and args.netlist and args.dir and args.corner) or math.isnan(args.vdd) \
            or math.isnan(args.temp):
        fail("header, netlist, run folder, corner, vdd and temperature are needed (from signoff or the options)")
    if not args.measure_only and not MODEL.is_file():
        fail(f"the loop model {MODEL} is missing; build it with make model")
    try:
        resets = register_resets()
    except ValueError as error:
        fail(str(error))
    started = time.monotonic()
    vdd, temp = args.vdd, args.temp
    folder = Path(args.dir)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(netlist_text(args.netlist, []))
    gate = stage_input(folder / "cells.spice")
    other_temp = other_temperature(temp)
    other = folder / "other"
    other.mkdir(exist_ok=True)
    (other / "cells.spice").write_text((folder / "cells.spice").read_text())
    other_header = header_at(args.header, other_temp, other / "header.spice")
    note(f"corner {args.corner} at {temp:g} C, other end {other_temp:g} C, ICP resets {resets}")

    # Measure the bands that the search can count at the preset, at both temperatures
    def presets(where, header, n_values):
        found = deck_values(run_deck(where, "preset", preset_deck(header, vdd)), ["preset_voltage"])[0]
        tuning = loop.tuning_header(where, header, vdd)
        return found, tuning, preset_sweep(where, "tune_preset", tuning, vdd, found, n_values)

    with Timer("preset sweeps"):
        (preset, tuning, at_preset), (preset_other, tuning_other, at_preset_other) = side_by_side(
            lambda: presets(folder, args.header, N_VALUES), lambda: presets(other, other_header, N_DRIFT))
        candidates = {n: candidate_bands(at_preset, n) for n in N_VALUES}
        candidates_other = {n: candidate_bands(at_preset_other, n) for n in N_DRIFT}

        # A drift run keeps its band at the other temperature, so both ends need every drift band
        drift_bands = set().union(*(candidates[n] for n in N_DRIFT), *candidates_other.values())
        def drift_points(where, tuning, found, at):
            missing = sorted(drift_bands - set(at))
            if missing:
                preset_points(where, "tune_preset_drift", tuning, vdd, found, at, missing)

        side_by_side(lambda: drift_points(folder, tuning, preset, at_preset),
                     lambda: drift_points(other, tuning_other, preset_other, at_preset_other))
    chosen = {n: nearest_band(at_preset, n) for n in N_VALUES}
    chosen_other = {n: nearest_band(at_preset_other, n) for n in N_DRIFT}
    note(f"preset {preset:.4f} V ({preset_other:.4f} V at {other_temp:g} C); bands measured {sorted(at_preset)}, "
         f"at {other_temp:g} C {sorted(at_preset_other)}; bands nearest N*fref: {chosen}, at {other_temp:g} C "
         f"{chosen_other}")

    # Measure the points about the preset for the bands that lock, and every window point for the
    # rows that the regulator's load is fitted on. The row of the ISF's band keeps the step of the
    # plausible range, because the ISF deck's kicks land at phases set by its lock point, and
    # Gamma_dc moves with the lock point's last digits. The other window points are measured when
    # a model run reaches them.
    with Timer("window sweeps"):
        (window, rows), (window_other, rows_other) = side_by_side(
            lambda: window_sweep(folder, "tune_window", tuning, vdd, preset, at_preset, drift_bands,
                                 set().union(*candidates.values()), {chosen[N_ISF]},
                                 {chosen[N_ISF]} & drift_bands),
            lambda: window_sweep(other, "tune_window", tuning_other, vdd, preset_other, at_preset_other,
                                 drift_bands, full={chosen_other[max(N_DRIFT)]}))
    vctrls, vctrls_other = window.vctrls, window_other.vctrls
    table = Table(preset, at_preset, vctrls, rows)
    table_other = Table(preset_other, at_preset_other, vctrls_other, rows_other)

    # Lock point near the middle of the range
    band_mid = chosen[N_ISF]
    v_mid = lock_point(rows[band_mid], N_ISF)
    if v_mid is None:
        fail(f"band {band_mid} does not reach {N_ISF * F_REF / 1e6:.0f} MHz inside the window")
    code_mid = register_code(N_ISF, band_mid, resets)
    load = loop.ring_load(rows[band_mid])
    note(f"N = {N_ISF}: band {band_mid}, lock point {v_mid:.4f} V, pump code {code_mid}")
    band_top = chosen[18]
    with Timer("window points for the divider"):
        v_top = bracket_row(folder, "tune_window_divider", tuning, vdd, window, rows, band_top, 18)
    if v_top is None:
        v_top = preset
        note(f"band {band_top} does not reach 900 MHz inside the window; the divider deck runs at the preset")
    band_other = chosen_other[max(N_DRIFT)]
    v_other = lock_point(rows_other[band_other], max(N_DRIFT)) or preset_other

    # Measure the divider, pump, filter and regulator at both temperatures, and the ring's ISF and noise
    def corner_blocks():
        f_top = loop.interpolate(rows[band_top], "frequency", v_top)
        # Only the divider's delay is kept from this deck, so it runs on the coarse steps and a close bracket.
        # Run it at the lock point rounded to 0.1 mV, because this deck's operating point converged at
        # 0.788794 V and failed at 0.788795 V at tt, and every corner converges on the rounded points.
        v_divider = round(v_top, 4)
        deck = loop.tuning_deck(tuning, band_top, v_divider, vdd, DIVIDER_LOW * f_top, 1.15 * f_top, True, True)
        run_deck(folder, "divider", deck)
        divider = loop.divider_figures(folder / "divider.txt", vdd, loop.N)
        return divider, loop.measure_blocks(folder, args.header, vdd, code_mid, v_mid, load)

    def other_blocks():
        return loop.measure_blocks(other, other_header, vdd, code_mid, v_other,
                                   loop.ring_load(rows_other[band_other]))

    def ring():
        point = loop.TunePoint(v_mid, N_ISF * F_REF, loop.interpolate(rows[band_mid], "vreg", v_mid),
                               loop.interpolate(rows[band_mid], "current", v_mid))
        # The ISF decks keep ngspice's own start: from the nodesets Gamma_dc read -0.0370 against -0.0397
        # at slow_cold with the kicks at the same phases, and their operating points take only 4 s.
        isf, biases, f_isf, charge = measure_isf(folder, args.header, vdd, band_mid, point, gate)
        noise = measure_noise(folder, args.header, vdd, band_mid, isf, biases, gate, code_mid, v_mid, load)
        return isf, f_isf, charge, noise

    with Timer("blocks, ISF and noise"):
        (divider, blocks), blocks_other, (isf, f_isf, charge, noise) = side_by_side(corner_blocks, other_blocks,
                                                                                    ring)
    note(f"ISF from {isf.phase.size} kicks of {charge * 1e15:.2f} fC at {f_isf / 1e6:.1f} MHz: "
         f"Gamma_rms {isf.rms:.4f}, Gamma_dc {isf.dc:+.4f}, q_max {isf.q_max * 1e15:.1f} fC")
    for key, found in noise.items():
        note(f"{key} = {found:.4e}")

    # Write the parameter files
    write_corner = params_entries(blocks, vdd, code_mid, v_mid, divider, table, temp, f_isf, noise, "")
    write_other = params_entries(blocks_other, vdd, code_mid, v_other, divider, table_other, other_temp, None, None,
                                 "other/")
    def write_tables():
        for path, title, (entries, offset), tuning in (
                (folder / "model.params", f"SHRIKE loop model parameters at {args.corner} ({vdd:g} V, {temp:g} C)",
                 write_corner, table),
                (folder / "model_other.params",
                 f"SHRIKE loop model parameters at {args.corner} process and supply, {other_temp:g} C", write_other,
                 table_other)):
            where = "other/" if tuning is table_other else ""
            band_note = (f"tune decks {where}tune_preset_ends.sp, {where}tune_preset_bands.sp with its second part "
                         f"and any {where}tune_preset_more, tune_preset_drift and tune_preset_model decks (bands "
                         f"{sorted(tuning.at_preset)} at the preset, {tuning.preset:.4f} V, the bands that the "
                         f"logic's search can count) and {where}tune_window_first.sp, {where}tune_window.sp with its "
                         f"second part and any tune_window_divider and tune_window_model decks (bands "
                         f"{sorted(tuning.rows)} at the points that tune_measured marks, of vctrl "
                         f"{', '.join(f'{v:.4f}' for v in tuning.vctrls)} V); tune_vreg is vctrl plus reg_offset. "
                         f"Points not measured take the shape of the nearest row that holds them, scaled to the "
                         f"band's nearest measured point.")
            try:
                vreg, bands, _ = tuning.band_lines(offset)
                write_params(path, title, entries, vreg, bands, band_note, tuning.measured())
            except ValueError as error:
                fail(str(error))

    # Write the parameter files, and measure any band or window point that the model's runs reach
    # beyond them
    for attempt in range(MODEL_ROUNDS + 1):
        write_tables()
        if args.measure_only:
            break
        missing, points = missing_bands(folder, resets, args.corner, f"{other_temp:g}C")
        if not any(missing.values()) and not any(points.values()):
            break
        if attempt == MODEL_ROUNDS:
            fail(f"the model's runs still reach bands ({missing}) or window points ({points}) not measured after "
                 f"{MODEL_ROUNDS} rounds")
        if any(missing.values()):
            note(f"the model's runs reach bands not measured at the preset, at {temp:g} C "
                 f"{sorted(missing['corner'])} and at {other_temp:g} C {sorted(missing['other'])}, so they are "
                 f"measured")
            with Timer(f"preset points the model reached, round {attempt + 1}"):
                side_by_side(*(lambda where=where, tuning=tuning, found=found, at=at, bands=bands: preset_points(
                                   where, f"tune_preset_model{attempt + 1}", tuning, vdd, found, at, bands)
                               for where, tuning, found, at, bands in (
                                   (folder, tuning, preset, at_preset, sorted(missing["corner"])),
                                   (other, tuning_other, preset_other, at_preset_other, sorted(missing["other"])))
                               if bands))
        if any(points.values()):
            note(f"the model's runs reach window points not measured (band, point, and None for a row about "
                 f"the preset), at {temp:g} C {sorted(points['corner'], key=str)} and at {other_temp:g} C "
                 f"{sorted(points['other'], key=str)}, so they are measured")
            with Timer(f"window points the model reached, round {attempt + 1}"):
                side_by_side(*(lambda where=where, tuning=tuning, window=window, rows=rows, wanted=wanted:
                               more_points(where, f"tune_window_model{attempt + 1}", tuning, vdd, window, rows, wanted)
                               for where, tuning, window, rows, wanted in (
                                   (folder, tuning, window, rows, points["corner"]),
                                   (other, tuning_other, window_other, rows_other, points["other"]))
                               if wanted))
    BENCH.times["measurements"] = time.monotonic() - started
    BENCH.times["measurements CPU"] = children_cpu()
    note(f"measurements took {BENCH.times['measurements']:.0f} s, {BENCH.times['measurements CPU']:.0f} s of CPU")

    figure("gamma_rms", f"{isf.rms:.4f}", "the isf deck (transistors), Gamma_rms over the kick phases")
    figure("gamma_dc", f"{isf.dc:.4f}", "the isf deck (transistors)")
    figure("preset_v", f"{blocks.preset_v:.4f}", "the blocks deck (filter, transistors)")
    if args.measure_only:
        note("measure-only run: the model was not run")
        return
    run_the_model(folder, resets, args.corner, other_temp, set(rows), set(rows) & set(rows_other))
    BENCH.times["total CPU"] = children_cpu()
    BENCH.report_times(started)


def params_entries(blocks, vdd, code, v_lock, divider, table, temp, f_isf, noise, where):
    """Entries of one parameter file and the reg_offset that moves the tuning grid."""
    blocks_source = f"deck {where}blocks.sp at pump code {code}, vctrl {v_lock:.4f} V"
    pfd_source = f"deck {where}blocks_pfd.sp at pump code {code}, vctrl {v_lock:.4f} V"
    offset = table.reg_offset()
    entries = [
        ("f_ref", F_REF, "specification, 50 MHz reference"),
        ("vdd", vdd, "the corner's supply"),
        ("pfd_reset_delay", blocks.pfd_reset_delay, f"{pfd_source}: mean width of the PFD's reset pulses"),
        ("icp_unit_up", blocks.icp_up / code, f"{pfd_source}: charge per offset of a reference lead, per unit"),
        ("icp_unit_dn", blocks.icp_dn / code, f"{pfd_source}: charge per offset of a feedback lead, per unit"),
        ("icp_leak", loop.comparison_leak(blocks), f"decks {where}blocks_idle.sp and {where}blocks_pfd.sp at pump "
                                                   f"code {code}, vctrl {v_lock:.4f} V: idle pump current plus the "
                                                   "aligned comparison's charge spread over a reference period"),
        ("filter_r", blocks.filter_r, f"{blocks_source}: AC of ip/filter.spice with preset low, 100 MHz"),
        ("filter_c", blocks.filter_c, f"{blocks_source}: AC of ip/filter.spice with preset low, 10 kHz"),
        ("filter_cp", blocks.filter_cp, f"{blocks_source}: AC of ip/filter.spice with preset low, 100 MHz"),
        ("preset_v", blocks.preset_v, f"{blocks_source}: operating point of ip/filter.spice with preset high"),
        ("preset_r", blocks.preset_r, f"{blocks_source}: AC of ip/filter.spice with preset high, 1 Hz"),
        ("reg_tau", blocks.reg_tau, f"{blocks_source}: -3 dB frequency of the regulator at the lock-point load"),
        ("reg_offset", offset, f"deck {where}tune_window.sp: mean vreg - vctrl over the measured window "
                                      "points"),
        ("divider_delay", divider.delay, "deck divider.sp: ring edge to fb_clk at N = 18, at the corner's "
                                         "temperature"),
    ]
    if noise is not None:
        entries += [
            ("temperature", temp + 273.15, "the corner's temperature, for the filter resistor's 4kTR"),
            ("ring_noise_f", f_isf, "deck isf.sp: ring frequency at the lock point of N = 15"),
            ("ring_fm_white", noise["ring_fm_white"], "decks isf.sp (ISF from charge kicks) and ring_noise.sp "
                                                      "(.noise at the kick phases), three equal stages"),
            ("ring_fm_flicker", noise["ring_fm_flicker"], "decks isf.sp and ring_noise.sp, through Gamma_dc of the "
                                                          "effective ISF"),
            ("reg_noise_white", noise["reg_noise_white"], "deck regulator_noise.sp: input-referred .noise, "
                                                          "1 kHz to 10 MHz"),
            ("reg_noise_flicker", noise["reg_noise_flicker"], "deck regulator_noise.sp"),
            ("pump_noise_white", noise["pump_noise_white"], f"deck pump_noise.sp: both sources on at code {code}, "
                                                            "divided by the code"),
            ("pump_noise_flicker", noise["pump_noise_flicker"], "deck pump_noise.sp"),
            ("ref_noise", REF_NOISE, "assumed, not measured: -150 dBc/Hz flat above 10 kHz"),
        ]
    return entries, offset


def run_the_model(folder, resets, corner, other_temp, measured_bands, drift_bands):
    params = folder / "model.params"
    other_params = folder / "model_other.params"

    # Lock from cold at every N, then the phase-domain figures at each lock point
    with Timer("model lock"):
        locks = lock_all(folder, params, resets)
    for n, found in locks.items():
        if found is not None and int(found["band"]) not in measured_bands:
            fail(f"the model's search keeps band {found['band']:.0f} at N = {n}, which the bench measured at the "
                 f"preset alone, so its lock point would rest on a scaled row")
    failed = [n for n, found in locks.items() if found is None]
    phases = {n: phase_at(folder, params, n, found)[0] for n, found in locks.items() if found is not None}
    for n, found in locks.items():
        if found is None:
            continue
        figure(f"band_n{n}", f"{found['band']:.0f}", "the model's own search (lock)")
        figure(f"code_n{n}", f"{found['icp_code']:.0f}", "the model's pump code (lock)")
        figure(f"fc_n{n}_mhz", f"{phases[n]['fc_mhz']:.3f}", "the model's phase domain at the lock point")
    figure("lock_failures", len(failed), "the model's cold starts, N = 12 to 18")
    if failed:
        note(f"no lock at N = {failed}, so the rows over every N are not given")
    else:
        bw_min = worst({n: p["fc_mhz"] for n, p in phases.items()}, min)
        bw_max = worst({n: p["fc_mhz"] for n, p in phases.items()}, max)
        pm_min = worst({n: p["pm_deg"] for n, p in phases.items()}, min)
        jitter = worst({n: p["jitter_ps"] for n, p in phases.items()}, max)
        relock = worst({n: found["relock_us"] for n, found in locks.items()}, max)
        kvco = [p["kvco_hz_per_v"] for p in phases.values()]
        figure("bw_min_mhz", f"{bw_min[1]:.3f}", f"the model's phase domain, N = {bw_min[0]}")
        figure("bw_max_mhz", f"{bw_max[1]:.3f}", f"the model's phase domain, N = {bw_max[0]}")
        figure("pm_min_deg", f"{pm_min[1]:.2f}", f"the model's phase domain, N = {pm_min[0]}")
        figure("jitter_ps", f"{jitter[1]:.3f}", f"the model's phase domain, an estimate, N = {jitter[0]}")
        figure("jitter_worst_n", jitter[0], "the model's phase domain")
        for source in SOURCES:
            key = f"jitter_{source}_ps"
            figure(key, f"{phases[jitter[0]][key]:.3f}", f"the model's phase domain, an estimate, N = {jitter[0]}")
            figure(f"jitter_{source}_worst_n", worst({n: p[key] for n, p in phases.items()}, max)[0],
                   "the model's phase domain")
        figure("relock_us", f"{relock[1]:.3f}", f"the model's 10 us reference loss, N = {relock[0]}")
        figure("kvco_min_ghz_per_v", f"{min(kvco) / 1e9:.3f}", "the slope of the tuning table at the lock points")
        figure("kvco_max_ghz_per_v", f"{max(kvco) / 1e9:.3f}", "the slope of the tuning table at the lock points")

        # Phase noise by source at the N of the worst jitter, and the noise mode there
        n = jitter[0]
        _, rows = phase_at(folder, params, n, locks[n], OFFSETS)
        write_phase_noise(folder / "phase_noise.csv", rows)
        found, error = run_model(folder, "model_noise", ["noise", "--params", str(params),
                                                         "--band", str(int(locks[n]["band"])),
                                                         "--code", str(int(locks[n]["icp_code"])),
                                                         "--vreg", repr(locks[n]["vreg_v"]),
                                                         "--seed", str(NOISE_SEED), "--cycles", str(NOISE_CYCLES)],
                                 None)
        if found is None:
            fail(f"shrike_model noise failed ({error})")
        try:
            spectrum = model_noise.read_spectrum_table(found, ["offset_hz", "sphi_sim_dbc_hz", "sphi_model_dbc_hz"])
            check = model_noise.noise_check_db(spectrum)
        except ValueError as error:
            fail(f"shrike_model noise: {error}")
        np.savetxt(folder / "ring_noise_check.csv", spectrum, delimiter=",", fmt="%.6g",
                   header="offset_hz,sphi_sim_dbc_hz,sphi_model_dbc_hz", comments="")
        figure("ring_noise_check_db", f"{check:.2f}", f"the model's noise mode at N = {n}, seed {NOISE_SEED}")

    # Drift after the search, both ways
    with Timer("model drift"):
        drifts = drift_runs(folder, params, other_params, resets, corner, f"{other_temp:g}C")
    if any(found is None for found in drifts):
        note("a drift run failed, so the drift rows are not given")
        return
    for found in drifts:
        if int(found["band"]) not in drift_bands:
            fail(f"a drift run keeps band {found['band']:.0f}, which has no row over the window at both "
                 f"temperature ends, so the model did not hold it to measured points")
    figure("drift_bw_min_mhz", f"{min(d['fc_mhz'] for d in drifts):.3f}", "the model's drift runs")
    figure("drift_bw_max_mhz", f"{max(d['fc_mhz'] for d in drifts):.3f}", "the model's drift runs")
    figure("drift_vctrl_min_v", f"{min(d['vctrl_min_v'] for d in drifts):.4f}",
           "the model's drift runs, through the drift and after it")
    figure("drift_vctrl_max_v", f"{max(d['vctrl_max_v'] for d in drifts):.4f}",
           "the model's drift runs, through the drift and after it")
    figure("drift_in_window", int(min(d["in_window"] for d in drifts)), "the model's drift runs")
    figure("drift_gate_held", int(min(d["gate_held"] for d in drifts)),
           "the model's drift runs, 0 where the logic closed the gate during the drift")
    figure("drift_pm_min_deg", f"{min(d['pm_deg'] for d in drifts):.2f}", "the model's drift runs")


if __name__ == "__main__":
    main()
