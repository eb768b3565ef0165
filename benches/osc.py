#!/usr/bin/env python3
# SHRIKE oscillator tuning over every band
import argparse
import math
import os
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import osc_figures  # noqa: E402
from bench import Bench  # noqa: E402
from loop_full import netlist_text  # noqa: E402

SWEEP = HERE / "osc.sp"
PRESET_RANGE = (0.5, 1.0)

BENCH = Bench("osc")
fail, note, run_deck = BENCH.fail, BENCH.note, BENCH.run_deck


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


def sweep_deck(header, preset, text):
    """The sweep deck with the corner's header, the netlist and the preset, after its title line."""
    title, _, body = text.partition("\n")
    return f"{title}\n.include {header}\n.include cells.spice\n.csparam preset={preset:.6f}\n{body}"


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
    note(f"preset {preset:.6f} V")

    # Sweep every band
    table = folder / "osc_table.txt"
    table.unlink(missing_ok=True)
    run_deck(folder, "sweep", sweep_deck(args.header, preset, SWEEP.read_text()))
    wall, cpu = BENCH.decks["sweep"]
    note(f"sweep took {wall:.0f} s, {cpu:.0f} s of CPU")

    # Read the figures from the table
    try:
        cases, duties = osc_figures.read_table(table)
        result = osc_figures.figures(cases, duties)
    except osc_figures.TableError as error:
        fail(str(error))
    note(f"{len(cases)} cases checked")
    for name, number in result.items():
        print(f"{name} = {number:.7g}", flush=True)


if __name__ == "__main__":
    main()
