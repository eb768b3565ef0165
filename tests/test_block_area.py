# Tests of the block area table
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "tables"))
import block_area  # noqa: E402


def test_areas_of_a_known_netlist():
    print("areas of blocks whose devices are known")
    cells = block_area.read_lef(CASES / "block_area.lef")
    assert cells == {"testcell_a": (2.0, 3.0), "testcell_b": (1.5, 3.0)}
    areas = block_area.block_areas(block_area.read_blocks([CASES / "block_area.spice"], cells))
    assert areas["inner"] == pytest.approx({"mos": 5.0, "resistor": 10.0, "mim": 200.0, "cell": 6.0})
    assert areas["outer"] == pytest.approx({"mos": 12.0, "resistor": 0.0, "mim": 0.0, "cell": 0.0})


def test_table_names_its_generator_and_adds_up(tmp_path):
    print("table written by the script")
    out = tmp_path / "area.md"
    assert block_area.main(["--lef", str(CASES / "block_area.lef"), "--out", str(out),
                            str(CASES / "block_area.spice")]) == 0
    lines = out.read_text().splitlines()
    assert lines[0] == block_area.MARKER
    assert "| inner | 5 | 10 | 200 | 6 | 221 |" in lines
    assert "| outer | 12 | 0 | 0 | 0 | 12 |" in lines
    assert lines[-1] == "| total | 17 | 10 | 200 | 6 | 233 |"


def test_committed_table_matches_ip(tmp_path):
    print("tables/block_area.md against the netlists in ip/")
    out = tmp_path / "area.md"
    assert block_area.main(["--out", str(out)]) == 0
    assert out.read_text() == block_area.OUTPUT.read_text()


def test_unknown_subcircuit_fails():
    print("an instance of a subcircuit found nowhere")
    with pytest.raises(block_area.NetlistError, match="nokit_cell"):
        block_area.read_blocks([CASES / "block_area_unknown.spice"], {})


def test_missing_inputs_fail(tmp_path):
    print("a missing netlist and a LEF with no sizes")
    with pytest.raises(FileNotFoundError):
        block_area.read_blocks([tmp_path / "absent.spice"], {})
    empty = tmp_path / "empty.lef"
    empty.write_text("VERSION 5.8 ;\nEND LIBRARY\n")
    with pytest.raises(block_area.NetlistError):
        block_area.read_lef(empty)


def test_oversize_mim_stops_the_table(tmp_path):
    print("no table from a netlist with an oversize MIM device")
    out = tmp_path / "area.md"
    assert block_area.main(["--lef", str(CASES / "block_area.lef"), "--out", str(out),
                            str(CASES / "mim_oversize.spice")]) == 1
    assert not out.exists()
