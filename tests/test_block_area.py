# Tests of the block area table
import subprocess
import sys
from pathlib import Path

import gdstk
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


def box_gds(path, name, unit=1e-6, scale=1.0):
    """A GDS whose cell name spans x -2 to 8 and y 0.5 to 3.5 um (10 x 3 um) in two shapes."""
    cell = gdstk.Cell(name)
    cell.add(gdstk.rectangle((-2 * scale, 0.5 * scale), (1 * scale, 2 * scale), layer=8))
    cell.add(gdstk.rectangle((0, 1 * scale), (8 * scale, 3.5 * scale), layer=10))
    library = gdstk.Library("test", unit=unit, precision=unit / 1000)
    library.add(cell)
    library.write_gds(str(path))
    return path


def draw_ring(tmp_path):
    out = tmp_path / "ring.gds"
    print(f"drawing ip/ring.spice into {out}")
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "ring.py"), "--out", str(out)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    return out


def case_table(tmp_path, *layouts):
    out = tmp_path / "area.md"
    options = [word for layout in layouts for word in ("--layout", layout)]
    status = block_area.main(["--lef", str(CASES / "block_area.lef"), "--out", str(out), *options,
                              str(CASES / "block_area.spice")])
    return status, out


def test_drawn_size_of_a_known_box(tmp_path):
    print("bounding box of a cell drawn in um and in nm")
    assert block_area.drawn_size(box_gds(tmp_path / "um.gds", "inner"), "inner") == pytest.approx((10.0, 3.0))
    nm = box_gds(tmp_path / "nm.gds", "inner", unit=1e-9, scale=1000)
    assert block_area.drawn_size(nm, "inner") == pytest.approx((10.0, 3.0))


def test_drawn_size_of_the_ring(tmp_path):
    print("bounding box of the ring that layout/ring.py draws")
    width, height = block_area.drawn_size(draw_ring(tmp_path), "ring")
    assert width == pytest.approx(227.3, abs=0.05)
    assert height == pytest.approx(102.8, abs=0.05)


def test_table_names_its_generator_and_adds_up(tmp_path):
    print("table written by the script, one block drawn and one counted by devices")
    status, out = case_table(tmp_path, f"inner={box_gds(tmp_path / 'inner.gds', 'inner')}")
    assert status == 0
    lines = out.read_text().splitlines()
    assert lines[0] == block_area.MARKER
    assert "| inner | drawn, 10.0 × 3.0 µm | 5 | 10 | 200 | 6 | 221 | 30 |" in lines
    assert "| outer | devices | 12 | 0 | 0 | 0 | 12 | 12 |" in lines
    assert lines[-1] == "| total |  | 17 | 10 | 200 | 6 | 233 | 42 |"


def test_drawn_blocks_come_from_the_signoff_configuration():
    print("layout keys of signoff/shrike.toml")
    assert block_area.configured_layouts(block_area.CONFIG) == {"ring": ROOT / "build" / "layout" / "ring.gds"}


def test_committed_table_matches_ip_and_the_drawn_ring(tmp_path):
    print("tables/block_area.md against the netlists in ip/ and the ring's layout")
    out = tmp_path / "area.md"
    assert block_area.main(["--layout", f"ring={draw_ring(tmp_path)}", "--out", str(out)]) == 0
    assert out.read_text() == block_area.OUTPUT.read_text()


def test_missing_or_garbled_layout_fails(tmp_path):
    print("an absent GDS, a garbled one, one without the block's cell and one with an empty cell")
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a GDS file\n")
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(box_gds(tmp_path / "whole.gds", "inner").read_bytes()[:60])
    other = box_gds(tmp_path / "other.gds", "nokit_cell")
    empty = tmp_path / "empty.gds"
    library = gdstk.Library("test")
    library.add(gdstk.Cell("inner"))
    library.write_gds(str(empty))
    for path in [tmp_path / "absent.gds", garbled, truncated, other, empty]:
        with pytest.raises(block_area.LayoutError):
            block_area.drawn_size(path, "inner")
        status, out = case_table(tmp_path, f"inner={path}")
        assert status == 1
        assert not out.exists()


def test_drawn_block_without_netlist_fails(tmp_path):
    print("a layout for a block that no netlist holds")
    status, out = case_table(tmp_path, f"nokit_cell={box_gds(tmp_path / 'other.gds', 'nokit_cell')}")
    assert status == 1
    assert not out.exists()
    with pytest.raises(SystemExit):
        case_table(tmp_path, "inner")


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


def test_oversize_mim_stops_the_table(tmp_path, capsys):
    print("no table from a netlist with an oversize MIM device")
    out = tmp_path / "area.md"
    assert block_area.main(["--lef", str(CASES / "block_area.lef"), "--out", str(out),
                            "--layout", f"bank={box_gds(tmp_path / 'bank.gds', 'bank')}",
                            str(CASES / "mim_oversize.spice")]) == 1
    assert "MIM devices over the kit's limits" in capsys.readouterr().out
    assert not out.exists()
