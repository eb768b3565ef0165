#!/usr/bin/env python3
# SHRIKE closed loop on transistors in one run
import argparse
import math
import os
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import measure  # noqa: E402
from bench import Bench, print_cpu  # noqa: E402

F_REF = 50e6
T_REF = 1.0 / F_REF
N = 18
PHASE_ERROR = 2e-9
T_RSTB = 150e-9
T_REF_EARLIEST = 60e-9
GATE_CYCLES = 30
LOCK_CYCLES = 64
SETTLE = 15e-9
TUNE_CYCLES = 10
SPUR_CYCLES = 16
VECTORS = ["v(ref_clk)", "v(fb_clk)", "v(xtop.vco)", "v(clk_out)", "v(xtop.vctrl)", "v(xtop.vreg)", "i(vdda)", "i(vddd)"]
NAMES = ["ref", "fb", "vco", "out", "vctrl", "vreg", "idda", "iddd"]
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

REGISTERS = Path(__file__).resolve().parent.parent / "rtl" / "shrike_pkg.sv"

BENCH = Bench("loop_full")
fail, run_deck = BENCH.fail, BENCH.run_deck


def icp_reset_fields(path=REGISTERS):
    """Reset values of the ICP register's icp_base, icp_scale and band_offset, read from the RTL."""
    text = Path(path).read_text()
    fields = {}
    for name, constant, width in (("icp_base", "IcpBaseReset", 6), ("icp_scale", "IcpScaleReset", 8),
                                  ("band_offset", "BandOffsetReset", 6)):
        found = re.findall(rf"^\s*localparam\s+logic\s*\[{width - 1}:0\]\s*{constant}\s*=\s*{width}'d(\d+)\s*;",
                           text, re.M)
        if len(found) != 1:
            raise ValueError(f"{path}: no single reset value of {name}")
        fields[name] = int(found[0])
    return fields


def pump_code(n, band, icp_base=None, icp_scale=None, band_offset=None):
    """Pump code of the ICP register: icp_base + icp_scale*N*(band_offset + band)/1024, clamped to 1..63.

    Fields not given take the RTL's reset values."""
    if None in (icp_base, icp_scale, band_offset):
        reset = icp_reset_fields()
        icp_base = reset["icp_base"] if icp_base is None else icp_base
        icp_scale = reset["icp_scale"] if icp_scale is None else icp_scale
        band_offset = reset["band_offset"] if band_offset is None else band_offset
    code = icp_base + (icp_scale * n * (band_offset + band)) // 1024
    return min(63, max(1, code))


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def netlist_text(netlist, standins):
    """The corner's netlist, with the named blocks swapped for their behavioural stand-ins."""
    text = Path(netlist).read_text()
    for name in standins:
        text, count = re.subn(rf"^\.subckt {name}\b.*?^\.ends\b[^\n]*\n", "", text, flags=re.S | re.M | re.I)
        if count != 1:
            fail(f"block {name} is not in {netlist}, so its stand-in cannot replace it")
        text += "\n" + (HERE / "standins" / f"{name}.spice").read_text()
    return text


def value(output, name):
    """The last 'name = number' that a deck printed."""
    found = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)\s*$", output, re.M)
    if not found:
        fail(f"the deck printed no value for {name}")
    return float(found[-1])


def oscillator_deck(header, band, vctrl, vdd, f_low, f_high):
    """Deck for the ring frequency at one band and control voltage, sized from a frequency bracket."""
    sources = "\n".join(f"vband{index} band{index} 0 {bit * vdd}" for index, bit in enumerate(bits(band, 5)))
    t_max = 1 / (55 * f_high)
    t_stop = SETTLE + (TUNE_CYCLES + 3) / f_low
    return f"""tuning of regulator, ring and shifter at one band and control voltage
.include {header}
.include {STDCELLS}
.include cells.spice
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vbias bias_en 0 {vdd}
vctrl vctrl 0 {vctrl}
{sources}
xbias bias_en ib_pump ib_reg ib_shift vdda 0 bias
rpump ib_pump 0 30k
xregulator vctrl vreg bias_en ib_reg vdda 0 regulator
xring vreg band0 band1 band2 band3 band4 ring_out 0 ring
xshifter ring_out vco ib_shift vreg vddd 0 shifter
xprescaler vco 0 prescaled vddd 0 prescaler
cprescaled prescaled 0 5f
cgate vco 0 10f

* kick the ring out of its metastable operating point
ikick 0 ring_out pulse(0 1m 0.1n 20p 20p 200p 1)

.tran {t_max:.4g} {t_stop:.4g} 0 {t_max:.4g}
.control
set num_threads=1
option method=trap
run
meas tran tfirst when v(vco)={vdd / 2} rise=2 td={SETTLE:.4g}
meas tran tlast when v(vco)={vdd / 2} rise={TUNE_CYCLES + 2} td={SETTLE:.4g}
let frequency = {TUNE_CYCLES}/(tlast - tfirst)
print frequency
.endc
.end
"""


def tune(folder, header, vdd, preset):
    """Band nearest N*fref at the preset, and the tuning slope there."""
    cache = {}

    def frequency(band, vctrl, f_low, f_high):
        if (band, vctrl) not in cache:
            deck = oscillator_deck(header, band, vctrl, vdd, f_low, f_high)
            output = run_deck(folder, f"tune_b{band}_{vctrl * 1000:.0f}", deck)
            cache[band, vctrl] = value(output, "frequency")
            if not 100e6 < cache[band, vctrl] < 5e9:
                fail(f"band {band} at {vctrl:.3f} V reads {cache[band, vctrl]:.4g} Hz, outside any ring frequency")
        return cache[band, vctrl]

    # Bracket the bands first; period is close to linear in the band code, so interpolate it.
    target = N * F_REF
    fastest = frequency(0, preset, 0.6e9, 2.4e9)
    slowest = frequency(31, preset, fastest / 4, fastest / 2.5)
    period_fast, period_slow = 1 / fastest, 1 / slowest
    guess = round((1 / target - period_fast) / (period_slow - period_fast) * 31)
    candidates = sorted({min(31, max(0, guess + step)) for step in (-1, 0, 1)})
    band = min(candidates, key=lambda code: abs(frequency(code, preset, 0.7 * target, 1.3 * target) - target))

    # Slope from a small step either side of the preset
    step = 0.025
    above = frequency(band, preset + step, 0.7 * target, 1.5 * target)
    below = frequency(band, preset - step, 0.6 * target, 1.3 * target)
    return band, cache[band, preset], (above - below) / (2 * step)


def timing(first_fb, period_fb):
    """Reference start, pump release and gate opening from the probed feedback edges."""
    # The reference holds the PFD with up asserted until the first fb_clk edge clears it.
    # The pump is released just before the reference edge that leads the second fb_clk
    # edge by PHASE_ERROR. A slow ring can put one more reference edge after the first
    # fb_clk edge, and then up is already asserted at the release, which it would be anyway.
    t_compare = first_fb + period_fb - PHASE_ERROR
    t_ref = t_compare - T_REF * math.floor((t_compare - T_REF_EARLIEST) / T_REF)
    t_release = t_compare - 0.5e-9
    t_gate = t_release + GATE_CYCLES * T_REF
    return t_ref, t_release, t_gate


def preset_deck(header, vdd):
    return f"""preset voltage of the filter
.include {header}
.include {STDCELLS}
.include cells.spice
vdda vdda 0 {vdd}
vpreset preset 0 {vdd}
xfilter vctrl preset vdda 0 filter
.control
set num_threads=1
op
let preset_voltage = v(vctrl)
print preset_voltage
.endc
.end
"""


def loop_deck(header, band, code, vdd, events, t_stop, standin_counter):
    """The whole loop; with no reference events it only probes the counter's first edges."""
    if events:
        t_ref, t_release, t_gate = events
        reference = f"pulse(0 {vdd} {t_ref - 0.1e-9:.6g} 60p 60p {T_REF / 2 - 60e-12:.6g} {T_REF:.6g})"
    else:
        t_ref, t_release, t_gate = 1, 1, 1
        reference = "0"
    t_max = 1 / (50 * N * F_REF)
    band_sources = "\n".join(f"vband{index} band{index} 0 {bit * vdd}" for index, bit in enumerate(bits(band, 5)))
    icp_sources = "\n".join(f"vicp{index} icp{index} 0 {bit * vdd}" for index, bit in enumerate(bits(code, 6)))
    n_sources = "\n".join(f"vn{index} n{index} 0 {bit * vdd}" for index, bit in enumerate(bits(N, 5)))
    counter_param = f".param n_ratio={N}" if standin_counter else ""
    return f"""SHRIKE closed loop at N = {N} from the preset with a {PHASE_ERROR * 1e9:g} ns phase error
.include {header}
.include {STDCELLS}
.include cells.spice
.include {ROOT / 'ip' / 'shrike.spice'}
{counter_param}
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* reference through a kit clock buffer
vref ref_source 0 {reference}
xref1 ref_mid ref_source vddd 0 sg13g2_inv_2
xref2 ref_clk ref_mid vddd 0 sg13g2_inv_2

* register and sequencer outputs
{band_sources}
{icp_sources}
{n_sources}
vhold hold 0 pulse({vdd} 0 {t_release:.6g} 100p 100p 1 2)
vbias bias_en 0 {vdd}
vreg_en reg_en 0 pulse(0 {vdd} 1n 100p 100p 1 2)
vgate_clr gate_clr 0 pulse({vdd} 0 1n 100p 100p 1 2)
vrstb cnt_rstb 0 pulse(0 {vdd} {T_RSTB} 100p 100p 1 2)
vpreset preset 0 pulse({vdd} 0 {t_release:.6g} 100p 100p 1 2)
vgate_en gate_en 0 pulse(0 {vdd} {t_gate:.6g} 100p 100p 1 2)

xtop ref_clk fb_clk clk_out band0 band1 band2 band3 band4 icp0 icp1 icp2 icp3 icp4 icp5
+ hold preset gate_en gate_clr bias_en reg_en n0 n1 n2 n3 n4 cnt_rstb vdda vddd 0 shrike
cload clk_out 0 100f

* kick the ring out of its metastable operating point as vreg rises
ikick 0 xtop.ring_out pulse(0 1m 50n 20p 20p 200p 1)

.tran {t_max:.4g} {t_stop:.4g} 0 {t_max:.4g}
.control
set num_threads=1
option method=trap
save {" ".join(VECTORS)}
run
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata loop.txt {" ".join(VECTORS)}
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser(description="SHRIKE closed-loop bench")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--standins", default=os.environ.get("SHRIKE_STANDINS", ""),
                        help="blocks to replace by their behavioural stand-ins (bring-up only)")
    parser.add_argument("--cycles", type=int, default=130, help="reference cycles after the pump is released")
    args = parser.parse_args()
    if not (args.header and args.netlist and args.dir) or math.isnan(args.vdd):
        fail("header, netlist, run folder and vdd are needed (from signoff or the options)")
    folder = Path(args.dir)
    folder.mkdir(parents=True, exist_ok=True)
    standins = args.standins.split()
    (folder / "cells.spice").write_text(netlist_text(args.netlist, standins))

    # Measure the tuning near the lock point, at the filter's own preset
    preset = value(run_deck(folder, "preset", preset_deck(args.header, args.vdd)), "preset_voltage")
    print(f"loop bench: preset {preset:.4f} V, tuning near the lock point", file=sys.stderr)
    band, f_preset, slope = tune(folder, args.header, args.vdd, preset)
    code = pump_code(N, band)
    print(f"loop bench: band {band}, {f_preset / 1e6:.1f} MHz at the preset, pump code {code}", file=sys.stderr)

    # Probe the counter's first edges with the pump parked
    standin_counter = "{n_ratio}" in (folder / "cells.spice").read_text()
    probe_stop = T_RSTB + 3.5 * N / f_preset
    run_deck(folder, "probe", loop_deck(args.header, band, code, args.vdd, None, probe_stop, standin_counter))
    probe = dict(zip(NAMES, measure.read_wrdata(folder / "loop.txt", VECTORS).values()))
    probed = measure.crossings(*probe["fb"], args.vdd / 2, "rise")
    probed = probed[probed > T_RSTB]
    if probed.size < 3:
        fail(f"the probe run saw {probed.size} fb_clk edges after the counter's release, needs 3")
    events = timing(probed[0], probed[2] - probed[1])
    print(f"loop bench: first fb_clk edge {(probed[0] - T_RSTB) * 1e9:.2f} ns after release", file=sys.stderr)

    # Run the closed loop
    t_release = events[1]
    t_stop = t_release + args.cycles * T_REF
    print(f"loop bench: closed loop to {t_stop * 1e6:.2f} us", file=sys.stderr)
    run_deck(folder, "loop", loop_deck(args.header, band, code, args.vdd, events, t_stop, standin_counter))
    waves = dict(zip(NAMES, measure.read_wrdata(folder / "loop.txt", VECTORS).values()))

    # Judge lock over the last reference cycles
    half = args.vdd / 2
    ref_edges = measure.crossings(*waves["ref"], half, "rise")
    fb_edges = measure.crossings(*waves["fb"], half, "rise")
    vco_edges = measure.crossings(*waves["vco"], half, "rise")
    end = ref_edges[-1]
    result = measure.lock(ref_edges, fb_edges, vco_edges, N, cycles=LOCK_CYCLES, tol=100e-12, t_end=end)
    initial = measure.offsets(ref_edges[ref_edges > t_release][:2], fb_edges)[0]
    spur_start = ref_edges[-1 - SPUR_CYCLES]
    spur, carrier = measure.spur_dbc(*waves["out"], spur_start, F_REF, N, cycles=SPUR_CYCLES)

    # Average supply power over the locked window
    window_start = ref_edges[-1 - LOCK_CYCLES]
    power = 0.0
    for name in ("idda", "iddd"):
        time, current = waves[name]
        power += -args.vdd * measure.average(time, current, window_start, end)

    figures = [("band", f"{band}"), ("icp_code", f"{code}"), ("preset_v", f"{preset:.4f}"),
               ("f_preset_mhz", f"{f_preset / 1e6:.2f}"), ("kvco_mhz_per_v", f"{slope / 1e6:.1f}"),
               ("initial_error_ns", f"{initial * 1e9:.3f}"), ("offset_max_ps", f"{result.worst_offset * 1e12:.1f}"),
               ("vco_cycles", f"{result.vco_cycles}"), ("carrier_mhz", f"{carrier / 1e6:.2f}"),
               ("spur_dbc", f"{spur:.1f}"), ("power_mw", f"{power * 1e3:.3f}"), ("locked", f"{int(result.locked)}")]
    if standins:
        print(f"loop bench: {', '.join(standins)} ran as behavioural stand-ins, so every figure is a stand-in figure "
              "named standin_*", file=sys.stderr)
    for line in figure_lines(figures, standins):
        print(line, file=sys.stderr if line.startswith("info: ") else sys.stdout, flush=True)
    print_cpu()


def figure_lines(figures, standins):
    """The bench's figure lines. With stand-ins every name takes the prefix standin_ and a source line."""
    if not standins:
        return [f"{name} = {number}" for name, number in figures]
    source = f"the one-run loop with behavioural stand-ins for {', '.join(standins)}, not a transistor figure"
    lines = []
    for name, number in figures:
        lines += [f"standin_{name} = {number}", f"info: standin_{name} from {source}"]
    return lines

if __name__ == "__main__":
    main()
