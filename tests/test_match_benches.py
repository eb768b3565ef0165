# Measurement tests of the pump matching and duty benches

import re
import shutil
import subprocess
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not installed")


def section(deck, start, stop):
    """Lines of a bench's control block from the line holding start up to the one holding stop."""
    lines = (BENCHES / deck).read_text().splitlines()
    first = next(index for index, line in enumerate(lines) if start in line)
    last = next(index for index, line in enumerate(lines) if index > first and stop in line)
    return "\n".join(lines[first:last])


def run(tmp_path, text):
    deck = tmp_path / "case.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                            text=True, timeout=60)
    figures = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", result.stdout, re.MULTILINE):
        try:
            figures[name] = float(value)
        except ValueError:
            pass
    return figures


def duty_case(tmp_path, high_fraction, period=1.1e-9, clock=True):
    """Duty measurement of duty.sp on an ideal clock of known duty."""
    high = high_fraction * period - 30e-12
    source = f"pulse(0 1.2 0.3n 30p 30p {high} {period})" if clock else "dc 0"
    measure = section("duty.sp", "* Read ten cycles after 25 ns", ".endc")
    measure = measure.replace("let preset_v = v(vctrl)[0]", "let preset_v = 0")
    text = f"""duty measurement check
Vddd vddd 0 1.2
Vclk clk 0 {source}
Rclk clk 0 1k
Vctrl vctrl 0 0.8
.control
tran 5p 40n 0 5p
{measure}
.endc
.end
"""
    print(f"duty check: {high_fraction:.0%} high at {1e-6 / period:.1f} MHz")
    return run(tmp_path, text)


@pytest.mark.parametrize("fraction", [0.3, 0.7])
def test_duty_known(tmp_path, fraction):
    figures = duty_case(tmp_path, fraction)
    assert figures["duty_pct"] == pytest.approx(100 * fraction, abs=0.2)
    assert figures["freq_mhz"] == pytest.approx(1e-6 / 1.1e-9, rel=1e-3)


def test_duty_no_clock(tmp_path):
    figures = duty_case(tmp_path, 0.5, clock=False)
    assert figures.get("duty_pct", 0) == 0


def offset_case(tmp_path, qearly, qlate):
    """Offset interpolation of pump_match.sp on known charges of the two runs."""
    arithmetic = section("pump_match.sp", "* interpolate to zero net charge", ".endc")
    text = f"""offset interpolation check
V1 a 0 1
R1 a 0 1
.control
op
let qearly = {qearly}
let qlate = {qlate}
let overlap_s = 200p
{arithmetic}
.endc
.end
"""
    print(f"offset check: qearly {qearly}, qlate {qlate}")
    return run(tmp_path, text)


def test_offset_known(tmp_path):
    # -2 fC at 50 ps early and +4 fC at 50 ps late cross zero 16.7 ps before the midpoint
    figures = offset_case(tmp_path, -2e-15, 4e-15)
    assert figures["gain_fc_per_ns"] == pytest.approx(60)
    assert figures["static_offset_ps"] == pytest.approx(-16.667, abs=0.01)


def test_offset_sign(tmp_path):
    figures = offset_case(tmp_path, -4e-15, 2e-15)
    assert figures["static_offset_ps"] == pytest.approx(16.667, abs=0.01)


def test_offset_swapped_runs(tmp_path):
    figures = offset_case(tmp_path, 4e-15, -2e-15)
    assert figures["static_offset_ps"] == 1e9


def test_offset_failed_measure(tmp_path):
    figures = offset_case(tmp_path, 1, 4e-15)
    assert figures["static_offset_ps"] == 1e9


def mismatch_case(tmp_path, currents):
    """Worst-case search of pump_match.sp on known up and down currents, three per code."""
    body = section("pump_match.sp", "* A current outside 0 to 1 mA", "print icp_mismatch_pct")
    # the loop over codes closes inside the section, after the window points
    choices = []
    for code, (up, down) in zip((16, 28, 63), currents):
        listed_up = " ".join(f'"{value}"' for value in up)
        listed_down = " ".join(f'"{value}"' for value in down)
        choices.append(f"  if $code = {code}\n    set up_currents = ( {listed_up} )\n"
                       f"    set dn_currents = ( {listed_down} )\n  end")
    choices = "\n".join(choices)
    text = f"""mismatch search check
V1 a 0 1
R1 a 0 1
.control
op
set worst = -1
set cases = 0
foreach code 16 28 63
{choices}
{body}
print icp_mismatch_pct
.endc
.end
"""
    print("mismatch check: " + ", ".join(f"{up} / {down}" for up, down in currents))
    return run(tmp_path, text)


EVEN = ([10e-6] * 3, [10e-6] * 3)


def test_mismatch_worst_either_order(tmp_path):
    high_up = ([10.5e-6, 10e-6, 10e-6], [10e-6, 10e-6, 9e-6])
    for currents in ((high_up, EVEN, EVEN), (EVEN, EVEN, high_up)):
        figures = mismatch_case(tmp_path, currents)
        assert figures["icp_mismatch_pct"] == pytest.approx(200 * 1e-6 / 19e-6, rel=1e-4)


def test_mismatch_sign_ignored(tmp_path):
    low_up = ([8e-6, 10e-6, 10e-6], [10e-6, 10e-6, 10e-6])
    figures = mismatch_case(tmp_path, (EVEN, low_up, EVEN))
    assert figures["icp_mismatch_pct"] == pytest.approx(200 * 2e-6 / 18e-6, rel=1e-4)


def test_mismatch_failed_measure(tmp_path):
    failed = ([10e-6, 10e-6, 10e-6], [10e-6, -1, 10e-6])
    figures = mismatch_case(tmp_path, (EVEN, failed, EVEN))
    assert figures["icp_mismatch_pct"] == 1e9
