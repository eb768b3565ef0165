#!/usr/bin/env python3
# Datasheet plots from a sign-off run
import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
from loop import SETTLE_NAMES, SETTLE_VECTORS  # noqa: E402
from osc_figures import preset_voltage, read_table, sweep  # noqa: E402

CORNERS = ("tt", "slow", "fast", "slow_cold", "fast_hot")
SOURCES = ("ref", "pump", "resistor", "regulator", "ring")


def tuning(spec, out):
    """Frequency of every band at the filter's own preset against the band code, one line a corner."""
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        table, _ = read_table(spec / "osc" / corner / "osc_table.txt")
        preset_v = preset_voltage(table)
        frequency = sweep(table, preset_v)
        axes.plot(range(len(frequency)), frequency, marker=".", label=f"{corner} ({preset_v:.3f} V)")
    axes.axhspan(600, 900, color="0.9", label="600 to 900 MHz")
    axes.set_yscale("log")
    axes.set_xlabel("band code")
    axes.set_ylabel("frequency at the preset (MHz)")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(out)
    print(f"plots: wrote {out}")


def worst_jitter_corner(spec):
    """Corner of the largest jitter figure in the run's values.csv."""
    path = spec / "values.csv"
    if not path.is_file():
        raise SystemExit(f"plots: {path} is missing")
    with open(path, newline="") as handle:
        jitter = {row["where"]: float(row["value"]) for row in csv.DictReader(handle) if row["row"] == "jitter"}
    if not jitter:
        raise SystemExit(f"plots: {path} holds no jitter row")
    return max(jitter, key=lambda corner: (jitter[corner], corner))


def phase_noise(spec, corner, out):
    """Output phase noise by source at the N of the worst jitter, from the model bench's table."""
    path = spec / "model" / corner / "phase_noise.csv"
    table = np.genfromtxt(path, delimiter=",", names=True)
    if table.size == 0 or "offset_hz" not in table.dtype.names:
        raise SystemExit(f"plots: {path} has no phase-noise table")
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for source in SOURCES:
        axes.semilogx(table["offset_hz"], table[f"{source}_dbc"], linewidth=1, label=source)
    axes.semilogx(table["offset_hz"], table["phase_noise_dbc"], color="black", linewidth=2, label="total")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"model estimate at {corner}", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(out)
    print(f"plots: wrote {out}")


def lock(spec, out):
    """Reference-to-feedback offset and vctrl of the loop bench's run A at tt, from the preset with a 2 ns error."""
    path = spec / "loop" / "tt" / "settle.txt"
    waves = dict(zip(SETTLE_NAMES, measure.read_wrdata(path, SETTLE_VECTORS).values()))
    ref = measure.crossings(*waves["ref"], 0.6, "rise")
    fb = measure.crossings(*waves["fb"], 0.6, "rise")
    if ref.size < 2 or fb.size < 2:
        raise SystemExit(f"plots: {path} holds too few reference or feedback edges")
    offset = np.array([fb[np.argmin(np.abs(fb - edge))] - edge for edge in ref])
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.4), dpi=100)
    top.plot(ref * 1e6, offset * 1e9, marker=".", linewidth=0.8)
    top.axhspan(-0.1, 0.1, color="0.85")
    top.set_ylabel("fb - ref (ns)")
    top.set_ylim(-3, 3)
    top.set_title("loop bench, run A at tt (behavioural ring, shifter and dividers)", fontsize=9)
    top.grid(alpha=0.3)
    time, vctrl = waves["vctrl"]
    bottom.plot(time * 1e6, vctrl, linewidth=0.8)
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("vctrl (V)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    print(f"plots: wrote {out}")


def main():
    parser = argparse.ArgumentParser(description="datasheet plots from a sign-off run")
    parser.add_argument("run", help="the run's spec folder, for example build/signoff/shrike/spec")
    parser.add_argument("--corner", help="corner of the phase-noise plot (default: the corner of the worst jitter)")
    args = parser.parse_args()
    spec = Path(args.run)
    tuning(spec, ROOT / "doc" / "tuning.png")
    phase_noise(spec, args.corner or worst_jitter_corner(spec), ROOT / "doc" / "phase_noise.png")
    lock(spec, ROOT / "doc" / "lock.png")


if __name__ == "__main__":
    main()
