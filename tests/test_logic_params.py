# Logic bench parameter files against ip/
import math
import os
import re
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tables"))
from block_area import number  # noqa: E402

CASES = ROOT / "tests" / "cases"
LOGIC_FILES = [CASES / f"logic_{corner}.params" for corner in ("tt", "slow", "slow_cold", "fast_hot")]
OFF_FILE = CASES / "logic_keys_off.params"
LIMITS = ROOT / "signoff" / "shrike.limits.toml"

# rppd of the kit. Sheet resistance rsh_rppd from libs.tech/ngspice/models/cornerRES.lib (res_typ, res_bcs,
# res_wcs). From resistors_mod.lib: the subcircuit rppd widens w by 0.006 um and its model res_rppd by
# xw = 0.006 um more, each end adds rc = rzspec / w with rzspec = 35e-6 ohm m, bends lengthen leff by
# 2 weff / kappa + ps, the body follows tc1 and tc2 and the ends tc1rc, from tnom = 27 C. These give
# ngspice's own 1605.2, 1748.4 and 1474.1 ohm for w = 4u, l = 24.5u at tt, slow_cold and fast_hot.
RPPD_SHEET = {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}
RPPD_WIDTH_OFFSET = 0.006e-6
RPPD_MODEL_WIDTH_OFFSET = 0.006e-6
RPPD_END = 35e-6
RPPD_KAPPA = 1.85
RPPD_BEND = 0.18e-6
RPPD_TC1 = 170e-6
RPPD_TC2 = 0.4e-6
RPPD_END_TC1 = -950e-6

# cap_cmim of the kit. Area density cap_carea from cornerCAP.lib (cap_typ 1.5 fF/um^2, cap_bcs 0.9 and
# cap_wcs 1.1 times that), and from capacitors_mod.lib (model cmim_core) the edge term CJSW = 40 aF/um
# and TC1, TC2 from TNOM = 27 C.
MIM_AREA = {"typ": 1.5e-15, "bcs": 0.9 * 1.5e-15, "wcs": 1.1 * 1.5e-15}
MIM_EDGE = 40e-18
MIM_TC1 = 3.6e-6
MIM_TC2 = 2e-9
TNOM = 27.0

# The blocks deck measures the filter by AC with the switches and junctions on its nodes, which moves
# the keys by 0.3% or less from the geometry on commit f6d2d0f, so 1% holds them and catches a device
# changed by more than that.
FILTER_TOLERANCE = 0.01

# The pump's design unit is ib_pump (10 uA by design of ip/bias.spice) times the unit source's share of
# the reference diode in ip/pump.spice. The blocks deck's unit is the charge a code unit delivers per
# second of phase offset, which carries the steering switches' charge and the flat reference's own
# spread, 2.12 to 2.34 uA against 2 uA over tt, slow_cold and fast_hot on commit f6d2d0f, so 25% holds
# these and catches a file whose unit is off by a third or more.
IB_PUMP = 10e-6
PUMP_TOLERANCE = 0.25

TITLE = re.compile(r"^# SHRIKE loop model parameters at ([a-z_]+) \(")
CHECKED = ("filter_r", "filter_c", "filter_cp", "icp_unit_up", "icp_unit_dn")


# Netlist reading

def devices(path, subckt):
    """Every instance of one subcircuit: (name, nodes, model, parameters); a plain C has model 'c'."""
    found = []
    inside = False
    for raw in Path(path).read_text().splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1] == subckt
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            continue
        name = words[0]
        if name[0] in "cC":
            found.append((name, words[1:3], "c", {"value": number(words[3], path)}))
        elif name[0] in "xX":
            positional = [word for word in words[1:] if "=" not in word]
            parameters = {}
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    parameters[key.lower()] = number(value, path)
            found.append((name, positional[:-1], positional[-1], parameters))
    if not found:
        raise ValueError(f"no devices in subcircuit {subckt} of {path}")
    return found


def rppd_ohm(parameters, passives, temp):
    width, length, bends = parameters["w"], parameters["l"], parameters.get("b", 0)
    width_eff = width + RPPD_WIDTH_OFFSET
    length_eff = (bends + 1) * length + (2 / RPPD_KAPPA * width_eff + RPPD_BEND) * bends
    delta = temp - TNOM
    squares = length_eff / (width_eff + RPPD_MODEL_WIDTH_OFFSET)
    body = RPPD_SHEET[passives] * squares * (1 + RPPD_TC1 * delta + RPPD_TC2 * delta ** 2)
    return body + 2 * RPPD_END / width * (1 + RPPD_END_TC1 * delta)


def cmim_farad(parameters, passives, temp):
    width_um, length_um = parameters["w"] * 1e6, parameters["l"] * 1e6
    delta = temp - TNOM
    plain = MIM_AREA[passives] * width_um * length_um + MIM_EDGE * 2 * (width_um + length_um)
    return plain * (1 + MIM_TC1 * delta + MIM_TC2 * delta ** 2)


def filter_values(path, passives, temp):
    """filter_r, filter_c and filter_cp from the geometry of the filter subcircuit."""
    parts = devices(path, "filter")
    resistors = [(nodes[:2], parameters) for _, nodes, model, parameters in parts if model == "rppd"]

    def capacitance(node):
        total = 0.0
        for _, nodes, model, parameters in parts:
            if sorted(nodes[:2]) != sorted([node, "vss"]):
                continue
            if model == "cap_cmim":
                total += cmim_farad(parameters, passives, temp)
            elif model == "c":
                total += parameters["value"]
        return total

    # Follow the zero resistor from vctrl to the integrating capacitor
    node, resistance, used = "vctrl", 0.0, []
    while True:
        ahead = [(nodes, parameters) for nodes, parameters in resistors if node in nodes and id(parameters) not in used]
        if len(ahead) != 1:
            raise ValueError(f"{len(ahead)} rppd from {node} in the filter, expected one series path")
        nodes, parameters = ahead[0]
        used.append(id(parameters))
        resistance += rppd_ohm(parameters, passives, temp)
        node = nodes[1] if nodes[0] == node else nodes[0]
        if capacitance(node) > 0:
            break
    return {"filter_r": resistance, "filter_c": capacitance(node), "filter_cp": capacitance("vctrl")}


def pump_units(path):
    """Design up and down unit currents from the mirror ratios of the pump subcircuit."""
    widths = {}
    lengths = {}
    for name, _, model, parameters in devices(path, "pump"):
        widths[name.lower()] = parameters.get("w")
        lengths[name.lower()] = parameters.get("l")
    for names in (("xref", "xdnsource0", "xuprefsource0"), ("xupdiode", "xupsource")):
        if len({lengths.get(name) for name in names}) != 1 or None in (widths.get(name) for name in names):
            raise ValueError(f"{', '.join(names)} are not a mirror of equal lengths in {path}")
    down = IB_PUMP * widths["xdnsource0"] / widths["xref"]
    up = IB_PUMP * widths["xuprefsource0"] / widths["xref"] * widths["xupsource"] / widths["xupdiode"]
    return {"icp_unit_up": up, "icp_unit_dn": down}


# Parameter files

def corner_conditions(corner):
    """Passives corner and temperature of one corner of the specification."""
    corners = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}
    if corner not in corners:
        raise ValueError(f"corner {corner} is not in {LIMITS.name}")
    entry = corners[corner]
    if entry.get("res", "typ") != entry.get("cap", "typ"):
        raise ValueError(f"corner {corner} mixes resistor and capacitor corners")
    return entry.get("res", "typ"), float(entry["temp"])


def read_keys(text):
    lines = text.splitlines()
    title = TITLE.match(lines[0]) if lines else None
    if not title:
        raise ValueError("the first line does not name the corner")
    keys = {}
    for line in lines:
        if line.startswith("#") or "=" not in line:
            continue
        key, value = (part.strip() for part in line.split("=", 1))
        if key in CHECKED:
            keys[key] = float(value)
    missing = [key for key in CHECKED if key not in keys]
    if missing:
        raise ValueError(f"no {', '.join(missing)}")
    return title.group(1), keys


def key_errors(text, filter_path=ROOT / "ip" / "filter.spice", pump_path=ROOT / "ip" / "pump.spice"):
    """Every checked key of a parameter file that is off its value from ip/, as 'key: why'."""
    corner, keys = read_keys(text)
    passives, temp = corner_conditions(corner)
    expected = filter_values(filter_path, passives, temp)
    errors = []
    for key, target in expected.items():
        if abs(keys[key] / target - 1) > FILTER_TOLERANCE:
            errors.append(f"{key}: {keys[key]:.5g} against {target:.5g} from {filter_path.name} at {corner}")
    for key, target in pump_units(pump_path).items():
        if abs(keys[key] / target - 1) > PUMP_TOLERANCE:
            errors.append(f"{key}: {keys[key]:.5g} against the design unit {target:.5g}")
    return errors


# Kit constants

def kit_text(name):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit's values cannot be read"
    return (Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / name).read_text()


def kit_section(text, section):
    match = re.search(rf"^\.LIB {section}\n(.*?)^\.ENDL", text, re.S | re.M | re.I)
    assert match, f"no section {section}"
    return match.group(1)


def test_constants_are_the_kits():
    print("rppd and cap_cmim constants against the kit's model files")
    resistors = kit_text("cornerRES.lib")
    for passives, sheet in RPPD_SHEET.items():
        found = re.search(r"rsh_rppd\s*=\s*([0-9.]+)", kit_section(resistors, f"res_{passives}"))
        assert found and float(found.group(1)) == sheet
    capacitors = kit_text("cornerCAP.lib")
    for passives, density in MIM_AREA.items():
        found = re.search(r"cap_carea\s*=\s*(?:([0-9.]+)\*)?1\.5E-15", kit_section(capacitors, f"cap_{passives}"))
        assert found and math.isclose(float(found.group(1) or 1) * 1.5e-15, density)
    model = kit_text("resistors_mod.lib")
    rppd = model[model.index(".subckt rppd"):model.index(".ends rppd")]
    for pattern in (r"weff=w\+0\.006e-6", r"xw=0\.006\b", r"rzspec=35e-6", r"kappa=1\.85", r"ps=0\.18e-6", r"rz=rzspec/w",
                    r"tc1=170e-6", r"tc2=0\.4e-6", r"tc1rc=-950e-6"):
        assert re.search(pattern, rppd), pattern
    assert "CJSW=40E-18" in kit_text("capacitors_mod.lib")
    assert "TC1=3.6E-6 TC2=2E-9 TNOM=27" in kit_text("capacitors_mod.lib")


# Known answers

FILTER = """* test filter
.subckt filter vctrl preset vdda vss
xr vctrl {mid} vss rppd w=2u l=20u b=0
{second}xc0 vcap vss cap_cmim w=10u l=10u
xc1 vss vcap cap_cmim w=10u l=10u
xcp vctrl vss cap_cmim w=5u l=4u
cw vctrl vss 1f
xoff tap vss cap_cmim w=50u l=50u
.ends filter
"""


def test_filter_values_from_geometry(tmp_path):
    print("filter values of a small netlist at tt")
    path = tmp_path / "filter.spice"
    path.write_text(FILTER.format(mid="vcap", second=""))
    found = filter_values(path, "typ", 27)
    assert found["filter_r"] == pytest.approx(260 * 20 / 2.012 + 2 * 17.5, rel=1e-9)
    assert found["filter_c"] == pytest.approx(2 * (100 * 1.5e-15 + 40 * 40e-18), rel=1e-9)
    assert found["filter_cp"] == pytest.approx(20 * 1.5e-15 + 18 * 40e-18 + 1e-15, rel=1e-9)


def test_filter_values_follow_the_corner(tmp_path):
    print("filter values at wcs and 125 C, and a resistor in two pieces")
    path = tmp_path / "filter.spice"
    path.write_text(FILTER.format(mid="vcap", second=""))
    hot = filter_values(path, "wcs", 125)
    body = 286 * 20 / 2.012 * (1 + 170e-6 * 98 + 0.4e-6 * 98 ** 2)
    assert hot["filter_r"] == pytest.approx(body + 2 * 17.5 * (1 - 950e-6 * 98), rel=1e-9)
    assert hot["filter_c"] == pytest.approx(2 * (165e-15 + 1.6e-15) * (1 + 3.6e-6 * 98 + 2e-9 * 98 ** 2), rel=1e-9)
    path.write_text(FILTER.format(mid="half", second="xr2 half vcap vss rppd w=2u l=20u b=0\n"))
    assert filter_values(path, "typ", 27)["filter_r"] == pytest.approx(2 * (260 * 20 / 2.012 + 2 * 17.5), rel=1e-9)


def test_filter_without_a_single_resistor_path_fails(tmp_path):
    print("a filter with two resistors from vctrl is refused")
    path = tmp_path / "filter.spice"
    path.write_text(FILTER.format(mid="vcap", second="xr2 vctrl vcap vss rppd w=2u l=20u b=0\n"))
    with pytest.raises(ValueError, match="2 rppd"):
        filter_values(path, "typ", 27)


def test_pump_design_unit_is_two_microamps():
    print("design unit of ip/pump.spice")
    units = pump_units(ROOT / "ip" / "pump.spice")
    assert units["icp_unit_up"] == pytest.approx(2e-6, rel=1e-9)
    assert units["icp_unit_dn"] == pytest.approx(2e-6, rel=1e-9)


# The committed files

@pytest.mark.parametrize("path", LOGIC_FILES, ids=lambda path: path.name)
def test_logic_parameter_files_match_ip(path):
    print(f"{path.name} against ip/filter.spice and ip/pump.spice")
    assert key_errors(path.read_text()) == []


def test_logic_parameter_files_are_generated():
    print("generated header of every logic parameter file, and a run named above every key")
    for path in LOGIC_FILES:
        corner = path.stem.removeprefix("logic_")
        lines = path.read_text().splitlines()
        assert lines[1] == "# generated by tables/make_logic_params.py; do not edit"
        assert lines[3].startswith("# Made by `python3 tables/make_logic_params.py --commit ")
        for index, line in enumerate(lines):
            if re.match(r"^[a-z_0-9]+ = ", line) and not line.startswith(("tune_band", "tune_measured")):
                assert re.match(rf"^# run \S+ \(model bench at {corner}, commit [0-9a-f]+\), ", lines[index - 1]), line


def test_the_first_cut_keys_fail():
    print(f"{OFF_FILE.name} must fail on every checked key")
    errors = key_errors(OFF_FILE.read_text())
    assert sorted(error.split(":")[0] for error in errors) == sorted(CHECKED)


@pytest.mark.parametrize("factor", [0.5, 2.0])
@pytest.mark.parametrize("key", CHECKED)
def test_each_key_is_checked(key, factor):
    print(f"{key} times {factor} in logic_tt.params")
    text = LOGIC_FILES[0].read_text()
    value = re.search(rf"^{key} = (\S+)$", text, re.M).group(1)
    changed = text.replace(f"{key} = {value}", f"{key} = {float(value) * factor!r}")
    assert [error.split(":")[0] for error in key_errors(changed)] == [key]


def test_the_corner_sets_the_passives():
    print("the same filter keys judged at another corner")
    text = (CASES / "logic_slow_cold.params").read_text()
    assert key_errors(text) == []
    relabelled = text.replace("parameters at slow_cold (", "parameters at fast_hot (", 1)
    assert {error.split(":")[0] for error in key_errors(relabelled)} >= {"filter_r", "filter_c"}


@pytest.mark.parametrize("text, message", [
    ("", "name the corner"),
    ("# SHRIKE loop model parameters at nokit (1.2 V, 27 C)\nfilter_r = 1600\n", "no filter_c"),
    ("# SHRIKE loop model parameters at hot (1.2 V, 27 C)\n" + "\n".join(f"{key} = 1" for key in CHECKED), "hot"),
])
def test_missing_or_garbled_input_fails(text, message):
    print(f"refused: {message}")
    with pytest.raises(ValueError, match=message):
        key_errors(text)
