# Model agreement tests
import math
import stat
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import agreement  # noqa: E402

F_REF = 50e6
T_REF = 1 / F_REF
N = 18
PS = 1e-12


def synthetic_step(capacitance, cycles=10, step=300e-12, resistance=4e3, current=13e-6, gain=4.0):
    """Offsets and integrating-capacitor voltage of a charge-pump loop after a phase step, cycle by cycle."""
    # gain is d(ln f)/dV: the fb edge moves by gain times the area of vctrl above its start
    offset, vc = step, 0.775
    offsets, voltages = [], []
    for _ in range(cycles + 1):
        offsets.append(offset)
        voltages.append(vc)
        charge = current * offset
        vc += charge / capacitance
        offset -= gain * ((vc - 0.775) * T_REF + current * resistance * offset)
    return np.array(offsets), np.array(voltages)


def model_text(offsets, voltages, cycles=None):
    """Model output in the step mode's layout."""
    lines = ["cycle t_ref_s t_fb_s offset_s vctrl_v vc_v"]
    for index, (offset, vc) in enumerate(zip(offsets, voltages)):
        t_ref = 40e-9 + index * T_REF
        lines.append(f"{index} {t_ref:.9e} {t_ref + offset:.9e} {offset:.9e} {vc:.9f} {vc:.9f}")
    lines.append(f"vco_cycles = {N * (len(offsets) - 1) if cycles is None else cycles}")
    return "\n".join(lines) + "\n"


# compare

def test_known_answer():
    print("phase 10 ps of a 300 ps swing and a 10% capacitor excursion")
    offsets = np.array([300, 200, 100, 50, 0]) * PS
    vc = np.array([0.0, 0.3, 0.6, 0.8, 1.0]) * 1e-3 + 0.7
    result = agreement.compare(offsets, vc, offsets + 10 * PS, 0.7 + (vc - 0.7) * 0.9)
    print(result)
    assert result.phase_pct == pytest.approx(100 / 30, rel=1e-6)
    assert result.vc_pct == pytest.approx(10.0, rel=1e-6)
    assert result.error_pct == pytest.approx(10.0, rel=1e-6)


def test_identical_runs_agree_exactly():
    print("model equal to the transistors")
    offsets, vc = synthetic_step(100e-12)
    result = agreement.compare(offsets, vc, offsets, vc)
    assert result.error_pct == 0.0


def test_larger_error_is_taken_in_both_orders():
    print("phase worse than capacitor, then capacitor worse than phase")
    offsets = np.array([300, 150, 60, 20, 0]) * PS
    vc = 0.7 + np.array([0, 1, 2, 3, 4]) * 1e-4
    phase_worse = agreement.compare(offsets, vc, offsets + np.array([0, 90, 0, 0, 0]) * PS,
                                    0.7 + (vc - 0.7) * 1.05)
    vc_worse = agreement.compare(offsets, vc, offsets + np.array([0, 15, 0, 0, 0]) * PS,
                                 0.7 + (vc - 0.7) * 1.4)
    print(phase_worse, vc_worse)
    assert phase_worse.error_pct == pytest.approx(30.0, rel=1e-6)
    assert phase_worse.vc_pct == pytest.approx(5.0, rel=1e-6)
    assert vc_worse.error_pct == pytest.approx(40.0, rel=1e-6)
    assert vc_worse.phase_pct == pytest.approx(5.0, rel=1e-6)


def test_worst_cycle_is_found_first_and_last():
    print("the largest offset difference at the first and at the last cycle")
    offsets = np.array([300, 150, 60, 20, 0]) * PS
    vc = 0.7 + np.arange(5) * 1e-4
    early = agreement.compare(offsets, vc, offsets + np.array([60, 6, 0, 0, 0]) * PS, vc)
    late = agreement.compare(offsets, vc, offsets + np.array([6, 0, 0, 0, 60]) * PS, vc)
    assert early.phase_pct == pytest.approx(20.0, rel=1e-6)
    assert late.phase_pct == pytest.approx(20.0, rel=1e-6)


def test_sign_swap_of_the_model_fails():
    print("model offsets of the wrong sign")
    offsets, vc = synthetic_step(100e-12)
    result = agreement.compare(offsets, vc, -offsets, vc)
    assert result.error_pct > 100


def test_model_with_c_doubled_fails_the_bar():
    print("model with the integrating capacitor doubled against the transistors")
    offsets, vc = synthetic_step(100e-12)
    doubled_offsets, doubled_vc = synthetic_step(200e-12)
    result = agreement.compare(offsets, vc, doubled_offsets, doubled_vc)
    print(result)
    assert result.phase_pct < 20, "the phase offsets alone must not see C, which is why the capacitor is compared"
    assert result.vc_pct == pytest.approx(50.0, abs=5.0)
    assert result.error_pct > 20


def test_model_without_integrator_fails_the_bar():
    print("model with no integrating path")
    offsets, vc = synthetic_step(100e-12)
    flat_offsets, flat_vc = synthetic_step(1e3)
    result = agreement.compare(offsets, vc, flat_offsets, flat_vc)
    assert result.vc_pct > 99
    assert result.error_pct > 20


@pytest.mark.parametrize("case", ["length", "short", "nan", "flat offset", "flat vc", "2-d"])
def test_bad_input_fails(case):
    print(f"bad comparison input: {case}")
    offsets, vc = synthetic_step(100e-12)
    model_offsets, model_vc = offsets.copy(), vc.copy()
    if case == "length":
        model_offsets = model_offsets[:-1]
    elif case == "short":
        offsets, vc, model_offsets, model_vc = offsets[:1], vc[:1], offsets[:1], vc[:1]
    elif case == "nan":
        model_vc[3] = math.nan
    elif case == "flat offset":
        offsets = np.full(offsets.size, 100 * PS)
    elif case == "flat vc":
        vc = np.full(vc.size, 0.7)
    elif case == "2-d":
        offsets = offsets.reshape(1, -1)
    with pytest.raises(ValueError):
        agreement.compare(offsets, vc, model_offsets, model_vc)


# model output

def test_parse_model_output():
    print("model table and cycle count")
    offsets, vc = synthetic_step(100e-12)
    trajectory = agreement.parse_model_output(model_text(offsets, vc))
    np.testing.assert_allclose(trajectory.offset, offsets, rtol=1e-8)
    np.testing.assert_allclose(trajectory.vc, vc, rtol=1e-9)
    assert trajectory.vco_cycles == 10 * N
    assert trajectory.cycle[0] == 0 and trajectory.cycle[-1] == 10


@pytest.mark.parametrize("case", ["empty", "header", "number", "columns", "count missing", "count garbled",
                                  "line after count", "inf"])
def test_garbled_model_output_fails(case):
    print(f"garbled model output: {case}")
    offsets, vc = synthetic_step(100e-12)
    lines = model_text(offsets, vc).splitlines()
    if case == "empty":
        lines = []
    elif case == "header":
        lines[0] = "cycle t_ref t_fb offset vctrl vc"
    elif case == "number":
        lines[3] = lines[3].replace("e-", "x-", 1)
    elif case == "columns":
        lines[3] = " ".join(lines[3].split()[:5])
    elif case == "count missing":
        lines = lines[:-1]
    elif case == "count garbled":
        lines[-1] = "vco_cycles = many"
    elif case == "line after count":
        lines.append(lines[2])
    elif case == "inf":
        lines[2] = lines[2].rsplit(" ", 1)[0] + " inf"
    with pytest.raises(ValueError):
        agreement.parse_model_output("\n".join(lines))


# parameter file and the model command

def scalars():
    return {key: float(index + 1) for index, key in enumerate(agreement.UNITS)}


def test_parameter_file_round_trip(tmp_path):
    print("parameter file with every key, read back")
    path = tmp_path / "model.params"
    agreement.write_params(path, scalars(), [0.70, 0.75, 0.80], {5: [850e6, 900e6, 950e6]})
    text = path.read_text()
    data = {}
    for line in text.splitlines():
        if line.startswith("#"):
            continue
        key, _, numbers = line.partition("=")
        data.setdefault(key.strip(), []).append([float(word) for word in numbers.split()])
    assert all(f"# {key} ({unit})" in text for key, unit in agreement.UNITS.items())
    for key, number in scalars().items():
        assert data[key] == [[number]]
    assert data["tune_vreg"] == [[0.70, 0.75, 0.80]]
    assert data["tune_band"] == [[5, 850e6, 900e6, 950e6]]


@pytest.mark.parametrize("case", ["missing", "unknown", "nan", "descending", "band length"])
def test_bad_parameters_fail(tmp_path, case):
    print(f"bad parameter set: {case}")
    values, vreg, bands = scalars(), [0.70, 0.75, 0.80], {5: [850e6, 900e6, 950e6]}
    if case == "missing":
        del values["filter_c"]
    elif case == "unknown":
        values["filter_l"] = 1.0
    elif case == "nan":
        values["reg_tau"] = math.nan
    elif case == "descending":
        vreg = [0.80, 0.75, 0.70]
    elif case == "band length":
        bands = {5: [850e6, 900e6]}
    with pytest.raises(ValueError):
        agreement.write_params(tmp_path / "model.params", values, vreg, bands)


def fake_model(tmp_path, body):
    path = tmp_path / "shrike_model"
    path.write_text(f"#!{sys.executable}\nimport sys\n{body}\n")
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return path


def test_run_model_passes_the_start_and_reads_the_table(tmp_path):
    print("stand-in model binary that echoes its arguments")
    offsets, vc = synthetic_step(100e-12)
    (tmp_path / "table.txt").write_text(model_text(offsets, vc))
    binary = fake_model(tmp_path, f"open({str(tmp_path / 'args.txt')!r}, 'w').write(' '.join(sys.argv[1:]))\n"
                                  f"print(open({str(tmp_path / 'table.txt')!r}).read())")
    trajectory = agreement.run_model(binary, "step", tmp_path / "p.params", 18, 5, 13, 0.768, 0.7679, 3e-10, 10)
    arguments = (tmp_path / "args.txt").read_text().split()
    assert arguments[0] == "step"
    assert arguments[arguments.index("--phase-error") + 1] == "3e-10"
    assert arguments[arguments.index("--vc") + 1] == "0.7679"
    assert arguments[arguments.index("--cycles") + 1] == "10"
    np.testing.assert_allclose(trajectory.offset, offsets, rtol=1e-8)


def test_missing_model_fails(tmp_path):
    print("no model binary")
    with pytest.raises(FileNotFoundError, match="shrike_model"):
        agreement.run_model(tmp_path / "shrike_model", "step", tmp_path / "p.params", 18, 5, 13, 0.77, 0.77, 3e-10, 10)


def test_failing_model_fails(tmp_path):
    print("model that exits with an error")
    binary = fake_model(tmp_path, "sys.stderr.write('key filter_c missing\\n'); sys.exit(2)")
    with pytest.raises(ValueError, match="filter_c"):
        agreement.run_model(binary, "step", tmp_path / "p.params", 18, 5, 13, 0.77, 0.77, 3e-10, 10)
