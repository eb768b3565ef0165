# Tests of the devices drawn in ip/ against the kit's limits
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "tables"))
import block_area  # noqa: E402


def case_blocks(name):
    return block_area.read_blocks([CASES / name], {})


def test_every_mim_device_in_ip_is_within_the_kit_limits():
    print("cap_cmim devices of ip/*.spice against MIM.g and the pycell's 8 pF")
    paths = sorted((ROOT / "ip").glob("*.spice"))
    blocks = block_area.read_blocks(paths, block_area.read_lef(block_area.LEF))
    mim = [device for devices in blocks.values() for device in devices if device.kind == "mim"]
    print(f"{len(mim)} devices, largest {max(device.area_um2 for device in mim):.0f} um^2")
    assert len(mim) >= 58
    assert block_area.mim_violations(blocks) == []


def test_oversize_device_fails():
    print("one 76 um square among devices within the limit")
    violations = block_area.mim_violations(case_blocks("mim_oversize.spice"))
    print(violations)
    assert len(violations) == 2
    assert all(text.startswith("bank.xlarge:") for text in violations)
    assert "5776 um^2" in violations[0]


def test_device_over_the_pycell_value_fails():
    print("a 74 um square is within MIM.g at 5476 um^2 but 8.23 pF by the pycell")
    violations = block_area.mim_violations(case_blocks("mim_over_pycell.spice"))
    assert violations == ["bank.xsquare: 8.23 pF over the pycell's 8 pF"]


def test_pycell_value_at_the_filter_size():
    print("pycell capacitance of one 72.13 um square")
    device = block_area.Device("xc", "cap_cmim", "mim", 72.13, 72.13)
    # 72.14^2 * 1.5 fF + 4 * 72.14 * 40 aF
    assert block_area.mim_capacitance_pf(device) == pytest.approx(7.8178, abs=1e-4)


@pytest.mark.parametrize("name", ["mim_unreadable.spice", "mim_no_length.spice"])
def test_unreadable_device_fails(name):
    print(f"{name} must not be read")
    with pytest.raises(block_area.NetlistError):
        case_blocks(name)
