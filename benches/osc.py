#!/usr/bin/env python3
# SHRIKE oscillator tuning over every band
import argparse
import math
import os
import re
import sys
from pathlib import Path
from typing import NamedTuple


HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import measure  # noqa: E402
import osc_figures  # noqa: E402
from bench import Bench, print_cpu  # noqa: E402
from loop_full import bits, netlist_text  # noqa: E402

CIRCUIT = HERE / "osc.sp"
PRESET_RANGE = (0.5, 1.0)
BANDS = osc_figures.BANDS
V_BOTTOM, V_TOP = osc_figures.WINDOW
KVCO_STEP = osc_figures.KVCO_STEP
LOCK_MHZ = osc_figures.LOCK_MHZ

# Time steps in the fastest band's estimated period, for the whole deck. Trap reads the ring low
# by about 2.2/steps**2 (band 0 at 0.90 V at tt: 0.24% at 30 steps, 0.07% at 55), and the
# shifter's edges, far shorter than a step in the slower bands, spread each reading by 0.2 to
# 0.5% at 30 steps. That spread raises the largest band step at the preset, the row with the
# least margin (5.29% at slow_cold read as 5.42% at 35 steps and 5.34% at 40), so the preset
# sweep and the Kvco points take finer steps than the sweeps at the window ends.
STEPS = 30
PRESET_STEPS = 40

# The ÷4 prescaler loads the clock differently in each of its four cycles, so the ring's periods
# repeat in fours (0.1% apart at tt). A band is read over exactly one prescaler cycle.
PERIODS = 4

# The first band of a deck is read 25 ns after the ring's held start, because the ring slows for
# 20 ns or more after it (band 0 at 0.90 V at slow_cold: 1249.9 MHz at 10 ns, 1244.8 MHz at
# 25 ns, 1244.5 MHz at 33 ns). After a band step the ring settles within 2.5 ns.
FIRST_SETTLE = 25e-9
BAND_SETTLE = 2.5e-9
CODE_RAMP = 50e-12

# The Kvco points run in one deck, the second 15 ns after a 50 mV step of vctrl. The shifter's
# coupling node moves with the ring's mean level and settles again with its 5 ns time constant
# (band 6 at tt read +0.26% 5 ns after the step, +0.07% at 10 ns and +0.01% at 15 ns, against
# 25 ns after the held start).
VCTRL_SETTLE = 15e-9

# A band's window holds its periods and up to one period before the first rising edge, of its
# estimate, with a margin. The reading starts at a rising edge, because a falling edge still
# moves against it while the shifter's coupling settles (after 25 ns at slow_cold, periods read
# from falling edges are 0.1% longer than from rising edges). Estimates from band 0's scout run
# up to 3.3% short, as the ring is still fast 2 ns after its start, and those from bands read in
# a sweep deck within 1.3%.
WINDOW_PERIODS = PERIODS + 1.1
MARGIN = 1.05
SETTLED_MARGIN = 1.02

# Each deck starts at a carry of the band code, so that no band read after a step of four or five
# code bits can set preset_step. Decks of 10, 10 and 12 bands read bands 15 and 16 in one deck and
# moved preset_step_max_pct from 5.188% to 5.058% at tt.
GROUPS = (8, 8, 8, 8)

# Band 0 is first run alone for a few cycles after its start, to size the decks at each voltage.
# Sizing needs no more than 20 steps a period: at the window ceiling the step suits a ring of up to
# 2.9 GHz (fast), and at a lower voltage the period of the voltage before. Its window there holds
# 2.5 periods of that voltage per cycle wanted, since band 0 may run up to 5.3 times slower than at
# the voltage before (from the preset to 0.65 V at slow_cold), and it is doubled until three rising
# edges are found.
SCOUT_SETTLE = 2e-9
SCOUT_STEP = 17e-12
SCOUT_STEPS = 20
SCOUT_STOP = 8e-9
SCOUT_FACTOR = 2.5
SCOUT_TRIES = 3

# A band whose window held too few cycles is run again alone, sized from its own first period.
# The Kvco deck is stepped for a ring up to KVCO_FAST faster than at the preset, and 25 mV below
# the preset its window holds a ring up to KVCO_FACTOR slower.
KVCO_FACTOR = 1.3
KVCO_FAST = 1.15
RERUN_FACTOR = 1.12

# Without a known shape the bands after band 0 are taken 6% a band slower, the largest bank step,
# and once more bands are read, slower by their mean ratio a band. The mean overestimates every
# later band at 0.90 V, because the bank's steps shrink towards the slow end.
BAND_RATIO = 1.06

BENCH = Bench("osc")
ITERATIONS = {}
fail, note, run_deck = BENCH.fail, BENCH.note, BENCH.run_deck


class Window(NamedTuple):
    """One band's part of a sweep deck: its control voltage, the code edge, and where its reading starts and ends."""

    band: int
    vctrl: float
    t_code: float
    t_from: float
    t_to: float


class Reading(NamedTuple):
    frequency: float
    duty_pct: float
    first_period: float
    cycles: float


def preset_deck(header, vdd):
    return f"""osc: the filter's preset, read through the operating point
.include {header}
.include cells.spice

* The filter has its own supply. Its self-biased preset reference made gmin and source stepping
* fail at random bands when it shared the sweep's matrix.
Vddf vddf 0 {vdd}
Vpreset preset_on 0 {vdd}
Xfilter vpreset preset_on vddf 0 filter
.option rshunt=1e9

.control
set num_threads=1
set noinit
optran 1 1 1 1n 1u 0
op
print v(vpreset)
quit
.endc
.end
"""


def read_preset(output):
    """The preset voltage printed by the preset deck; None when it printed none or a garbled one."""
    found = re.findall(r"^\s*v\(vpreset\)\s*=\s*(\S+)\s*$", output, re.M)
    if len(found) != 1:
        return None
    try:
        preset = float(found[0])
    except ValueError:
        return None
    return preset if math.isfinite(preset) else None


def code_sources(windows):
    """PWL band code sources that step through the windows' bands with real edges."""
    lines = []
    for index in range(5):
        level = bits(windows[0].band, 5)[index]
        points = [f"0 {level}"]
        for window in windows[1:]:
            new = bits(window.band, 5)[index]
            if new != level:
                points.append(f"{window.t_code:.6g} {level} {window.t_code + CODE_RAMP:.6g} {new}")
                level = new
        lines.append(f"Vsel{index} sel{index} 0 pwl({' '.join(points)})")
    return "\n".join(lines)


def vctrl_source(windows):
    """The control voltage, a PWL source with real edges where the windows change it."""
    level = windows[0].vctrl
    points = [f"0 {level:.6f}"]
    for window in windows[1:]:
        if window.vctrl != level:
            points.append(f"{window.t_code:.6g} {level:.6f} {window.t_code + CODE_RAMP:.6g} {window.vctrl:.6f}")
            level = window.vctrl
    if len(points) == 1:
        return f"Vctl vctrl_src 0 {level:.6f}"
    return f"Vctl vctrl_src 0 pwl({' '.join(points)})"


def schedule(cases, periods, factor=1.0, t_max=None, t_stop=None, margin=MARGIN, steps=STEPS):
    """Windows for (band, vctrl) cases run in one deck, from estimated periods, and the deck's step and stop.

    The windows are widened by factor where a period is only bounded from below."""
    windows = []
    t_code = 0.0
    for index, ((band, vctrl), period) in enumerate(zip(cases, periods)):
        if index == 0:
            settle = FIRST_SETTLE
        elif vctrl != windows[-1].vctrl:
            settle = VCTRL_SETTLE
        else:
            settle = BAND_SETTLE
        t_from = t_code + settle
        t_to = t_from + WINDOW_PERIODS * margin * factor * period
        if index == 0 and t_stop is not None:
            t_to = t_stop
        windows.append(Window(band, vctrl, t_code, t_from, t_to))
        t_code = t_to
    step = t_max if t_max is not None else min(periods) / steps
    return windows, step, windows[-1].t_to


def sweep_deck(header, windows, t_max, t_stop, text):
    """A deck of the circuit with the corner's header, the control voltages and the band steps."""
    title, _, body = text.partition("\n")
    bands = " ".join(str(window.band) for window in windows)
    voltages = " ".join(f"{vctrl:.6f}" for vctrl in dict.fromkeys(window.vctrl for window in windows))
    return f"""{title}, vctrl {voltages} V, bands {bands}
.include {header}
.include cells.spice
{vctrl_source(windows)}
{code_sources(windows)}
{body}
.control
set num_threads=1
set noinit
optran 1 1 1 1n 1u 0
tran {t_max:.4g} {t_stop:.6g} 0 {t_max:.4g}
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata sweep.txt v(clk) v(vddd)
rusage traniter
quit
.endc
.end
"""


def read_band(t, v, level, t_from, t_to, periods=PERIODS):
    """Frequency and duty over whole periods from the first rising edge after t_from, and the cycles held.

    The frequency is None when the window holds fewer than periods + 1 rising edges or one period
    holds other than one falling edge; first_period and cycles are then still given where two rising
    edges were found."""
    if not t_to > t_from:
        raise ValueError(f"window end {t_to} is not after its start {t_from}")
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    rises = rises[(rises > t_from) & (rises <= t_to)]
    if rises.size < 2:
        return Reading(None, None, None, 0.0)
    first_period = float(rises[1] - rises[0])
    cycles = float((rises[-1] - rises[0]) / first_period)
    if rises.size < periods + 1:
        return Reading(None, None, first_period, cycles)

    # duty over the same periods, from each rise to the fall inside its period
    span = float(rises[periods] - rises[0])
    high = 0.0
    for rise, next_rise in zip(rises[:periods], rises[1:periods + 1]):
        inside = falls[(falls > rise) & (falls < next_rise)]
        if inside.size != 1:
            return Reading(None, None, first_period, cycles)
        high += float(inside[0] - rise)
    return Reading(periods / span, 100 * high / span, first_period, cycles)


def read_iterations(output):
    """The Newton iterations of a deck's transient, as ngspice's rusage prints them; None when absent."""
    found = re.findall(r"^Transient iterations = (\d+)\s*$", output, re.M)
    return int(found[0]) if len(found) == 1 else None


def run_waves(folder, name, text):
    """Run one deck and return its clock and the clock's mid level."""
    (folder / "sweep.txt").unlink(missing_ok=True)
    ITERATIONS[name] = read_iterations(run_deck(folder, name, text))
    try:
        waves = measure.read_wrdata(folder / "sweep.txt", ["v(clk)", "v(vddd)"])
        (folder / "sweep.txt").replace(folder / f"{name}.txt")
        t, supply = waves["v(vddd)"]
        return (*waves["v(clk)"], measure.average(t, supply, 0.5e-9, 1e-9) / 2)
    except ValueError as error:
        fail(f"deck {name}: {error}")


def run_sweep(folder, header, cases, periods, factor=1.0, t_max=None, t_stop=None, margin=MARGIN, steps=STEPS):
    """Run (band, vctrl) cases in one deck and read each window; a case with too few cycles reads None."""
    windows, step, stop = schedule(cases, periods, factor, t_max, t_stop, margin, steps)
    band, vctrl = cases[0]
    name = f"sweep{len(BENCH.decks):02d}_{vctrl * 1000:.0f}mv_b{band}"
    t, v, level = run_waves(folder, name, sweep_deck(header, windows, step, stop, CIRCUIT.read_text()))
    try:
        return {(window.band, window.vctrl): read_band(t, v, level, window.t_from, window.t_to)
                for window in windows}
    except ValueError as error:
        fail(f"deck {name}: {error}")


class Sweeper:
    """Band sweeps at one corner, each deck sized from the bands already read."""

    def __init__(self, folder, header):
        self.folder, self.header = folder, header
        self.table = {}

    def periods(self, vctrl):
        return {band: 1 / reading.frequency for (band, v), reading in self.table.items()
                if v == vctrl and reading.frequency}

    def record(self, readings, steps):
        """Keep each reading; run a case again alone, once, when its window held too few cycles."""
        for (band, vctrl), reading in readings.items():
            if reading.frequency is None and reading.cycles > 0:
                note(f"band {band} at vctrl {vctrl:.4f} V held {reading.cycles:.1f} cycles, run again alone")
                reading = run_sweep(self.folder, self.header, [(band, vctrl)], [reading.first_period],
                                    RERUN_FACTOR, steps=steps)[(band, vctrl)]
            if reading.frequency is None:
                note(f"band {band} at vctrl {vctrl:.4f} V did not oscillate")
            self.table[(band, vctrl)] = reading

    @staticmethod
    def estimate(known, bands, shape):
        """Periods of bands from those known at one voltage, scaled from a shape or grown a band at a time."""
        last = max(known)
        if shape and all(band in shape for band in bands) and last in shape:
            ratio = known[last] / shape[last]
            return [shape[band] * ratio for band in bands]
        codes = sorted(known)
        ratio = BAND_RATIO
        if len(codes) > 1:
            ratio = (known[codes[-1]] / known[codes[0]]) ** (1 / (codes[-1] - codes[0]))
        return [known[last] * ratio ** (band - last) for band in bands]

    def scout(self, vctrl, faster_period):
        """Band 0's first periods after its start, for sizing; the deck of a voltage's sweep reads it again."""
        if faster_period is None:
            step, stop = SCOUT_STEP, SCOUT_STOP
        else:
            step, stop = faster_period / SCOUT_STEPS, SCOUT_SETTLE + 3 * SCOUT_FACTOR * faster_period
        for _ in range(SCOUT_TRIES):
            windows = [Window(0, vctrl, 0.0, SCOUT_SETTLE, stop)]
            name = f"scout{len(BENCH.decks):02d}_{vctrl * 1000:.0f}mv"
            t, v, level = run_waves(self.folder, name, sweep_deck(self.header, windows, step, stop,
                                                                   CIRCUIT.read_text()))
            rises = measure.crossings(t, v, level, "rise")
            rises = rises[rises > SCOUT_SETTLE]
            if rises.size >= 3:
                return float(rises[-1] - rises[0]) / (rises.size - 1)
            stop = SCOUT_SETTLE + 2 * (stop - SCOUT_SETTLE)
        fail(f"band 0 at vctrl {vctrl:.4f} V held fewer than three cycles in {stop * 1e9:.0f} ns")

    def sweep(self, vctrl, faster_period, shape, steps=STEPS):
        """Every band at one control voltage, in groups, each deck stepped at the fastest band read before it."""
        fastest = self.scout(vctrl, faster_period)
        known = {0: fastest}
        start = 0
        for size in GROUPS:
            bands = list(range(start, start + size))
            start += size
            estimates = self.estimate(known, bands, shape)

            # Step at the fastest band read so far where the estimates only bound the periods
            step = (min(estimates) if shape else min(min(estimates), known[max(known)])) / steps
            margin = MARGIN if bands[0] == 0 else SETTLED_MARGIN
            self.record(run_sweep(self.folder, self.header, [(band, vctrl) for band in bands], estimates,
                                  t_max=step, margin=margin), steps)
            known = self.periods(vctrl)
            if not known:
                fail(f"no band oscillated at vctrl {vctrl:.4f} V")

    def kvco(self, voltages, band, period):
        """One band 25 mV below and then above the preset in one deck, stepped for a ring up to KVCO_FAST faster."""
        below, above = voltages
        self.record(run_sweep(self.folder, self.header, [(band, below), (band, above)],
                              [KVCO_FACTOR * period, period], t_max=period / KVCO_FAST / PRESET_STEPS),
                    PRESET_STEPS)

    def write(self, path, order):
        lines = ["band vctrl freq_mhz duty_pct"]
        for band, vctrl in order:
            reading = self.table[(band, vctrl)]
            frequency = reading.frequency or 0.0
            duty = reading.duty_pct or 0.0
            lines.append(f"{band} {vctrl:.6f} {frequency / 1e6:.6f} {duty:.4f}")
        path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="SHRIKE oscillator bench")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    args = parser.parse_args()
    if not (args.header and args.netlist and args.dir) or math.isnan(args.vdd):
        fail("header, netlist, run folder and vdd are needed (from signoff or the options)")
    folder = Path(args.dir)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(netlist_text(args.netlist, []))

    # Read the filter's preset alone, so that the sweep's matrix holds no filter
    preset = read_preset(run_deck(folder, "preset", preset_deck(args.header, args.vdd)))
    if preset is None:
        fail("the preset deck printed no single v(vpreset)")
    if not PRESET_RANGE[0] < preset < PRESET_RANGE[1]:
        fail(f"preset {preset:.4f} V is outside any control voltage")
    preset = round(preset, 6)
    note(f"preset {preset:.6f} V")

    # Sweep from the window ceiling down, so that every deck is sized from a faster one
    sweeper = Sweeper(folder, args.header)
    sweeper.sweep(V_TOP, None, None)
    top = sweeper.periods(V_TOP)
    if 0 not in top:
        fail(f"band 0 did not oscillate at vctrl {V_TOP} V")
    sweeper.sweep(preset, top[0], top, PRESET_STEPS)
    at_preset = sweeper.periods(preset)
    if not at_preset:
        fail("no band oscillated at the preset")

    # Run the band nearest 900 MHz 25 mV either side of the preset
    lock_band = min(at_preset, key=lambda band: abs(1e-6 / at_preset[band] - LOCK_MHZ))
    kvco = [round(preset - KVCO_STEP, 6), round(preset + KVCO_STEP, 6)]
    sweeper.kvco(kvco, lock_band, at_preset[lock_band])
    if 0 not in at_preset:
        fail("band 0 did not oscillate at the preset")
    sweeper.sweep(V_BOTTOM, at_preset[0], at_preset)

    # Write the table and read the figures from it
    order = [(band, vctrl) for vctrl in (V_TOP, preset) for band in range(BANDS)]
    order += [(lock_band, vctrl) for vctrl in kvco] + [(band, V_BOTTOM) for band in range(BANDS)]
    table = folder / "osc_table.txt"
    sweeper.write(table, order)
    note(f"{len(BENCH.runs)} decks took {sum(wall for wall, _ in BENCH.runs):.0f} s, "
         f"{sum(cpu for _, cpu in BENCH.runs):.0f} s of CPU")
    if None not in ITERATIONS.values():
        note(f"{len(ITERATIONS)} transients took {sum(ITERATIONS.values())} Newton iterations")
    try:
        cases, duties = osc_figures.read_table(table)
        result = osc_figures.figures(cases, duties)
    except osc_figures.TableError as error:
        fail(str(error))
    note(f"{len(cases)} cases checked")
    for name, number in result.items():
        print(f"{name} = {number:.7g}", flush=True)
    print_cpu()


if __name__ == "__main__":
    main()
