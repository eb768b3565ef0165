# Logic bench runner tests

import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RUNNER = ROOT / "benches" / "logic" / "run.py"
spec = importlib.util.spec_from_file_location("logic_run", RUNNER)
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)

NAMES = ["cold_n12_tt", "cal_impossible", "loss_lock_low"]


def fake_program(folder, name, body):
    """A stand-in for a case program or reset runner, as a Python script."""
    path = folder / name
    path.write_text("import sys, time\n" + body)
    return [sys.executable, str(path)]


CASE_PROGRAM = """
names = ["cold_n12_tt", "cal_impossible", "loss_lock_low"]
if "--list" in sys.argv:
    print("\\n".join(names))
    sys.exit(0)
print("logic bench: model parameters test")
print("  cold start at N = 12")
print("cases = 99")
print("case cold_n12_tt PASS")
print("case cal_impossible FAIL: cal_failed 1 not reported")
print("  gate open 2.70 us after the return")
print("case loss_lock_low PASS")
for state in ("wake", "search"):
    for corner in ("tt", "slow", "slow_cold"):
        print(f"refloss {state} {corner} 2.5")
"""

RESET_PROGRAM = """
print("reset: running")
print("reset_samples = 100")
print("reset_unknowns = 2")
"""


# Counting

def test_counts_failures_and_cases():
    lines = ["case cold_n12_tt PASS", "case cal_impossible FAIL: gate opened", "  note", "case loss_lock_low PASS"]
    assert run.tally(lines, NAMES) == (1, 3)


def test_counts_in_any_order():
    lines = ["case loss_lock_low FAIL: ref_lost never raised", "case cold_n12_tt FAIL: no lock",
             "case cal_impossible PASS"]
    assert run.tally(lines, NAMES) == (2, 3)


def test_all_passing():
    assert run.tally([f"case {name} PASS" for name in NAMES], NAMES) == (0, 3)


@pytest.mark.parametrize("garbled", [
    "case cold_n12_tt PAS",
    "case cold_n12_tt FAIL",
    "case cold_n12_tt FAIL:",
    "case cold_n12_tt",
    "  case cold_n12_tt PASS",
    "case Cold_N12 PASS",
    "case cold_n12_tt PASS extra",
])
def test_garbled_case_line_fails(garbled):
    lines = [garbled, "case cal_impossible PASS", "case loss_lock_low PASS"]
    with pytest.raises(run.RunError):
        run.tally(lines, NAMES)


def test_missing_case_fails():
    with pytest.raises(run.RunError, match="loss_lock_low"):
        run.tally(["case cold_n12_tt PASS", "case cal_impossible PASS"], NAMES)


def test_repeated_case_fails():
    lines = [f"case {name} PASS" for name in NAMES] + ["case cold_n12_tt FAIL: again"]
    with pytest.raises(run.RunError, match="twice"):
        run.tally(lines, NAMES)


def test_unlisted_case_fails():
    lines = [f"case {name} PASS" for name in NAMES] + ["case extra PASS"]
    with pytest.raises(run.RunError, match="not in the case list"):
        run.tally(lines, NAMES)


# Reference loss delays

def loss_lines(values):
    return [f"refloss {state} {corner} {value}" for (state, corner), value in values.items()]


LOSS_VALUES = {("wake", "tt"): 2.1, ("wake", "slow"): 2.9, ("wake", "slow_cold"): 2.4,
               ("search", "tt"): 3.2, ("search", "slow"): 2.2, ("search", "slow_cold"): 5.75}


def test_loss_delays_take_the_worst_corner_of_each_state():
    print("the longest delay of each state, whichever corner gives it")
    lines = ["  wake on tt: notes", *loss_lines(LOSS_VALUES), "case loss_wake_sweep_tt PASS"]
    assert run.loss_delays(lines) == {"wake": 2.9, "search": 5.75}


def test_loss_delays_in_both_orders():
    print("unequal delays read the same in either order")
    forward = loss_lines(LOSS_VALUES)
    assert run.loss_delays(forward) == run.loss_delays(list(reversed(forward))) == {"wake": 2.9, "search": 5.75}
    swapped = {("wake", "tt"): 5.75, ("wake", "slow"): 2.2, ("wake", "slow_cold"): 3.2,
               ("search", "tt"): 2.4, ("search", "slow"): 2.9, ("search", "slow_cold"): 2.1}
    assert run.loss_delays(loss_lines(swapped)) == {"wake": 5.75, "search": 2.9}


def test_loss_delays_need_every_state_and_corner():
    print("a sweep with no line fails")
    values = dict(LOSS_VALUES)
    del values[("search", "slow")]
    with pytest.raises(run.RunError, match="search at slow"):
        run.loss_delays(loss_lines(values))
    with pytest.raises(run.RunError, match="no reference loss delay"):
        run.loss_delays(["case loss_wake_sweep_tt PASS"])


@pytest.mark.parametrize("garbled", [
    "refloss wake tt",
    "refloss wake tt 2.5 periods",
    "refloss wake tt two",
    "refloss wake tt nan",
    "refloss wake tt inf",
    "refloss wake tt -1.0",
    "refloss wake tt 0",
    "refloss lock tt 2.5",
    "refloss wake fast 2.5",
    "refloss wake nokit 2.5",
    "refloss  wake tt 2.5",
    "reflosswake tt 2.5",
])
def test_garbled_loss_line_fails(garbled):
    print(f"garbled line {garbled!r}")
    lines = [line for line in loss_lines(LOSS_VALUES) if not line.startswith("refloss wake tt ")]
    with pytest.raises(run.RunError):
        run.loss_delays([garbled, *lines])


def test_repeated_loss_line_fails():
    print("a sweep reported twice fails")
    with pytest.raises(run.RunError, match="twice"):
        run.loss_delays([*loss_lines(LOSS_VALUES), "refloss search slow 1.0"])


# Reset figure

def test_reset_figure_read():
    assert run.reset_unknowns(["reset: running", "reset_samples = 10", "reset_unknowns = 3"]) == 3
    assert run.reset_unknowns(["reset_unknowns = 0", ""]) == 0


@pytest.mark.parametrize("lines", [
    [],
    ["reset: running"],
    ["reset_unknowns = 0", "reset: stopped"],
    ["reset_unknowns = x"],
    ["reset_unknowns = -1"],
    ["reset_unknowns = 1", "reset_unknowns = 0"],
])
def test_missing_or_garbled_reset_figure_fails(lines):
    with pytest.raises(run.RunError):
        run.reset_unknowns(lines)


# Echo

def test_echo_never_reads_as_a_figure():
    assert run.echoed("case cold_n12_tt PASS", "") == "case cold_n12_tt PASS"
    assert run.echoed("  gate open 2.70 us after the return", "") == "  gate open 2.70 us after the return"
    assert run.echoed("reset_samples = 100", "  reset: ") == "  reset: reset_samples = 100"
    assert run.echoed("  N = 12", "") == "  |   N = 12"
    assert run.echoed("failures = 0", "") == "  | failures = 0"


# Whole runs with stand-in programs

def figures(text):
    return [line for line in text.splitlines() if " = " in line and not line.startswith(" ")]


def stand_in_bench(tmp_path, cases_text=CASE_PROGRAM, reset_text=RESET_PROGRAM):
    """Run the bench on stand-in case and reset programs with a tt file, and return its status."""
    cases = fake_program(tmp_path, "cases.py", cases_text)
    reset = fake_program(tmp_path, "reset.py", reset_text)
    params = tmp_path / "tt.params"
    params.write_text("f_ref = 50e6\n")
    return run.bench(cases, reset, params)


def test_failing_case_is_counted_and_the_run_goes_on(tmp_path, capsys):
    assert stand_in_bench(tmp_path) == 0
    out = capsys.readouterr().out
    assert figures(out) == ["failures = 1", "cases = 3", "refloss_wake_cycles = 2.500",
                            "refloss_search_cycles = 2.500", "reset_unknowns = 2"]
    assert "case loss_lock_low PASS" in out


def test_missing_reset_runner_fails_without_a_figure(tmp_path, capsys):
    cases = fake_program(tmp_path, "cases.py", CASE_PROGRAM)
    params = tmp_path / "tt.params"
    params.write_text("f_ref = 50e6\n")
    assert run.bench(cases, [sys.executable, str(tmp_path / "absent.py")], params) == 1
    out = capsys.readouterr().out
    assert figures(out) == ["failures = 1", "cases = 3", "refloss_wake_cycles = 2.500",
                            "refloss_search_cycles = 2.500"]
    assert "absent.py is missing" in out


def test_missing_parameter_file_fails(tmp_path, capsys):
    cases = fake_program(tmp_path, "cases.py", CASE_PROGRAM)
    reset = fake_program(tmp_path, "reset.py", RESET_PROGRAM)
    assert run.bench(cases, reset, tmp_path / "absent.params") == 1
    assert figures(capsys.readouterr().out) == ["reset_unknowns = 2"]


def test_crashed_case_program_fails(tmp_path, capsys):
    crashing = CASE_PROGRAM.replace('print("case loss_lock_low PASS")', "sys.exit(-11)")
    assert stand_in_bench(tmp_path, crashing) == 1
    out = capsys.readouterr().out
    assert "failures" not in " ".join(figures(out))
    assert "exited with status" in out


def test_case_program_that_stops_early_fails(tmp_path, capsys):
    short = CASE_PROGRAM.replace('print("case loss_lock_low PASS")', "")
    assert stand_in_bench(tmp_path, short) == 1
    assert "no result from 1 cases: loss_lock_low" in capsys.readouterr().out


def test_failed_reset_test_fails(tmp_path, capsys):
    assert stand_in_bench(tmp_path, reset_text=RESET_PROGRAM + "sys.exit(1)\n") == 1
    assert figures(capsys.readouterr().out) == ["failures = 1", "cases = 3", "refloss_wake_cycles = 2.500",
                                                "refloss_search_cycles = 2.500"]


def test_case_program_without_loss_lines_fails(tmp_path, capsys):
    print("a case program that prints no reference loss delays fails, and keeps its counts")
    quiet = CASE_PROGRAM.replace("        print(f\"refloss {state} {corner} 2.5\")", "        pass")
    assert stand_in_bench(tmp_path, quiet) == 1
    out = capsys.readouterr().out
    assert figures(out) == ["failures = 1", "cases = 3", "reset_unknowns = 2"]
    assert "no reference loss delay" in out


def test_hung_program_times_out(tmp_path):
    hung = fake_program(tmp_path, "hung.py", "time.sleep(30)\n")
    with pytest.raises(run.RunError, match="did not finish"):
        run.run_streamed(hung, 1)


# Corner parameter files

ARGUMENTS_PROGRAM = """
names = ["cold_n12_tt", "cal_impossible", "loss_lock_low"]
if "--list" in sys.argv:
    print("\\n".join(names))
    sys.exit(0)
print("  arguments: " + " ".join(sys.argv[1:]))
for name in names:
    print(f"case {name} PASS")
for state in ("wake", "search"):
    for corner in ("tt", "slow", "slow_cold"):
        print(f"refloss {state} {corner} 3.0")
"""


def test_corner_files_reach_the_case_program(tmp_path, capsys):
    print("the slow, slow_cold and fast_hot files are passed as --corner")
    cases = fake_program(tmp_path, "cases.py", ARGUMENTS_PROGRAM)
    reset = fake_program(tmp_path, "reset.py", RESET_PROGRAM)
    files = {name: tmp_path / f"{name}.params" for name in ("tt", "slow", "slow_cold", "fast_hot")}
    for path in files.values():
        path.write_text("f_ref = 50e6\n")
    corners = {name: files[name] for name in ("slow", "slow_cold", "fast_hot")}
    assert run.bench(cases, reset, files["tt"], corners) == 0
    out = capsys.readouterr().out
    assert (f"arguments: --params {files['tt']} --corner slow={files['slow']} "
            f"--corner slow_cold={files['slow_cold']} --corner fast_hot={files['fast_hot']}") in out
    assert figures(out) == ["failures = 0", "cases = 3", "refloss_wake_cycles = 3.000",
                            "refloss_search_cycles = 3.000", "reset_unknowns = 2"]


def test_missing_corner_file_fails(tmp_path, capsys):
    print("a missing fast_hot file fails without case figures")
    cases = fake_program(tmp_path, "cases.py", ARGUMENTS_PROGRAM)
    reset = fake_program(tmp_path, "reset.py", RESET_PROGRAM)
    tt = tmp_path / "tt.params"
    tt.write_text("f_ref = 50e6\n")
    assert run.bench(cases, reset, tt, {"fast_hot": tmp_path / "absent.params"}) == 1
    out = capsys.readouterr().out
    assert "absent.params is missing" in out
    assert figures(out) == ["reset_unknowns = 2"]


def test_the_bench_reads_the_logic_files_and_not_the_first_cut():
    print("default parameter files of the runner")
    assert run.PARAMS == Path("tests/cases/logic_tt.params")
    assert run.CORNER_PARAMS == {"slow": Path("tests/cases/logic_slow.params"),
                                 "slow_cold": Path("tests/cases/logic_slow_cold.params"),
                                 "fast_hot": Path("tests/cases/logic_fast_hot.params")}
    for path in (run.PARAMS, *run.CORNER_PARAMS.values()):
        assert (run.ROOT / path).is_file()
    assert "model_tt" not in RUNNER.read_text()
# Reset test in Icarus, on the RTL and on deliberate test bugs

def reset_test(folder, patch=None):
    """Run benches/logic/reset.sh on a copy of the RTL, with a patch from tests/cases applied."""
    for part in ("rtl", "benches/logic"):
        shutil.copytree(ROOT / part, folder / part)
    if patch:
        subprocess.run(["patch", "-p1", "--quiet", "-i", str(ROOT / "tests" / "cases" / patch)], cwd=folder,
                       check=True)
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run(["sh", "benches/logic/reset.sh"], cwd=folder, env=environment, capture_output=True,
                            text=True, timeout=300)
    return result.returncode, result.stdout.splitlines()


def test_reset_test_passes_at_both_cell_figures(tmp_path):
    print("reset test on the RTL with the fast and the slow delay cells")
    status, lines = reset_test(tmp_path)
    assert status == 0
    assert lines[-1] == "reset_unknowns = 0"
    assert any("asserts 20.50 ns" in line for line in lines)
    assert any("asserts 50.32 ns" in line for line in lines)
    assert run.reset_unknowns(lines) == 0


@pytest.mark.parametrize("patch", ["reset_n_twelve.patch", "reset_gate_en_short_pulse.patch"])
def test_reset_test_counts_a_planted_bug(tmp_path, patch):
    print(f"reset test with {patch}: a count above 0")
    status, lines = reset_test(tmp_path, patch)
    assert status == 0
    assert run.reset_unknowns(lines) > 0
