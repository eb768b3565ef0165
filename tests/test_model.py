# Loop model build, unit tests and command line
import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "model"
MODEL = BUILD / "shrike_model"
CHECK = BUILD / "model_check"
PARAMS = ROOT / "tests" / "cases" / "model_tt.params"
STEP = ["--n", "18", "--band", "5", "--icp", "13", "--vctrl", "0.7734", "--vc", "0.7734"]


@pytest.fixture(scope="module")
def built():
    print("model: building with make -f model/Makefile")
    result = subprocess.run(["make", "-f", "model/Makefile", "all"], cwd=ROOT, capture_output=True, text=True,
                            timeout=900)
    assert result.returncode == 0, f"model build failed:\n{result.stdout[-3000:]}\n{result.stderr[-3000:]}"
    assert MODEL.is_file() and CHECK.is_file()


def run(*args, timeout=120):
    return subprocess.run([str(MODEL), *map(str, args)], cwd=ROOT, capture_output=True, text=True, timeout=timeout)


def step(params, phase_error, cycles, mode="step"):
    return run(mode, "--params", params, *STEP, "--phase-error", phase_error, "--cycles", cycles)


def table(stdout):
    lines = stdout.strip().splitlines()
    assert lines[0] == "cycle t_ref_s t_fb_s offset_s vctrl_v vc_v"
    rows = [[float(x) for x in line.split()] for line in lines[1:-1]]
    match = re.fullmatch(r"vco_cycles = (\d+)", lines[-1])
    assert match, f"last line is not vco_cycles: {lines[-1]}"
    return rows, int(match.group(1))


def test_unit_checks(built):
    print("model: unit tests (model_check)")
    result = subprocess.run([str(CHECK)], cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(result.stdout)
    summary = re.search(r"model_check: (\d+) checks, (\d+) failed", result.stdout)
    assert summary, f"model_check printed no summary:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}"
    assert int(summary.group(1)) >= 60
    assert summary.group(2) == "0" and result.returncode == 0


@pytest.mark.parametrize("mode", ["step", "settle"])
def test_reference_first_pulls_the_feedback_edge_in(built, mode):
    print(f"model: {mode} with the reference 2 ns ahead")
    result = step(PARAMS, 2e-9, 40, mode)
    assert result.returncode == 0, result.stderr
    rows, vco_cycles = table(result.stdout)
    assert len(rows) == 40
    assert [row[0] for row in rows] == list(range(40))
    assert rows[0][1] == 0.0 and math.isclose(rows[0][3], 2e-9, abs_tol=1e-15)
    assert math.isclose(rows[1][1], 20e-9, rel_tol=1e-12)
    assert rows[1][3] < rows[0][3], "a reference lead must shorten the next offset"
    assert rows[1][4] > rows[0][4], "a reference lead must charge vctrl"
    for row in rows:
        assert math.isclose(row[2] - row[1], row[3], abs_tol=1e-18)
    # 39 periods at about 18 ring cycles each
    assert abs(vco_cycles - 39 * 18) <= 8


def test_feedback_first_discharges(built):
    print("model: step with the feedback 2 ns ahead")
    result = step(PARAMS, -2e-9, 5)
    assert result.returncode == 0, result.stderr
    rows, _ = table(result.stdout)
    assert math.isclose(rows[0][3], -2e-9, abs_tol=1e-15)
    assert rows[0][4] < 0.7734, "a feedback lead must discharge vctrl before the reference edge"
    assert rows[1][5] < 0.7734, "a feedback lead must discharge the integrating capacitor"


def test_doubled_capacitor_changes_the_integrating_voltage(built, tmp_path):
    print("model: C doubled halves the integrating capacitor's excursion")
    doubled = tmp_path / "doubled.params"
    doubled.write_text(PARAMS.read_text().replace("filter_c = 100e-12", "filter_c = 200e-12"))
    excursions = []
    for params in (PARAMS, doubled):
        result = step(params, 2e-9, 3)
        assert result.returncode == 0, result.stderr
        rows, _ = table(result.stdout)
        excursions.append(rows[1][5] - rows[0][5])
    assert excursions[0] > 0
    assert 1.8 < excursions[0] / excursions[1] < 2.2


def broken(tmp_path, old, new):
    text = PARAMS.read_text()
    assert old in text
    path = tmp_path / "broken.params"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("reg_tau = 0.8967e-9\n", "", "missing key 'reg_tau'"),
        ("vdd = 1.2\n", "vdd = 1.2\nvddq = 1.2\n", "unknown key 'vddq'"),
        ("vdd = 1.2\n", "vdd = 1.2\nvdd = 1.14\n", "key 'vdd' repeated"),
        ("filter_r = 4.0e3", "filter_r = 4.0kOhm", "key 'filter_r': '4.0kOhm' is not a number"),
        ("filter_r = 4.0e3", "filter_r 4.0e3", "expected 'key = value'"),
        ("tune_band = 5 449.465e6 925.88e6 1510.85e6", "tune_band = 5 449.465e6 925.88e6", "key 'tune_band'"),
    ],
)
def test_bad_parameter_file_fails(built, tmp_path, old, new, message):
    print(f"model: parameter file with {message}")
    result = step(broken(tmp_path, old, new), 2e-9, 5)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


def test_garbled_line_is_named_by_number(built, tmp_path):
    print("model: garbled line")
    path = broken(tmp_path, "filter_c = 100e-12", "filter_c == 100e-12 pF")
    number = path.read_text().splitlines().index("filter_c == 100e-12 pF") + 1
    result = step(path, 2e-9, 5)
    assert result.returncode != 0
    assert f"line {number}:" in result.stderr and "filter_c" in result.stderr


def test_missing_parameter_file_fails(built, tmp_path):
    print("model: missing parameter file")
    result = step(tmp_path / "absent.params", 2e-9, 5)
    assert result.returncode != 0 and "cannot open" in result.stderr


def test_band_outside_the_table_fails(built, tmp_path):
    print("model: band missing from the table")
    path = broken(tmp_path, "tune_band = 5 449.465e6 925.88e6 1510.85e6\n", "")
    result = step(path, 2e-9, 5)
    assert result.returncode != 0 and "band 5" in result.stderr


@pytest.mark.parametrize(
    "args, message",
    [
        (["step", "--params", PARAMS, *STEP, "--phase-error", "2e-9"], "missing option --cycles"),
        (["step", "--params", PARAMS, *STEP, "--phase-error", "2e-9", "--cycles", "5", "--gain", "2"], "unknown option"),
        (["step", "--params", PARAMS, *STEP, "--phase-error", "2 ns", "--cycles", "5"], "not a number"),
        (["lock", "--params", PARAMS], "unknown mode"),
        ([], "no mode"),
    ],
)
def test_bad_command_line_fails(built, args, message):
    print(f"model: command line with {message}")
    result = run(*args)
    assert result.returncode == 2
    assert message in result.stderr


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def test_relock_prints_its_times(built):
    print("model: cold start, 10 us reference loss and relock at N = 18")
    result = run("relock", "--params", PARAMS, "--n", 18, timeout=300)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    for name in ("lock_us", "relock_locked_us", "relock_gate_us", "relock_settled_us"):
        assert name in values and math.isfinite(values[name]) and values[name] > 0, name
    assert values["relock_gate_us"] >= values["relock_locked_us"]


def test_bench_prints_its_speed(built):
    print("model: speed")
    result = run("bench", "--params", PARAMS, timeout=300)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["wall_20us_s"] > 0 and values["reference_cycles_per_s"] > 0
