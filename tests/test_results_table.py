# Tests of the results table generator
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("results_table", ROOT / "tables" / "results_table.py")
results = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(results)

CONFIG = CASES / "results_config.toml"
VALUES = CASES / "results_values.csv"

CORNER_CELLS = [
    ["range_low", "≤ 600 MHz", "450", "520.5", "380", "520.5 (slow)", "schematic", "osc"],
    ["range_high", "≥ 900 MHz", "1200", "950.4", "1501", "950.4 (slow)", "schematic", "osc"],
    ["jitter", "≤ 10 ps rms", "4.37", "4.87", "3.932", "4.87 (slow)", "model", "model"],
    ["jitter_stretch", "≤ 8 ps rms (stretch)", "4.37", "4.87", "3.932", "4.87 (slow)", "model", "model"],
    ["power", "≤ 20 mW", "5.268", "", "", "5.268 (tt)", "schematic", "loop"],
    ["logic_bench", "≤ 0", "0", "", "", "0 (tt)", "RTL", "logic"],
    ["setup_slack", "≥ 0 ns", "no figure", "", "", "no figure", "none", "flow"],
    ["preset_step (own)", "≤ 6%", "5.5", "5.72", "5.33", "5.72 (slow)", "schematic", "osc"],
    ["gate_start_clean (own)", "≤ 0", "0", "0", "0", "0 (tt)", "schematic", "gate"],
]

SAMPLE_CELLS = [
    ["regulator_offset (own)", "−5 to 5 mV", "3 of 3", "−4.6 (tt sample 2)", "−4.6 to 3", "schematic", "regulator"],
    ["ring_duty (own)", "42 to 58%", "3 of 3", "57.5 (tt sample 2)", "44 to 57.5", "schematic", "duty"],
]


def table(values=VALUES):
    corners, rows = results.read_config(CONFIG)
    figures = results.read_values(values, corners, rows)
    return corners, rows, figures


def reversed_copy(tmp_path):
    """The case file with its figures in the opposite order."""
    lines = VALUES.read_text().splitlines()
    path = tmp_path / "values_reversed.csv"
    path.write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    return path


def test_config_follows_its_include():
    print("corners and rows of the included limits first, own rows after")
    corners, rows = results.read_config(CONFIG)
    assert corners == ["tt", "slow", "fast"]
    assert list(rows)[:2] == ["range_low", "range_high"]
    assert not rows["range_low"]["own"] and rows["preset_step"]["own"]
    assert rows["jitter"]["bench"] == "model"


def test_known_values_give_the_exact_cells():
    print("every cell of the corner and sample tables")
    corners, rows, figures = table()
    assert results.corner_rows(corners, rows, figures) == CORNER_CELLS
    assert results.sample_rows(corners, rows, figures) == SAMPLE_CELLS


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_worst_is_picked_in_either_order(tmp_path, order):
    print(f"worst corner and sample with the figures {order}")
    values = VALUES if order == "forward" else reversed_copy(tmp_path)
    corners, rows, figures = table(values)
    cells = {row[0]: row for row in results.corner_rows(corners, rows, figures)}
    # max row, min row, and a tie that goes to the first corner
    assert cells["range_low"][5] == "520.5 (slow)"
    assert cells["range_high"][5] == "950.4 (slow)"
    assert cells["gate_start_clean (own)"][5] == "0 (tt)"
    samples = {row[0]: row for row in results.sample_rows(corners, rows, figures)}
    # two-sided rows: worst at the low end in one, at the high end in the other
    assert samples["regulator_offset (own)"][3] == "−4.6 (tt sample 2)"
    assert samples["ring_duty (own)"][3] == "57.5 (tt sample 2)"


def test_margin_has_the_sign_of_the_limit():
    print("margin inside and outside a min, a max and a two-sided limit")
    assert results.margin({"max": 600}, 520.5) == pytest.approx(79.5)
    assert results.margin({"min": 900}, 950.4) == pytest.approx(50.4)
    assert results.margin({"min": 900}, 850.0) == pytest.approx(-50.0)
    assert results.margin({"min": -30, "max": 30}, 55.0) == pytest.approx(-25.0)
    assert results.margin({"min": -30, "max": 30}, -10.0) == pytest.approx(20.0)


def test_numbers_keep_four_figures_and_a_true_minus():
    print("number format of the cells")
    assert results.number(201.682) == "201.7"
    assert results.number(1875.46) == "1875"
    assert results.number(-50.2) == "−50.2"
    assert results.number(1.0) == "1"
    assert results.number(-0.0) == "0"


def test_written_table_names_its_generator_and_run(tmp_path, capsys):
    print("the written file: marker line, run title, both tables")
    out = tmp_path / "results.rst"
    status = results.main([str(VALUES), "--run", "CI run of commit 0123abc", "--config", str(CONFIG), "--out", str(out)])
    assert status == 0
    text = out.read_text()
    lines = text.splitlines()
    assert lines[0] == results.MARKER
    assert lines[0].startswith("..") and "tables/results_table.py" in lines[0]
    assert ".. list-table:: Results of the CI run of commit 0123abc" in lines
    assert ".. list-table:: Mismatch samples of the CI run of commit 0123abc" in lines
    assert "   * - range_high" in lines
    assert "row setup_slack has no figure" in capsys.readouterr().out


def test_spec_folder_is_read_like_its_values_file(tmp_path):
    print("a spec folder in place of values.csv")
    (tmp_path / "values.csv").write_text(VALUES.read_text())
    corners, rows = results.read_config(CONFIG)
    assert results.read_values(tmp_path, corners, rows) == results.read_values(VALUES, corners, rows)


@pytest.mark.parametrize("name, message", [
    ("results_missing.csv", "is missing"),
    ("results_no_netlist.csv", "no column netlist"),
    ("results_garbled.csv", "is not a number"),
    ("results_wrong_unit.csv", "unit 'GHz'"),
    ("results_unknown_corner.csv", "is not a corner"),
    ("results_twice.csv", "given twice"),
    ("results_short_line.csv", "wrong number of fields"),
    ("results_empty.csv", "holds no figure"),
])
def test_bad_values_fail(tmp_path, capsys, name, message):
    print(f"{name} must fail")
    out = tmp_path / "results.rst"
    status = results.main([str(CASES / name), "--run", "CI run of commit 0123abc", "--config", str(CONFIG), "--out", str(out)])
    assert status == 1
    assert message in capsys.readouterr().err
    assert not out.exists()


def test_row_outside_the_configuration_fails(tmp_path):
    print("a figure of a row that the configuration does not hold")
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nrange_mid,tt,700,MHz,schematic\n")
    corners, rows = results.read_config(CONFIG)
    with pytest.raises(results.ResultsError, match="not in the configuration"):
        results.read_values(path, corners, rows)


def test_unknown_netlist_and_wrong_corner_fail(tmp_path):
    print("an unknown netlist kind and a figure at a corner the row is not held at")
    corners, rows = results.read_config(CONFIG)
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nrange_low,tt,450,MHz,drawn\n")
    with pytest.raises(results.ResultsError, match="netlist 'drawn'"):
        results.read_values(path, corners, rows)
    path.write_text("row,where,value,unit,netlist\npower,slow,5.1,mW,schematic\n")
    with pytest.raises(results.ResultsError, match="not held at slow"):
        results.read_values(path, corners, rows)


def test_missing_configuration_fails(tmp_path):
    print("a configuration that is not there")
    with pytest.raises(results.ResultsError, match="is missing"):
        results.read_config(tmp_path / "nothing.toml")


def test_project_configuration_is_read():
    print("the project's own configuration: five corners, every row with a bench")
    corners, rows = results.read_config(ROOT / "signoff" / "shrike.toml")
    assert corners == ["tt", "slow", "fast", "slow_cold", "fast_hot"]
    assert rows["range_low"]["bench"] == "osc" and not rows["range_low"]["own"]
    assert rows["preset_low"]["own"]
    assert all(spec["bench"] for spec in rows.values())
