# Loop bench helpers
import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop_full.py")
loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop)


def test_pump_code_follows_the_register_formula():
    print("pump code from N and band")
    assert loop.pump_code(18, 5, icp_base=0, icp_scale=13, band_offset=56) == 13
    assert loop.pump_code(18, 19, icp_base=0, icp_scale=13, band_offset=56) == 17
    assert loop.pump_code(12, 0, icp_base=0, icp_scale=16, band_offset=32) == 6


def test_pump_code_adds_the_base():
    print("pump code intercept")
    assert loop.pump_code(18, 5, icp_base=4, icp_scale=13, band_offset=56) == 17
    assert loop.pump_code(12, 0, icp_base=62, icp_scale=16, band_offset=32) == 63


def test_icp_reset_fields_are_read_from_the_rtl(tmp_path):
    print("ICP reset fields from the register block")
    fields = loop.icp_reset_fields()
    assert set(fields) == {"icp_base", "icp_scale", "band_offset"}
    path = tmp_path / "pkg.sv"
    lines = ["  localparam logic [5:0] IcpBaseReset    = 6'd3;", "  localparam logic [7:0] IcpScaleReset   = 8'd40;",
             "  localparam logic [5:0] BandOffsetReset = 6'd15;"]
    path.write_text("\n".join(lines) + "\n")
    assert loop.icp_reset_fields(path) == {"icp_base": 3, "icp_scale": 40, "band_offset": 15}
    path.write_text("\n".join(lines[:2]) + "\n")
    with pytest.raises(ValueError):
        loop.icp_reset_fields(path)


def test_pump_code_is_clamped_to_one_and_sixty_three():
    print("pump code clamp")
    assert loop.pump_code(12, 0, icp_base=0, icp_scale=0, band_offset=0) == 1
    assert loop.pump_code(18, 31, icp_base=0, icp_scale=255, band_offset=63) == 63


def test_bits_are_lsb_first():
    print("band bits")
    assert loop.bits(18, 5) == [0, 1, 0, 0, 1]
    assert loop.bits(1, 5) == [1, 0, 0, 0, 0]


def test_timing_puts_the_reference_ahead_of_the_second_feedback_edge():
    print("start-up timing")
    first, period = 157.3e-9, 20.4e-9
    t_ref, t_release, t_gate = loop.timing(first, period)
    compare = first + period - loop.PHASE_ERROR
    periods = (compare - t_ref) / loop.T_REF
    assert math.isclose(periods, round(periods), abs_tol=1e-6)
    assert loop.T_REF_EARLIEST <= t_ref < loop.T_REF_EARLIEST + loop.T_REF
    assert compare - 1e-9 < t_release < compare
    assert t_gate > t_release


def test_netlist_text_fails_on_a_missing_block(tmp_path, capsys):
    print("stand-in for a block the netlist lacks")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ring vreg b0 b1 b2 b3 b4 out vss\n.ends ring\n")
    with pytest.raises(SystemExit):
        loop.netlist_text(netlist, ["pump"])


def test_netlist_text_swaps_one_block(tmp_path):
    print("stand-in swap")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt gate clk gate_en clr clk_out vddd vss\nxn a b c d sg13_lv_nmos\n.ends gate\n")
    text = loop.netlist_text(netlist, ["gate"])
    assert "sg13_lv_nmos" not in text
    assert text.count(".subckt gate ") == 1


def test_value_reads_the_last_print_and_fails_without_one():
    print("printed values")
    assert loop.value("frequency = 1e9\nfrequency = 9.0e+08\n", "frequency") == 9.0e8
    with pytest.raises(SystemExit):
        loop.value("tfirst = 1e-9\n", "frequency")


def test_transistor_figures_keep_their_names():
    print("figure names of the transistor run")
    figures = [("locked", "1"), ("spur_dbc", "-39.1")]
    assert loop.figure_lines(figures, []) == ["locked = 1", "spur_dbc = -39.1"]


def test_stand_in_figures_are_named_as_such():
    print("figure names of the stand-in run")
    lines = loop.figure_lines([("locked", "1"), ("power_mw", "4.860")], ["ring", "pump"])
    printed = [line for line in lines if not line.startswith("info: ")]
    assert printed == ["standin_locked = 1", "standin_power_mw = 4.860"]
    sources = [line for line in lines if line.startswith("info: ")]
    assert len(sources) == 2
    assert all("behavioural stand-ins for ring, pump, not a transistor figure" in line for line in sources)
