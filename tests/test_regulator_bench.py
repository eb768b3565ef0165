# Measurement tests of the regulator bench on stand-ins with known answers
import cmath
import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not installed")

# Regulator stand-in: gain A0 with poles at FP1 and FP2, and an output resistance into COUT
A0 = 1e4
FP1 = 20e3
FP2 = 600e6
ROUT = 20.0
COUT = 20e-12
CRING = 0.6e-12

# Ring stand-in: period T0 (1 + band/15) at the preset, so 900 MHz falls nearest band 7
PRESET = 0.792
T0 = 0.75e-9

LEVELS = (0.90, 0.775, 0.65)
SECOND = {0.90: 0.875, 0.775: 0.80, 0.65: 0.675}

CONVEX = ("0.02*max(v(ring_supply)-0.45,0)^2", lambda v: 0.02 * (v - 0.45) ** 2)
CONCAVE = ("0.004*sqrt(max(v(ring_supply)-0.45,1e-9))", lambda v: 0.004 * math.sqrt(v - 0.45))

# Frequency laws against vreg, the steep one slow enough at 0.65 V to need the bench's rerun
GENTLE = "(v(vreg)/0.792)"
STEEP = "((v(vreg)-0.62)/0.172)"


def control_block():
    text = (BENCHES / "regulator.sp").read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def stand_in_deck(current, frequency=GENTLE, preset=PRESET, clock=True):
    band = "(v(band0)+2*v(band1)+4*v(band2)+8*v(band3)+16*v(band4))/1.2"
    clock_source = (f"V = 0.6 + 0.6*sin(2*pi*time*{1 / T0:.6g}*{frequency}/(1+{band}/15))" if clock
                    else "V = 0")
    return f"""regulator bench check
Vddd vddd 0 1.2
Vddf vddf 0 1.2
Vpreset preset_on 0 1.2
Epreset vpreset 0 preset_on 0 {preset / 1.2:.6g}
Vctrl vctrl_source 0 dc 0.775 ac 1 pwl(0 0.775 1 0.775)
Rctrl vctrl_source vctrl 10
Gerr 0 first vctrl vreg {A0 / 1e6:.6g}
Rfirst first 0 1e6
Cfirst first 0 {1 / (2 * math.pi * 1e6 * FP1):.6g}
Ebuffer buffered 0 first 0 1
Rsecond buffered second 1k
Csecond second 0 {1 / (2 * math.pi * 1e3 * FP2):.6g}
Eout out 0 second 0 1
Rout out vreg {ROUT}
Cout vreg 0 {COUT}
Vring vreg ring_meter 0
Rlink ring_meter ring_supply 1m
Rpark ring_supply 0 1e12
Bring ring_supply 0 I = {current}
Vband0 band0 0 0
Vband1 band1 0 0
Vband2 band2 0 0
Vband3 band3 0 0
Vband4 band4 0 0
Bclk clk 0 {clock_source}
Vknee ring_knee 0 0
Rline vreg ring_knee 1e12
Cring vreg 0 {CRING}
{control_block()}
.end
"""


def run(tmp_path, deck):
    path = tmp_path / "regulator_check.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    figures = {name: float(value) for name, value in
               re.findall(r"^(reg_\w+)\s*=\s*(\S+)", result.stdout, re.MULTILINE)}
    return result, figures


def expected(current):
    """Bandwidth, margin and DC error of the stand-ins, worst over the levels, and the levels of the worst."""
    rows = []
    for level in LEVELS:
        second = SECOND[level]
        slope = (current(second) - current(level)) / (second - level)
        resistance = 1 / slope
        knee = level - current(level) * resistance
        parallel = resistance * ROUT / (resistance + ROUT)

        def loop(f):
            s = 2j * math.pi * f
            return (A0 / ((1 + s / (2 * math.pi * FP1)) * (1 + s / (2 * math.pi * FP2)))
                    * parallel / ROUT / (1 + s * parallel * (COUT + CRING)))

        f = np.logspace(4, 10, 200001)
        gain = np.array([loop(x) for x in f])
        response = np.abs(gain / (1 + gain))
        f3db = f[np.argmax(20 * np.log10(response) < -3)]
        fcross = f[np.argmax(np.abs(gain) < 1)]
        margin = 180 - abs(math.degrees(cmath.phase(loop(fcross))))

        # DC: the output source drives the line through ROUT
        vreg = (A0 * level * resistance + knee * ROUT) / (resistance + ROUT + A0 * resistance)
        rows.append((level, f3db, margin, 1000 * (vreg - level), resistance))
    bandwidth = min(rows, key=lambda row: row[1])
    margin = min(rows, key=lambda row: row[2])
    error = max(rows, key=lambda row: abs(row[3]))
    return bandwidth, margin, error, rows


@pytest.mark.parametrize("shape", [CONVEX, CONCAVE], ids=["convex", "concave"])
def test_known_stand_ins(tmp_path, shape):
    text, current = shape
    print(f"regulator bench on a ring drawing {text}")
    result, figures = run(tmp_path, stand_in_deck(text))
    assert result.returncode == 0, result.stdout[-2000:]
    assert "regulator: band 7 for 900 MHz" in result.stdout

    # the fitted line at each level, against the secant of the known current
    fitted = dict((float(level), float(resistance)) for level, resistance in
                  re.findall(r"ring at vctrl (\S+) V: \S+ A at \S+ V, (\S+) Ohm", result.stdout))
    bandwidth, margin, error, rows = expected(current)
    for level, _, _, _, resistance in rows:
        assert fitted[level] == pytest.approx(resistance, rel=0.01)

    assert figures["reg_bw_mhz"] == pytest.approx(bandwidth[1] / 1e6, rel=0.02)
    assert figures["reg_pm_deg"] == pytest.approx(margin[2], abs=0.5)
    assert figures["reg_error_mv"] == pytest.approx(error[3], rel=0.05)


def test_worst_margin_at_either_end():
    print("worst margin at 0.65 V for the convex ring and at 0.90 V for the concave one")
    assert expected(CONVEX[1])[1][0] == 0.65
    assert expected(CONCAVE[1])[1][0] == 0.90


def test_slow_level_is_rerun(tmp_path):
    print("a ring five times slower at 0.65 V than at 0.775 V")
    result, figures = run(tmp_path, stand_in_deck(CONVEX[0], frequency=STEEP))
    assert result.returncode == 0, result.stdout[-2000:]
    assert "vctrl 0.65 V rerun" in result.stdout
    assert figures["reg_pm_deg"] == pytest.approx(expected(CONVEX[1])[1][2], abs=0.5)


@pytest.mark.parametrize("case", ["no clock", "falling current", "preset outside"])
def test_bad_inputs_give_no_figures(tmp_path, case):
    print(f"regulator bench with {case}")
    deck = {
        "no clock": stand_in_deck(CONVEX[0], clock=False),
        "falling current": stand_in_deck("max(0.005-0.004*v(ring_supply),0)"),
        "preset outside": stand_in_deck(CONVEX[0], preset=0.36),
    }[case]
    result, figures = run(tmp_path, deck)
    assert result.returncode != 0
    assert figures == {}
