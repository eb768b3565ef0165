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
NOISE = ROOT / "tests" / "cases" / "model_tt_noise.params"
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
        (["lock", "--params", PARAMS], "missing option --band-offset"),
        (["track", "--params", PARAMS], "unknown mode"),
        (["phase", "--params", PARAMS, "--band", "5", "--code", "0", "--vreg", "0.77"], "--code must be"),
        (["phase", "--params", PARAMS, "--band", "5", "--code", "13", "--vreg", "0.77", "--offsets", "1e6,fast"],
         "'fast' is not a positive frequency"),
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


# vreg where band 5 of the typical table runs at 900 MHz, on the table's lower segment
BAND5_SLOPE = (925.88e6 - 449.465e6) / 0.125
BAND5_VREG = 0.6513913 + (900e6 - 449.465e6) / BAND5_SLOPE
SOURCES = ("ref", "pump", "resistor", "regulator", "ring")


def phase(params, *extra, band=5, code=13, vreg=BAND5_VREG):
    return run("phase", "--params", params, "--band", band, "--code", code, "--vreg", f"{vreg:.9f}", *extra)


def offset_lines(stdout):
    rows = []
    for line in stdout.splitlines():
        if line.startswith("offset_hz = "):
            pairs = re.findall(r"(\w+) = (\S+)", line)
            assert " ".join(f"{k} = {v}" for k, v in pairs) == line, f"garbled offset line: {line}"
            rows.append({k: float(v) for k, v in pairs})
    return rows


def test_phase_prints_loop_and_jitter_by_source(built):
    print("model: phase domain at band 5, code 13, N = 18 from the typical table with hand noise figures")
    result = phase(NOISE, "--offsets", "1e4,1e6,2.5e7")
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert "jitter estimate" in result.stderr
    values = figures(result.stdout)
    assert values["n"] == 18 and values["f_out_mhz"] == 900
    assert math.isclose(values["kvco_hz_per_v"], BAND5_SLOPE, rel_tol=1e-6)
    assert math.isclose(values["icp_ua"], 13 * (1.00743 + 1.00632) / 2, rel_tol=1e-6)
    assert 0.5 < values["fc_mhz"] < 5 and 30 < values["pm_deg"] < 90
    power = sum(values[f"jitter_{name}_ps"] ** 2 for name in SOURCES)
    assert math.isclose(values["jitter_ps"], math.sqrt(power), rel_tol=1e-5)

    rows = offset_lines(result.stdout)
    assert [row["offset_hz"] for row in rows] == [1e4, 1e6, 2.5e7]
    for row in rows:
        total = sum(10 ** (row[f"{name}_dbc"] / 10) for name in SOURCES)
        assert math.isclose(row["phase_noise_dbc"], 10 * math.log10(total), abs_tol=1e-3)
    # The reference is multiplied by N in band and filtered far out
    assert abs(rows[0]["closed_loop_db"]) < 0.1 and rows[2]["closed_loop_db"] < -20
    assert math.isclose(rows[0]["ref_dbc"], -150 + 20 * math.log10(18), abs_tol=0.1)


def test_phase_hand_loop_crossover_and_margin(built, tmp_path):
    # The hand loop of model/check.cpp: wc R C = 4, wc tau2 = 1/4, wc reg_tau = 0.1 and T/2 = 10 ns at
    # fc = 2 MHz, and Kvco = N (C + Cp) wc^2 sqrt(1.01) / (4 Icp), so |G(j wc)| = 1 and
    # PM = atan 4 - atan 0.25 - atan 0.1 - 7.2 deg = 49.017 deg
    print("model: phase domain of the hand loop, fc = 2 MHz and PM = 49.017 deg")
    wc = 2 * math.pi * 2e6
    kvco = 16 * 160e-12 * wc ** 2 * math.sqrt(1.01) / (4 * 20e-6)
    text = NOISE.read_text()
    for old, new in (("filter_r = 4.0e3", f"filter_r = {4 / (wc * 150e-12)!r}"),
                     ("filter_c = 100e-12", "filter_c = 150e-12"),
                     ("filter_cp = 2e-12", "filter_cp = 10e-12"),
                     ("icp_unit_up = 1.00743e-6", "icp_unit_up = 1e-6"),
                     ("icp_unit_dn = 1.00632e-6", "icp_unit_dn = 1e-6"),
                     ("reg_tau = 0.8967e-9", f"reg_tau = {0.1 / wc!r}"),
                     ("tune_band = 3 500.097e6 1028.86e6 1675.92e6",
                      f"tune_band = 3 {800e6 - 0.1263913 * kvco!r} {800e6 - 0.0013913 * kvco!r} "
                      f"{800e6 + 0.1236087 * kvco!r}")):
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "hand.params"
    path.write_text(text)
    result = phase(path, band=3, code=20, vreg=0.7777826)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["n"] == 16
    assert math.isclose(values["fc_mhz"], 2.0, rel_tol=1e-3)
    assert math.isclose(values["pm_deg"], 49.0169, rel_tol=1e-3)


def test_phase_needs_every_noise_key(built, tmp_path):
    print("model: phase domain from a file without noise keys, and without ref_noise")
    result = phase(PARAMS)
    assert result.returncode == 1 and result.stdout == ""
    assert "missing key 'temperature', 'ring_noise_f'" in result.stderr and "'ref_noise'" in result.stderr

    path = tmp_path / "short.params"
    path.write_text(NOISE.read_text().replace("ref_noise = -150\n", ""))
    result = phase(path)
    assert result.returncode == 1 and result.stdout == ""
    assert "missing key 'ref_noise', which the phase command needs" in result.stderr
    assert "temperature" not in result.stderr


def test_phase_garbled_noise_line_is_named(built, tmp_path):
    print("model: garbled noise line")
    path = tmp_path / "garbled.params"
    path.write_text(NOISE.read_text().replace("ring_fm_white = 632.5", "ring_fm_white 632.5"))
    number = path.read_text().splitlines().index("ring_fm_white 632.5") + 1
    result = phase(path)
    assert result.returncode == 1
    assert f"line {number}: expected 'key = value', got 'ring_fm_white 632.5'" in result.stderr


def test_phase_refuses_a_point_off_lock(built):
    print("model: phase domain at a vreg where band 5 runs between multiples of f_ref")
    result = phase(NOISE, vreg=0.70)
    assert result.returncode == 1 and "not a lock point" in result.stderr


def pump_code(n, band, base, scale, offset):
    return min(63, max(1, base + (scale * n * (offset + band) >> 10)))


@pytest.mark.parametrize("n, base, scale, offset", [(18, 0, 13, 56), (12, 3, 40, 15)])
def test_lock_finds_band_code_and_relocks(built, n, base, scale, offset):
    print(f"model: cold start at N = {n} with ICP {base}, {scale}, {offset}, then a 10 us reference loss")
    result = run("lock", "--params", PARAMS, "--n", n, "--icp-base", base, "--icp-scale", scale,
                 "--band-offset", offset, timeout=300)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    band = int(values["band"])
    assert values["icp_code"] == pump_code(n, band, base, scale, offset)
    assert 0.65 <= values["vctrl_v"] <= 0.90
    assert math.isclose(values["vreg_v"] - values["vctrl_v"], 1.3913e-3, abs_tol=2e-4)
    assert values["lock_us"] > 0
    assert values["relock_us"] == max(values["relock_gate_us"], values["relock_settled_us"])


def scaled_table(tmp_path, factor):
    text = PARAMS.read_text()
    rows = re.findall(r"^tune_band = .*$", text, flags=re.M)
    assert len(rows) == 32
    for row in rows:
        numbers = row.split("=")[1].split()
        new = " ".join([numbers[0]] + [repr(float(x) * factor) for x in numbers[1:]])
        text = text.replace(row, f"tune_band = {new}")
    path = tmp_path / f"table_{factor}.params"
    path.write_text(text)
    return path


@pytest.mark.parametrize("factor, inside", [(1.12, 1), (2.1, 0), (0.55, 0)])
def test_drift_tracks_the_second_table(built, tmp_path, factor, inside):
    # Band 5 at 900 MHz from the table scaled by factor: on the lower segment for 1.12 and 2.1, where
    # 449.465 MHz + slope (vreg - 0.6513913) = 900 MHz / factor, and on the upper one for 0.55
    print(f"model: search at tt, then the ring runs {factor} times as fast")
    result = run("drift", "--params-search", PARAMS, "--params-run", scaled_table(tmp_path, factor), "--n", 18,
                 "--icp-base", 0, "--icp-scale", 13, "--band-offset", 56, timeout=300)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    target = 900e6 / factor
    if target < 925.88e6:
        vreg = 0.6513913 + (target - 449.465e6) / BAND5_SLOPE
    else:
        vreg = 0.7763913 + (target - 925.88e6) / ((1510.85e6 - 925.88e6) / 0.125)
    assert values["band"] == 5 and values["icp_code"] == 13
    assert math.isclose(values["vreg_v"], vreg, abs_tol=1e-3)
    assert values["in_window"] == inside and values["gate_held"] == 1
    assert values["vctrl_min_v"] <= values["vctrl_v"] <= values["vctrl_max_v"]
    assert values["fc_mhz"] > 0 and values["pm_deg"] > 0


@pytest.mark.parametrize("marks, stops", [("1 1 0", False), ("0 1 1", True)])
def test_drift_stops_on_a_point_not_measured(built, tmp_path, marks, stops):
    # Band 5 locks at N = 18 below the middle point and drifts further down on the faster table, so it
    # needs the lower point of the second table and never the upper one
    print(f"model: drift onto a second table whose band 5 has the marks {marks}")
    run_params = scaled_table(tmp_path, 1.12)
    run_params.write_text(run_params.read_text() + f"tune_measured = 5 {marks}\n")
    result = run("drift", "--params-search", PARAMS, "--params-run", run_params, "--n", 18,
                 "--icp-base", 0, "--icp-scale", 13, "--band-offset", 56, timeout=300)
    print(result.stdout, result.stderr)
    if stops:
        assert result.returncode == 1
        assert re.search(r"the ring runs in band 5 at vreg \S+ V, on tune_vreg point 0 \(0\.651391 V\), which the "
                         r"second tuning table marks as not measured", result.stderr)
    else:
        assert result.returncode == 0, result.stderr
        assert figures(result.stdout)["band"] == 5


def test_lock_stops_on_a_point_not_measured(built, tmp_path):
    print("model: lock in band 5 with its lower point marked as not measured")
    params = tmp_path / "marked.params"
    params.write_text(PARAMS.read_text() + "tune_measured = 5 0 1 1\n")
    result = run("lock", "--params", params, "--n", 18, "--icp-base", 0, "--icp-scale", 13, "--band-offset", 56,
                 timeout=300)
    assert result.returncode == 1
    assert "band 5 at vreg" in result.stderr and "point 0 (0.651391 V), which the tuning table marks" in result.stderr


def noise_table(stdout):
    lines = stdout.strip().splitlines()
    assert lines[0] == "offset_hz sphi_sim_dbc_hz sphi_model_dbc_hz"
    rows = [[float(x) for x in line.split()] for line in lines[1:-2]]
    assert re.fullmatch(r"segments = \d+", lines[-2]) and re.fullmatch(r"resolution_hz = \S+", lines[-1])
    return rows


def noise(params, seed=3, cycles=20000):
    return run("noise", "--params", params, "--band", 5, "--code", 13, "--vreg", f"{BAND5_VREG:.9f}",
               "--seed", seed, "--cycles", cycles, timeout=300)


def test_noise_spectrum_follows_the_phase_domain(built, tmp_path):
    print("model: injected ring noise against the phase domain, and four times the noise")
    result = noise(NOISE)
    assert result.returncode == 0, result.stderr
    print(result.stdout)
    rows = noise_table(result.stdout)
    assert rows[-1][0] < 25e6 and rows[0][0] < 100e3

    # Far above fc the loop has let go, so the ring's own level is checked there
    far = [sim - model for offset, sim, model in rows if offset > 10e6]
    assert len(far) >= 3 and abs(sum(far) / len(far)) < 0.5
    for offset, sim, model in rows:
        if offset > 1e6:
            assert abs(sim - model) < 2.0, f"{offset:.3g} Hz: sim {sim:.2f}, model {model:.2f}"

    # The same seed with four times the densities doubles every sample
    path = tmp_path / "four.params"
    path.write_text(NOISE.read_text().replace("ring_fm_white = 632.5", "ring_fm_white = 2530")
                    .replace("ring_fm_flicker = 1.265e8", "ring_fm_flicker = 5.06e8"))
    louder = noise(path)
    assert louder.returncode == 0, louder.stderr
    for (offset, sim, model), (_, sim4, model4) in zip(rows, noise_table(louder.stdout)):
        assert math.isclose(sim4 - sim, 6.0206, abs_tol=0.05), f"{offset:.3g} Hz"
        assert math.isclose(model4 - model, 6.0206, abs_tol=1e-3)


def test_noise_is_seeded(built):
    print("model: the same seed repeats, another seed differs")
    first, second, other = (noise(NOISE, seed, 4096) for seed in (5, 5, 6))
    assert first.returncode == 0 and other.returncode == 0, first.stderr
    assert first.stdout == second.stdout
    assert first.stdout != other.stdout


def test_noise_needs_the_ring_keys(built, tmp_path):
    print("model: noise without ring_fm_flicker")
    path = tmp_path / "short.params"
    path.write_text(NOISE.read_text().replace("ring_fm_flicker = 1.265e8\n", ""))
    result = noise(path, cycles=4096)
    assert result.returncode == 1 and result.stdout == ""
    assert "missing key 'ring_fm_flicker', which the noise command needs" in result.stderr


def values(stdout):
    return {match.group(1): float(match.group(2))
            for match in re.finditer(r"^(\w+) = (\S+)$", stdout, re.M)}


@pytest.mark.parametrize("leak", [-0.1e-6, 0.1e-6])
def test_relock_settles_to_the_static_offset(built, tmp_path, leak):
    print(f"model: relock with a {leak * 1e6:+.1f} uA leak settles to its static offset")
    path = tmp_path / "leak.params"
    path.write_text(PARAMS.read_text().replace("icp_leak = -2.82e-12", f"icp_leak = {leak}"))
    result = run("lock", "--params", path, "--n", 18, "--icp-base", 0, "--icp-scale", 13, "--band-offset", 56,
                 timeout=300)
    assert result.returncode == 0, result.stderr
    found = values(result.stdout)

    # The pump must return the leak's charge every period: code * icp_unit * offset = -leak * T
    expected = -leak / 50e6 / (found["icp_code"] * 1.00743e-6)
    assert abs(expected) > 100e-12
    assert found["steady_offset_ps"] * 1e-12 == pytest.approx(expected, rel=0.1)
    assert math.isfinite(found["relock_settled_us"]) and found["relock_settled_us"] < 20
