"""Tests of the ring layout script"""

import pathlib
import subprocess
import sys

import gdstk
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "ring.py"
NETLIST = ROOT / "ip" / "ring.spice"
METALS = {8, 10, 30, 50, 67, 126}


def draw(tmp_path, netlist):
    out = tmp_path / "ring.gds"
    print(f"drawing {netlist} into {out}")
    result = subprocess.run([sys.executable, str(SCRIPT), "--netlist", str(netlist), "--out", str(out)],
                            capture_output=True, text=True, cwd=ROOT)
    return result, out


def subckt_ports(path):
    for line in path.read_text().splitlines():
        if line.lower().startswith(".subckt"):
            return line.split()[2:]
    raise AssertionError(f"no .subckt line in {path}")


def test_every_port_labelled_on_metal(tmp_path):
    result, out = draw(tmp_path, NETLIST)
    assert result.returncode == 0, result.stderr
    library = gdstk.read_gds(str(out))
    tops = library.top_level()
    assert [cell.name for cell in tops] == ["ring"]
    top = tops[0]
    labels = {label.text: label for label in top.labels}
    for port in subckt_ports(NETLIST):
        assert port in labels, f"port {port} has no label"
        label = labels[port]
        assert label.layer in METALS
        pins = [polygon for polygon in top.polygons
                if polygon.layer == label.layer and polygon.datatype == label.texttype
                and polygon.contain(label.origin)]
        assert pins, f"label {port} is not on a pin shape"


def test_devices_follow_the_netlist(tmp_path):
    result, out = draw(tmp_path, NETLIST)
    assert result.returncode == 0, result.stderr
    count = sum(1 for line in NETLIST.read_text().splitlines() if line.startswith("X"))
    assert f"{count} devices" in result.stdout
    top = gdstk.read_gds(str(out)).top_level()[0]
    mim = [polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == (36, 0)]
    areas = sorted(round(polygon.area(), 1) for polygon in mim)
    # 6 um wide plates, l rounded to 10 nm
    assert areas[:3] == [27.4, 27.4, 27.4]
    assert areas[-3:] == [464.9, 464.9, 464.9]


def test_ideal_capacitor_refused(tmp_path):
    netlist = tmp_path / "ring_wire_estimate.spice"
    text = NETLIST.read_text().replace(".ends ring", "Cwout out vss 8f\n.ends ring")
    netlist.write_text(text)
    result, out = draw(tmp_path, netlist)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert "Cwout is no kit device" in result.stderr
    assert not out.exists()


def test_missing_port_fails(tmp_path):
    netlist = tmp_path / "ring_extra_port.spice"
    text = NETLIST.read_text().replace(".subckt ring vreg", ".subckt ring vreg trim", 1)
    netlist.write_text(text)
    result, out = draw(tmp_path, netlist)
    assert result.returncode != 0
    assert "ports without a label: trim" in result.stderr
    assert not out.exists()


def test_missing_device_fails(tmp_path):
    netlist = tmp_path / "ring_no_keeper.spice"
    lines = [line for line in NETLIST.read_text().splitlines() if not line.startswith("Xmh2_3 ")]
    netlist.write_text("\n".join(lines) + "\n")
    result, _ = draw(tmp_path, netlist)
    assert result.returncode != 0
    assert "no device Xmh2_3" in result.stderr


def test_switch_too_wide_for_its_column_fails(tmp_path):
    netlist = tmp_path / "ring_wide_switch.spice"
    lines = []
    for line in NETLIST.read_text().splitlines():
        if line.startswith("Xms1_4 "):
            line = line.replace("ng=12", "ng=20")
        lines.append(line)
    netlist.write_text("\n".join(lines) + "\n")
    result, _ = draw(tmp_path, netlist)
    assert result.returncode != 0
    assert "Xms1_4 with 20 fingers does not fit its column" in result.stderr
