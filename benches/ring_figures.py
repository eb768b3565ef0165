#!/usr/bin/env python3
"""Ring figures from the ring bench table"""

import os
import sys

import numpy as np

from osc_figures import BANDS, TableError, read_table, sweep

CEILING_V = 0.90


def preset_voltage(table):
    """Return the one swept voltage other than the ceiling."""
    voltages = sorted({vreg for _, vreg in table if abs(vreg - CEILING_V) > 1e-6})
    if len(voltages) != 1:
        raise TableError(f"expected one sweep at the preset besides {CEILING_V} V, found {len(voltages)}")
    return voltages[0]


def figures(table):
    preset_v = preset_voltage(table)
    ceiling = sweep(table, CEILING_V)
    preset = sweep(table, preset_v)

    # check the shape before reading figures from it
    for band in range(BANDS):
        if not preset[band] < ceiling[band]:
            raise TableError(f"band {band}: not faster at {CEILING_V} V than at the preset "
                             f"({preset[band]:g} against {ceiling[band]:g} MHz)")
    for voltage, values in ((CEILING_V, ceiling), (preset_v, preset)):
        rising = np.nonzero(np.diff(values) >= 0)[0]
        if rising.size:
            band = int(rising[0])
            raise TableError(f"vreg {voltage:g} V: band {band + 1} is not slower than band {band}")

    return {
        "f_high_mhz": ceiling.max(),
        "f_high_band": int(np.argmax(ceiling)),
        "f_ceiling_low_mhz": ceiling.min(),
        "preset_v": preset_v,
        "preset_low_mhz": preset.min(),
        "preset_high_mhz": preset.max(),
        "preset_step_max_pct": np.max(preset[:-1] / preset[1:] - 1) * 100,
    }


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "ring_table.txt")
    print(f"ring_figures: reading {path}", flush=True)
    try:
        table, _ = read_table(path)
        result = figures(table)
    except TableError as error:
        print(f"ring_figures: FAIL: {error}", file=sys.stderr)
        return 1
    print(f"ring_figures: {len(table)} cases checked")
    for name, value in result.items():
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
