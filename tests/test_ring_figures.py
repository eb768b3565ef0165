"""Tests of the ring bench figures script"""

import pathlib
import subprocess
import sys

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "benches" / "ring_figures.py"


def table_text(ceiling, preset, preset_v=0.812):
    lines = ["band vctrl freq_mhz duty_pct"]
    for vreg, values in ((0.90, ceiling), (preset_v, preset)):
        for band, freq in enumerate(values):
            lines.append(f"{band} {vreg} {freq:.9g} 50")
    return "\n".join(lines) + "\n"


def run(tmp_path, text):
    path = tmp_path / "ring_table.txt"
    path.write_text(text)
    print(f"running ring_figures on {path}")
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result, figures


def steps(top, ratios):
    values = [top]
    for ratio in ratios:
        values.append(values[-1] / ratio)
    return values


def test_known_answer(tmp_path):
    ceiling = steps(1500.0, [1.04] * 31)
    preset = [value * 0.75 for value in ceiling]
    result, figures = run(tmp_path, table_text(ceiling, preset))
    assert result.returncode == 0, result.stderr
    assert figures["f_high_mhz"] == pytest.approx(1500.0)
    assert figures["f_high_band"] == 0
    assert figures["preset_v"] == pytest.approx(0.812)
    assert figures["preset_high_mhz"] == pytest.approx(1125.0)
    assert figures["preset_low_mhz"] == pytest.approx(1125.0 / 1.04 ** 31)
    assert figures["preset_step_max_pct"] == pytest.approx(4.0)


@pytest.mark.parametrize("position", [0, 30])
def test_largest_step_in_either_place(tmp_path, position):
    ratios = [1.03] * 31
    ratios[position] = 1.06
    ceiling = steps(1500.0, ratios)
    preset = [value * 0.7 for value in ceiling]
    result, figures = run(tmp_path, table_text(ceiling, preset))
    assert result.returncode == 0, result.stderr
    assert figures["preset_step_max_pct"] == pytest.approx(6.0)


def test_preset_below_ceiling_sweep_order(tmp_path):
    # the preset sweep may come first in the table
    ceiling = steps(1400.0, [1.05] * 31)
    preset = [value * 0.6 for value in ceiling]
    text = table_text(ceiling, preset).splitlines()
    text = [text[0]] + text[33:] + text[1:33]
    result, figures = run(tmp_path, "\n".join(text) + "\n")
    assert result.returncode == 0, result.stderr
    assert figures["f_high_mhz"] == pytest.approx(1400.0)
    assert figures["preset_high_mhz"] == pytest.approx(840.0)


def test_swapped_bands_fail(tmp_path):
    ceiling = steps(1500.0, [1.04] * 31)
    ceiling[3], ceiling[4] = ceiling[4], ceiling[3]
    preset = [value * 0.75 for value in ceiling]
    result, figures = run(tmp_path, table_text(ceiling, preset))
    assert result.returncode != 0
    assert "band 4 is not slower than band 3" in result.stderr
    assert "f_high_mhz" not in figures


def test_preset_faster_than_ceiling_fails(tmp_path):
    ceiling = steps(1500.0, [1.04] * 31)
    preset = [value * 1.1 for value in ceiling]
    result, _ = run(tmp_path, table_text(ceiling, preset))
    assert result.returncode != 0
    assert "not faster at 0.9 V" in result.stderr


def test_stopped_band_fails(tmp_path):
    ceiling = steps(1500.0, [1.04] * 31)
    preset = [value * 0.75 for value in ceiling]
    preset[31] = 0
    result, _ = run(tmp_path, table_text(ceiling, preset))
    assert result.returncode != 0
    assert "did not oscillate" in result.stderr


def test_missing_band_fails(tmp_path):
    ceiling = steps(1500.0, [1.04] * 31)
    preset = [value * 0.75 for value in ceiling]
    lines = table_text(ceiling, preset).splitlines()
    del lines[40]
    result, _ = run(tmp_path, "\n".join(lines) + "\n")
    assert result.returncode != 0
    assert "bands missing" in result.stderr


def test_garbled_and_absent_tables_fail(tmp_path):
    result, _ = run(tmp_path, "band vctrl freq_mhz duty_pct\n0 0.9 fast 50\n")
    assert result.returncode != 0
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.txt")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
