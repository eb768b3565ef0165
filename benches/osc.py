#!/usr/bin/env python3
# SHRIKE oscillator tuning over every band
import argparse
import math
import os
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import measure  # noqa: E402
import osc_figures  # noqa: E402
from bench import Bench  # noqa: E402
from loop_full import netlist_text  # noqa: E402

BANDS = osc_figures.BANDS
V_BOTTOM, V_TOP = osc_figures.WINDOW
KVCO_STEP = osc_figures.KVCO_STEP
LOCK_MHZ = osc_figures.LOCK_MHZ

# Time steps a ring period; the rule is 50, and an estimated period may be a percent long. Six
# periods hold two whole turns of the three-stage ring, whose periods alternate by about 0.1%.
STEPS = 52
PERIODS = 6

# The first band of a deck settles from the ring's held start, the others from the band step.
# The regulator leaves a slow tail after the start, so its 10 ns stay as in the single-band runs.
FIRST_SETTLE = 10e-9
BAND_SETTLE = 2.5e-9

# A band's window holds PERIODS + 1 periods of its estimate after the settle, with this margin
WINDOW_PERIODS = PERIODS + 1.5
MARGIN = 1.06
GROUP = 8
CODE_RAMP = 50e-12

# The first band of the top of the window gets a fine fixed step and a long window. The first band
# at a lower voltage may run up to 5.3 times slower than at the voltage before (band 0 from the
# preset to 0.65 V at slow_cold, schematic), so it gets 2.5 periods of the faster one and a rerun
# sized from its own first period when it holds too few.
FIRST_STEP = 6e-12
FIRST_STOP = 20e-9
FIRST_FACTOR = 2.5
KVCO_FACTOR = 1.3
KVCO_FAST = 1.15
RERUN_FACTOR = 1.12

BENCH = Bench("osc")
fail, note, run_deck = BENCH.fail, BENCH.note, BENCH.run_deck

CIRCUIT = """* supplies
Vdda vdda_src 0 {vdd}
Rdda vdda_src vdda 0.5
Cdda vdda 0 200p
Vddd vddd_src 0 {vdd}
Rddd vddd_src vddd 0.5
Cddd vddd 0 200p
Ven en 0 {vdd}

* bias currents through a PMOS mirror
Iref pbias 0 10u
Xmref pbias pbias vdda vdda sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xmreg ib_reg pbias vdda vdda sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xmshift ib_shift pbias vdda vdda sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* control voltage and band code
Vctl vctrl_src 0 {vctrl}
Rctl vctrl_src vctrl 1k
{codes}
Bband0 band0_src 0 V = v(sel0)*v(vddd)
Bband1 band1_src 0 V = v(sel1)*v(vddd)
Bband2 band2_src 0 V = v(sel2)*v(vddd)
Bband3 band3_src 0 V = v(sel3)*v(vddd)
Bband4 band4_src 0 V = v(sel4)*v(vddd)
Rband0 band0_src band0 200
Rband1 band1_src band1 200
Rband2 band2_src band2 200
Rband3 band3_src band3 200
Rband4 band4_src band4 200

* oscillator path
Xreg vctrl vreg en ib_reg vdda 0 regulator
Xring vreg band0 band1 band2 band3 band4 ring_out 0 ring
Xshift ring_out clk ib_shift vreg vddd 0 shifter
Xpre clk 0 pre_out vddd 0 prescaler

* gate clock input and clock wire
Cgate clk 0 10f
Cwire clk 0 10f

* Hold the ring's output at 0 through the operating point, so the odd ring has one DC state
* and not its metastable one, which gmin and source stepping miss at ss and ff when cold.
* The switch opens at the first step and the ring starts from there.
Vringhold ringhold 0 pwl(0 1 1p 1 2p 0)
Sringstart ring_out 0 ringhold 0 ring_start
.model ring_start sw(vt=0.5 vh=0.1 ron=1 roff=1e15)

* 1 Gohm from every node to ground gives the prescaler's floating nodes a DC path. With
* 1 Tohm the held operating point failed in two runs of 98 at fast, and 1 Gohm draws at most
* about 1 nA.
.option rshunt=1e9
.option method=trap
"""


class Window(NamedTuple):
    """One band's part of a sweep deck: the code edge, and where its measurement starts and ends."""

    band: int
    t_code: float
    t_from: float
    t_to: float
    period: float


class Reading(NamedTuple):
    frequency: float
    duty_pct: float
    first_period: float
    cycles: float


def bits(band):
    return [(band >> index) & 1 for index in range(5)]


def code_sources(windows):
    """PWL band code sources that step through the windows' bands with real edges."""
    lines = []
    for index in range(5):
        level = bits(windows[0].band)[index]
        points = [f"0 {level}"]
        for window in windows[1:]:
            new = bits(window.band)[index]
            if new != level:
                points.append(f"{window.t_code:.6g} {level} {window.t_code + CODE_RAMP:.6g} {new}")
                level = new
        lines.append(f"Vsel{index} sel{index} 0 pwl({' '.join(points)})")
    return "\n".join(lines)


def schedule(bands, periods, factor=1.0, t_max=None, t_stop=None):
    """Windows for bands run in one deck, from estimated periods, and the deck's step and stop.

    The windows are widened by factor where a period is only bounded from below."""
    windows = []
    t_code = 0.0
    for index, (band, period) in enumerate(zip(bands, periods)):
        settle = FIRST_SETTLE if index == 0 else BAND_SETTLE
        t_from = t_code + settle
        t_to = t_from + WINDOW_PERIODS * MARGIN * factor * period
        if index == 0 and t_stop is not None:
            t_to = t_stop
        windows.append(Window(band, t_code, t_from, t_to, period))
        t_code = t_to
    step = t_max if t_max is not None else min(periods) / STEPS
    return windows, step, windows[-1].t_to


def sweep_deck(header, vdd, vctrl, windows, t_max, t_stop):
    codes = code_sources(windows)
    return f"""osc: ring tuning at vctrl {vctrl:.6f} V, bands {' '.join(str(w.band) for w in windows)}
.include {header}
.include cells.spice
{CIRCUIT.format(vdd=vdd, vctrl=f"{vctrl:.6f}", codes=codes)}
.control
set num_threads=1
set noinit
optran 1 1 1 1n 1u 0
tran {t_max:.4g} {t_stop:.6g} 0 {t_max:.4g}
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata sweep.txt v(clk) v(vddd)
quit
.endc
.end
"""


def preset_deck(header, vdd):
    return f"""osc: the filter's preset, read through the operating point
.include {header}
.include cells.spice

* The filter has its own supply. Its self-biased preset reference made gmin and source stepping
* fail at random bands when the oscillator shared the deck, so it is read alone.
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


def read_band(t, v, level, t_from, t_to, periods=PERIODS):
    """Frequency and duty over the first periods after t_from, and the cycles that the window holds.

    The frequency is None when the window holds fewer than periods + 1 rising edges or a high phase is
    missing; first_period and cycles are then still given where two edges were found."""
    if not t_to > t_from:
        raise ValueError(f"window end {t_to} is not after its start {t_from}")
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    rises = rises[(rises > t_from) & (rises <= t_to)]
    falls = falls[(falls > t_from) & (falls <= t_to)]
    if rises.size < 2:
        return Reading(None, None, None, 0.0)
    first_period = float(rises[1] - rises[0])
    cycles = float((rises[-1] - rises[0]) / first_period)
    if rises.size < periods + 1:
        return Reading(None, None, first_period, cycles)
    span = float(rises[periods] - rises[0])
    highs = []
    for rise in (rises[0], rises[periods - 1]):
        after = falls[falls > rise]
        if after.size == 0:
            return Reading(None, None, first_period, cycles)
        highs.append(float(after[0] - rise))
    return Reading(periods / span, 100 * sum(highs) / (2 * span / periods), first_period, cycles)


def run_sweep(folder, header, vdd, vctrl, bands, periods, factor=1.0, t_max=None, t_stop=None):
    """Run bands in one deck and read each window; a band with too few cycles reads None."""
    windows, step, stop = schedule(bands, periods, factor, t_max, t_stop)
    name = f"sweep{len(BENCH.decks):02d}_{vctrl * 1000:.0f}_b{bands[0]}"
    run_deck(folder, name, sweep_deck(header, vdd, vctrl, windows, step, stop))
    waves = measure.read_wrdata(folder / "sweep.txt", ["v(clk)", "v(vddd)"])
    (folder / "sweep.txt").replace(folder / f"{name}.txt")
    t, supply = waves["v(vddd)"]
    level = measure.average(t, supply, 0.5e-9, 1e-9) / 2
    return {window.band: read_band(*waves["v(clk)"], level, window.t_from, window.t_to) for window in windows}


class Sweeper:
    """Band sweeps at one corner, each deck sized from the bands already read."""

    def __init__(self, folder, header, vdd):
        self.folder, self.header, self.vdd = folder, header, vdd
        self.table = {}

    def periods(self, vctrl):
        return {band: 1 / reading.frequency for (band, v), reading in self.table.items()
                if v == vctrl and reading.frequency}

    def record(self, vctrl, readings):
        """Keep each reading; rerun a band alone, once, when its window held too few cycles."""
        for band, reading in readings.items():
            if reading.frequency is None and reading.cycles > 0:
                period = reading.first_period
                note(f"band {band} at vctrl {vctrl:.4f} V held {reading.cycles:.1f} cycles, rerun alone")
                reading = run_sweep(self.folder, self.header, self.vdd, vctrl, [band], [period],
                                    RERUN_FACTOR)[band]
            elif reading.frequency is None:
                note(f"band {band} at vctrl {vctrl:.4f} V did not oscillate")
            self.table[(band, vctrl)] = reading

    def estimate(self, vctrl, bands, shape):
        """Periods of bands from those read at this voltage, by the shape of another or by a line."""
        known = self.periods(vctrl)
        last = max(known)
        if shape and last in shape:
            ratio = known[last] / shape[last]
            return [shape[band] * ratio for band in bands]
        codes = np.array(sorted(known))
        slope, offset = np.polyfit(codes, [known[code] for code in codes], 1)
        return [max(offset + slope * band, known[last]) for band in bands]

    def sweep(self, vctrl, first_period, shape):
        """Every band at one control voltage, band 0 first, then groups."""
        if first_period is None:
            readings = run_sweep(self.folder, self.header, self.vdd, vctrl, [0], [0], 1.0, FIRST_STEP, FIRST_STOP)
        else:
            readings = run_sweep(self.folder, self.header, self.vdd, vctrl, [0], [first_period], FIRST_FACTOR)
        self.record(vctrl, readings)
        if not self.periods(vctrl):
            fail(f"band 0 did not oscillate at vctrl {vctrl:.4f} V")

        # Without a shape, take band 1 alone so that a line can be drawn through two bands
        band = 1
        if not shape:
            period = self.periods(vctrl)[0]
            self.record(vctrl, run_sweep(self.folder, self.header, self.vdd, vctrl, [1], [period], RERUN_FACTOR))
            band = 2
        while band < BANDS:
            bands = list(range(band, min(band + GROUP, BANDS)))
            if not self.periods(vctrl):
                fail(f"no band oscillated at vctrl {vctrl:.4f} V")
            estimates = self.estimate(vctrl, bands, shape)
            self.record(vctrl, run_sweep(self.folder, self.header, self.vdd, vctrl, bands, estimates))
            band += GROUP

    def single(self, vctrl, band, period):
        """One band at one voltage near the preset, stepped for a ring up to KVCO_FAST faster."""
        readings = run_sweep(self.folder, self.header, self.vdd, vctrl, [band], [period / KVCO_FAST],
                             KVCO_FACTOR * KVCO_FAST)
        self.record(vctrl, readings)

    def write(self, path, order):
        lines = ["band vctrl freq_mhz duty_pct"]
        for key in order:
            reading = self.table[key]
            frequency = reading.frequency or 0.0
            duty = reading.duty_pct or 0.0
            lines.append(f"{key[0]} {key[1]:.6f} {frequency / 1e6:.6g} {duty:.6g}")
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

    # Read the filter's preset
    output = run_deck(folder, "preset", preset_deck(args.header, args.vdd))
    preset = None
    for line in output.splitlines():
        if line.strip().startswith("v(vpreset) ="):
            preset = float(line.split("=")[1])
    if preset is None:
        fail("the preset deck printed no v(vpreset)")
    if not 0.5 < preset < 1.0:
        fail(f"preset {preset:.4f} V is outside any control voltage")
    preset = round(preset, 6)
    note(f"preset {preset:.4f} V")

    # Sweep from the window ceiling down, so that every deck is sized from a faster one
    sweeper = Sweeper(folder, args.header, args.vdd)
    sweeper.sweep(V_TOP, None, None)
    top = sweeper.periods(V_TOP)
    sweeper.sweep(preset, top[0], top)
    at_preset = sweeper.periods(preset)

    # Run the band nearest 900 MHz 25 mV either side of the preset
    lock_band = min(at_preset, key=lambda band: abs(1e-6 / at_preset[band] - LOCK_MHZ))
    kvco = [round(preset - KVCO_STEP, 6), round(preset + KVCO_STEP, 6)]
    for vctrl in kvco:
        sweeper.single(vctrl, lock_band, at_preset[lock_band])
    sweeper.sweep(V_BOTTOM, at_preset[0], at_preset)

    # Write the table and read the figures from it
    order = [(band, vctrl) for vctrl in (V_TOP, preset) for band in range(BANDS)]
    order += [(lock_band, vctrl) for vctrl in kvco] + [(band, V_BOTTOM) for band in range(BANDS)]
    path = folder / "osc_table.txt"
    sweeper.write(path, order)
    decks = BENCH.decks.values()
    note(f"{len(BENCH.decks)} decks, {sum(wall for wall, _ in decks):.0f} s, "
         f"{sum(cpu for _, cpu in decks):.0f} s of CPU")
    try:
        table, duties = osc_figures.read_table(path)
        result = osc_figures.figures(table, duties)
    except osc_figures.TableError as error:
        fail(str(error))
    note(f"{len(table)} cases checked")
    for name, number in result.items():
        print(f"{name} = {number:.7g}", flush=True)


if __name__ == "__main__":
    main()
