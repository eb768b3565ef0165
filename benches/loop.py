#!/usr/bin/env python3
# SHRIKE loop in two runs with the logic co-simulated
import argparse
import math
import os
import re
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
import agreement  # noqa: E402
import measure  # noqa: E402
from bench import FAILED, Bench  # noqa: E402
from loop_full import bits, netlist_text, preset_deck, pump_code  # noqa: E402

F_REF = 50e6
T_REF = 1.0 / F_REF
N = 18
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
WRAPPER = ROOT / "benches" / "loop_logic.sv"
MODEL = ROOT / "build" / "model" / "shrike_model"

# Starts of the two runs
PHASE_ERROR = 2e-9
PHASE_STEP = 200e-12
START_TOLERANCE = 100e-12
# Run A ends once its offsets have stayed within the lock tolerance for SETTLE_MARGIN cycles and then
# a whole lock window, checked every PIECE_CYCLES, and at SETTLE_CYCLES at the latest. The margin lets
# the pull-in's tail decay with the filter zero (about 400 ns), so that the window judges the settled
# loop, and not the cycles in which it has only just come within the tolerance.
SETTLE_CYCLES = 150
SETTLE_MARGIN = 20
PIECE_CYCLES = 5
LOCK_TOLERANCE = 100e-12
STEP_CYCLES = 10
STEP_SPUR_CYCLES = 8
SPUR_SETTLE_CYCLES = 10
# The spur deck's first lock window closes 16 reference periods after the release, and a window that
# fails shows on the pins within them. Eight periods after ten to settle end the deck two past it,
# and read the same spur to 0.1 dB as the 16 that were read before (Sign-off run time in the failures).
SPUR_CYCLES = 8
SPUR_MARGIN = 0.5e-9
LOCK_CYCLES = 64
LOSS_PERIODS = 6
T_COUNTER = 0.05e-9
T_RING_START = 1e-9
RELEASE_LEAD = 0.5e-9
FREQUENCY_WINDOW = 15e-9

# The logic's power-up reset runs through its delay chain twice, 61 ns with the typical delay cells.
# The wrapper runs the chain on 10 ps cells, which ends the reset 5.8 ns in, so the release waits
# for the ring instead. Its frequency comes within 0.03 MHz of its later value 20 ns after it
# starts at tt and within 0.15 MHz at slow_cold (the step probes), and the frequency window before
# the release must lie past that.
T_CHAIN_CELL = 10e-12
T_RING_SETTLE = 20e-9
T_RELEASE_MIN = T_RING_START + T_RING_SETTLE + FREQUENCY_WINDOW
PROBE_MARGIN = 2e-9
T_POWER_ON = 1e-9
GATE_DELAY = 1e-12
BRIDGE_RAMP = 30e-12

# Run B's time steps in a 900 MHz period. At 30 and 40 the final offset moved by 3.5 and 8 ps and
# step_error_pct by 4 points (design failures, Run B at a coarser time step).
STEP_POINTS = 50

# Reference level after it stops, fixed by corner so that both levels are run
STOP_LEVEL = {"tt": "low", "slow": "high", "fast": "low", "slow_cold": "high", "fast_hot": "low"}

# Block decks
PUMP_OFFSET = 300e-12
PAIR_START = 2e-9
PAIR_SPACING = 15e-9
SETTLE = 8e-9
TUNE_CYCLES = 10
T_DIVIDER_RESET = 3e-9
DIVIDER_LATENCY = 12e-9
SLOPE_STEP = 0.025
LOCK_SPAN = 0.03
LOCK_REACH = 0.15

# The idle pump's transient reads the same current at 100 ps steps as at 10 ps, to 0.05% at tt and
# slow_cold, in a seventh of the time
IDLE_STEP = 100e-12

# The model bench's tuning decks start their operating points from nodesets taken at the bottom of the
# window in both end bands. From the default start the first Newton iteration diverges, and gmin stepping then takes about
# 1900 iterations a point, over half of a preset point's time. The nodesets are released before the
# final iterations, so the operating point is the deck's own. A node whose guesses differ by more than
# GUESS_AGREE between the two bands, a band switch's plate, gets none.
GUESS_VCTRL = 0.65
GUESS_BANDS = (0, 31)
GUESS_AGREE = 0.01

# Logic wrapper ports, mapped to d_cosim by name
LOGIC_INPUTS = {"ref_clk": 1, "fb_clk": 1, "pclk": 1}
LOGIC_OUTPUTS = {"band": 5, "icp": 6, "hold": 1, "preset": 1, "gate_en": 1, "gate_clr": 1, "bias_en": 1,
                 "reg_en": 1, "n": 5, "cnt_rstb": 1, "ref_lost": 1, "locked": 1}

# Host clock at 50 MHz, at a phase unrelated to the reference. It comes from a source in the deck and not
# from the wrapper, because d_cosim cannot take back a time step: a logic output that changes at a clock
# edge inside Icarus, such as the pclk check's ref_lost, falls inside ngspice's step, and when ngspice
# then cuts the step it asks Icarus for a time that Icarus has already passed (time reversal). Its ramps
# take 5 ns, because ngspice cuts its step to a tenth of the span between a source's corners: with 50 ps
# ramps the spur deck took 2.6% more CPU than with the clock inside the wrapper, with 5 ns ramps 1% less.
PCLK_PERIOD = 20e-9
PCLK_FIRST_RISE = 3.7e-9
PCLK_EDGE = 5e-9

# Logic pins that drive blocks through kit cells; the others are only probed
SETTLING_BUFFERED = {"icp0", "icp1", "icp2", "icp3", "icp4", "icp5", "hold", "preset", "bias_en", "reg_en"}
STEP_BUFFERED = SETTLING_BUFFERED | {"band0", "band1", "band2", "band3", "band4", "n0", "n1", "n2", "n3", "n4",
                                     "cnt_rstb", "gate_en", "gate_clr"}

BENCH = Bench("loop")
fail, note, figure, run_deck = BENCH.fail, BENCH.note, BENCH.figure, BENCH.run_deck
Timer = BENCH.timer


# Where the first iteration, gmin stepping and source stepping all fail, ngspice finds the operating
# point by a transient from rest. Its default runs 10 us at up to 100 ns steps, which stalls when
# the ring oscillates; with the ring held, 1 us at 1 ns steps lets the bias start and settle.
OPTRAN = "optran 1 1 1 1n 1u 0"

# The blocks deck holds the filter with its preset closed. Where its operating point falls back to
# the transient, 1 us leaves the 250 pF preset up to 5 mV short, so that deck runs 3 us.
OPTRAN_BLOCKS = "optran 1 1 1 1n 3u 0"

# The static blocks deck skips gmin stepping. On it both gmin methods failed at tt, fast and slow_cold,
# 9 s of 12 at tt, and source stepping alone found the same operating point at all five corners, to
# 2 uV where gmin stepping succeeded (slow and fast_hot).
OPTRAN_STATIC = "optran 1 0 1 1n 3u 0"

# In the tuning, blocks and run B decks: 1 Tohm from every node to ground, 1 pA/V and below the
# devices' own leakage, gives the floating nodes of the TSPC prescaler and the bias start-up's weak
# pull-up a DC path. Without it gmin and source stepping fail at ss and ff when cold, and the
# transient operating point that follows stalls or fails. Run A's deck runs without it: with it,
# run A at fast stopped on a time step too small at 3.1 us.
SHUNT = """* 1 Tohm from every node to ground gives floating nodes a DC path
.option rshunt=1e12"""

# Run B keeps ngspice's own trtol of 7, which XSPICE devices otherwise lower to 1 for the whole
# circuit; at its 22 ps steps a trtol of 1 moved its offsets by under 3 ps at slow_cold. Run A steps
# up to 1 ns and keeps the trtol of 1, because at 7 its PFD pulses came out 100 ps too wide at
# slow_cold and the loop settled at -115 ps in place of -12 ps.
LOOSE_TRTOL = """* ngspice's own trtol, kept with XSPICE devices present
set xtrtol=7"""


def value(output, name):
    """The last 'name = number' that a deck printed."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", output, re.M)
    if not found:
        fail(f"the deck printed no value for {name}")
    return float(found[-1])


# Prescaler held at divide by 4 with the counter's input load
UNLOADED = """vmod mod 0 0
cprescaled prescaled 0 5f"""


def constant_sources(prefix, number, width, level):
    return "\n".join(f"v{prefix}{index} {prefix}{index} 0 {bit * level}"
                     for index, bit in enumerate(bits(number, width)))


# Tuning near the lock point

class TunePoint(NamedTuple):
    """Ring figures at one control voltage, averaged over the measured cycles."""

    vctrl: float
    frequency: float
    vreg: float
    current: float


class Divider(NamedTuple):
    """Prescaler and counter figures at the lock point."""

    delay: float
    high_cycles: int


def tuning_circuit(header, band, vctrl, vdd, counter):
    """Regulator, ring, shifter and prescaler at one band and control voltage, with counter as the load lines."""
    return f"""tuning of regulator, ring and shifter at one band and control voltage
.include {header}
.include {STDCELLS}
.include cells.spice
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vbias bias_en 0 {vdd}
vctrl vctrl 0 {vctrl:.6f}
{constant_sources("band", band, 5, vdd)}
xbias bias_en ib_pump ib_reg ib_shift vdda 0 bias
rpump ib_pump 0 30k
xregulator vctrl vreg bias_en ib_reg vdda 0 regulator
vring vreg ring_supply 0
xring ring_supply band0 band1 band2 band3 band4 ring_out 0 ring
xshifter ring_out vco ib_shift vreg vddd 0 shifter
xprescaler vco mod prescaled vddd 0 prescaler
cgate vco 0 10f
{counter}
{SHUNT}

* Hold the ring's output at 0 through the operating point, so that the odd ring has one DC state
* and not its metastable one, which gmin and source stepping miss at ff and ss when cold. The
* switch opens at the first step and the ring starts from there.
vringhold ringhold 0 pwl(0 1 1p 1 2p 0)
sringstart ring_out 0 ringhold 0 ring_start
.model ring_start sw(vt=0.5 vh=0.1 ron=1 roff=1e15)
"""


def tuning_deck(header, band, vctrl, vdd, f_low, f_high, divider, coarse):
    """Deck for the ring frequency, vreg and ring current at one band and control voltage."""
    cycles = TUNE_CYCLES // 2 if coarse else TUNE_CYCLES
    t_max = 1 / ((30 if coarse else 55) * f_high)
    t_stop = SETTLE + (cycles + 3) / f_low
    record = ""
    if divider:
        t_stop = max(t_stop, T_DIVIDER_RESET + DIVIDER_LATENCY + 1.15 * N / f_low)
        record = "wrdata divider.txt v(vco) v(fb_clk)"
        counter = f"""{constant_sources("n", N, 5, vdd)}
vrstb rstb 0 pulse(0 {vdd} {T_DIVIDER_RESET:.4g} 100p 100p 1 2)
xcounter prescaled n0 n1 n2 n3 n4 rstb mod fb_clk vddd 0 counter
cpfd fb_clk 0 5f"""
    else:
        counter = UNLOADED
    return f"""{tuning_circuit(header, band, vctrl, vdd, counter)}
.tran {t_max:.4g} {t_stop:.4g} 0 {t_max:.4g}
.control
set num_threads=1
{OPTRAN}
option method=trap
run
meas tran tfirst when v(vco)={vdd / 2} rise=2 td={SETTLE:.4g}
meas tran tlast when v(vco)={vdd / 2} rise={cycles + 2} td={SETTLE:.4g}
let frequency = {cycles}/(tlast - tfirst)
meas tran vreg_mean avg v(vreg) from=tfirst to=tlast
meas tran ring_current avg i(vring) from=tfirst to=tlast
print frequency vreg_mean ring_current
set wr_singlescale
set wr_vecnames
set numdgt=12
{record}
.endc
.end
"""


# Operating-point guesses for the tuning decks

def guess_deck(header, vdd):
    """Operating points of the tuning circuit at GUESS_VCTRL in the two end bands, every vector written."""
    lines = ["set num_threads=1", OPTRAN, "set wr_singlescale", "set wr_vecnames", "set numdgt=12"]
    for index, band in enumerate(GUESS_BANDS):
        lines += [f"alter vband{bit} dc = {level * vdd}" for bit, level in enumerate(bits(band, 5))]
        lines += ["op", f"wrdata guess_{index}.txt all", "destroy all"]
    control = "\n".join(lines)
    return f"""{tuning_circuit(header, GUESS_BANDS[0], GUESS_VCTRL, vdd, UNLOADED)}
.control
{control}
.endc
.end
"""


def source_nodes(deck):
    """Nodes that a voltage source of the deck drives against ground."""
    found = re.findall(r"^v\S+\s+(\S+)\s+0\s", deck, re.M | re.I)
    return {node.lower() for node in found}


def op_record(path):
    """Node voltages of one operating point written by wrdata all, without branch currents and device nodes."""
    if not Path(path).is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) != 2 or len(lines[0]) != len(lines[1]) or len(lines[0]) < 2:
        raise ValueError(f"{path}: expected a header and one row of equal length")
    names, fields = lines[0], lines[1]
    if names[0].lower() in ("time", "v-sweep"):
        names, fields = names[1:], fields[1:]
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise ValueError(f"{path}: non-numeric field in the operating point") from None
    if not all(math.isfinite(v) for v in values):
        raise ValueError(f"{path}: NaN or infinite value in the operating point")
    return {name.lower(): v for name, v in zip(names, values) if "#" not in name and "(" not in name}


def nodesets(records, excluded, agree=GUESS_AGREE):
    """.nodeset lines for every node that all records hold within agree volts of each other, at their mean."""
    if not records:
        raise ValueError("no operating points to guess from")
    common = set(records[0]).intersection(*records[1:]) - set(excluded)
    chosen = sorted(node for node in common
                    if max(r[node] for r in records) - min(r[node] for r in records) <= agree)
    if not chosen:
        raise ValueError("the operating points share no node to guess")
    entries = [f"v({node})={sum(r[node] for r in records) / len(records):.6g}" for node in chosen]
    return "\n".join(".nodeset " + " ".join(entries[start:start + 6]) for start in range(0, len(entries), 6))


def tuning_header(folder, header, vdd):
    """A copy of header with .nodeset lines for the tuning decks, from the guess deck's operating points."""
    deck = guess_deck(header, vdd)
    run_deck(folder, "guess", deck)
    try:
        records = [op_record(folder / f"guess_{index}.txt") for index in range(len(GUESS_BANDS))]
        lines = nodesets(records, source_nodes(deck))
    except ValueError as error:
        fail(f"guess deck: {error}")
    path = folder / "tune_header.spice"
    path.write_text(Path(header).read_text().rstrip("\n") + "\n\n* operating-point guesses of deck guess.sp\n"
                    + lines + "\n")
    return str(path)


def divider_figures(path, vdd, n):
    """Delay from the ring edge to fb_clk and the fb_clk high time in ring cycles."""
    names = ["v(vco)", "v(fb_clk)"]
    waves = dict(zip(["vco", "fb"], measure.read_wrdata(path, names).values()))
    vco = measure.crossings(*waves["vco"], vdd / 2, "rise")
    rises = measure.crossings(*waves["fb"], vdd / 2, "rise")
    falls = measure.crossings(*waves["fb"], vdd / 2, "fall")
    rises = rises[rises > T_DIVIDER_RESET]
    if rises.size < 2:
        fail(f"the divider deck saw {rises.size} fb_clk edges after reset, needs 2")

    # Each fb_clk edge must follow exactly N ring edges after the one before
    counts = [int(np.count_nonzero((vco > first) & (vco <= second))) for first, second in zip(rises[:-1], rises[1:])]
    if any(count != n for count in counts):
        fail(f"the divider counts {counts} ring edges between fb_clk edges, expected {n}")
    period = float(np.median(np.diff(vco[vco > rises[0]])))
    delay = float(np.mean([edge - vco[vco < edge][-1] for edge in rises]))
    high = [falls[falls > edge][0] - edge for edge in rises if np.any(falls > edge)]
    if not high:
        fail("the divider deck saw no complete fb_clk high phase")
    return Divider(delay, int(round(float(high[0]) / period)))


def tune(folder, header, vdd, preset):
    """Band nearest N*fref at the preset, and a table of the ring around the lock point."""
    points = {}

    # Round every point to 0.1 mV, because an operating point near the lock point converged at 0.788794 V
    # and failed at 0.788795 V (the model bench's divider deck at tt under the filter fault)
    def point(band, vctrl, f_low, f_high, divider=False, coarse=False):
        vctrl = round(vctrl, 4)
        key = (band, vctrl)
        if key not in points or divider:
            deck = tuning_deck(header, band, vctrl, vdd, f_low, f_high, divider, coarse)
            output = run_deck(folder, f"tune_b{band}_{vctrl * 1000:.0f}", deck)
            found = TunePoint(vctrl, *(value(output, name) for name in
                                       ("frequency", "vreg_mean", "ring_current")))
            if not 100e6 < found.frequency < 5e9:
                fail(f"band {band} at {vctrl:.3f} V reads {found.frequency:.4g} Hz, outside any ring frequency")
            if not coarse:
                points[key] = found
            return found
        return points[key]

    # Bracket the bands; period is close to linear in the band code, so interpolate it
    target = N * F_REF
    fastest = point(0, preset, 0.4e9, 2.4e9, coarse=True).frequency
    slowest = point(31, preset, fastest / 4, fastest / 2.5, coarse=True).frequency
    step = (1 / slowest - 1 / fastest) / 31
    band = min(31, max(0, round((1 / target - 1 / fastest) / step)))
    expected = 1 / (1 / fastest + band * step)
    at_preset = point(band, preset, 0.85 * expected, 1.15 * expected)

    # Take the neighbour too when the interpolation missed by over half a band
    error = 1 / target - 1 / at_preset.frequency
    neighbour = band + (1 if error > 0 else -1)
    if abs(error) > step / 2 and 0 <= neighbour <= 31:
        expected = 1 / (1 / at_preset.frequency + (neighbour - band) * step)
        other = point(neighbour, preset, 0.85 * expected, 1.15 * expected)
        if abs(other.frequency - target) < abs(at_preset.frequency - target):
            band, at_preset = neighbour, other

    # Estimate the lock point from a second point towards the target
    towards = preset + math.copysign(SLOPE_STEP, target - at_preset.frequency)
    second = point(band, towards, 0.75 * at_preset.frequency, 1.25 * at_preset.frequency)
    slope = (second.frequency - at_preset.frequency) / (second.vctrl - at_preset.vctrl)
    if not slope > 0:
        fail(f"band {band} does not speed up with vctrl ({slope:.4g} Hz/V)")
    v_lock = preset + (target - at_preset.frequency) / slope
    if abs(v_lock - preset) > LOCK_REACH:
        note(f"N*fref = {target / 1e6:.0f} MHz needs vctrl {v_lock:.3f} V in band {band}, "
             f"over {LOCK_REACH} V from the preset, so it is out of the bands' reach here")
        v_lock = preset + math.copysign(LOCK_REACH, v_lock - preset)

    def expected_at(vctrl):
        return max(100e6, at_preset.frequency + slope * (vctrl - preset))

    # Measure the lock point with the divider and cover the proportional path's excursion around it
    lock = point(band, v_lock, 0.85 * expected_at(v_lock), 1.15 * expected_at(v_lock), divider=True)
    divider = divider_figures(folder / "divider.txt", vdd, N)
    for offset in (-LOCK_SPAN, LOCK_SPAN):
        vctrl = v_lock + offset
        if min(abs(vctrl - p.vctrl) for (code, _), p in points.items() if code == band) > LOCK_SPAN / 2:
            point(band, vctrl, 0.85 * expected_at(vctrl), 1.15 * expected_at(vctrl))
    table = sorted((found for (code, _), found in points.items() if code == band), key=lambda p: p.vctrl)
    return band, table, lock, divider, slope


def interpolate(table, field, at, by="vctrl"):
    """Linear interpolation in the tuning table, extrapolated from the end segments."""
    x = np.array([getattr(p, by) for p in table])
    y = np.array([getattr(p, field) for p in table])
    index = int(np.clip(np.searchsorted(x, at) - 1, 0, x.size - 2))
    return float(y[index] + (y[index + 1] - y[index]) * (at - x[index]) / (x[index + 1] - x[index]))


# Block figures for the model and the regulator load

class Blocks(NamedTuple):
    """Transistor figures of pump, filter, regulator and PFD at this corner."""

    preset_v: float
    preset_r: float
    filter_r: float
    filter_c: float
    filter_cp: float
    icp_up: float
    icp_dn: float
    icp_up_static: float
    icp_dn_static: float
    icp_leak: float
    charge_aligned: float
    reg_tau: float
    pfd_reset_delay: float
    reference_delay: float


def ring_load(table):
    """Least-squares line of ring current against vreg: current at the mean vreg and the slope."""
    vreg = np.array([p.vreg for p in table])
    current = np.array([p.current for p in table])
    conductance, offset = np.polyfit(vreg, current, 1)
    centre = float(vreg.mean())
    return float(offset + conductance * centre), float(conductance), centre


ICP_NODES = " ".join(f"icp{index}" for index in range(6))


def pump_deck_head(title, header, vdd, code, sources=""):
    """Title, includes, supplies, any further sources and the pump code of the decks that hold pumps."""
    return f"""{title}
.include {header}
.include {STDCELLS}
.include cells.spice
vdda vdda 0 {vdd}
vhigh high 0 {vdd}
{sources}{constant_sources("icp", code, 6, vdd)}"""


def blocks_deck(header, vdd, code, v_lock, load):
    """Static pump currents, the filter's impedance and preset, and the regulator's response, from one AC."""
    current, conductance, centre = load
    head = pump_deck_head("pump currents, filter values and regulator response for the loop model", header, vdd, code,
                          f"vlock lock 0 {v_lock:.6f}\n")
    return f"""{head}

* pump up and down at the code, vctrl at the lock point
xbiasup high ibup ibregup ibshiftup vdda 0 bias
rregup ibregup 0 20k
rshiftup ibshiftup 0 20k
xpumpup high 0 0 high {ICP_NODES} 0 ibup ctrlup vdda 0 pump
vctrlup ctrlup 0 {v_lock:.6f}
xbiasdn high ibdn ibregdn ibshiftdn vdda 0 bias
rregdn ibregdn 0 20k
rshiftdn ibshiftdn 0 20k
xpumpdn 0 high high 0 {ICP_NODES} 0 ibdn ctrldn vdda 0 pump
vctrldn ctrldn 0 {v_lock:.6f}

* filter with the preset closed and open, driven by a unit AC current
xfilteron presetnode high vdda 0 filter
iacon 0 presetnode dc 0 ac 1
xfilteroff opennode 0 vdda 0 filter
iacoff 0 opennode dc 0 ac 1
rkeep opennode lock 1g

* regulator at the lock point, loaded by the ring's current line
xbiasreg high ibpumpreg ibreg ibshiftreg vdda 0 bias
rpumpreg ibpumpreg 0 30k
rshiftreg ibshiftreg 0 30k
vctrlreg ctrlreg 0 dc {v_lock:.6f} ac 1
xregulator ctrlreg vregac high ibreg vdda 0 regulator
iring vregac 0 dc {current - conductance * centre:.6g}
rring vregac 0 {1 / conductance:.6g}
{SHUNT}

.control
set num_threads=1
{OPTRAN_STATIC}
* Keep the AC analysis's operating point, so that the static figures need no second one
option keepopinfo
ac dec 10 1 1e9
meas ac preset_real find vr(presetnode) at=1
meas ac low_real find vr(opennode) at=1e4
meas ac low_imag find vi(opennode) at=1e4
meas ac high_real find vr(opennode) at=1e8
meas ac high_imag find vi(opennode) at=1e8
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata regulator.txt vm(vregac)

* read the static figures from the operating point
setplot op1
let icp_up = i(vctrlup)
let icp_dn = -i(vctrldn)
let preset_voltage = v(presetnode)
print icp_up icp_dn preset_voltage
.endc
.end
"""


def blocks_pfd_deck(header, vdd, code, v_lock):
    """PFD reset pulses and the pump's charge at real edges through the loop's reference buffer."""
    head = pump_deck_head("PFD reset delay and pump charge per comparison for the loop model", header, vdd, code)
    return f"""{head}

* PFD and pump with real edges through the loop's reference buffer: two aligned pairs, then ref
* ahead, aligned, fb ahead. The first pair clears whatever state the operating point left in the
* PFD's flops, and the second lets the pump recover from it, which takes up to 30 ns at ss, 125 C.
* The transient's 10 ps limit is a workaround. At slow_cold with 20 ps, ngspice aborted on its
* last step with timestep too small at vctrlload, whatever the stop time.
vrefsource refsource 0 {edge_pairs(vdd, [PUMP_OFFSET, PUMP_OFFSET, 0, PUMP_OFFSET, 2 * PUMP_OFFSET])}
vfbsource fbsource 0 {edge_pairs(vdd, [PUMP_OFFSET] * 5)}
xrefa refmid refsource vdda 0 sg13g2_inv_2
xrefb ref refmid vdda 0 sg13g2_inv_2
xfba fbmid fbsource vdda 0 sg13g2_inv_2
xfbb fb fbmid vdda 0 sg13g2_inv_2
xpfd ref fb up upb dn dnb vdda 0 pfd
xbiasload high ibload ibregload ibshiftload vdda 0 bias
rregload ibregload 0 20k
rshiftload ibshiftload 0 20k
xpumpload up upb dn dnb {ICP_NODES} 0 ibload ctrlload vdda 0 pump
vctrlload ctrlload 0 {v_lock:.6f}

{SHUNT}

.control
set num_threads=1
{OPTRAN_BLOCKS}
tran 5p {5 * PAIR_SPACING:.4g} 0 10p
meas tran up_rise when v(up)={vdd / 2} rise=1 td={2 * PAIR_SPACING:.4g}
meas tran up_fall when v(up)={vdd / 2} fall=1 td={2 * PAIR_SPACING:.4g}
meas tran dn_rise when v(dn)={vdd / 2} rise=1 td={2 * PAIR_SPACING:.4g}
meas tran dn_fall when v(dn)={vdd / 2} fall=1 td={2 * PAIR_SPACING:.4g}
meas tran up_rise3 when v(up)={vdd / 2} rise=3 td={2 * PAIR_SPACING:.4g}
meas tran up_fall3 when v(up)={vdd / 2} fall=3 td={2 * PAIR_SPACING:.4g}
meas tran dn_rise3 when v(dn)={vdd / 2} rise=3 td={2 * PAIR_SPACING:.4g}
meas tran dn_fall3 when v(dn)={vdd / 2} fall=3 td={2 * PAIR_SPACING:.4g}
let up_lead = up_fall - up_rise
let dn_lag = dn_fall - dn_rise
let up_lag = up_fall3 - up_rise3
let dn_lead = dn_fall3 - dn_rise3
meas tran charge_up integ i(vctrlload) from={2 * PAIR_SPACING:.4g} to={3 * PAIR_SPACING:.4g}
meas tran charge_aligned integ i(vctrlload) from={3 * PAIR_SPACING:.4g} to={4 * PAIR_SPACING:.4g}
meas tran charge_dn integ i(vctrlload) from={4 * PAIR_SPACING:.4g} to={5 * PAIR_SPACING:.4g}
meas tran reference_delay trig v(refsource) val={vdd / 2} rise=1 targ v(ref) val={vdd / 2} rise=1
print up_lead dn_lag up_lag dn_lead charge_up charge_aligned charge_dn reference_delay
.endc
.end
"""


def blocks_idle_deck(header, vdd, code, v_lock):
    """Idle pump current at the lock point, averaged over the transient's aligned and down pair slots."""
    head = pump_deck_head("idle pump current for the loop model", header, vdd, code)
    return f"""{head}

* Idle pump, read from a transient: at slow_cold an operating point left tens of uA in its vctrl
* source, which the transient settles to picoamperes. Nothing switches, so it steps at 100 ps.
xbiasidle high ibidle ibregidle ibshiftidle vdda 0 bias
rregidle ibregidle 0 20k
rshiftidle ibshiftidle 0 20k
xpumpidle 0 high 0 high {ICP_NODES} 0 ibidle ctrlidle vdda 0 pump
vctrlidle ctrlidle 0 {v_lock:.6f}
{SHUNT}

.control
set num_threads=1
{OPTRAN_BLOCKS}
tran 5p {5 * PAIR_SPACING:.4g} 0 {IDLE_STEP:.4g}
meas tran idle_current avg i(vctrlidle) from={3 * PAIR_SPACING:.4g} to={5 * PAIR_SPACING:.4g}
print idle_current
.endc
.end
"""


def edge_pairs(vdd, delays, ramp=60e-12):
    """PWL of one rising edge in each pair slot, delayed within the slot, each high for a third of it."""
    points = [(0.0, 0.0)]
    for slot, delay in enumerate(delays):
        edge = PAIR_START + slot * PAIR_SPACING + delay
        fall = edge + PAIR_SPACING / 3
        points += [(edge - ramp / 2, 0.0), (edge + ramp / 2, vdd), (fall - ramp / 2, vdd), (fall + ramp / 2, 0.0)]
    return "pwl(" + " ".join(f"{t:.6g} {v:.4g}" for t, v in points) + ")"


def pump_currents(charge_up, charge_aligned, charge_dn, offset=PUMP_OFFSET):
    """Up and down currents from the charge that a reference lead and a feedback lead add to a comparison."""
    up = (charge_up - charge_aligned) / offset
    dn = (charge_aligned - charge_dn) / offset
    if not (up > 0 and dn > 0):
        fail(f"the pump adds {up * offset:.3g} C for a reference lead and {-dn * offset:.3g} C for a feedback lead")
    return up, dn


def comparison_leak(blocks):
    """Leakage that carries, spread over a period, what an aligned comparison adds beyond the pump currents."""
    excess = (blocks.charge_aligned - blocks.icp_leak * PAIR_SPACING
              - (blocks.icp_up - blocks.icp_dn) * blocks.pfd_reset_delay)
    return blocks.icp_leak + excess / T_REF


def filter_values(low, high, f_low=1e4, f_high=1e8):
    """R, C and Cp of a series R-C with parallel Cp from its impedance at two frequencies."""
    # At f_high the R-C branch is R alone, so Y = 1/R + jwCp
    w_high = 2 * math.pi * f_high
    admittance = 1 / high
    resistance = 1 / admittance.real
    cp = admittance.imag / w_high

    # At f_low the rest of the admittance is the R-C branch
    w_low = 2 * math.pi * f_low
    branch = 1 / (1 / low - 1j * w_low * cp) - resistance
    capacitance = -1 / (w_low * branch.imag)
    return resistance, capacitance, cp


def corner_frequency(path):
    """-3 dB frequency of a low-pass magnitude recorded by wrdata, against its first point."""
    data = measure.read_wrdata(path, ["vm(vregac)"])["vm(vregac)"]
    frequency, magnitude = data
    level = magnitude[0] / math.sqrt(2)
    below = np.flatnonzero(magnitude < level)
    if below.size == 0 or below[0] == 0:
        fail(f"{path}: the regulator response does not fall 3 dB within {frequency[-1]:.3g} Hz")
    index = below[0]
    # Interpolate in log frequency
    x0, x1 = math.log(frequency[index - 1]), math.log(frequency[index])
    y0, y1 = magnitude[index - 1], magnitude[index]
    return math.exp(x0 + (level - y0) * (x1 - x0) / (y1 - y0))


def measure_blocks(folder, header, vdd, code, v_lock, load):
    """Blocks figures from three decks: the static parts' AC, the PFD's transient and the idle pump's.

    Each transient holds only what changes in it, so the static pumps, filters and regulator stay out
    of the PFD's 10 ps steps.
    """
    output = run_deck(folder, "blocks", blocks_deck(header, vdd, code, v_lock, load))
    output += run_deck(folder, "blocks_pfd", blocks_pfd_deck(header, vdd, code, v_lock))
    output += run_deck(folder, "blocks_idle", blocks_idle_deck(header, vdd, code, v_lock))
    low = complex(value(output, "low_real"), value(output, "low_imag"))
    high = complex(value(output, "high_real"), value(output, "high_imag"))
    resistance, capacitance, cp = filter_values(low, high)
    delays = [value(output, name) for name in ("dn_lag", "up_lag")]
    leads = [value(output, name) for name in ("up_lead", "dn_lead")]
    for lead, lag in zip(leads, delays):
        if not 0.5 * PUMP_OFFSET < lead - lag < 1.5 * PUMP_OFFSET:
            fail(f"the PFD pulses differ by {(lead - lag) * 1e12:.0f} ps for edges {PUMP_OFFSET * 1e12:.0f} ps apart")

    aligned = value(output, "charge_aligned")
    icp_up, icp_dn = pump_currents(value(output, "charge_up"), aligned, value(output, "charge_dn"))
    blocks = Blocks(
        preset_v=value(output, "preset_voltage"),
        preset_r=value(output, "preset_real"),
        filter_r=resistance,
        filter_c=capacitance,
        filter_cp=cp,
        icp_up=icp_up,
        icp_dn=icp_dn,
        icp_up_static=value(output, "icp_up"),
        icp_dn_static=value(output, "icp_dn"),
        icp_leak=value(output, "idle_current"),
        charge_aligned=aligned,
        reg_tau=1 / (2 * math.pi * corner_frequency(folder / "regulator.txt")),
        pfd_reset_delay=float(np.mean(delays)),
        reference_delay=value(output, "reference_delay"),
    )
    return blocks


# Logic co-simulation

def wrapper_ports(path):
    """Ports of module loop_logic in declaration order, as (name, direction, width)."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", Path(path).read_text(), flags=re.S)
    module = re.search(r"\bmodule\s+loop_logic\b(.*?)\);", text, re.S)
    if not module:
        fail(f"{path} holds no module loop_logic")
    ports = []
    for direction, msb, lsb, name in re.findall(
            r"\b(input|output)\s+(?:logic|wire|reg)?\s*(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*(\w+)", module.group(1)):
        width = int(msb) - int(lsb) + 1 if msb else 1
        ports.append((name, direction, width))
    expected = {**{name: ("input", width) for name, width in LOGIC_INPUTS.items()},
                **{name: ("output", width) for name, width in LOGIC_OUTPUTS.items()}}
    found = {name: (direction, width) for name, direction, width in ports}
    if found != expected:
        fail(f"{path}: ports {found} do not match the loop bench's {expected}")
    return ports


def port_bits(name, width):
    """Pin names of one port, most significant bit first as d_cosim maps them."""
    return [name] if width == 1 else [f"{name}{index}" for index in reversed(range(width))]


def compile_logic(folder, name, start, band, code, t_counter, t_release, wrapper=WRAPPER):
    """Compile the wrapper and the RTL for Icarus with this run's presets."""
    listing = ROOT / "rtl" / "sim.f"
    if not listing.is_file():
        fail(f"the simulation file list {listing} is missing")
    # The wrapper imports the logic's package, so it comes after the list
    sources = [str(ROOT / line.strip()) for line in listing.read_text().splitlines()
               if line.strip() and not line.strip().startswith("//")] + [str(wrapper)]
    parameters = {"START": start, "BAND": band, "ICP_CODE": code, "N": N,
                  "T_COUNTER_NS": f"{t_counter * 1e9:.4f}", "T_RELEASE_NS": f"{t_release * 1e9:.4f}",
                  "T_CHAIN_CELL_NS": f"{T_CHAIN_CELL * 1e9:.4f}"}
    command = ["iverilog", "-g2012", "-s", "loop_logic", "-o", f"{name}.vvp"]
    command += [f"-Ploop_logic.{key}={setting}" for key, setting in parameters.items()] + sources
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.iverilog.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        fail(f"iverilog failed on the logic, see {folder / (name + '.iverilog.log')}")
    return f"{name}.vvp"


def parked_state(start, band, code):
    """Pin levels that the wrapper drives before the release."""
    levels = {"hold": 1, "preset": int(start == 0), "gate_en": 0, "gate_clr": 0, "bias_en": 1, "reg_en": 1,
              "cnt_rstb": 0, "ref_lost": 0, "locked": 0}
    for name, number, width in (("band", band, 5), ("icp", code, 6), ("n", N, 5)):
        levels.update({f"{name}{index}": bit for index, bit in enumerate(bits(number, width))})
    return levels


def logic_lines(ports, vvp, parked, vdd, buffered):
    """Bridges, the co-simulated logic, and kit inverters onto the analog pins that blocks use."""
    inputs = [name for name, direction, _ in ports if direction == "input"]
    outputs = [pin for name, direction, width in ports if direction == "output" for pin in port_bits(name, width)]
    driven = [pin for pin in outputs if pin in buffered]
    probed = [pin for pin in outputs if pin not in buffered]
    lines = [
        "* logic, co-simulated in Icarus",
        f"alogicin [{' '.join(inputs)}] [{' '.join(f'{name}_logic' for name in inputs)}] logic_in",
        f"alogic [{' '.join(f'{name}_logic' for name in inputs)}] [{' '.join(f'{pin}_logic' for pin in outputs)}]"
        " logic",
        f".model logic d_cosim(simulation=\"ivlng\" sim_args=[\"{vvp}\"] delay=10p)",
        f".model logic_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)",
        f".model logic_probe dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)",
        f"vpclk pclk 0 pulse(0 {vdd} {PCLK_FIRST_RISE - PCLK_EDGE / 2:.6g} {PCLK_EDGE:.4g} {PCLK_EDGE:.4g} "
        f"{PCLK_PERIOD / 2 - PCLK_EDGE:.6g} {PCLK_PERIOD:.6g})",
        "",
        "* The bridge into each kit inverter is inverted, so that a two-device cell restores the level.",
        f".model logic_drive dac_bridge(out_low={vdd} out_high=0 t_rise=50p t_fall=50p)",
        f"alogicdrive [{' '.join(f'{pin}_logic' for pin in driven)}] [{' '.join(f'{pin}_drive' for pin in driven)}]"
        " logic_drive",
        f"alogicprobe [{' '.join(f'{pin}_logic' for pin in probed)}] [{' '.join(probed)}] logic_probe",
        "",
        "* Hold the parked levels through the operating point, because d_cosim outputs are 0 until the",
        "* first time step and the operating point does not converge with the bias and regulator off.",
        "* The wrapper drives the same levels from the first step on.",
        f"vpoweron poweron 0 pwl(0 {vdd} {T_POWER_ON:.4g} {vdd} {T_POWER_ON + 0.1e-9:.4g} 0)",
    ]
    for pin in driven:
        drive = f"{pin}_drive"
        if parked[pin]:
            lines.append(f"bpoweron{pin} {pin}_held 0 v = min(v({drive}), {vdd} - v(poweron))")
            drive = f"{pin}_held"
        lines.append(f"xinverter{pin} {pin} {drive} vdrive 0 sg13g2_inv_1")
    return "\n".join(lines)


def pin_checks(checks, vdd):
    """meas lines that read logic pins at given times, named pin_NAME_TAG."""
    return "\n".join(f"meas tran pin_{pin}_{tag} find v({pin}) at={at:.6g}" for pin, tag, at in checks)


def check_pins(output, checks, expected, vdd, run):
    """Fail when a logic pin is not at its expected level."""
    for pin, tag, _ in checks:
        level = value(output, f"pin_{pin}_{tag}") > vdd / 2
        if level != bool(expected[pin, tag]):
            fail(f"{run}: logic pin {pin} is {int(level)} at {tag}, expected {expected[pin, tag]}")


# Start timing

def timing(fb, phase):
    """Reference start, compare edge and pump release from the probed fb_clk edges, in source time.

    The compare edge leads an fb_clk edge by phase, and the reference starts one period before the first
    fb_clk edge so that the PFD pairs every edge and is idle at the release.
    """
    fb = np.asarray(fb, dtype=float)
    if fb.size < 2 or np.any(np.diff(fb) <= 0):
        fail(f"the probe needs two or more rising fb_clk edges in order, got {fb.size}")
    later = np.flatnonzero(fb[1:] - phase - RELEASE_LEAD >= T_RELEASE_MIN)
    if later.size == 0:
        fail(f"the probe saw no fb_clk edge late enough for a release after {T_RELEASE_MIN * 1e9:.0f} ns")
    index = int(later[0]) + 1
    t_compare = fb[index] - phase
    return t_compare - index * T_REF, t_compare, t_compare - RELEASE_LEAD


def compare_edge(fb, period, phase):
    """The fb_clk edge that timing() compares at, extrapolated by the period past the probed edges."""
    fb = list(np.asarray(fb, dtype=float))
    if not fb or not period > 0 or np.any(np.diff(fb) <= 0):
        fail(f"the probe needs rising fb_clk edges in order and a positive period, got {len(fb)} edges "
             f"and {period:.4g} s")
    while len(fb) < 2 or fb[-1] - phase - RELEASE_LEAD < T_RELEASE_MIN:
        fb.append(fb[-1] + period)
    return next(edge for edge in fb[1:] if edge - phase - RELEASE_LEAD >= T_RELEASE_MIN)


def reference_pwl(t_first, t_last, vdd, stop, ramp=60e-12):
    """Reference with rising edges from t_first to t_last, then stopped high or low."""
    points = [(0.0, 0.0)]
    edge = t_first
    while edge <= t_last + 1e-15:
        points += [(edge - ramp / 2, 0.0), (edge + ramp / 2, vdd)]
        if edge + 1e-15 < t_last or stop == "low":
            fall = edge + T_REF / 2
            points += [(fall - ramp / 2, vdd), (fall + ramp / 2, 0.0)]
        edge += T_REF
    return "pwl(" + " ".join(f"{t:.6g} {v:.4g}" for t, v in points) + ")"


def refloss_cycles(ref_edges, t_flag, period=T_REF):
    """Reference periods from the first missing reference edge to the ref_lost flag."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.size < 2:
        raise ValueError("needs the reference edges before the stop")
    if t_flag is None or not math.isfinite(t_flag):
        raise ValueError("no ref_lost flag")
    missing = ref_edges[-1] + period
    if t_flag < ref_edges[-1]:
        raise ValueError(f"ref_lost rose at {t_flag:.6e} s, before the last reference edge {ref_edges[-1]:.6e} s")
    return (t_flag - missing) / period


def judge_step(offsets, vc, vco_cycles, n, cycles):
    """Run B holds when it counts exactly cycles*N ring edges and corrects the step with the right sign."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size != cycles + 1:
        raise ValueError(f"{offsets.size} offsets, expected {cycles + 1}")
    reasons = []
    if vco_cycles != cycles * n:
        reasons.append(f"{vco_cycles} ring cycles, expected {cycles * n}")
    first, last = offsets[0], offsets[-1]
    if first == 0:
        raise ValueError("the step left no initial offset")
    # A late fb_clk (positive offset) must pump vctrl up, and the offset must shrink
    excursion = vc[-1] - vc[0]
    if np.sign(excursion) != np.sign(first):
        reasons.append(f"vc moved {excursion * 1e3:+.3f} mV for an offset of {first * 1e12:+.0f} ps")
    if not abs(last) < abs(first):
        reasons.append(f"offset grew from {first * 1e12:+.1f} ps to {last * 1e12:+.1f} ps")
    return not reasons, "; ".join(reasons)


# Loop decks

BLOCK_LINES = """* blocks on transistors
xbias bias_en ib_pump ib_reg ib_shift vdda 0 bias
xpfd ref_clk fb_clk up upb dn dnb vdda 0 pfd
xpump up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 hold ib_pump vctrl vdda 0 pump
xfilter vctrl preset vdda 0 filter
xregulator vctrl vreg reg_en ib_reg vdda 0 regulator

* behavioural ring, shifter and dividers
xoscillator vreg ib_shift divided 0 oscillator
xdivider divided cnt_rstb_logic fb_clk vddd 0 divider"""

TOP_LINES = """xtop ref_clk fb_clk clk_out band0 band1 band2 band3 band4 icp0 icp1 icp2 icp3 icp4 icp5
+ hold preset gate_en gate_clr bias_en reg_en n0 n1 n2 n3 n4 cnt_rstb vdda vddd 0 shrike
cload clk_out 0 100f
""" + SHUNT + """

* Hold the ring's output at 0 through the operating point, so that the odd ring has one DC state
* and not its metastable one, which gmin and source stepping miss at ff when cold. The switch opens
* at {ring_start:.4g} s, after the counter has left reset, and the ring starts from there. Until then
* the ring's running current is drawn from vreg, so that the regulator starts at its load.
vringhold ringhold 0 pwl(0 1 {ring_start:.4g} 1 {ring_open:.4g} 0)
sringstart xtop.ring_out 0 ringhold 0 start_switch
bringload xtop.vreg 0 i = {ring_current:.4e} * v(ringhold)

* Hold vctrl and the integrating capacitor at the start state through the operating point, with
* switches that open at the first step. .ic on these nodes does not converge with the bridges present.
vstartctrl startctrl 0 {vctrl:.6f}
vstartcap startcap 0 {vc:.6f}
vstarthold starthold 0 pwl(0 1 1p 1 2p 0)
sstartctrl xtop.vctrl startctrl starthold 0 start_switch
sstartcap xtop.xfilter.vcap startcap starthold 0 start_switch
.model start_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e15)"""


def behavioural_models(table, load, divider, delay, vdd):
    """Model cards of the behavioural ring, shifter and dividers, fitted at this corner."""
    current, conductance, centre = load
    vreg = " ".join(f"{p.vreg:.6f}" for p in table)
    divided = " ".join(f"{p.frequency / N:.6e}" for p in table)
    return f""".include {HERE / 'behavioural' / 'oscillator.spice'}
.include {HERE / 'behavioural' / 'divider.spice'}
.param ring_current={current:.6g} ring_conductance={conductance:.6g} ring_vreg={centre:.6f}
.model ring_tuning d_osc(cntl_array=[{vreg}] freq_array=[{divided}]
+ duty_cycle={divider.high_cycles / N:.4f} init_phase=0 rise_delay={GATE_DELAY:.4g} fall_delay={GATE_DELAY:.4g})
.model divider_inverter d_inverter(rise_delay={GATE_DELAY:.4g} fall_delay={GATE_DELAY:.4g})
.model divider_release d_dff(clk_delay={GATE_DELAY:.4g} set_delay={GATE_DELAY:.4g} reset_delay={GATE_DELAY:.4g}
+ rise_delay={GATE_DELAY:.4g} fall_delay={GATE_DELAY:.4g})
.model divider_gate d_and(rise_delay={GATE_DELAY:.4g} fall_delay={GATE_DELAY:.4g})
.model divider_delay d_buffer(rise_delay={delay:.4e} fall_delay={delay:.4e})
.model divider_bridge dac_bridge(out_low=0 out_high={vdd} t_rise={BRIDGE_RAMP:.4g} t_fall={BRIDGE_RAMP:.4g})"""


def loop_deck(title, header, vdd, circuit, logic, reference, t_stop, t_max, vectors, checks, stop="", trtol="",
              record="loop.txt", pieces=False):
    """A loop run: reference, logic, circuit, one transient and the records.

    A deck run in pieces ends its control block at the first stop, and run_in_pieces writes its records."""
    records = f"""{pin_checks(checks, vdd)}
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata {record} {" ".join(vectors)}"""
    if pieces:
        records = ""
    return f"""{title}
.include {header}
.include {STDCELLS}
.include cells.spice
{circuit[0]}
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vdrive vdrive 0 {vdd}

* reference through kit inverters
vref ref_source 0 {reference}
xref1 ref_mid ref_source vdrive 0 sg13g2_inv_2
xref2 ref_clk ref_mid vdrive 0 sg13g2_inv_2

{logic}

{circuit[1]}

.tran {t_max:.4g} {t_stop:.6g} 0 {t_max:.4g}
.control
set num_threads=1
{OPTRAN}
{trtol}
option method=trap
save {" ".join(vectors)} {" ".join(f"v({pin})" for pin in sorted({pin for pin, _, _ in checks}))}
{stop}
run
{records}
.endc
.end
"""


def run_in_pieces(folder, name, text, vectors, ends, done, record="loop.txt", finish=None):
    """Run a deck that stops at ends[0], resume it to each later end in turn, and stop after the first
    piece whose record satisfies done(path). The last end must be the transient's own stop time.
    finish(end) gives commands to run after the last piece, whose output is returned with its index.

    ngspice reads the commands between the pieces from a pipe and resumes the same transient, so the
    record is a prefix of the uninterrupted run's. A marker file written after each record tells that
    ngspice has finished it. A piece may end 10 ppm short, as the deck prints its stop time to six
    digits."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    for old in folder.glob(f"{name}.piece*"):
        old.unlink()
    started = time.monotonic()
    reached = 0.0
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=folder, stdin=subprocess.PIPE, stdout=handle,
                                   stderr=subprocess.STDOUT, text=True)

        def send(commands):
            try:
                process.stdin.write("\n".join(commands) + "\n")
                process.stdin.flush()
            except BrokenPipeError:
                pass

        # Run each piece and write its record
        for index, end in enumerate(ends):
            marker = folder / f"{name}.piece{index}"
            commands = [] if index == 0 else ["delete all", f"stop when time > {end:.9g}", "resume"]
            send(commands + ["set wr_singlescale", "set wr_vecnames", "set numdgt=12",
                             f"wrdata {record} {' '.join(vectors)}", f"shell touch {marker.name}"])
            while not marker.exists() and process.poll() is None:
                time.sleep(0.2)
            if not marker.exists() or not (folder / record).is_file():
                break
            reached = measure.read_wrdata(folder / record, vectors)[vectors[0]][0][-1]
            if reached < end * (1 - 1e-5) or index == len(ends) - 1 or done(folder / record):
                break

        # Read the checks and quit
        if marker.exists() and finish is not None:
            send(finish(ends[index]))
        send(["quit"])
        try:
            process.stdin.close()
        except BrokenPipeError:
            pass
        _, status, usage = os.wait4(process.pid, 0)
    BENCH.record_run(name, started, usage)
    output = log.read_text(errors="replace")
    if os.waitstatus_to_exitcode(status) != 0 or FAILED.search(output) or not marker.exists() or \
            not (folder / record).is_file():
        fail(f"ngspice failed on {deck} in its piece to {ends[index]:.6g} s, see {log}")
    if reached < ends[index] * (1 - 1e-5):
        fail(f"{deck} stopped at {reached:.6g} s, short of its piece's end at {ends[index]:.6g} s, see {log}")
    return index, output


def read_loop(folder, vectors, names, record="loop.txt"):
    return dict(zip(names, measure.read_wrdata(folder / record, vectors).values()))


def edges(waves, name, vdd, edge="rise"):
    return measure.crossings(*waves[name], vdd / 2, edge)


def at(waves, name, when):
    t, v = waves[name]
    return float(np.interp(when, t, v))


# Run A, settling with the behavioural ring and dividers

class Start(NamedTuple):
    """Reference timing of one run, in the source's time, and the reference buffer's delay."""

    t_first: float
    t_compare: float
    t_release: float
    reference_delay: float


# Waves that run A records
SETTLE_VECTORS = ["v(ref_clk)", "v(fb_clk)", "v(vctrl)", "v(xfilter.vcap)", "v(vreg)", "v(locked)", "v(gate_en)",
                  "v(xdivider.fb_drive)"]
SETTLE_NAMES = ["ref", "fb", "vctrl", "vc", "vreg", "locked", "gate_en", "fb_drive"]


def settling_run(folder, header, vdd, ports, wrapper, band, code, table, load, divider, f_start, reference_delay):
    vectors, names = SETTLE_VECTORS, SETTLE_NAMES
    parked = parked_state(0, band, code)
    t_max = T_REF / 20

    def deck(name, delay, reference, t_release, t_stop, checks):
        vvp = compile_logic(folder, name, 0, band, code, T_COUNTER, t_release, wrapper)
        models = behavioural_models(table, load, divider, delay, vdd)
        circuit = (models, BLOCK_LINES)
        title = f"SHRIKE settling run at N = {N}, behavioural ring, shifter and dividers, logic co-simulated"
        lines = logic_lines(ports, vvp, parked, vdd, SETTLING_BUFFERED)
        text = loop_deck(title, header, vdd, circuit, lines, reference, t_stop, t_max, vectors, checks)
        return run_deck(folder, name, text)

    # Probe the divider's first edges with the pump parked and no reference, so that the run itself
    # matches the probe until its first reference edge
    probe_stop = max(T_COUNTER + 2.6 * N / f_start, T_RELEASE_MIN + 1.6 * N / f_start) + 2e-9
    checks = [(pin, "parked", probe_stop - 0.5e-9) for pin in parked]
    output = deck("settle_probe", divider.delay, "0", 1.0, probe_stop, checks)
    check_pins(output, checks, {(pin, "parked"): parked[pin] if pin != "cnt_rstb" else 1 for pin in parked},
               vdd, "settling probe")
    probe = read_loop(folder, vectors, names)

    # The divider's output passes a bridge ramp and a kit buffer, so take their delay off its own
    probed = edges(probe, "fb", vdd)
    drive = edges(probe, "fb_drive", vdd)
    if probed.size == 0:
        fail("the settling probe saw no fb_clk edge")
    buffer_delay = float(np.mean([edge - drive[drive < edge][-1] for edge in probed]))
    delay = divider.delay - 2 * GATE_DELAY - BRIDGE_RAMP / 2 - buffer_delay
    if not delay > 0:
        fail(f"the divider delay {divider.delay * 1e12:.0f} ps is shorter than its bridge and buffer")
    fb = probed + delay - divider.delay
    start = Start(*timing(fb - reference_delay, PHASE_ERROR), reference_delay)

    # Settle from the preset, in pieces that each end half a period after a reference edge
    t_stop = start.t_release + SETTLE_CYCLES * T_REF
    reference = reference_pwl(start.t_first, t_stop, vdd, "low")
    cycles = list(range(SETTLE_MARGIN + LOCK_CYCLES + 1, SETTLE_CYCLES, PIECE_CYCLES))
    ends = [start.t_compare + reference_delay + (count - 0.5) * T_REF for count in cycles] + [t_stop]
    note(f"settling run to {t_stop * 1e6:.2f} us at most, release at {start.t_release * 1e9:.2f} ns")
    vvp = compile_logic(folder, "settle", 0, band, code, T_COUNTER, start.t_release, wrapper)
    text = loop_deck(f"SHRIKE settling run at N = {N}, behavioural ring, shifter and dividers, logic co-simulated",
                     header, vdd, (behavioural_models(table, load, divider, delay, vdd), BLOCK_LINES),
                     logic_lines(ports, vvp, parked, vdd, SETTLING_BUFFERED), reference, t_stop, t_max, vectors, [],
                     f"stop when time > {ends[0]:.9g}", pieces=True)

    def done(path):
        waves = dict(zip(names, measure.read_wrdata(path, vectors).values()))
        return settled(edges(waves, "ref", vdd), edges(waves, "fb", vdd), start.t_release)

    piece, _ = run_in_pieces(folder, "settle", text, vectors, ends, done)
    waves = read_loop(folder, vectors, names)
    note(f"run A settled after {cycles[piece] if piece < len(cycles) else SETTLE_CYCLES} of at most "
         f"{SETTLE_CYCLES} reference cycles")

    # Keep run A's waves for the lock plot, as run B's decks write loop.txt again
    os.replace(folder / "loop.txt", folder / "settle.txt")
    return start, waves


def settled(ref_edges, fb_edges, t_release, margin=SETTLE_MARGIN, cycles=LOCK_CYCLES, tol=LOCK_TOLERANCE):
    """Whether every offset after the release has stayed within tol for margin plus cycles reference cycles."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    ref_edges = ref_edges[ref_edges > t_release]
    if ref_edges.size < margin + cycles + 1:
        return False
    try:
        offsets = measure.offsets(ref_edges, fb_edges)
    except ValueError:
        return False
    outside = np.flatnonzero(np.abs(offsets) > tol)
    inside_from = outside[-1] + 1 if outside.size else 0
    return bool(ref_edges.size - inside_from >= margin + cycles + 1)


def settling_figures(waves, start, vdd):
    """Lock over the last cycles of run A; ring cycles are fb_clk edges times N, as the divider divides exactly."""
    ref = edges(waves, "ref", vdd)
    fb = edges(waves, "fb", vdd)
    ref = ref[ref > start.t_release]
    result = measure.lock(ref, fb, fb, 1, cycles=LOCK_CYCLES, tol=LOCK_TOLERANCE, t_end=ref[-1])
    return ref, fb, result._replace(vco_cycles=result.vco_cycles * N)


# Run B, ten cycles on transistors with a phase step and a reference stop

def ring_frequency(waves, vdd, t_from, t_to):
    """Mean ring frequency from the vco edges inside a window."""
    vco = edges(waves, "vco", vdd)
    vco = vco[(vco >= t_from) & (vco <= t_to)]
    if vco.size < 3:
        fail(f"{vco.size} ring edges from {t_from * 1e9:.1f} to {t_to * 1e9:.1f} ns, needs 3")
    return (vco.size - 1) / (vco[-1] - vco[0])


# Waves that run B's decks and probes record
STEP_VECTORS = ["v(ref_clk)", "v(fb_clk)", "v(xtop.vco)", "v(clk_out)", "v(xtop.vctrl)", "v(xtop.xfilter.vcap)",
                "v(xtop.vreg)", "i(vdda)", "i(vddd)", "v(ref_lost)"]
STEP_NAMES = ["ref", "fb", "vco", "out", "vctrl", "vc", "vreg", "idda", "iddd", "ref_lost"]
SPUR_VECTORS = ["v(ref_clk)", "v(fb_clk)", "v(xtop.vco)", "v(clk_out)", "v(xtop.vctrl)", "v(xtop.xfilter.vcap)",
                "v(xtop.vreg)", "v(xtop.up)", "v(xtop.dn)", "i(vdda)", "i(vddd)"]
SPUR_NAMES = ["ref", "fb", "vco", "out", "vctrl", "vc", "vreg", "up", "dn", "idda", "iddd"]


def transistor_decks(folder, header, vdd, ports, wrapper, band, code, table):
    """A runner of run B's decks on transistors, all with the same logic, parked pins and ring start."""
    parked = parked_state(1, band, code)
    ring_current = ring_load(table)[0]
    t_max = 1 / (STEP_POINTS * N * F_REF)
    title = f"SHRIKE on transistors at N = {N} from lock with a {PHASE_STEP * 1e12:.0f} ps step, then a reference stop"
    spur_title = (f"SHRIKE on transistors at N = {N} from lock with no step, reference spur over {SPUR_CYCLES} "
                  f"reference periods after {SPUR_SETTLE_CYCLES}")

    def deck(name, start_vctrl, start_vc, reference, t_release, t_stop, checks, stop_when="", spur=False,
             record="loop.txt", pieces=None):
        """Run one deck, or with pieces = (ends, done) run it in pieces and read checks at the last end."""
        vvp = compile_logic(folder, name, 1, band, code, T_COUNTER, t_release, wrapper)
        circuit = (f".include {ROOT / 'ip' / 'shrike.spice'}",
                   TOP_LINES.format(ring_start=T_RING_START, ring_open=T_RING_START + 2e-12,
                                    ring_current=ring_current, vctrl=start_vctrl, vc=start_vc))
        lines = logic_lines(ports, vvp, parked, vdd, STEP_BUFFERED)
        if spur:
            text = loop_deck(spur_title, header, vdd, circuit, lines, reference, t_stop, t_max, SPUR_VECTORS, checks,
                             "", LOOSE_TRTOL, record="spur.txt")
        elif pieces:
            ends, done = pieces
            text = loop_deck(title, header, vdd, circuit, lines, reference, ends[-1], t_max, STEP_VECTORS,
                             checks(ends[-1]), f"stop when time > {ends[0]:.9g}", LOOSE_TRTOL, record=record,
                             pieces=True)
            index, output = run_in_pieces(folder, name, text, STEP_VECTORS, ends, done, record,
                                          lambda end: pin_checks(checks(end), vdd).splitlines())
            return output + f"\npiece_end = {ends[index]:.9g}\n"
        else:
            text = loop_deck(title, header, vdd, circuit, lines, reference, t_stop, t_max, STEP_VECTORS, checks,
                             stop_when, LOOSE_TRTOL, record=record)
        return run_deck(folder, name, text)

    return deck, parked


class Probe(NamedTuple):
    """Ring frequency and fb_clk edges of the first step probe, and the control voltage it ran at."""

    vctrl: float
    frequency: float
    fb: np.ndarray


def step_probe(folder, header, vdd, ports, wrapper, band, code, table, vctrl):
    """Probe the counter's edges and the ring's frequency with the pump parked and no reference.

    The probe keeps its own record, as run A writes loop.txt at the same time."""
    deck, parked = transistor_decks(folder, header, vdd, ports, wrapper, band, code, table)
    expected_parked = {(pin, "parked"): parked[pin] if pin != "cnt_rstb" else 1 for pin in parked}
    # The probe reads the ring over the frequency window before the earliest release. The moved probe
    # extrapolates its fb_clk edges to the compare edge, so it need not reach that edge.
    probe_stop = T_RELEASE_MIN + PROBE_MARGIN
    checks = [(pin, "parked", probe_stop - 0.5e-9) for pin in parked]
    output = deck("step_probe", vctrl, vctrl, "0", 1.0, probe_stop, checks, record="step_probe.txt")
    check_pins(output, checks, expected_parked, vdd, "step probe")
    probe = read_loop(folder, STEP_VECTORS, STEP_NAMES, "step_probe.txt")
    measured = ring_frequency(probe, vdd, T_RELEASE_MIN - FREQUENCY_WINDOW, probe_stop)
    return Probe(vctrl, measured, edges(probe, "fb", vdd))


class StepStart(NamedTuple):
    """Where run B's decks start: control voltage, its shift from the lock point, the probed ring, and timing."""

    vctrl: float
    shift: float
    measured: float
    start: Start


def step_start(folder, header, vdd, ports, wrapper, band, code, table, vctrl, reference_delay):
    """Run B's start from two probes at the tuning's lock point, with vc equal to vctrl.

    The probes need nothing from run A, so they run beside it."""
    deck, parked = transistor_decks(folder, header, vdd, ports, wrapper, band, code, table)
    expected_parked = {(pin, "parked"): parked[pin] if pin != "cnt_rstb" else 1 for pin in parked}
    target = N * F_REF
    probe = step_probe(folder, header, vdd, ports, wrapper, band, code, table, vctrl)

    # Move the start to where the transistor ring runs at N*fref when the pump is released. The tuning
    # table is a fit that misses it by some hundred kHz, which the loop would take as a phase ramp.
    measured = probe.frequency
    slope = (interpolate(table, "frequency", vctrl + 1e-3) - interpolate(table, "frequency", vctrl - 1e-3)) / 2e-3
    shift = (target - measured) / slope
    vctrl = vctrl + shift

    # Probe again from the moved start, up to just past the fb_clk edge that the step is compared at.
    # Up to the release this deck and run B's differ only in the reference, which is 0 at the operating
    # point, so they start alike and run B's fb_clk edges are these. Scaling the first probe's edges by
    # the frequency missed the step at fast and fast_hot, as the ring's start moved with its operating
    # point, so the first probe only sets where this one stops.
    # The moved start can put that edge a prescaler cycle or more later, so the probe resumes for one
    # period more when its record does not reach the edge with the margin.
    probe_stop = compare_edge(probe.fb - reference_delay, N / measured, PHASE_STEP)
    probe_stop += reference_delay + PROBE_MARGIN
    record = "step_probe_moved.txt"

    def reaches(path):
        fb = edges(read_loop(folder, STEP_VECTORS, STEP_NAMES, path.name), "fb", vdd)
        return fb.size > 0 and compare_edge(fb - reference_delay, N / target, PHASE_STEP) + reference_delay \
            <= probe_stop

    def checks(end):
        return [(pin, "parked", end - 0.5e-9) for pin in parked]

    output = deck("step_probe_moved", vctrl, vctrl, "0", 1.0, None, checks, record=record,
                  pieces=([probe_stop, probe_stop + N / target], reaches))
    probe_end = value(output, "piece_end")
    if probe_end > probe_stop:
        note(f"the compare edge moved past {probe_stop * 1e9:.2f} ns, so the moved probe ran one period longer")
    fb = edges(read_loop(folder, STEP_VECTORS, STEP_NAMES, record), "fb", vdd)
    check_pins(output, checks(probe_end), expected_parked, vdd, "step probe from the moved start")
    return StepStart(vctrl, shift, measured, Start(*timing(fb - reference_delay, PHASE_STEP), reference_delay))


def step_run(folder, header, vdd, ports, wrapper, band, code, table, stop, begin, step_after):
    """Run B's step deck and its spur deck. The spur deck starts at once and the step deck once
    step_after has returned, so that run A can still be running beside the spur deck."""
    vectors, names = STEP_VECTORS, STEP_NAMES
    spur_vectors, spur_names = SPUR_VECTORS, SPUR_NAMES
    deck, parked = transistor_decks(folder, header, vdd, ports, wrapper, band, code, table)
    expected_parked = {(pin, "parked"): parked[pin] if pin != "cnt_rstb" else 1 for pin in parked}
    vctrl = vc = begin.vctrl
    start = begin.start

    # Ten cycles from the step, then the stop
    t_last = start.t_compare + STEP_CYCLES * T_REF
    t_missing = t_last + T_REF + start.reference_delay
    t_stop = t_missing + LOSS_PERIODS * T_REF
    reference = reference_pwl(start.t_first, t_last, vdd, stop)
    checks = [(pin, "parked", start.t_release - 1e-9) for pin in parked]
    checks += [(pin, "window", t_last + start.reference_delay - 1e-9) for pin in ("hold", "gate_en", "locked", "ref_lost")]
    stop_when = f"stop when time > {t_missing:.6g} when v(ref_lost) > {vdd / 2}"
    note(f"step run from vctrl {vctrl:.5f} V ({begin.shift * 1e3:+.3f} mV from the lock point for the ring's "
         f"{begin.measured / 1e6:.3f} MHz) to at most {t_stop * 1e9:.1f} ns, release at {start.t_release * 1e9:.2f} ns, "
         f"reference stops {stop}")

    # The spur deck starts alike with no step, then settles, reads the spur and stops
    spur_first, spur_last, spur_stop = spur_schedule(start)
    spur_reference = reference_pwl(spur_first, spur_last, vdd, "low")
    spur_checks = [(pin, "parked", start.t_release - 1e-9) for pin in parked]
    spur_checks += [(pin, "window", spur_stop - 0.2e-9) for pin in ("hold", "gate_en", "locked", "ref_lost")]
    note(f"spur deck from the same start with no step to {spur_stop * 1e9:.1f} ns, "
         "beside run A and then the step run")

    # Run the two decks side by side, one ngspice process each
    def step_deck():
        step_after()
        return deck("step", vctrl, vc, reference, start.t_release, t_stop, checks, stop_when)

    output, spur_output = side_by_side(
        step_deck,
        lambda: deck("spur", vctrl, vc, spur_reference, start.t_release, spur_stop, spur_checks, spur=True))
    for name in ("step", "spur"):
        wall, cpu = BENCH.decks[name]
        note(f"{name} deck took {wall:.0f} s, {cpu:.0f} s of CPU")
    check_pins(output, [check for check in checks if check[1] == "parked"], expected_parked, vdd, "step run")
    check_pins(spur_output, [check for check in spur_checks if check[1] == "parked"], expected_parked, vdd, "spur deck")
    pins = {pin: int(value(output, f"pin_{pin}_window") > vdd / 2) for pin, tag, _ in checks if tag == "window"}
    spur_pins = {pin: int(value(spur_output, f"pin_{pin}_window") > vdd / 2)
                 for pin, tag, _ in spur_checks if tag == "window"}
    waves = read_loop(folder, vectors, names)
    spur_waves = read_loop(folder, spur_vectors, spur_names, "spur.txt")
    f_start = ring_frequency(waves, vdd, start.t_release - FREQUENCY_WINDOW, start.t_release)
    return start, waves, pins, f_start, spur_waves, spur_pins


def spur_schedule(start):
    """First and last reference edges of the spur deck and its stop, in source time.

    Its reference edges sit on the probed fb_clk edges, where run B's lead them by the step, and run
    on through the settling and the spur window."""
    aligned = start.t_compare + PHASE_STEP
    last = aligned + (SPUR_SETTLE_CYCLES + SPUR_CYCLES) * T_REF
    return start.t_first + PHASE_STEP, last, last + start.reference_delay + SPUR_MARGIN


def side_by_side(*jobs):
    """Run independent decks at once, one thread and one ngspice process each, and return their results in order."""
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = [pool.submit(job) for job in jobs]
        return [future.result() for future in futures]


class Step(NamedTuple):
    """Figures of run B."""

    window: np.ndarray
    offsets: np.ndarray
    vc: np.ndarray
    vco_cycles: int
    held: bool
    reason: str
    spur: measure.SpurResult
    power: float
    refloss: float


def step_figures(waves, start, pins, vdd):
    """Figures of run B; a figure that cannot be measured is None and its reason is kept."""
    ref = edges(waves, "ref", vdd)
    fb = edges(waves, "fb", vdd)
    vco = edges(waves, "vco", vdd)
    first = int(np.argmin(np.abs(ref - start.t_compare - start.reference_delay)))
    window = ref[first:first + STEP_CYCLES + 1]
    if window.size != STEP_CYCLES + 1 or ref.size != first + STEP_CYCLES + 1:
        fail(f"run B saw {ref.size - first} reference edges from the step, expected {STEP_CYCLES + 1}")
    count = measure.lock(window, fb, vco, N, cycles=STEP_CYCLES, tol=1.0, t_end=window[-1]).vco_cycles
    vc = np.interp(window, *waves["vc"])
    reasons = []
    try:
        offsets = measure.offsets(window, fb)
    except ValueError as error:
        offsets = None
        reasons.append(f"no phase offset in every cycle ({error})")
    else:
        held, reason = judge_step(offsets, vc, count, N, STEP_CYCLES)
        reasons.append(reason)
        if abs(offsets[0] - PHASE_STEP) > START_TOLERANCE:
            reasons.append(f"the start missed its {PHASE_STEP * 1e12:.0f} ps step")
    expected = {"hold": 0, "gate_en": 1, "locked": 1, "ref_lost": 0}
    if pins != expected:
        reasons.append(f"logic pins at the end of the window {pins}, expected {expected}")
    reason = "; ".join(filter(None, reasons))

    try:
        spur = measure.spur_dbc(*waves["out"], window[STEP_CYCLES - STEP_SPUR_CYCLES], F_REF, N,
                                cycles=STEP_SPUR_CYCLES)
    except ValueError as error:
        spur = None
        note(f"run B has no spur figure: {error}")
    power = sum(-vdd * measure.average(*waves[name], window[0], window[-1]) for name in ("idda", "iddd"))
    flags = edges(waves, "ref_lost", vdd)
    flags = flags[flags > window[-1]]
    refloss = refloss_cycles(window, float(flags[0])) if flags.size else None
    return Step(window, offsets, vc, count, not reason, reason, spur, power, refloss)


class Settled(NamedTuple):
    """Figures of the spur deck; the spur is None when the loop was not in lock over the window."""

    window: np.ndarray
    offsets: np.ndarray
    spur: measure.SpurResult
    reason: str


def spur_figures(waves, start, pins, vdd):
    """Spur over SPUR_CYCLES reference periods, SPUR_SETTLE_CYCLES after the first aligned edge of the spur deck."""
    ref = edges(waves, "ref", vdd)
    fb = edges(waves, "fb", vdd)
    first = int(np.argmin(np.abs(ref - start.t_compare - PHASE_STEP - start.reference_delay)))
    window = ref[first + SPUR_SETTLE_CYCLES:first + SPUR_SETTLE_CYCLES + SPUR_CYCLES + 1]
    if window.size != SPUR_CYCLES + 1:
        fail(f"the spur deck saw {ref.size - first} reference edges from the aligned one, "
             f"expected {SPUR_SETTLE_CYCLES + SPUR_CYCLES + 1}")
    reasons = []
    offsets = None
    try:
        offsets = measure.offsets(window, fb)
    except ValueError as error:
        reasons.append(f"no phase offset in every cycle of the window ({error})")
    expected = {"hold": 0, "gate_en": 1, "locked": 1, "ref_lost": 0}
    if pins != expected:
        reasons.append(f"logic pins at the end of the window {pins}, expected {expected}")
    spur = None
    if not reasons:
        try:
            spur = measure.windowed_spur_dbc(*waves["out"], window[0], F_REF, N, cycles=SPUR_CYCLES)
        except ValueError as error:
            reasons.append(str(error))
    return Settled(window, offsets, spur, "; ".join(reasons))


# Model comparison

def model_parameters(blocks, code, table, lock, divider, vdd):
    # The model's pump has no charge of its own at a comparison, so the leakage carries it
    scalars = {
        "f_ref": F_REF,
        "vdd": vdd,
        "pfd_reset_delay": blocks.pfd_reset_delay,
        "icp_unit_up": blocks.icp_up / code,
        "icp_unit_dn": blocks.icp_dn / code,
        "icp_leak": comparison_leak(blocks),
        "filter_r": blocks.filter_r,
        "filter_c": blocks.filter_c,
        "filter_cp": blocks.filter_cp,
        "preset_v": blocks.preset_v,
        "preset_r": blocks.preset_r,
        "reg_tau": blocks.reg_tau,
        "reg_offset": lock.vreg - lock.vctrl,
        "divider_delay": divider.delay,
    }
    return scalars, [p.vreg for p in table], [p.frequency for p in table]


def compare_run(folder, mode, band, code, ref_edges, fb_edges, vc_wave, vctrl):
    """Run the model from vctrl, with vc equal, and the run's first offset, and compare the two edge by edge."""
    offsets = measure.offsets(ref_edges, fb_edges)
    vc = np.interp(ref_edges, *vc_wave)
    model = agreement.run_model(MODEL, mode, folder / "model.params", N, band, code, vctrl, vctrl, offsets[0],
                                offsets.size, log=folder / f"model_{mode}.log")
    if model.offset.size != offsets.size:
        raise ValueError(f"the model printed {model.offset.size} reference edges, the run has {offsets.size}")
    return agreement.compare(offsets, vc, model.offset, model.vc), model


# Bench

def main():
    parser = argparse.ArgumentParser(description="SHRIKE loop bench in two runs")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--wrapper", default=str(WRAPPER), help="logic wrapper to co-simulate")
    args = parser.parse_args()
    if not (args.header and args.netlist and args.dir and args.corner) or math.isnan(args.vdd):
        fail("header, netlist, run folder, corner and vdd are needed (from signoff or the options)")
    folder = Path(args.dir)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(netlist_text(args.netlist, []))
    if not Path(args.wrapper).is_file():
        fail(f"the logic wrapper {args.wrapper} is missing")
    ports = wrapper_ports(args.wrapper)
    stop = STOP_LEVEL.get(args.corner, "low")
    vdd = args.vdd
    started = time.monotonic()

    # Measure the tuning near the lock point and the blocks for the model
    with Timer("tuning"):
        output = run_deck(folder, "preset", preset_deck(args.header, vdd))
        preset = value(output, "preset_voltage")
        note(f"preset {preset:.4f} V, tuning near the lock point")
        band, table, lock, divider, slope = tune(folder, args.header, vdd, preset)
    code = pump_code(N, band)
    load = ring_load(table)
    note(f"band {band}, pump code {code}, lock point {lock.vctrl:.4f} V at {lock.frequency / 1e6:.1f} MHz")
    with Timer("blocks"):
        blocks = measure_blocks(folder, args.header, vdd, code, lock.vctrl, load)
    scalars, tune_vreg, tune_frequency = model_parameters(blocks, code, table, lock, divider, vdd)
    agreement.write_params(folder / "model.params", scalars, tune_vreg, {band: tune_frequency})

    # Run A from the preset with a phase error. Beside it run B's probes find its start at the lock point,
    # and then its spur deck starts, while its step deck waits for run A, so that two decks run at a time.
    with Timer("runs A and B"), ThreadPoolExecutor(max_workers=1) as pool:
        run_a = pool.submit(settling_run, folder, args.header, vdd, ports, args.wrapper, band, code, table, load,
                            divider, interpolate(table, "frequency", preset), blocks.reference_delay)
        begin_b = step_start(folder, args.header, vdd, ports, args.wrapper, band, code, table, lock.vctrl,
                             blocks.reference_delay)
        start_b, waves_b, pins_b, f_b, waves_s, pins_s = step_run(folder, args.header, vdd, ports, args.wrapper, band,
                                                                  code, table, stop, begin_b, run_a.result)
        start_a, waves_a = run_a.result()
    for name in ("settle_probe", "settle", "step_probe", "step_probe_moved"):
        wall, cpu = BENCH.decks[name]
        note(f"{name} deck took {wall:.0f} s, {cpu:.0f} s of CPU")
    ref_a, fb_a, lock_a = settling_figures(waves_a, start_a, vdd)
    end_a = ref_a[-1]
    note(f"run A: locked {lock_a.locked}, worst offset {lock_a.worst_offset * 1e12:.1f} ps, "
         f"ends at vctrl {at(waves_a, 'vctrl', end_a):.4f} V, vc {at(waves_a, 'vc', end_a):.4f} V")
    step = step_figures(waves_b, start_b, pins_b, vdd)
    settled = spur_figures(waves_s, start_b, pins_s, vdd)

    # Print the transistor figures
    locked = int(lock_a.locked == 1 and step.held)
    source_a = "run A (behavioural ring, shifter and dividers, the rest on transistors, logic co-simulated)"
    source_b = "run B (every block on transistors, logic co-simulated)"
    source_s = "the spur deck (every block on transistors, logic co-simulated, run B's start with no step)"
    figure("band", band, "the tuning decks (transistors)")
    figure("icp_code", code, "the ICP register's reset fields")
    figure("preset_v", f"{blocks.preset_v:.4f}", "the blocks deck (filter, transistors)")
    figure("icp_up_ua", f"{blocks.icp_up * 1e6:.3f}", "the blocks deck (PFD and pump, transistors), charge per ps of offset")
    figure("icp_dn_ua", f"{blocks.icp_dn * 1e6:.3f}", "the blocks deck (PFD and pump, transistors), charge per ps of offset")
    figure("f_lock_mhz", f"{lock.frequency / 1e6:.2f}", "the tuning decks (transistors)")
    figure("kvco_mhz_per_v", f"{slope / 1e6:.1f}", "the tuning decks (transistors)")
    if math.isfinite(lock_a.worst_offset):
        figure("offset_max_ps_a", f"{lock_a.worst_offset * 1e12:.1f}", source_a)
    else:
        note("run A has a reference cycle with no feedback edge within half a period in its lock window")
    figure("vco_cycles_a", lock_a.vco_cycles, source_a + ", fb_clk edges times N")
    figure("locked_a", lock_a.locked, source_a)
    figure("locked_pin_a", int(at(waves_a, "locked", end_a) > vdd / 2), source_a)
    figure("f_start_mhz_b", f"{f_b / 1e6:.3f}", source_b + ", ring before the release")
    if step.offsets is not None:
        figure("initial_offset_ps_b", f"{step.offsets[0] * 1e12:.1f}", source_b)
        figure("final_offset_ps_b", f"{step.offsets[-1] * 1e12:.1f}", source_b)
    figure("vc_excursion_mv_b", f"{(step.vc[-1] - step.vc[0]) * 1e3:.4f}", source_b)
    figure("vco_cycles_b", step.vco_cycles, source_b)
    figure("step_held_b", int(step.held), source_b)
    if settled.spur is not None:
        figure("carrier_mhz", f"{settled.spur.carrier_hz / 1e6:.3f}", source_s + ", rising edges over the window")
        figure("spur_offset_ps", f"{np.mean(settled.offsets) * 1e12:.1f}", source_s + ", mean over the window")
        figure("spur_dbc", f"{settled.spur.dbc:.1f}", source_s + f", Hann window over {SPUR_CYCLES} reference "
               f"periods after {SPUR_SETTLE_CYCLES} to settle")
    else:
        note(f"the spur deck gives no spur figure: {settled.reason}")
    if step.spur is not None:
        figure("step_spur_dbc", f"{step.spur.dbc:.1f}", source_b + f", last {STEP_SPUR_CYCLES} cycles of the "
               "window, no window function")
    figure("power_mw", f"{step.power * 1e3:.3f}", source_b + ", both supplies, gate open into 100 fF")
    if step.refloss is None:
        note(f"ref_lost did not rise within {LOSS_PERIODS} reference periods of the first missing edge; "
             f"refloss_cycles is printed as that bound")
    figure("refloss_cycles", f"{LOSS_PERIODS if step.refloss is None else step.refloss:.2f}",
           source_b + f", reference stopped {stop}")
    figure("locked", locked, "run A lock and run B count and sign")
    if not step.held:
        note(f"run B does not hold: {step.reason}")

    # Compare the model on the same starts
    if not MODEL.is_file():
        fail(f"the loop model {MODEL} is missing; build it with make model")
    with Timer("model"):
        try:
            # Start the model where its own tuning gives the ring frequency that run B had before the release
            vctrl_model = interpolate(table, "vctrl", f_b, by="frequency")
            step_error, _ = compare_run(folder, "step", band, code, step.window, edges(waves_b, "fb", vdd),
                                        waves_b["vc"], vctrl_model)
            figure("step_error_pct", f"{step_error.error_pct:.1f}", f"the model's step mode against run B (phase "
                   f"{step_error.phase_pct:.1f}%, capacitor {step_error.vc_pct:.1f}%)")
        except ValueError as error:
            note(f"step_error_pct is not given: {error}")
        try:
            settle_window = ref_a[:SETTLE_CYCLES + 1]
            settle, _ = compare_run(folder, "settle", band, code, settle_window, fb_a, waves_a["vc"],
                                    at(waves_a, "vc", start_a.t_release))
            figure("settle_error_pct", f"{settle.error_pct:.1f}", f"the model's settle mode against run A (phase "
                   f"{settle.phase_pct:.1f}%, capacitor {settle.vc_pct:.1f}%)")
        except ValueError as error:
            note(f"settle_error_pct is not given: {error}")

    note(f"{len(BENCH.runs)} ngspice runs took {sum(cpu for _, cpu in BENCH.runs):.0f} s of CPU")
    BENCH.report_times(started)


if __name__ == "__main__":
    main()
