# Checks of the gm/ID and inverter delay tables

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tables"))
import make_tables  # noqa: E402

TABLES = os.path.dirname(os.path.abspath(make_tables.__file__))
BOLTZMANN_OVER_Q = 8.617333e-5
TEMPERATURES = {"tt": 27, "slow": 125, "fast": -40}


def load(name, columns):
    print(f"reading {name}")
    return make_tables.read_table(os.path.join(TABLES, name), columns)


@pytest.fixture(scope="module", params=["nmos", "pmos"])
def gmid(request):
    return request.param, load(f"gmid_{request.param}.csv", make_tables.GMID_COLUMNS)


@pytest.fixture(scope="module")
def delay():
    return load("inverter_delay.csv", make_tables.DELAY_COLUMNS)


def curves(table):
    for corner in make_tables.CORNERS:
        for length in make_tables.LENGTHS_UM:
            select = (table["corner"] == corner) & (table["l_um"] == length)
            yield corner, length, select


# Committed tables

def test_gmid_grid_is_complete(gmid):
    device, table = gmid
    expected_vgs = np.round(np.arange(0, 1.2 + 1e-9, 0.025), 3)
    for corner, length, select in curves(table):
        assert np.array_equal(table["vgs"][select], expected_vgs), (device, corner, length)


def test_gmid_below_thermal_limit(gmid):
    device, table = gmid
    for corner, length, select in curves(table):
        limit = 1 / (BOLTZMANN_OVER_Q * (TEMPERATURES[corner] + 273.15))
        values = table["gm_id"][select]
        assert np.all(values > 0) and np.all(values < limit), (device, corner, length)
    tt = table["corner"] == "tt"
    assert table["gm_id"][tt].max() < 40


def test_current_rises_with_vgs(gmid):
    device, table = gmid
    for corner, length, select in curves(table):
        assert np.all(np.diff(table["id_per_w"][select]) > 0), (device, corner, length)


def test_strong_inversion_figures(gmid):
    device, table = gmid
    for corner in make_tables.CORNERS:
        top = (table["corner"] == corner) & (table["vgs"] == 1.2)
        assert np.all(np.diff(table["id_per_w"][top]) < 0), (device, corner)
        assert np.all(np.diff(table["ft_ghz"][top]) < 0), (device, corner)
        assert 20e-6 < table["id_per_w"][top][0] < 1e-3, (device, corner)
        assert 5 < table["ft_ghz"][top][0] < 200, (device, corner)
    assert np.all(table["gds_id"] > 0)


def test_nmos_stronger_than_pmos():
    nmos = load("gmid_nmos.csv", make_tables.GMID_COLUMNS)
    pmos = load("gmid_pmos.csv", make_tables.GMID_COLUMNS)
    top = nmos["vgs"] == 1.2
    assert np.all(nmos["id_per_w"][top] > 1.5 * pmos["id_per_w"][top])


def test_delay_corners_are_ordered(delay):
    keys = ["l_um", "wn_um", "load_ff", "vdd"]
    by_corner = {}
    for corner in make_tables.CORNERS:
        select = delay["corner"] == corner
        cases = zip(*(delay[key][select] for key in keys))
        by_corner[corner] = dict(zip(cases, delay["delay_ps"][select]))
    assert len(by_corner["tt"]) == 72
    for case, typical in by_corner["tt"].items():
        assert by_corner["fast"][case] < typical < by_corner["slow"][case], case


def test_delay_trends(delay):
    for corner in make_tables.CORNERS:
        for length in make_tables.INVERTER_LENGTHS_UM:
            for wn, _ in make_tables.INVERTER_SIZES_UM:
                select = (delay["corner"] == corner) & (delay["l_um"] == length) & (delay["wn_um"] == wn)
                grid = delay["delay_ps"][select].reshape(len(make_tables.SUPPLIES), len(make_tables.LOADS_FF))
                assert np.all(np.diff(grid, axis=0) < 0), (corner, length, wn)
                assert np.all(np.diff(grid, axis=1) > 0), (corner, length, wn)
    assert 5 < delay["delay_ps"].min() and delay["delay_ps"].max() < 5000


# Parser

COLUMNS = make_tables.DELAY_COLUMNS
GOOD = [make_tables.MARKER, ",".join(COLUMNS),
        "tt,0.13,1,2,5,1.2,15.5",
        "slow,0.26,4,8,80,0.65,1289.6"]


def write(tmp_path, lines):
    path = tmp_path / "table.csv"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_parser_reads_known_values(tmp_path):
    table = make_tables.read_table(write(tmp_path, GOOD), COLUMNS)
    assert list(table["corner"]) == ["tt", "slow"]
    assert list(table["wn_um"]) == [1, 4] and list(table["wp_um"]) == [2, 8]
    assert list(table["vdd"]) == [1.2, 0.65]
    assert list(table["delay_ps"]) == [15.5, 1289.6]


def test_writer_round_trip(tmp_path):
    path = str(tmp_path / "round.csv")
    rows = [line.split(",") for line in GOOD[2:]]
    make_tables.write_table(path, COLUMNS, rows, "a note")
    assert open(path).read().splitlines() == GOOD[:1] + ["# a note"] + GOOD[1:]
    table = make_tables.read_table(path, COLUMNS)
    assert list(table["delay_ps"]) == [15.5, 1289.6]


@pytest.mark.parametrize("lines", [
    [],
    GOOD[1:],
    [GOOD[0], "corner,l_um,wp_um,wn_um,load_ff,vdd,delay_ps"] + GOOD[2:],
    GOOD[:2],
    GOOD[:3] + ["slow,0.26,4,8,80,0.65"],
    GOOD[:3] + ["slow,0.26,4,8,80,0.65,12.0,3"],
    GOOD[:3] + ["slow,0.26,4,8,80,0.65,abc"],
    GOOD[:3] + ["slow,0.26,4,8,80,0.65,nan"],
    GOOD[:3] + ["typical,0.26,4,8,80,0.65,12.0"],
], ids=["empty", "no-marker", "swapped-header", "no-rows", "short-row", "long-row",
        "text", "nan", "corner"])
def test_parser_rejects_garbled(tmp_path, lines):
    with pytest.raises(ValueError):
        make_tables.read_table(write(tmp_path, lines), COLUMNS)


def test_parser_rejects_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        make_tables.read_table(str(tmp_path / "absent.csv"), COLUMNS)


def test_sweep_reader(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep a b\n 0.0 1e-6 2e-6\n 0.1 3e-6 4e-6\n")
    data = make_tables.read_wrdata(str(path), 3)
    assert data.shape == (2, 3) and data[1, 2] == 4e-6
    with pytest.raises(ValueError):
        make_tables.read_wrdata(str(path), 4)
    path.write_text(" v-sweep a b\n 0.0 1e-6 2e-6\n 0.1 3e-6\n")
    with pytest.raises(ValueError):
        make_tables.read_wrdata(str(path), 3)
