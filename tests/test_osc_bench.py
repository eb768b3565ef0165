"""Tests of the oscillator bench's preset reading and sweep deck"""

import os
import pathlib
import subprocess
import sys

import pytest

BENCHES = pathlib.Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
import osc  # noqa: E402


def test_reads_the_printed_preset():
    print("reading a preset deck's output")
    output = "Circuit: osc\nDoing analysis at TEMP = 27\nv(vpreset) = 7.9101841844e-01\nngspice-45 done\n"
    assert osc.read_preset(output) == pytest.approx(0.7910184)


@pytest.mark.parametrize("output", [
    "ngspice-45 done\n",
    "v(vpreset) = nan\n",
    "v(vpreset) = 0.79V\n",
    "v(vpreset) = 0.79\nv(vpreset) = 0.80\n",
], ids=["missing", "not finite", "garbled", "twice"])
def test_a_missing_or_garbled_preset_reads_none(output):
    print(f"reading {output!r}")
    assert osc.read_preset(output) is None


def test_sweep_deck_keeps_the_title_first_and_gives_the_preset():
    print("building a sweep deck")
    text = "* osc: a title\n* body\n.end\n"
    deck = osc.sweep_deck("/corner/header.spice", 0.7910184, text).splitlines()
    assert deck[0] == "* osc: a title"
    assert deck[1:4] == [".include /corner/header.spice", ".include cells.spice", ".csparam preset=0.791018"]
    assert deck[4:] == ["* body", ".end"]


def test_the_sweep_deck_holds_no_filter():
    print("reading benches/osc.sp")
    text = osc.SWEEP.read_text()
    assert "filter" not in " ".join(line for line in text.splitlines() if not line.startswith("*")).lower()
    assert "let preset_v = preset" in text


def test_bench_fails_without_its_inputs(tmp_path):
    print("running the bench with no header")
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(BENCHES / "osc.py"), "--dir", str(tmp_path)],
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "header, netlist, run folder and vdd are needed" in result.stderr
