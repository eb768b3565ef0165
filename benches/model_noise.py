# Impulse sensitivity and noise conversions for the model bench
import math
import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

BOLTZMANN = 1.380649e-23


class Isf(NamedTuple):
    """Impulse sensitivity of one ring node, sampled at the kick phases (radians, sorted)."""

    phase: np.ndarray
    gamma: np.ndarray
    q_max: float
    period: float
    time: np.ndarray

    @property
    def rms(self):
        return math.sqrt(periodic_mean(self.phase, self.gamma ** 2))

    @property
    def dc(self):
        return periodic_mean(self.phase, self.gamma)


def periodic_mean(phase, values):
    """Mean over one cycle of samples at phases in [0, 2pi), by the trapezoid rule closed around the cycle."""
    phase = np.asarray(phase, dtype=float)
    values = np.asarray(values, dtype=float)
    if phase.ndim != 1 or phase.shape != values.shape or phase.size < 3:
        raise ValueError(f"needs at least 3 matching samples, got {phase.shape} and {values.shape}")
    if not (np.all(np.isfinite(phase)) and np.all(np.isfinite(values))):
        raise ValueError("phases or values hold NaN or infinite values")
    if np.any(phase < 0) or np.any(phase >= 2 * math.pi):
        raise ValueError("phases must lie in [0, 2pi)")
    order = np.argsort(phase)
    x = np.append(phase[order], phase[order][0] + 2 * math.pi)
    y = np.append(values[order], values[order][0])
    if np.any(np.diff(x) <= 0):
        raise ValueError("two samples share one phase")
    return float(np.sum((y[1:] + y[:-1]) * np.diff(x)) / 2 / (2 * math.pi))


def kick_response(edges, kicks, settle_cycles=2):
    """Phase of each kick in the cycle and the edge shift it leaves, from the rising edges of one transient.

    Between kicks the edges lie on lines of one common period. For each kick, the edges after the
    previous kick's settling and those after its own settling are fitted with a shared slope, and the
    shift is the difference of the two intercepts. Returns (phase, shift, period) arrays.
    """
    edges = np.asarray(edges, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if edges.ndim != 1 or edges.size < 8 or np.any(np.diff(edges) <= 0):
        raise ValueError(f"needs 8 or more ascending edges, got {edges.size}")
    if kicks.ndim != 1 or kicks.size < 3 or np.any(np.diff(kicks) <= 0):
        raise ValueError(f"needs 3 or more ascending kicks, got {kicks.size}")
    period = float(np.median(np.diff(edges)))
    index = np.arange(edges.size)
    bounds = np.concatenate([kicks, [edges[-1] + period / 2]])

    phases, shifts, periods = [], [], []
    for k, kick in enumerate(kicks):
        before_start = kicks[k - 1] + settle_cycles * period if k else edges[0] - period / 2
        before = (edges > before_start) & (edges < kick)
        after = (edges > kick + settle_cycles * period) & (edges < bounds[k + 1])
        if before.sum() < 2 or after.sum() < 2:
            raise ValueError(f"kick {k} at {kick:.6e} s has {before.sum()} edges before and {after.sum()} after, "
                             "needs 2 each")
        prior = edges[edges < kick]
        if prior.size == 0:
            raise ValueError(f"kick {k} comes before the first edge")

        # Fit both segments with one period and two intercepts
        rows = np.concatenate([np.flatnonzero(before), np.flatnonzero(after)])
        design = np.zeros((rows.size, 3))
        design[:, 0] = index[rows]
        design[:np.count_nonzero(before), 1] = 1
        design[np.count_nonzero(before):, 2] = 1
        (slope, first, second), *_ = np.linalg.lstsq(design, edges[rows], rcond=None)
        phases.append(2 * math.pi * (((kick - prior[-1]) / slope) % 1.0))
        shifts.append(second - first)
        periods.append(slope)
    return np.array(phases), np.array(shifts), np.array(periods)


def impulse_sensitivity(edges, kicks, charge, q_max, settle_cycles=2, max_gap=math.pi / 4):
    """Gamma(x) = q_max * delta_phi / delta_q at each kick, with delta_phi = -2 pi * shift / period.

    A positive charge that makes the following edges early advances the phase, so it gives a positive Gamma.
    """
    if not (charge != 0 and math.isfinite(charge)):
        raise ValueError(f"kick charge {charge} is not usable")
    if not (q_max > 0 and math.isfinite(q_max)):
        raise ValueError(f"q_max {q_max} is not usable")
    phase, shift, periods = kick_response(edges, kicks, settle_cycles)
    gaps = np.diff(np.append(np.sort(phase), np.sort(phase)[0] + 2 * math.pi))
    if gaps.max() > max_gap:
        raise ValueError(f"the kicks leave {gaps.max():.2f} rad of the cycle without a sample")
    period = float(np.mean(periods))
    gamma = q_max * (-2 * math.pi * shift / period) / charge
    order = np.argsort(phase)
    return Isf(phase[order], gamma[order], float(q_max), period, np.asarray(kicks, dtype=float)[order])


def fit_white_flicker(frequency, density, relative_floor=1e-3):
    """S(f) = white + flicker / f fitted to a one-sided density (power units), each point weighted by 1/S.

    A slightly negative coefficient is numerical and is set to 0; one that matters is an error.
    """
    f = np.asarray(frequency, dtype=float)
    s = np.asarray(density, dtype=float)
    if f.ndim != 1 or f.shape != s.shape or f.size < 3:
        raise ValueError(f"needs at least 3 matching points, got {f.shape} and {s.shape}")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))) or np.any(f <= 0) or np.any(s <= 0):
        raise ValueError("frequencies and densities must be finite and positive")
    design = np.column_stack([np.ones_like(f), 1 / f]) / s[:, None]
    (white, flicker), *_ = np.linalg.lstsq(design, np.ones_like(f), rcond=None)
    scale = float(np.max(s))
    if white < 0:
        if -white > relative_floor * float(np.min(s)):
            raise ValueError(f"the fit gives a negative white level {white:.3e}")
        white = 0.0
    if flicker < 0:
        if -flicker / float(np.min(f)) > relative_floor * scale:
            raise ValueError(f"the fit gives a negative flicker coefficient {flicker:.3e}")
        flicker = 0.0
    fitted = white + flicker / f
    worst = float(np.max(np.abs(fitted / s - 1)))
    if worst > 0.5:
        raise ValueError(f"white plus 1/f misses the density by {100 * worst:.0f}% at one point")
    return float(white), float(flicker)


def ring_frequency_noise(isf, white, flicker, nodes):
    """Ring white and flicker frequency-noise densities from the ISF and the node's current noise.

    white and flicker are the node's short-circuit current noise S_i = white + flicker / f (A^2/Hz and
    A^2), sampled at the ISF's phases. The phase slope Gamma / q_max turns a current into a frequency
    deviation, so S_f = (Gamma / q_max)^2 S_i / (4 pi^2). White noise folds in with Gamma_rms, flicker
    only through the mean of the effective ISF. Equal stages add their nodes' powers.
    """
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    if white.shape != isf.phase.shape or flicker.shape != isf.phase.shape:
        raise ValueError(f"noise at {white.shape} and {flicker.shape} points for an ISF of {isf.phase.shape}")
    if np.any(white < 0) or np.any(flicker < 0):
        raise ValueError("noise densities must not be negative")
    slope = isf.gamma / isf.q_max
    fm_white = nodes * periodic_mean(isf.phase, slope ** 2 * white) / (4 * math.pi ** 2)
    fm_flicker = nodes * periodic_mean(isf.phase, slope * np.sqrt(flicker)) ** 2 / (4 * math.pi ** 2)
    return fm_white, fm_flicker


def resistor_noise(resistance, temperature):
    """One-sided voltage noise density 4kTR of a resistor (V^2/Hz)."""
    if not (resistance > 0 and temperature > 0):
        raise ValueError(f"resistance {resistance} and temperature {temperature} must be positive")
    return 4 * BOLTZMANN * temperature * resistance


def spectrum_density(amplitude):
    """ngspice prints noise spectra in V/sqrt(Hz) or A/sqrt(Hz); square them to power densities."""
    amplitude = np.asarray(amplitude, dtype=float)
    if np.any(amplitude < 0) or not np.all(np.isfinite(amplitude)):
        raise ValueError("noise spectrum amplitudes must be finite and not negative")
    return amplitude ** 2


FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
PAIR = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


def number(text, what):
    try:
        found = float(text)
    except ValueError:
        raise ValueError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(found):
        raise ValueError(f"{what} is {text}")
    return found


PROGRESS = "shrike_model:"


def read_figures(text, required=(), rows_key=None):
    """'name = value' lines of a model command; with rows_key, lines of several pairs that start with it.

    Progress lines of the model are skipped. Any other non-empty line, a repeated name or a missing
    required name is an error.
    """
    figures, rows = {}, []
    for line_number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith(PROGRESS):
            continue
        pairs = PAIR.findall(line)
        joined = "".join(f"{key}={found}" for key, found in pairs)
        if not pairs or joined != "".join(line.split()):
            raise ValueError(f"line {line_number}: {line.strip()!r} is not 'name = value'")
        if len(pairs) > 1:
            if rows_key is None or pairs[0][0] != rows_key:
                raise ValueError(f"line {line_number}: {line.strip()!r} holds several figures")
            row = {}
            for key, found in pairs:
                if key in row:
                    raise ValueError(f"line {line_number}: {key} repeated")
                row[key] = number(found, f"line {line_number}, {key}")
            rows.append(row)
            continue
        key, found = pairs[0]
        if key == rows_key:
            raise ValueError(f"line {line_number}: {key} with no figures beside it")
        if key in figures:
            raise ValueError(f"line {line_number}: {key} repeated")
        figures[key] = number(found, f"line {line_number}, {key}")
    missing = [key for key in required if key not in figures]
    if missing:
        raise ValueError(f"no value for {', '.join(missing)}")
    return figures, rows


def read_spectrum_table(text, columns):
    """A table with a header of the given columns, then numeric rows; 'name = value' lines may surround it."""
    header, rows = None, []
    for line_number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or FIGURE.match(line) or line.startswith(PROGRESS):
            continue
        if header is None:
            if fields != list(columns):
                raise ValueError(f"line {line_number}: header {' '.join(fields)!r} is not {' '.join(columns)!r}")
            header = fields
            continue
        if len(fields) != len(columns):
            raise ValueError(f"line {line_number}: {len(fields)} fields, expected {len(columns)}")
        row = []
        for field in fields:
            try:
                row.append(float(field))
            except ValueError:
                raise ValueError(f"line {line_number}: {field!r} is not a number") from None
        rows.append(row)
    if header is None:
        raise ValueError(f"no table header {' '.join(columns)!r}")
    if len(rows) < 2:
        raise ValueError(f"the table holds {len(rows)} rows, needs at least 2")
    return np.array(rows)


def noise_check_db(table, decades=1.0):
    """Largest difference of simulated from phase-domain spectrum over the offsets where both are defined.

    The rows where both are finite must span at least the given number of decades.
    """
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != 3:
        raise ValueError(f"needs rows of offset, simulated and model, got {table.shape}")
    usable = np.isfinite(table).all(axis=1) & (table[:, 0] > 0)
    rows = table[usable]
    if rows.shape[0] < 2:
        raise ValueError("fewer than 2 offsets have both spectra")
    span = math.log10(rows[:, 0].max() / rows[:, 0].min())
    if span < decades - 1e-9:
        raise ValueError(f"both spectra are defined over {span:.2f} decades, needs {decades}")
    return float(np.max(np.abs(rows[:, 1] - rows[:, 2])))


def read_params(path):
    """A parameter file as a dict of key -> list of numbers (tune_band and tune_measured keep one list a line)."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    found = {}
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        key, equals, rest = text.partition("=")
        key = key.strip()
        if not equals or not re.fullmatch(r"[a-z_][a-z0-9_]*", key) or not rest.split():
            raise ValueError(f"{path}:{line_number}: {text!r} is not 'key = value'")
        values = [number(field, f"{path}:{line_number}, {key}") for field in rest.split()]
        if key in ("tune_band", "tune_measured"):
            found.setdefault(key, []).append(values)
        elif key in found:
            raise ValueError(f"{path}:{line_number}: {key} repeated")
        else:
            found[key] = values
    if not found:
        raise ValueError(f"{path}: no parameters")
    return found
