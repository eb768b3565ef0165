#!/usr/bin/env python3
"""Ring figures from the ring bench table"""

import os
import sys

import numpy as np

from osc_figures import BANDS, TableError, read_table, sweep

CEILING_V = 0.90


def figures(table):
    voltages = sorted({vreg for _, vreg in table})
    if voltages != [CEILING_V]:
        raise TableError(f"expected one sweep at {CEILING_V} V, found vreg "
                         f"{' '.join(f'{voltage:g}' for voltage in voltages)}")
    ceiling = sweep(table, CEILING_V)

    # check the shape before reading figures from it
    rising = np.nonzero(np.diff(ceiling) >= 0)[0]
    if rising.size:
        band = int(rising[0])
        raise TableError(f"vreg {CEILING_V:g} V: band {band + 1} is not slower than band {band}")

    return {
        "f_high_mhz": ceiling.max(),
        "f_high_band": int(np.argmax(ceiling)),
        "f_ceiling_low_mhz": ceiling.min(),
        "ceiling_step_max_pct": np.max(ceiling[:-1] / ceiling[1:] - 1) * 100,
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
