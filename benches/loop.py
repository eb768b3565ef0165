#!/usr/bin/env python3
# SHRIKE closed-loop bench
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import measure  # noqa: E402

F_REF = 50e6
T_REF = 1.0 / F_REF
N = 18
VPRESET = 0.775
PHASE_ERROR = 2e-9
LOCK_CYCLES = 64
SPUR_CYCLES = 16
VECTORS = ["v(ref_clk)", "v(fb_clk)", "v(xtop.vco)", "v(clk_out)", "v(xtop.vctrl)", "v(xtop.vreg)", "i(vdda)", "i(vddd)"]
NAMES = ["ref", "fb", "vco", "out", "vctrl", "vreg", "idda", "iddd"]
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# Register reset values of ICP (icp_scale, band_offset), shared with the logic
ICP_SCALE = 13
BAND_OFFSET = 56

FAILED = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|Timestep too small"
                    r"|no such command|Unable to open input file|is not a valid", re.M)


def pump_code(n, band, icp_scale=ICP_SCALE, band_offset=BAND_OFFSET):
    """Pump code of the ICP register: icp_scale*N*(band_offset + band)/1024, clamped to 1..63."""
    code = (icp_scale * n * (band_offset + band)) // 1024
    return min(63, max(1, code))


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def fail(message):
    print(f"loop bench: {message}", file=sys.stderr)
    sys.exit(1)


def netlist_text(netlist, standins):
    """The corner's netlist, with the named blocks swapped for their behavioural stand-ins."""
    text = Path(netlist).read_text()
    for name in standins:
        text, count = re.subn(rf"^\.subckt {name}\b.*?^\.ends\b[^\n]*\n", "", text, flags=re.S | re.M | re.I)
        if count != 1:
            fail(f"block {name} is not in {netlist}, so its stand-in cannot replace it")
        text += "\n" + (HERE / "standins" / f"{name}.spice").read_text()
    return text


def run_deck(folder, name, text):
    """Run one deck in batch mode; any ngspice error ends the bench."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    if result.returncode != 0 or FAILED.search(output):
        fail(f"ngspice failed on {deck}, see {log}")
    return output


def value(output, name):
    """The last 'name = number' that a deck printed."""
    found = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)\s*$", output, re.M)
    if not found:
        fail(f"the deck printed no value for {name}")
    return float(found[-1])


def oscillator_deck(header, band, vctrl, vdd):
    sources = "\n".join(f"vband{index} band{index} 0 {bit * vdd}" for index, bit in enumerate(bits(band, 5)))
    return f"""tuning of regulator, ring and shifter at one band and control voltage
.include {header}
.include cells.spice
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vbias bias_en 0 {vdd}
vreg_en reg_en 0 pulse(0 {vdd} 1n 100p 100p 1 2)
vctrl vctrl 0 {vctrl}
{sources}
xbias bias_en ib_pump ib_reg ib_shift vdda 0 bias
rpump ib_pump 0 30k
xregulator vctrl vreg reg_en ib_reg vdda 0 regulator
xring vreg band0 band1 band2 band3 band4 ring_out 0 ring
xshifter ring_out vco ib_shift vreg vddd 0 shifter
xprescaler vco 0 prescaled vddd 0 prescaler
cprescaled prescaled 0 5f
.tran 2p 200n
.control
set num_threads=1
option method=trap
run
meas tran tfirst when v(vco)={vdd / 2} rise=5 td=40n
meas tran tlast when v(vco)={vdd / 2} rise=35 td=40n
let frequency = 30/(tlast - tfirst)
print frequency
.endc
.end
"""


def tune(folder, header, vdd):
    """Band nearest N*fref at the preset, and the tuning slope there."""
    cache = {}

    def frequency(band, vctrl):
        if (band, vctrl) not in cache:
            output = run_deck(folder, f"tune_b{band}_{int(vctrl * 1000)}", oscillator_deck(header, band, vctrl, vdd))
            cache[band, vctrl] = value(output, "frequency")
        return cache[band, vctrl]

    target = N * F_REF
    low, high = 0, 31
    # Period is close to linear in the band code, so interpolate the period.
    period_low, period_high = 1 / frequency(low, VPRESET), 1 / frequency(high, VPRESET)
    guess = round((1 / target - period_low) / (period_high - period_low) * 31)
    candidates = sorted({min(31, max(0, guess + step)) for step in (-1, 0, 1)})
    band = min(candidates, key=lambda code: abs(frequency(code, VPRESET) - target))
    slope = (frequency(band, VPRESET + 0.025) - frequency(band, VPRESET - 0.025)) / 0.05
    return band, frequency(band, VPRESET), slope


def loop_deck(header, band, code, vdd, f_preset, t_stop, standin_counter):
    t_rstb = 100e-9
    t_ref = t_rstb + N / f_preset - PHASE_ERROR
    t_release = t_ref - 1e-9
    t_gate = t_ref + 100 * T_REF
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
vref ref_source 0 pulse(0 {vdd} {t_ref - 0.1e-9} 60p 60p {T_REF / 2 - 60e-12} {T_REF})
xref1 ref_mid ref_source vddd 0 sg13g2_inv_2
xref2 ref_clk ref_mid vddd 0 sg13g2_inv_2

* register and sequencer outputs
{band_sources}
{icp_sources}
{n_sources}
vhold hold 0 0
vbias bias_en 0 {vdd}
vreg_en reg_en 0 pulse(0 {vdd} 1n 100p 100p 1 2)
vgate_clr gate_clr 0 pulse({vdd} 0 1n 100p 100p 1 2)
vrstb cnt_rstb 0 pulse(0 {vdd} {t_rstb} 100p 100p 1 2)
vpreset preset 0 pulse({vdd} 0 {t_release} 100p 100p 1 2)
vgate_en gate_en 0 pulse(0 {vdd} {t_gate} 100p 100p 1 2)

xtop ref_clk fb_clk clk_out band0 band1 band2 band3 band4 icp0 icp1 icp2 icp3 icp4 icp5
+ hold preset gate_en gate_clr bias_en reg_en n0 n1 n2 n3 n4 cnt_rstb vdda vddd 0 shrike
cload clk_out 0 100f

.tran 2p {t_stop} 0 20p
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
    parser.add_argument("--cycles", type=int, default=175, help="reference cycles after the first edge")
    args = parser.parse_args()
    if not (args.header and args.netlist and args.dir) or math.isnan(args.vdd):
        fail("header, netlist, run folder and vdd are needed (from signoff or the options)")
    folder = Path(args.dir)
    folder.mkdir(parents=True, exist_ok=True)
    standins = args.standins.split()
    (folder / "cells.spice").write_text(netlist_text(args.netlist, standins))

    # Measure the tuning near the lock point
    print("loop bench: tuning near the lock point", file=sys.stderr)
    band, f_preset, slope = tune(folder, args.header, args.vdd)
    code = pump_code(N, band)
    print(f"loop bench: band {band}, {f_preset / 1e6:.1f} MHz at the preset, pump code {code}", file=sys.stderr)

    # Run the closed loop
    t_stop = 100e-9 + N / f_preset + args.cycles * T_REF
    print(f"loop bench: closed loop to {t_stop * 1e6:.2f} us", file=sys.stderr)
    standin_counter = "{n_ratio}" in (folder / "cells.spice").read_text()
    run_deck(folder, "loop", loop_deck(args.header, band, code, args.vdd, f_preset, t_stop, standin_counter))
    waves = dict(zip(NAMES, measure.read_wrdata(folder / "loop.txt", VECTORS).values()))

    # Judge lock over the last reference cycles
    half = args.vdd / 2
    ref_edges = measure.crossings(*waves["ref"], half, "rise")
    fb_edges = measure.crossings(*waves["fb"], half, "rise")
    vco_edges = measure.crossings(*waves["vco"], half, "rise")
    end = ref_edges[-1]
    result = measure.lock(ref_edges, fb_edges, vco_edges, N, cycles=LOCK_CYCLES, tol=100e-12, t_end=end)
    initial = measure.offsets(ref_edges[:2], fb_edges)[0]
    spur_start = ref_edges[-1 - SPUR_CYCLES]
    spur, carrier = measure.spur_dbc(*waves["out"], spur_start, F_REF, N, cycles=SPUR_CYCLES)

    # Average supply power over the locked window
    window_start = ref_edges[-1 - LOCK_CYCLES]
    power = 0.0
    for name in ("idda", "iddd"):
        time, current = waves[name]
        inside = (time >= window_start) & (time <= end)
        power += -args.vdd * measure.average(time, current, window_start, end)

    print(f"band = {band}")
    print(f"icp_code = {code}")
    print(f"f_preset_mhz = {f_preset / 1e6:.2f}")
    print(f"kvco_mhz_per_v = {slope / 1e6:.1f}")
    print(f"initial_error_ns = {initial * 1e9:.3f}")
    print(f"offset_max_ps = {result.worst_offset * 1e12:.1f}")
    print(f"vco_cycles = {result.vco_cycles}")
    print(f"carrier_mhz = {carrier / 1e6:.2f}")
    print(f"spur_dbc = {spur:.1f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"locked = {int(result.locked)}")


if __name__ == "__main__":
    main()
