# Bring-up routine against the loop model
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "build" / "bringup" / "bringup_cases"
TT = ROOT / "tests" / "cases" / "logic_tt.params"
CORNERS = ["tt", "slow_cold", "fast_hot"]

FIGURE = re.compile(r"([a-z_]+) = (-?[0-9.]+)")
FIRMWARE = re.compile(r"  fw \[ *([0-9]+\.[0-9]{2}) us\] (.*)")
LOCKED = re.compile(r"locked (\d+) us after (.+): N = (\d+), band (\d+), pump code (\d+)")


@pytest.fixture(scope="module")
def built():
    print("bringup: building with make bringup")
    result = subprocess.run(["make", "bringup"], cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, f"bring-up build failed:\n{result.stdout[-3000:]}\n{result.stderr[-3000:]}"
    assert CASES.is_file()
    return CASES


class Run:
    def __init__(self, program, case, params=TT, *extra):
        print(f"bringup: case {case} on {Path(params).name} {' '.join(extra)}")
        result = subprocess.run([str(program), "--params", str(params), case, *extra], cwd=ROOT,
                                capture_output=True, text=True, timeout=120)
        print(result.stdout)
        self.returncode = result.returncode
        self.lines = result.stdout.splitlines()
        self.stderr = result.stderr
        self.figures = {}
        for line in self.lines:
            match = FIGURE.fullmatch(line)
            if match:
                assert match.group(1) not in self.figures, f"figure {match.group(1)} printed twice"
                self.figures[match.group(1)] = float(match.group(2))
        self.firmware = [(float(m.group(1)), m.group(2)) for m in map(FIRMWARE.fullmatch, self.lines) if m]

    @property
    def verdict(self):
        return self.lines[-1] if self.lines else ""

    def steps(self):
        return [text for _, text in self.firmware]

    def index(self, pattern, start=0):
        """Index of the first firmware line from start that matches the pattern."""
        for i, text in enumerate(self.steps()[start:], start):
            if re.search(pattern, text):
                return i
        raise AssertionError(f"no firmware line matches {pattern!r} from line {start}")

    def locks(self):
        return [LOCKED.search(text) for text in self.steps() if LOCKED.search(text)]


def params(corner):
    return ROOT / "tests" / "cases" / f"logic_{corner}.params"


def pump_code(n, band, base=11, scale=14, offset=17):
    return min(63, max(1, base + (scale * n * (offset + band) >> 10)))


def check_lock(run, n, event):
    lock = run.locks()[-1]
    assert lock.group(2) == event and int(lock.group(3)) == n
    band = int(lock.group(4))
    assert int(lock.group(5)) == pump_code(n, band)
    assert run.figures["n"] == n
    assert run.figures["band"] == band
    assert run.figures["pump_code"] == pump_code(n, band)
    assert run.figures["ring_per_reference"] == n
    assert run.figures["gate_en"] == 1 and run.figures["status"] == 1
    return band


# Register map against the RTL

def defines():
    text = (ROOT / "sw" / "shrike_bringup.h").read_text()
    values = {}
    for name, value in re.findall(r"#define (SHRIKE_\w+) +(.+)", text):
        plain = re.fullmatch(r"(0x[0-9A-Fa-f]+|\d+)u", value.strip())
        bit = re.fullmatch(r"\(1u << (\d+)\)", value.strip())
        if plain:
            values[name] = int(plain.group(1), 0)
        elif bit:
            values[name] = 1 << int(bit.group(1))
    return values


def test_register_map_matches_the_rtl():
    print("bringup: register defines against rtl/shrike_apb_regs.sv and rtl/shrike_pkg.sv")
    sw = defines()
    regs = (ROOT / "rtl" / "shrike_apb_regs.sv").read_text()
    package = (ROOT / "rtl" / "shrike_pkg.sv").read_text()
    addresses = dict(re.findall(r"localparam logic \[4:0\] Addr(\w+) += 5'h([0-9A-F]+);", regs))
    assert len(addresses) == 5
    for name, address in addresses.items():
        assert sw[f"SHRIKE_{name.upper()}"] == int(address, 16), name
    resets = dict(re.findall(r"localparam logic \[\d+:0\] (\w+)Reset += \d+'d(\d+);", package))
    assert sw["SHRIKE_ICP_BASE_RESET"] == int(resets["IcpBase"])
    assert sw["SHRIKE_ICP_SCALE_RESET"] == int(resets["IcpScale"])
    assert sw["SHRIKE_ICP_OFFSET_RESET"] == int(resets["BandOffset"])
    status = re.search(r"AddrStatus: prdata_o\[4:0\] = \{([^}]*)\};", regs).group(1).split(", ")
    names = ["CFG_ERROR", "CAL_FAILED", "FREQ_ERROR", "REF_LOST", "LOCKED"]
    assert [field.removesuffix("_q").removesuffix("_i").upper() for field in status] == names
    for position, name in enumerate(reversed(names)):
        assert sw[f"SHRIKE_STATUS_{name}"] == 1 << position, name
    ctrl = re.search(r"AddrCtrl: +prdata_o\[4:0\] = \{([^}]*)\};", regs).group(1).split(", ")
    assert ctrl == ["lock_window_q", "band_override_q", "gate_request_q", "enable_q"]
    assert (sw["SHRIKE_CTRL_ENABLE"], sw["SHRIKE_CTRL_GATE_REQUEST"], sw["SHRIKE_CTRL_BAND_OVERRIDE"]) == (1, 2, 4)
    assert re.search(r"div_legal = \(pwdata_i\[4:0\] >= 5'd12\) && \(pwdata_i\[4:0\] <= 5'd18\);", regs)
    assert (sw["SHRIKE_N_MIN"], sw["SHRIKE_N_MAX"]) == (12, 18)


# Cold bring-up

@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("n", [12, 18])
def test_bringup_locks_at_n(built, n, corner):
    run = Run(built, f"n{n}", params(corner))
    assert run.returncode == 0 and run.verdict == f"case n{n} PASS"
    order = [rf"^bring-up at N = {n}$", r"^reset: CTRL = 0, sticky flags cleared, STATUS 0x00$",
             rf"^DIV = {n} \({n * 50} MHz", r"^ICP = 0x110e0b ", r"^enable: CTRL = 0x01, gate_request low$",
             r"^wait for STATUS.locked, timeout 200 us$", r"^locked \d+ us after enable", r"^gate_request raised, STATUS 0x01$"]
    position = 0
    for pattern in order:
        position = run.index(pattern, position) + 1
    assert position == len(run.firmware)
    check_lock(run, n, "enable")
    assert 20 <= run.figures["hardware_lock_us"] <= 30
    assert 0 <= run.figures["lock_us"] - run.figures["hardware_lock_us"] <= 1.5


def test_wrong_n_fails(built):
    run = Run(built, "n12", TT, "--expect-n", "13")
    assert run.returncode == 1
    assert run.verdict.startswith("case n12 FAIL: ")
    assert "counter divides by 12, expected 13" in run.verdict
    assert "ring runs at 12.000 fref, expected 13" in run.verdict


# Reference loss in lock

@pytest.mark.parametrize("corner", CORNERS)
def test_reference_loss_relocks_after_the_return(built, corner):
    run = Run(built, "reference_loss", params(corner))
    assert run.returncode == 0 and run.verdict == "case reference_loss PASS"
    lost = run.index(r"^ref_lost: STATUS 0x02, gate_request dropped")
    back = run.index(r"^reference back \d+ us after ref_lost, STATUS 0x00$", lost)
    locked = run.index(r"^locked \d+ us after the reference returned: N = 18", back)
    assert run.index(r"^gate_request raised, STATUS 0x01$", locked) == locked + 1
    band = check_lock(run, 18, "the reference returned")
    assert [int(lock.group(4)) for lock in run.locks()] == [band, band]
    assert 0 < run.figures["ref_lost_periods"] <= 4
    assert run.figures["relock_us"] < run.figures["gate_open_us"] < 10


# Ring step in lock

@pytest.mark.parametrize("corner", ["tt", "fast_hot"])
def test_freq_error_in_lock_searches_and_relocks_in_the_window(built, corner):
    run = Run(built, "ring_step", params(corner))
    assert run.returncode == 0 and run.verdict == "case ring_step PASS"
    first = run.index(r"^locked \d+ us after enable: N = 18, ")
    error = run.index(r"^freq_error in lock: STATUS 0x0[46], gate_request dropped$", first)
    locked = run.index(r"^locked \d+ us after the lock was lost: N = 18, ", error)
    assert run.index(r"^gate_request raised, STATUS 0x01$", locked) == locked + 1
    bands = [int(lock.group(4)) for lock in run.locks()]
    assert bands[0] != bands[1]
    check_lock(run, 18, "the lock was lost")
    assert run.figures["relocked"] == 1 and run.figures["freq_errors"] >= 1
    assert 0.65 < run.figures["vctrl_v"] < 0.90
    assert 0 < run.figures["unlock_us"] < run.figures["gate_open_us"]


def test_ring_step_out_of_reach_stops_with_the_gate_closed(built):
    run = Run(built, "ring_step", params("slow_cold"))
    assert run.returncode == 0 and run.verdict == "case ring_step PASS"
    first = run.index(r"^locked \d+ us after enable: N = 18, ")
    error = run.index(r"^freq_error in lock: STATUS 0x0[46], gate_request dropped$", first)
    run.index(r"^cal_failed 1: best band 0 is more than 6% from N fref", error)
    run.index(r"^bring-up stopped \(timeout\): CTRL cleared, gate closed$", error)
    assert len(run.locks()) == 1
    assert run.figures["relocked"] == 0 and run.figures["cal_failed"] >= 2
    assert "gate_open_us" not in run.figures and "vctrl_v" not in run.figures


# Calibration that cannot succeed

@pytest.mark.parametrize("corner", CORNERS)
def test_cal_failed_is_reported_and_the_routine_times_out(built, corner):
    run = Run(built, "cal_impossible", params(corner))
    assert run.returncode == 0 and run.verdict == "case cal_impossible PASS"
    failures = [time for time, text in run.firmware if re.match(r"cal_failed \d+: best band", text)]
    assert len(failures) >= 2 and run.figures["cal_failed"] == len(failures)
    assert all(b - a > 64 for a, b in zip(failures, failures[1:]))
    timeout = run.index(r"^timeout: no lock 20\d us after enable")
    assert run.index(r"^bring-up stopped \(timeout\): CTRL cleared, gate closed$", timeout) == timeout + 1
    assert not any("gate_request raised" in text for text in run.steps())
    assert run.figures["retries"] >= 2
    assert 200 <= run.figures["stopped_us"] <= 205


# DIV change in lock

@pytest.mark.parametrize("corner", CORNERS)
def test_div_change_relocks_at_the_new_n(built, corner):
    run = Run(built, "div_change", params(corner))
    assert run.returncode == 0 and run.verdict == "case div_change PASS"
    first = run.index(r"^locked \d+ us after enable: N = 12, ")
    change = run.index(r"^DIV change from N = 12 to 18: gate_request dropped$", first)
    released = run.index(r"^lock released, the hardware searches at N = 18$", change)
    run.index(r"^locked \d+ us after the DIV write: N = 18, ", released)
    bands = [int(lock.group(4)) for lock in run.locks()]
    check_lock(run, 18, "the DIV write")
    assert 0 <= run.figures["relock_us"] - run.figures["hardware_relock_us"] <= 1.5
    assert bands[0] != bands[1]


# Bad input

def test_missing_parameter_file_fails(built, tmp_path):
    run = Run(built, "n12", tmp_path / "absent.params")
    assert run.returncode == 1 and run.verdict.startswith("case n12 FAIL: ")


def test_garbled_parameter_file_fails(built, tmp_path):
    garbled = tmp_path / "garbled.params"
    garbled.write_text(TT.read_text().replace("f_ref =", "f_ref"))
    run = Run(built, "n12", garbled)
    assert run.returncode == 1 and run.verdict.startswith("case n12 FAIL: ")


@pytest.mark.parametrize("arguments", [["n13"], [], ["n12", "--expect-n"], ["n12", "--extra"]])
def test_bad_arguments_fail(built, arguments):
    result = subprocess.run([str(built), "--params", str(TT), *arguments], capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 2 and "usage" in result.stderr


# Deliberate test bugs in a copy of the routine

@pytest.mark.parametrize("patch, case, miss", [
    ("bringup_gate_request_early.patch", "n18", "gate_request raised at"),
    ("bringup_gate_kept_on_loss.patch", "reference_loss", "before the routine raised gate_request"),
])
def test_planted_bug_fails(built, tmp_path, patch, case, miss):
    print(f"bringup: {patch} in a copy of sw/, case {case} must fail")
    shutil.copytree(ROOT / "sw", tmp_path / "sw")
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(ROOT / "tests" / "cases" / patch)], cwd=tmp_path,
                   check=True)
    build = tmp_path / "build"
    result = subprocess.run(["make", "-f", "sw/Makefile", f"SW={tmp_path / 'sw'}", f"BUILD={build}"], cwd=ROOT,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr[-3000:]
    run = Run(build / "bringup_cases", case)
    assert run.returncode == 1
    assert run.verdict.startswith(f"case {case} FAIL: ") and miss in run.verdict
