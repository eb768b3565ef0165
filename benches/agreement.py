# Loop model against the transistor runs
import math
import subprocess
from pathlib import Path
from typing import NamedTuple

import numpy as np

# Scalar keys of the model's parameter file with their units
UNITS = {
    "f_ref": "Hz",
    "vdd": "V",
    "pfd_reset_delay": "s",
    "icp_unit_up": "A",
    "icp_unit_dn": "A",
    "icp_leak": "A",
    "filter_r": "ohm",
    "filter_c": "F",
    "filter_cp": "F",
    "preset_v": "V",
    "preset_r": "ohm",
    "reg_tau": "s",
    "reg_offset": "V",
    "divider_delay": "s",
}
COLUMNS = ["cycle", "t_ref_s", "t_fb_s", "offset_s", "vctrl_v", "vc_v"]


class Trajectory(NamedTuple):
    """Reference cycles of a model run: edge times, phase offset and filter voltages."""

    cycle: np.ndarray
    t_ref: np.ndarray
    t_fb: np.ndarray
    offset: np.ndarray
    vctrl: np.ndarray
    vc: np.ndarray
    vco_cycles: int


class Agreement(NamedTuple):
    """Model against transistors, in percent: phase offsets, capacitor excursion and the larger."""

    phase_pct: float
    vc_pct: float
    error_pct: float


def write_params(path, scalars, tune_vreg, tune_bands):
    """Write the model's parameter file: every scalar key, the vreg points and one line per band."""
    missing = sorted(set(UNITS) - set(scalars))
    unknown = sorted(set(scalars) - set(UNITS))
    if missing or unknown:
        raise ValueError(f"parameter keys missing {missing}, unknown {unknown}")
    for key, number in scalars.items():
        if not math.isfinite(number):
            raise ValueError(f"parameter {key} is {number}")
    vreg = [float(point) for point in tune_vreg]
    if len(vreg) < 2 or any(b <= a for a, b in zip(vreg, vreg[1:])):
        raise ValueError(f"tune_vreg must hold at least two ascending points, got {vreg}")
    for band, frequencies in tune_bands.items():
        if len(frequencies) != len(vreg):
            raise ValueError(f"band {band} has {len(frequencies)} frequencies for {len(vreg)} vreg points")

    lines = [f"# {key} ({unit})" for key, unit in UNITS.items()]
    lines += ["# tune_vreg (V)", "# tune_band (Hz), band index first"]
    lines += [f"{key} = {scalars[key]!r}" for key in UNITS]
    lines.append("tune_vreg = " + " ".join(repr(point) for point in vreg))
    for band in sorted(tune_bands):
        lines.append(f"tune_band = {int(band)} " + " ".join(repr(float(f)) for f in tune_bands[band]))
    Path(path).write_text("\n".join(lines) + "\n")


def parse_model_output(text):
    """Read the model's per-cycle table and its VCO cycle count; any other line is an error."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines:
        raise ValueError("the model printed nothing")
    if lines[0].split() != COLUMNS:
        raise ValueError(f"model header {lines[0]!r} is not {' '.join(COLUMNS)!r}")

    rows, vco_cycles = [], None
    for number, line in enumerate(lines[1:], 2):
        if line.startswith("vco_cycles"):
            fields = [field.strip() for field in line.split("=")]
            if len(fields) != 2 or fields[0] != "vco_cycles" or not fields[1].isdigit() or vco_cycles is not None:
                raise ValueError(f"model line {number}: {line!r}")
            vco_cycles = int(fields[1])
            continue
        if vco_cycles is not None:
            raise ValueError(f"model line {number} follows the cycle count: {line!r}")
        fields = line.split()
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"model line {number}: {line!r}") from None
        if len(row) != len(COLUMNS) or not all(math.isfinite(field) for field in row):
            raise ValueError(f"model line {number}: {line!r}")
        rows.append(row)
    if vco_cycles is None:
        raise ValueError("the model printed no vco_cycles line")
    if len(rows) < 2:
        raise ValueError(f"the model printed {len(rows)} cycles, needs at least 2")
    data = np.array(rows)
    return Trajectory(*(data[:, index] for index in range(len(COLUMNS))), vco_cycles)


def run_model(binary, mode, params, n, band, icp, vctrl, vc, phase_error, cycles, log=None):
    """Run the model in step or settle mode with fixed controls and read its trajectory."""
    binary = Path(binary)
    if not binary.is_file():
        raise FileNotFoundError(f"the loop model {binary} is missing; build it with make model")
    command = [str(binary), mode, "--params", str(params), "--n", str(n), "--band", str(band), "--icp", str(icp),
               "--vctrl", repr(float(vctrl)), "--vc", repr(float(vc)), "--phase-error", repr(float(phase_error)),
               "--cycles", str(cycles)]
    result = subprocess.run(command, capture_output=True, text=True)
    if log is not None:
        Path(log).write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise ValueError(f"the model failed ({result.returncode}): {result.stderr.strip()[-400:]}")
    return parse_model_output(result.stdout)


def compare(offset_transistor, vc_transistor, offset_model, vc_model):
    """Largest phase-offset difference as a share of the transistor swing, and the capacitor excursion error."""
    arrays = [np.asarray(values, dtype=float) for values in
              (offset_transistor, vc_transistor, offset_model, vc_model)]
    if any(array.ndim != 1 for array in arrays):
        raise ValueError("offsets and voltages must be 1-D")
    if len({array.size for array in arrays}) != 1 or arrays[0].size < 2:
        raise ValueError(f"needs equal lengths of at least 2, got {[array.size for array in arrays]}")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise ValueError("offsets or voltages hold NaN or infinite values")
    offset_t, vc_t, offset_m, vc_m = arrays

    swing = float(offset_t.max() - offset_t.min())
    if not swing > 0:
        raise ValueError("the transistor offset does not move, so the phase error has no scale")
    phase = 100.0 * float(np.max(np.abs(offset_t - offset_m))) / swing

    excursion_t = float(vc_t[-1] - vc_t[0])
    excursion_m = float(vc_m[-1] - vc_m[0])
    if excursion_t == 0:
        raise ValueError("the transistor capacitor voltage does not move, so its error has no scale")
    vc = 100.0 * abs(excursion_t - excursion_m) / abs(excursion_t)
    return Agreement(phase, vc, max(phase, vc))
