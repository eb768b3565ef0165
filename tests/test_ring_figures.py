"""Tests of the ring bench figures script"""

import pathlib
import subprocess
import sys

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "benches" / "ring_figures.py"


def table_text(ceiling, vreg=0.90):
    lines = ["band vctrl freq_mhz duty_pct"]
    for band, freq in enumerate(ceiling):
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
    result, figures = run(tmp_path, table_text(ceiling))
    assert result.returncode == 0, result.stderr
    assert figures["f_high_mhz"] == pytest.approx(1500.0)
    assert figures["f_high_band"] == 0
    assert figures["f_ceiling_low_mhz"] == pytest.approx(1500.0 / 1.04 ** 31)
    assert figures["ceiling_step_max_pct"] == pytest.approx(4.0)


@pytest.mark.parametrize("position", [0, 30])
def test_largest_step_in_either_place(tmp_path, position):
    ratios = [1.03] * 31
    ratios[position] = 1.06
    result, figures = run(tmp_path, table_text(steps(1500.0, ratios)))
    assert result.returncode == 0, result.stderr
    assert figures["ceiling_step_max_pct"] == pytest.approx(6.0)


def test_bands_in_reverse_order(tmp_path):
    # the table may list the slowest band first
    lines = table_text(steps(1400.0, [1.05] * 31)).splitlines()
    lines = [lines[0]] + lines[:0:-1]
    result, figures = run(tmp_path, "\n".join(lines) + "\n")
    assert result.returncode == 0, result.stderr
    assert figures["f_high_mhz"] == pytest.approx(1400.0)
    assert figures["f_high_band"] == 0


def test_swapped_bands_fail(tmp_path):
    ceiling = steps(1500.0, [1.04] * 31)
    ceiling[3], ceiling[4] = ceiling[4], ceiling[3]
    result, figures = run(tmp_path, table_text(ceiling))
    assert result.returncode != 0
    assert "band 4 is not slower than band 3" in result.stderr
    assert "f_high_mhz" not in figures


def test_other_voltage_fails(tmp_path):
    ceiling = steps(1500.0, [1.04] * 31)
    result, figures = run(tmp_path, table_text(ceiling, vreg=0.80))
    assert result.returncode != 0
    assert "expected one sweep at 0.9 V" in result.stderr
    assert not figures


def test_second_sweep_fails(tmp_path):
    ceiling = steps(1500.0, [1.04] * 31)
    text = table_text(ceiling) + "".join(table_text(ceiling, vreg=0.75).splitlines(True)[1:])
    result, _ = run(tmp_path, text)
    assert result.returncode != 0
    assert "found vreg 0.75 0.9" in result.stderr


def test_stopped_band_fails(tmp_path):
    ceiling = steps(1500.0, [1.04] * 31)
    ceiling[31] = 0
    result, _ = run(tmp_path, table_text(ceiling))
    assert result.returncode != 0
    assert "did not oscillate" in result.stderr


def test_missing_band_fails(tmp_path):
    lines = table_text(steps(1500.0, [1.04] * 31)).splitlines()
    del lines[10]
    result, _ = run(tmp_path, "\n".join(lines) + "\n")
    assert result.returncode != 0
    assert "bands missing: 9" in result.stderr


def test_garbled_and_absent_tables_fail(tmp_path):
    result, _ = run(tmp_path, "band vctrl freq_mhz duty_pct\n0 0.9 fast 50\n")
    assert result.returncode != 0
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.txt")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
