# Gate deck timing tests

import math
import re
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
DECK = (BENCHES / "gate.sp").read_text()
sys.path.insert(0, str(BENCHES))

import gate_figures  # noqa: E402

UNITS = {"n": "e-9", "p": "e-12", "u": "e-6"}


def number_text(text):
    return re.sub(r"(?<![\w.])(\d+(?:\.\d+)?)([npu])(?!\w)", lambda match: match[1] + UNITS[match[2]], text)


def evaluate(expression, scope):
    return eval(number_text(expression.strip("{}")), {"max": max, "min": min, "pi": math.pi}, scope)


def deck_params():
    """The deck's own .param values, with vdd at 1.2 V."""
    scope = {"vdd": 1.2}
    for line in re.findall(r"(?m)^\.param (.*)$", DECK):
        for name, value in re.findall(r"(\w+)=(\{[^}]*\}|\S+)", line):
            scope[name] = evaluate(value, scope)
    return scope


def source_times(name, scope):
    """Corner times of one pulse or pwl source, in seconds."""
    line = re.search(rf"(?m)^{name} \S+ 0 (pulse|pwl)\((.*)\)$", DECK)
    assert line, f"{name} missing"
    words = re.findall(r"\{[^}]*\}|\S+", line[2])
    values = [evaluate(word, scope) for word in words]
    if line[1] == "pwl":
        return values[0::2]
    _, _, delay, rise, fall, width, _ = values
    return [delay, delay + rise, delay + rise + width, delay + rise + width + fall]


def test_every_case_is_written_once():
    print("wrdata lines against the cases that gate_figures.py reads")
    written = re.findall(r"(?m)^wrdata (\w+)\.txt", DECK)
    cases = (gate_figures.PHASE_CASES + gate_figures.RESET_CASES + gate_figures.STOP_CASES
             + gate_figures.BAND_CASES + gate_figures.RESTART_CASES + gate_figures.START_CASES)
    assert sorted(written) == sorted(cases)


def test_phase_ramps_meet_end_to_end():
    print("gate_en and clr ramps of neighbouring phase cases share their corners")
    scope = deck_params()
    assert scope["edge"] == pytest.approx(scope["period"] / 16)
    enables = [source_times(f"Ven{k:02d}", scope) for k in range(16)]
    clears = [source_times(f"Vclr{k:02d}", scope)[-2:] for k in range(16)]
    for k in range(15):
        # each case's ramps start where the previous case's ramps end
        assert enables[k + 1][0] == pytest.approx(enables[k][1], abs=1e-15)
        assert enables[k + 1][2] == pytest.approx(enables[k][3], abs=1e-15)
        assert clears[k + 1][0] == pytest.approx(clears[k][1], abs=1e-15)


def test_clr_follows_each_reset_by_the_chain():
    print("each phase case's clr rises a chain delay after its gate_en falls")
    scope = deck_params()
    for k in range(16):
        fall = source_times(f"Ven{k:02d}", scope)[2]
        rise = source_times(f"Vclr{k:02d}", scope)[-2]
        assert rise - fall == pytest.approx(scope["t_chain"] - scope["edge"], abs=1e-15)
    assert source_times("Vpulse_clr", scope)[1] - source_times("Vpulse_en", scope)[1] == pytest.approx(scope["t_chain"])


def test_run_outlasts_every_event():
    print("the transient runs past the last clr and the end of the reset pulse")
    scope = deck_params()
    last_clr = max(source_times(f"Vclr{k:02d}", scope)[-1] for k in range(16))
    release = source_times("Vpulse_clr", scope)[-2]
    assert scope["t_end"] >= last_clr + scope["period"]
    assert scope["t_end"] >= release + 2e-9
