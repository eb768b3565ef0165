#!/usr/bin/env python3
# Datasheet plots from a sign-off run
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
from loop_full import NAMES, VECTORS  # noqa: E402
from osc_figures import read_table  # noqa: E402

CORNERS = ("tt", "slow", "fast")


def tuning(spec, out):
    """Frequency of every band at the preset against the band code, one line a corner."""
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        table, _ = read_table(spec / "osc" / corner / "osc_table.txt")
        preset = sorted((band, freq) for (band, vctrl), freq in table.items() if abs(vctrl - 0.775) < 1e-6)
        bands, frequency = zip(*preset)
        axes.plot(bands, frequency, marker=".", label=corner)
    axes.axhspan(600, 900, color="0.9", label="600 to 900 MHz")
    axes.set_xlabel("band code")
    axes.set_ylabel("frequency at vctrl = 0.775 V (MHz)")
    axes.legend()
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    print(f"plots: wrote {out}")


def lock(spec, out):
    """Reference-to-feedback offset and vctrl of the closed loop at tt."""
    waves = dict(zip(NAMES, measure.read_wrdata(spec / "loop" / "tt" / "loop.txt", VECTORS).values()))
    ref = measure.crossings(*waves["ref"], 0.6, "rise")
    fb = measure.crossings(*waves["fb"], 0.6, "rise")
    offset = np.array([fb[np.argmin(np.abs(fb - edge))] - edge for edge in ref])
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.4), dpi=100)
    top.plot(ref * 1e6, offset * 1e9, marker=".", linewidth=0.8)
    top.axhspan(-0.1, 0.1, color="0.85")
    top.set_ylabel("fb - ref (ns)")
    top.set_ylim(-3, 3)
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
    args = parser.parse_args()
    spec = Path(args.run)
    tuning(spec, ROOT / "doc" / "tuning.png")
    lock(spec, ROOT / "doc" / "lock.png")


if __name__ == "__main__":
    main()
