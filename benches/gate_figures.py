#!/usr/bin/env python3
# Gate bench figures

import os
import sys

import numpy as np

PHASE_CASES = [f"gate_phase{k:02d}" for k in range(16)]
RESET_CASES = ["gate_reset_pulse"]
STOP_CASES = ["gate_stop_low", "gate_stop_high", "gate_stop_collapse"]
BAND_CASES = ["gate_band_change"]
RESTART_CASES = ["gate_restart_high", "gate_restart_low"]
START_CASES = ["gate_start_late_clear", "gate_start_early_clear"]
COLUMNS = ("time", "vddd", "clk", "gate_en", "clk_out")

# A gate that has not closed this many clock cycles after gate_en falls is broken.
CLOSE_CYCLES = 4


class CaseError(Exception):
    pass


def read_case(path):
    if not os.path.isfile(path):
        raise CaseError(f"{path}: missing")
    with open(path) as handle:
        header = handle.readline().split()
    if len(header) != len(COLUMNS) or header[0] != "time" or header[1] != "v(vddd)":
        raise CaseError(f"{path}: header {header} is not time v(vddd) clk gate_en clk_out")
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise CaseError(f"{path}: unreadable ({error})") from None
    if table.shape[1] != len(COLUMNS) or table.shape[0] < 10:
        raise CaseError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns")
    if not np.all(np.isfinite(table)):
        raise CaseError(f"{path}: values that are not numbers")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise CaseError(f"{path}: time does not increase")
    if np.min(table[:, 1]) < 0.5:
        raise CaseError(f"{path}: vddd below 0.5 V")
    return dict(zip(COLUMNS, table.T))


def crossings(time, wave, level):
    """Times and directions (+1 rising, -1 falling) where wave crosses level."""
    above = wave >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    offset0 = wave[index] - level[index]
    offset1 = wave[index + 1] - level[index + 1]
    times = time[index] + (time[index + 1] - time[index]) * offset0 / (offset0 - offset1)
    directions = np.where(above[index + 1], 1, -1)
    return times, directions


def phase_widths(time, wave, level):
    """Widths of the high and low phases between the first and the last edge."""
    times, directions = crossings(time, wave, level)
    widths = np.diff(times)
    highs = widths[directions[:-1] > 0]
    lows = widths[directions[:-1] < 0]
    return highs, lows, times


def shortest_cycle(time, clk, level):
    times, directions = crossings(time, clk, level)
    rising = times[directions > 0]
    if len(rising) < 2:
        raise CaseError("clk has fewer than two rising edges")
    return float(np.min(np.diff(rising)))


def last_fall(time, wave, level):
    times, directions = crossings(time, wave, level)
    falls = times[directions < 0]
    return float(falls[-1]) if len(falls) else None


def case_min_phase_pct(name, data, must_close):
    """Shortest clk_out phase as a share of the shortest clk cycle, in percent."""
    # take the shortest clk cycle as the period
    level = 0.5 * data["vddd"]
    period = shortest_cycle(data["time"], data["clk"], level)
    highs, lows, edges = phase_widths(data["time"], data["clk_out"], level)
    if len(highs) < 2:
        print(f"{name}: the gate never opened ({len(edges)} clk_out edges)")
        return 0.0
    # check that the gate closed after gate_en fell
    if must_close:
        enable_fall = last_fall(data["time"], data["gate_en"], level)
        if enable_fall is None:
            raise CaseError(f"{name}: gate_en never falls")
        cycles = np.diff(crossings(data["time"], data["clk"], level)[0])
        deadline = enable_fall + CLOSE_CYCLES * 2 * float(np.max(cycles))
        if edges[-1] > deadline:
            print(f"{name}: the gate did not close, last edge at {edges[-1] * 1e9:.2f} ns")
            return 0.0
    shortest = min(np.min(highs), np.min(lows))
    pct = 100.0 * shortest / period
    print(f"{name}: {len(highs)} pulses, shortest high {np.min(highs) * 1e12:.1f} ps, "
          f"shortest low {np.min(lows) * 1e12:.1f} ps, clk cycle {period * 1e12:.1f} ps, {pct:.1f}%")
    return pct


def start_pulses(name, data):
    """clk_out pulses that start while gate_en is low."""
    level = 0.5 * data["vddd"]
    times, directions = crossings(data["time"], data["clk_out"], level)
    rises = times[directions > 0]
    enable = np.interp(rises, data["time"], data["gate_en"])
    supply = np.interp(rises, data["time"], data["vddd"])
    count = int(np.sum(enable < 0.5 * supply))
    peak = 100.0 * float(np.max(data["clk_out"] / data["vddd"]))
    print(f"{name}: {count} clk_out pulses with gate_en low, clk_out peak {peak:.1f}% of vddd")
    return count


def check_restart(name, data):
    """The clock must stop with gate_en high and restart with gate_en low."""
    level = 0.5 * data["vddd"]
    period = shortest_cycle(data["time"], data["clk"], level)
    times, directions = crossings(data["time"], data["clk"], level)
    gaps = np.diff(times)
    stop = int(np.argmax(gaps))
    if gaps[stop] < 2 * period:
        raise CaseError(f"{name}: clk never stops (longest half cycle {gaps[stop] * 1e12:.1f} ps)")
    stopped, restarted = times[stop], times[stop + 1]
    supply = np.interp([stopped, restarted], data["time"], data["vddd"])
    enable = np.interp([stopped, restarted], data["time"], data["gate_en"])
    if enable[0] < 0.5 * supply[0]:
        raise CaseError(f"{name}: gate_en is already low when clk stops")
    if enable[1] >= 0.5 * supply[1]:
        raise CaseError(f"{name}: gate_en is high when clk restarts")
    if np.count_nonzero(directions[stop + 1:] > 0) < 2:
        raise CaseError(f"{name}: clk has fewer than two rising edges after the restart")
    print(f"{name}: clk stops at {stopped * 1e9:.2f} ns and restarts at {restarted * 1e9:.2f} ns")


def main(folder):
    # measure every gated case
    # The stopped-ring cases need not close on gate_en, because their clock is stopped when it falls.
    results = {}
    for name in PHASE_CASES + RESET_CASES + STOP_CASES + BAND_CASES + RESTART_CASES:
        data = read_case(os.path.join(folder, name + ".txt"))
        must_close = name not in STOP_CASES + RESTART_CASES
        results[name] = case_min_phase_pct(name, data, must_close=must_close)

    # count pulses at start-up and after a stopped ring restarts
    pulses = 0
    for name in START_CASES:
        data = read_case(os.path.join(folder, name + ".txt"))
        pulses += start_pulses(name, data)
    for name in RESTART_CASES:
        data = read_case(os.path.join(folder, name + ".txt"))
        check_restart(name, data)
        pulses += start_pulses(name, data)

    # report the worst case
    worst = min(results, key=results.get)
    print(f"worst case: {worst}")
    print(f"min_phase_pct = {results[worst]:.2f}")
    print(f"start_pulses = {pulses}")


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        main(folder)
    except CaseError as error:
        print(f"gate_figures: {error}", file=sys.stderr)
        sys.exit(1)
