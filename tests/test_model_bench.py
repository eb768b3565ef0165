# Model bench helpers
import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)
noise = bench.model_noise


def kicked_edges(gamma, period=1e-9, kicks=24, spacing=6, charge=1e-15, q_max=1e-13, start=3):
    """Rising edges of an ideal oscillator whose phase jumps by gamma(x) * charge / q_max at each kick."""
    times = np.array([(start + k * spacing + (k + 0.5) / kicks) * period for k in range(kicks)])

    # Each kick lands on the phase that the earlier kicks left
    jumps = np.zeros(kicks)
    for k, kick in enumerate(times):
        phase = (2 * math.pi * (kick / period) + jumps[:k].sum()) % (2 * math.pi)
        jumps[k] = gamma(phase) * charge / q_max
    count = start + kicks * spacing + 4
    edges = []
    for n in range(count):
        nominal = n * period
        advance = jumps[times < nominal].sum()
        edges.append(nominal - advance * period / (2 * math.pi))
    return np.array(edges), times, charge, q_max


def test_isf_of_a_sine_matches_its_closed_form():
    print("ISF of a sine oscillator from kicks")
    edges, kicks, charge, q_max = kicked_edges(lambda x: -np.sin(x))
    isf = noise.impulse_sensitivity(edges, kicks, charge, q_max)
    assert np.allclose(isf.gamma, -np.sin(isf.phase), atol=1e-6)
    assert isf.rms == pytest.approx(1 / math.sqrt(2), rel=1e-3)
    assert abs(isf.dc) < 1e-3


def test_isf_keeps_its_mean_and_sign():
    print("ISF mean and sign")
    edges, kicks, charge, q_max = kicked_edges(lambda x: 0.3 - np.sin(x))
    isf = noise.impulse_sensitivity(edges, kicks, charge, q_max)
    assert isf.dc == pytest.approx(0.3, rel=1e-3)
    assert isf.rms == pytest.approx(math.sqrt(0.09 + 0.5), rel=1e-3)

    # A positive kick where Gamma is positive makes the later edges early
    late = noise.impulse_sensitivity(edges, kicks, -charge, q_max)
    assert late.dc == pytest.approx(-0.3, rel=1e-3)


def test_isf_refuses_kicks_that_miss_part_of_the_cycle():
    print("ISF with kicks bunched in a third of the cycle")
    edges, kicks, charge, q_max = kicked_edges(lambda x: -np.sin(x))
    bunched = kicks - ((kicks / 1e-9) % 1.0) * 1e-9 + np.linspace(0.1, 0.4, kicks.size) * 1e-9
    with pytest.raises(ValueError):
        noise.impulse_sensitivity(edges, bunched, charge, q_max)


def test_isf_needs_edges_on_both_sides_of_every_kick():
    print("ISF with a kick too close to the next")
    edges, kicks, charge, q_max = kicked_edges(lambda x: -np.sin(x))
    kicks = kicks.copy()
    kicks[5] = kicks[6] - 1.5e-9
    with pytest.raises(ValueError):
        noise.impulse_sensitivity(edges, kicks, charge, q_max)
    with pytest.raises(ValueError):
        noise.impulse_sensitivity(edges[:5], kicks, charge, q_max)


def test_ring_white_noise_matches_the_phase_noise_formula():
    print("ring white frequency noise against L = Gamma_rms^2 i^2 / (2 q^2 dw^2)")
    phase = np.linspace(0, 2 * math.pi, 64, endpoint=False)
    q_max, current = 1e-13, 4e-23
    isf = noise.Isf(phase, -np.sin(phase), q_max, 1e-9, phase)
    fm_white, fm_flicker = noise.ring_frequency_noise(isf, np.full(64, current), np.zeros(64), 1)
    offset = 1e6
    expected = 0.5 * current / (2 * q_max ** 2 * (2 * math.pi * offset) ** 2)
    assert fm_white / (2 * offset ** 2) == pytest.approx(expected, rel=1e-9)
    assert fm_flicker == 0


def test_ring_noise_adds_the_nodes_and_takes_flicker_through_the_mean():
    print("ring noise of three equal nodes")
    phase = np.linspace(0, 2 * math.pi, 30, endpoint=False)
    isf = noise.Isf(phase, np.full(30, 0.5), 1e-12, 1e-9, phase)
    fm_white, fm_flicker = noise.ring_frequency_noise(isf, np.full(30, 1e-22), np.full(30, 4e-18), 3)
    assert fm_white == pytest.approx(3 * 0.25 * 1e-22 / 1e-24 / (4 * math.pi ** 2), rel=1e-9)
    assert fm_flicker == pytest.approx(3 * (0.5 / 1e-12 * 2e-9) ** 2 / (4 * math.pi ** 2), rel=1e-9)

    # An ISF of zero mean upconverts no flicker
    sine = noise.Isf(phase, np.sin(phase), 1e-12, 1e-9, phase)
    assert noise.ring_frequency_noise(sine, np.zeros(30), np.full(30, 4e-18), 3)[1] < 1e-12 * fm_flicker


def test_white_and_flicker_fit():
    print("white plus 1/f fit")
    f = np.logspace(3, 8, 21)
    white, flicker = noise.fit_white_flicker(f, 1e-20 + 1e-16 / f)
    assert white == pytest.approx(1e-20, rel=1e-6)
    assert flicker == pytest.approx(1e-16, rel=1e-6)
    assert noise.fit_white_flicker(f, np.full(21, 3e-18)) == pytest.approx((3e-18, 0), abs=1e-24)
    with pytest.raises(ValueError):
        noise.fit_white_flicker(f, 1e-20 + 1e-16 * f)
    with pytest.raises(ValueError):
        noise.fit_white_flicker(f[:2], [1, 2])


def test_noise_conversions():
    print("4kTR and spectrum squares")
    assert noise.resistor_noise(1e3, 300) == pytest.approx(1.6567788e-17, rel=1e-6)
    assert noise.spectrum_density([2e-9]) == pytest.approx([4e-18])
    with pytest.raises(ValueError):
        noise.resistor_noise(1e3, 0)
    with pytest.raises(ValueError):
        noise.spectrum_density([float("nan")])


@pytest.mark.parametrize("values, kind, expected", [
    ({12: 1.5, 13: 2.0, 14: 1.7}, max, (13, 2.0)),
    ({14: 1.7, 13: 2.0, 12: 1.5}, max, (13, 2.0)),
    ({12: 1.5, 13: 2.0, 14: 1.7}, min, (12, 1.5)),
    ({14: 1.7, 13: 2.0, 12: 1.5}, min, (12, 1.5)),
])
def test_worst_over_n(values, kind, expected):
    print("worst N in both orders")
    assert bench.worst(values, kind) == expected


def test_worst_over_n_refuses_a_missing_value():
    print("worst N with a missing value")
    with pytest.raises(ValueError):
        bench.worst({12: 1.5, 13: None})
    with pytest.raises(ValueError):
        bench.worst({12: float("nan"), 13: 1.0})
    with pytest.raises(ValueError):
        bench.worst({})


def test_nearest_band_in_both_orders():
    print("band nearest N*fref")
    point = bench.loop.TunePoint
    slow_first = {0: point(0.77, 960e6, 0.77, 1e-3), 1: point(0.77, 905e6, 0.77, 1e-3),
                  2: point(0.77, 870e6, 0.77, 1e-3)}
    assert bench.nearest_band(slow_first, 18) == 1
    assert bench.nearest_band(dict(reversed(list(slow_first.items()))), 18) == 1
    assert bench.nearest_band(slow_first, 12) == 2


def test_candidate_bands_take_both_sides_of_a_tie():
    print("bands either side of N*fref")
    point = bench.loop.TunePoint
    bands = {0: point(0.77, 960e6, 0.77, 1e-3), 1: point(0.77, 905e6, 0.77, 1e-3), 2: point(0.77, 896e6, 0.77, 1e-3),
             3: point(0.77, 860e6, 0.77, 1e-3)}
    assert bench.candidate_bands(bands, 18) == {1, 2}
    assert bench.candidate_bands(dict(reversed(list(bands.items()))), 18) == {1, 2}
    assert bench.candidate_bands(bands, 19) == {0}
    assert bench.candidate_bands(bands, 12) == {3}
    assert bench.candidate_bands(bands, 20) == {0}


def test_model_figures_reader():
    print("model output reader")
    figures, rows = noise.read_figures("fc_mhz = 2.1\npm_deg = 61.5\n", ["fc_mhz", "pm_deg"])
    assert figures == {"fc_mhz": 2.1, "pm_deg": 61.5}
    text = "jitter_ps = 4.2\noffset_hz = 1e4 closed_loop_db = 0.1 phase_noise_dbc = -95\n"
    figures, rows = noise.read_figures(text, ["jitter_ps"], "offset_hz")
    assert rows == [{"offset_hz": 1e4, "closed_loop_db": 0.1, "phase_noise_dbc": -95.0}]
    figures, _ = noise.read_figures("shrike_model: locked at 3.1 us\nfc_mhz = 2.1\n", ["fc_mhz"])
    assert figures == {"fc_mhz": 2.1}
    for garbled in ["", "fc_mhz = \n", "fc_mhz = abc\n", "locked at 3.1 us\nfc_mhz = 2.1\n", "fc_mhz = 2\nfc_mhz = 3\n", "fc_mhz 2\n",
                    "fc_mhz = nan\n", "offset_hz = 1 a = 2\n"]:
        with pytest.raises(ValueError):
            noise.read_figures(garbled, ["fc_mhz"])


def test_spectrum_table_reader():
    print("noise mode table reader")
    columns = ["offset_hz", "sphi_sim_dbc_hz", "sphi_model_dbc_hz"]
    table = noise.read_spectrum_table("cycles = 10\noffset_hz sphi_sim_dbc_hz sphi_model_dbc_hz\n1e4 -80 -81\n"
                                      "1e5 -100 -100.5\n", columns)
    assert table.shape == (2, 3)
    for garbled in ["", "offset_hz sphi\n1 2\n", "offset_hz sphi_sim_dbc_hz sphi_model_dbc_hz\n1 2 x\n3 4 5\n",
                    "offset_hz sphi_sim_dbc_hz sphi_model_dbc_hz\n1 2 3\n"]:
        with pytest.raises(ValueError):
            noise.read_spectrum_table(garbled, columns)


def test_noise_check_over_a_decade():
    print("simulated against phase-domain spectrum")
    table = np.array([[1e3, float("nan"), -60], [1e4, -80, -81], [3e4, -90, -88.5], [1e5, -100, -100.2]])
    assert noise.noise_check_db(table) == pytest.approx(1.5)
    with pytest.raises(ValueError):
        noise.noise_check_db(table[:3])
    with pytest.raises(ValueError):
        noise.noise_check_db(np.zeros((0, 3)))


def test_deck_values_fail_on_a_missing_or_garbled_value():
    print("deck output reader")
    assert bench.deck_values("x\nfrequency_0 = 1.2e9\n", ["frequency_0"]) == [1.2e9]
    for output in ["", "frequency_0 = \n", "frequency_1 = 1e9\n", "frequency_0 = 1e9\nfrequency_0 = 2e9\n"]:
        with pytest.raises(SystemExit):
            bench.deck_values(output, ["frequency_0"])


def test_noise_spectrum_reader_fails_on_a_missing_or_garbled_file(tmp_path):
    print("wrdata noise spectrum reader")
    path = tmp_path / "noise.txt"
    with pytest.raises(SystemExit):
        bench.read_spectrum(path, "onoise_spectrum")
    path.write_text("")
    with pytest.raises(SystemExit):
        bench.read_spectrum(path, "onoise_spectrum")
    path.write_text("frequency onoise_spectrum\n1e3 abc\n1e4 2e-9\n")
    with pytest.raises(SystemExit):
        bench.read_spectrum(path, "onoise_spectrum")
    path.write_text("frequency onoise_spectrum\n1e3 3e-9\n1e4 2e-9\n")
    f, density = bench.read_spectrum(path, "onoise_spectrum")
    assert density == pytest.approx([9e-18, 4e-18])


def test_parameter_file_round_trip_and_refusals(tmp_path):
    print("parameter file writer and reader")
    path = tmp_path / "model.params"
    entries = [("f_ref", 50e6, "specification"), ("ref_noise", -150.0, "assumed")]
    bench.write_params(path, "test", entries, [0.65, 0.9], {3: [6e8, 9e8]}, "tune decks")
    found = noise.read_params(path)
    assert found["f_ref"] == [50e6] and found["tune_band"] == [[3, 6e8, 9e8]]
    assert "tune_measured" not in found
    bench.write_params(path, "test", entries, [0.65, 0.8, 0.9], {3: [6e8, 8e8, 9e8], 4: [5e8, 7e8, 8e8]},
                       "tune decks", {3: [0, 1, 1], 4: [1, 1, 0]})
    found = noise.read_params(path)
    assert found["tune_measured"] == [[3, 0, 1, 1], [4, 1, 1, 0]]
    for marks in ({3: [0, 1]}, {3: [0, 2, 1]}, {5: [1, 1, 1]}):
        with pytest.raises(ValueError):
            bench.write_params(path, "test", entries, [0.65, 0.8, 0.9], {3: [6e8, 8e8, 9e8]}, "tune", marks)
    with pytest.raises(ValueError):
        bench.write_params(path, "test", [("f_reference", 50e6, "x")], [0.65, 0.9], {}, "tune")
    with pytest.raises(ValueError):
        bench.write_params(path, "test", [("f_ref", float("nan"), "x")], [0.65, 0.9], {}, "tune")
    for text in ["", "f_ref = 5e7\nf_ref = 5e7\n", "f_ref 5e7\n", "f_ref = fifty\n"]:
        path.write_text(text)
        with pytest.raises(ValueError):
            noise.read_params(path)
    with pytest.raises(ValueError):
        noise.read_params(tmp_path / "absent.params")


def test_register_resets_from_the_rtl(tmp_path):
    print("ICP reset values from the register block")
    assert bench.register_resets() == {"icp_base": 11, "icp_scale": 14, "band_offset": 17}
    path = tmp_path / "pkg.sv"
    path.write_text("  localparam logic [5:0] IcpBaseReset = 6'd10;\n  localparam logic [7:0] IcpScaleReset = 8'd8;\n")
    with pytest.raises(ValueError):
        bench.register_resets(path)
    with pytest.raises(ValueError):
        bench.register_resets(tmp_path / "absent.sv")


def test_header_at_another_temperature(tmp_path):
    print("header at the other temperature end")
    header = tmp_path / "header.spice"
    header.write_text("* nokit\n.lib x mos_ss\n.temp 125\n.param vdd=1.14\n")
    text = Path(bench.header_at(header, -40, tmp_path / "other.spice")).read_text()
    assert ".temp -40" in text and ".temp 125" not in text
    header.write_text(".temp 27\n.temp 125\n")
    with pytest.raises(SystemExit):
        bench.header_at(header, -40, tmp_path / "other.spice")
    assert bench.other_temperature(125) == -40 and bench.other_temperature(27) == 125
    assert bench.other_temperature(-40) == 125


def test_stage_input_of_the_ring(tmp_path):
    print("input of the ring's output stage")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ring vreg band0 band1 band2 band3 band4 out vss\n"
                       "Xmn3 out n2 vss vss sg13_lv_nmos w=1u l=0.13u\n"
                       "Xmp3 out n2 vreg vreg sg13_lv_pmos w=2u l=0.13u\n"
                       "Xc3 out b3 cap_cmim w=6u l=5u\n"
                       "Xms3 b3 band0 vss vss sg13_lv_nmos w=2u l=0.13u\n.ends ring\n")
    assert bench.stage_input(netlist) == "n2"
    netlist.write_text(".subckt ring vreg band0 band1 band2 band3 band4 out vss\n.ends ring\n")
    with pytest.raises(SystemExit):
        bench.stage_input(netlist)


def test_register_code_follows_the_register_formula():
    print("pump code from N and band")
    assert bench.register_code(18, 5, {"icp_base": 0, "icp_scale": 13, "band_offset": 56}) == 13
    assert bench.register_code(12, 0, {"icp_base": 4, "icp_scale": 16, "band_offset": 32}) == 10
    assert bench.register_code(12, 0, {"icp_base": 0, "icp_scale": 0, "band_offset": 0}) == 1
    assert bench.register_code(18, 31, {"icp_base": 63, "icp_scale": 255, "band_offset": 63}) == 63


def test_window_points_hold_the_preset_and_the_ends():
    print("window points")
    assert bench.window_points(0.7734) == pytest.approx([0.65, 0.7333333, 0.7734, 0.8166667, 0.9])
    assert bench.window_points(0.74) == pytest.approx([0.65, 0.74, 0.8166667, 0.9])


@pytest.mark.parametrize("kept", [5, 9])
def test_window_sweep_steps_on_the_shape_except_kept_rows(monkeypatch, tmp_path, kept):
    print(f"window sweep steps with band {kept} kept on its plausible range")
    preset = 0.78
    at_preset = {band: bench.loop.TunePoint(preset, 1e9 * (1 - 0.02 * band), preset + 0.05, 1e-3)
                 for band in range(4, 11)}
    runs = []

    def fake_sweep(folder, name, header, vdd, points, cycles):
        runs.append(list(points))
        return [bench.loop.TunePoint(point.vctrl, at_preset[point.band].frequency
                                     * math.exp(5 * (point.vctrl - preset)), point.vctrl + 0.05, 1e-3)
                for point in points]

    monkeypatch.setattr(bench, "run_sweep", fake_sweep)
    window, rows = bench.window_sweep(tmp_path, "tune_window", "h", 1.2, preset, at_preset, {4, 7, 10}, {5, 9},
                                      {kept}, {10})
    assert sorted(rows) == [4, 5, 7, 9, 10]
    vctrls = bench.window_points(preset)
    near = vctrls[vctrls.index(preset) - 1:vctrls.index(preset) + 2]
    assert [point.vctrl for point in rows[7]] == pytest.approx(vctrls)
    assert [point.vctrl for point in rows[10]] == pytest.approx(vctrls)
    for band in (4, 5, 9):
        assert [point.vctrl for point in rows[band]] == pytest.approx(near)
    first, others = runs[0], [point for run in runs[1:] for point in run]
    assert {point.band for point in first} == {7}
    for point in first:
        assert point.t_max == pytest.approx(1 / (bench.STEPS_WINDOW * point.f_high))
    for point in others:
        expected = at_preset[point.band].frequency * math.exp(5 * (point.vctrl - preset))
        if point.band == kept:
            assert point.t_max == pytest.approx(1 / (bench.STEPS_WINDOW * point.f_high))
        else:
            assert point.t_max == pytest.approx(1 / (bench.STEPS_WINDOW * (1 + bench.MARGIN_SHAPE) * expected))
            assert point.t_max > 1 / (bench.STEPS_WINDOW * point.f_high)
    assert {point.band for point in others if point.band == kept}


def test_table_scales_bands_measured_at_the_preset_alone():
    print("tuning table rows")
    point = bench.loop.TunePoint
    rows = {4: [point(0.65, 500e6, 0.651, 1e-3), point(0.77, 800e6, 0.771, 2e-3), point(0.9, 1000e6, 0.901, 3e-3)]}
    at_preset = {3: point(0.77, 840e6, 0.771, 2e-3), 4: rows[4][1]}
    table = bench.Table(0.77, at_preset, [0.65, 0.77, 0.9], rows)
    vreg, lines, scaled = table.band_lines(table.reg_offset())
    assert vreg == pytest.approx([0.651, 0.771, 0.901])
    assert lines[4] == pytest.approx([500e6, 800e6, 1000e6])
    assert lines[3] == pytest.approx([525e6, 840e6, 1050e6])
    assert scaled == [(3, 0.65, 4), (3, 0.9, 4)]
    assert table.measured() == {3: [0, 1, 0], 4: [1, 1, 1]}


def test_table_takes_each_point_from_the_nearest_row_that_holds_it():
    print("tuning table points from the nearest row that measured them")
    point = bench.loop.TunePoint
    rows = {4: [point(0.65, 500e6, 0.651, 1e-3), point(0.77, 800e6, 0.771, 2e-3), point(0.9, 1000e6, 0.901, 3e-3)],
            6: [point(0.77, 700e6, 0.771, 2e-3), point(0.9, 910e6, 0.901, 3e-3)],
            8: [point(0.65, 390e6, 0.651, 1e-3), point(0.77, 600e6, 0.771, 2e-3)]}
    at_preset = {5: point(0.77, 750e6, 0.771, 2e-3), 7: point(0.77, 650e6, 0.771, 2e-3),
                 **{band: row[-1] if band == 8 else row[1 if band == 4 else 0] for band, row in rows.items()}}
    table = bench.Table(0.77, at_preset, [0.65, 0.77, 0.9], rows)
    _, lines, scaled = table.band_lines(0)
    assert lines[6] == pytest.approx([700e6 * 500 / 800, 700e6, 910e6])
    assert lines[8] == pytest.approx([390e6, 600e6, 600e6 * 910 / 700])
    assert lines[7] == pytest.approx([650e6 * 390 / 600, 650e6, 650e6 * 910 / 700])
    assert lines[5] == pytest.approx([750e6 * 500 / 800, 750e6, 750e6 * 1000 / 800])
    assert (7, 0.65, 8) in scaled and (7, 0.9, 6) in scaled and (5, 0.65, 4) in scaled and (5, 0.9, 4) in scaled
    assert table.measured() == {4: [1, 1, 1], 5: [0, 1, 0], 6: [0, 1, 1], 7: [0, 1, 0], 8: [1, 1, 0]}


def shape_window(preset=0.78, bands=range(4, 11)):
    at_preset = {band: bench.loop.TunePoint(preset, 1e9 * (1 - 0.02 * band), preset + 0.05, 1e-3) for band in bands}
    vctrls = bench.window_points(preset)
    shape = {vctrl: math.exp(5 * (vctrl - preset)) for vctrl in vctrls}
    return bench.Window(vctrls, preset, at_preset, shape, frozenset({9}))


def fake_shape_sweep(window, runs):
    def sweep(folder, name, header, vdd, points, cycles):
        runs.append((name, list(points)))
        return [bench.loop.TunePoint(point.vctrl, window.at_preset[point.band].frequency * window.shape[point.vctrl],
                                     point.vctrl + 0.05, 1e-3) for point in points]
    return sweep


def test_more_points_measure_on_the_shape_and_keep_rows_in_order(monkeypatch, tmp_path):
    print("window points that the model reached, added to their rows")
    window = shape_window()
    near = window.vctrls[1:4]
    runs = []
    monkeypatch.setattr(bench, "run_sweep", fake_shape_sweep(window, runs))
    rows = {band: [bench.loop.TunePoint(v, window.at_preset[band].frequency * window.shape[v], v + 0.05, 1e-3)
                   for v in near] for band in (5, 9)}
    bench.more_points(tmp_path, "tune_window_model1", "h", 1.2, window, rows, {(5, 4), (9, 0), (5, 0)})
    assert [point.vctrl for point in rows[5]] == pytest.approx(window.vctrls)
    assert [point.vctrl for point in rows[9]] == pytest.approx(window.vctrls[:4])
    points = [point for _, run in runs for point in run]
    assert [(point.band, point.vctrl) for point in points] == [(5, window.vctrls[0]), (5, window.vctrls[4]),
                                                              (9, window.vctrls[0])]
    for point in points:
        expected = window.at_preset[point.band].frequency * window.shape[point.vctrl]
        step = point.f_high if point.band == 9 else (1 + bench.MARGIN_SHAPE) * expected
        assert point.t_max == pytest.approx(1 / (bench.STEPS_WINDOW * step))


def test_more_points_start_a_row_for_a_band_measured_at_the_preset_alone(monkeypatch, tmp_path):
    print("a row about the preset for a band that ran with the preset low")
    window = shape_window()
    runs = []
    monkeypatch.setattr(bench, "run_sweep", fake_shape_sweep(window, runs))
    rows = {9: [bench.loop.TunePoint(v, 1e9 * window.shape[v], v + 0.05, 1e-3) for v in window.vctrls[1:4]]}
    bench.more_points(tmp_path, "tune_window_model1", "h", 1.2, window, rows, {(6, None), (6, 4)})
    assert list(rows) == [6, 9]
    assert [point.vctrl for point in rows[6]] == pytest.approx(window.vctrls[1:])
    with pytest.raises(SystemExit):
        bench.more_points(tmp_path, "tune_window_model2", "h", 1.2, window, rows, {(9, None)})


def test_more_points_refuse_a_point_held_or_a_band_without_a_row(monkeypatch, tmp_path):
    print("window points already measured or without a row are refused")
    window = shape_window()
    monkeypatch.setattr(bench, "run_sweep", fake_shape_sweep(window, []))
    rows = {5: [bench.loop.TunePoint(v, 1e9, v + 0.05, 1e-3) for v in window.vctrls[1:4]]}
    with pytest.raises(SystemExit):
        bench.more_points(tmp_path, "tune_window_model1", "h", 1.2, window, rows, {(5, 2)})
    with pytest.raises(SystemExit):
        bench.more_points(tmp_path, "tune_window_model1", "h", 1.2, window, rows, {(6, 0)})


@pytest.mark.parametrize("side", ["above", "below"])
def test_bracket_row_measures_outward_until_the_lock_point_is_held(monkeypatch, tmp_path, side):
    print(f"lock point {side} the points about the preset")
    window = shape_window()
    runs = []
    monkeypatch.setattr(bench, "run_sweep", fake_shape_sweep(window, runs))
    band = 6
    rows = {band: [bench.loop.TunePoint(v, window.at_preset[band].frequency * window.shape[v], v + 0.05, 1e-3)
                   for v in window.vctrls[1:4]]}
    f_preset = window.at_preset[band].frequency
    n = 22 if side == "above" else 13
    target_v = window.preset + math.log(n * bench.F_REF / f_preset) / 5
    assert not window.vctrls[1] <= target_v <= window.vctrls[3]
    found = bench.bracket_row(tmp_path, "tune_window_divider", "h", 1.2, window, rows, band, n)
    assert len(runs) == 1
    added = runs[0][1][0].vctrl
    assert added == pytest.approx(window.vctrls[4] if side == "above" else window.vctrls[0])
    assert found == pytest.approx(bench.lock_point(rows[band], n))
    assert found is not None and len(rows[band]) == 4

def write_ring_record(path, frequency, t_stop, vreg=0.8, current=2e-3, step=2e-12, delay=0.3e-9):
    """A wrdata file of a sine at the ring's output that starts delay late, with vreg and a current ramp."""
    t = np.arange(0, t_stop, step)
    vco = 0.6 + 0.5 * np.sin(2 * math.pi * frequency * (t - delay))
    ramp = current * (1 + 0.1 * t / t_stop)
    rows = ["time v(vco) v(vreg) i(vring)"]
    rows += [f"{a:.12e} {b:.12e} {vreg:.12e} {c:.12e}" for a, b, c in zip(t, vco, ramp)]
    path.write_text("\n".join(rows) + "\n")
    return t_stop


def test_ring_figures_of_a_known_record(tmp_path):
    print("ring frequency, vreg and current from a record")
    path = tmp_path / "ring.txt"
    write_ring_record(path, 800e6, 20e-9)
    frequency, vreg, current, period = bench.ring_figures(path, 0.6, 5e-9, 4)
    assert frequency == pytest.approx(800e6, rel=1e-4)
    assert vreg == pytest.approx(0.8, rel=1e-9)
    assert period is None

    # Rising edges after 5 ns sit at 0.3 ns + k / 800 MHz; the mean runs from the second to the sixth
    first, last = 0.3e-9 + 5 / 800e6, 0.3e-9 + 9 / 800e6
    assert current == pytest.approx(2e-3 * (1 + 0.1 * (first + last) / 2 / 20e-9), rel=1e-4)


def test_ring_figures_of_a_short_record(tmp_path):
    print("ring record that stops before its last edge")
    path = tmp_path / "ring.txt"
    write_ring_record(path, 800e6, 9e-9)
    frequency, vreg, current, period = bench.ring_figures(path, 0.6, 5e-9, 4)
    assert frequency is None and vreg is None and current is None
    assert period == pytest.approx(1.25e-9, rel=1e-4)

    # No edge after the settling leaves no period either
    write_ring_record(path, 800e6, 5.5e-9)
    assert bench.ring_figures(path, 0.6, 5e-9, 4)[3] is None


def test_ring_figures_fail_on_a_missing_or_garbled_record(tmp_path):
    print("ring record missing or garbled")
    with pytest.raises(ValueError):
        bench.ring_figures(tmp_path / "missing.txt", 0.6, 5e-9, 4)
    path = tmp_path / "ring.txt"
    write_ring_record(path, 800e6, 20e-9)
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        bench.ring_figures(path, 0.6, 5e-9, 4)
    path.write_text("time v(vco) v(vreg)\n0 0 0\n1e-12 1 1\n")
    with pytest.raises(ValueError):
        bench.ring_figures(path, 0.6, 5e-9, 4)


def test_sweep_point_stops_after_the_last_edge_at_its_lowest_frequency():
    print("stop time and step of a sweep point")
    point = bench.sweep_point(3, 0.79, 1e9, 0.85e9, 1.2e9, 25, 4, 0.1)
    assert point.t_max == pytest.approx(1 / (25 * 1.2e9))
    assert point.t_stop == pytest.approx(bench.SETTLE + (6 + bench.STOP_EDGES) / 0.9e9)
    assert (point.band, point.vctrl, point.f_low, point.f_high) == (3, 0.79, 0.85e9, 1.2e9)
    assert bench.sweep_point(3, 0.79, 2e9, 0.85e9, 1.2e9, 25, 4, 0.1).t_stop < point.t_stop
    assert bench.sweep_point(3, 0.79, 1e9, 0.85e9, 1.2e9, 25, 4, 0.1, 1.06e9).t_max == pytest.approx(1 / (25 * 1.06e9))


def test_meas_rises_count_as_ngspice_does():
    print("rising edges after td as ngspice's meas counts them")
    t = np.arange(0, 10.0)
    v = np.array([0, 1, 0, 1, 0, 1, 0, 1, 0, 1], dtype=float)
    assert bench.meas_rises(t, v, 0.5, 0) == pytest.approx([0.5, 2.5, 4.5, 6.5, 8.5])

    # The segment from 4 to 5 crosses after td = 4.2 but starts before it, so it is not counted
    assert bench.meas_rises(t, v, 0.5, 4.2) == pytest.approx([6.5, 8.5])
    assert bench.meas_rises(t, v, 0.5, 4.0) == pytest.approx([4.5, 6.5, 8.5])

    # A sample on the level counts as crossed, in either direction
    assert bench.meas_rises(t, np.array([0, 0.5, 1, 0, 0.5, 0.5, 1, 0, 0, 0]), 0.5, 0) == pytest.approx([1, 4, 5])


def test_meas_rises_refuse_a_garbled_record():
    print("edges of a garbled record")
    with pytest.raises(ValueError):
        bench.meas_rises([0, 1, 2], [0, 1], 0.5, 0)
    with pytest.raises(ValueError):
        bench.meas_rises([0, 2, 1], [0, 1, 0], 0.5, 0)
    with pytest.raises(ValueError):
        bench.meas_rises([0, 1, 2], [0, float("nan"), 0], 0.5, 0)


def test_meas_average_takes_the_samples_inside_only():
    print("mean between two times as ngspice's meas avg takes it")
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 2.0, 2.0, 4.0, 0.0])
    assert bench.meas_average(t, v, 0.5, 2.5) == pytest.approx(2.0)
    assert bench.meas_average(t, v, 1.0, 3.0) == pytest.approx(2.5)
    assert bench.meas_average(t, v, 0.0, 4.0) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        bench.meas_average(t, v, 1.5, 1.9)


def test_side_by_side_keeps_the_order_of_results():
    import time as clock
    results = bench.side_by_side(lambda: (clock.sleep(0.05), "first")[1], lambda: "second")
    assert results == ["first", "second"]


def test_side_by_side_passes_a_failure_on():
    def broken():
        bench.fail("a deck failed")

    with pytest.raises(SystemExit):
        bench.side_by_side(lambda: 1, broken)


def test_run_sweeps_keeps_the_points_in_order(monkeypatch, tmp_path):
    decks = []

    def fake_sweep(folder, name, header, vdd, points, cycles):
        decks.append((name, list(points)))
        return [point * 10 for point in points]

    monkeypatch.setattr(bench, "run_sweep", fake_sweep)
    assert bench.run_sweeps(tmp_path, "tune", "h", 1.2, [1, 2, 3, 4, 5], 4, parts=2) == [10, 20, 30, 40, 50]
    assert sorted(decks) == [("tune", [1, 2, 3]), ("tune_part2", [4, 5])]


def test_ring_noise_deck_steps_the_sources_only():
    print("ring noise deck's operating points by source stepping, one noise run a bias point")
    deck = bench.ring_noise_deck("header.spice", 1.2, 7, [(0.1, 0.7, 0.79), (0.6, 0.2, 0.79)], "n2")
    assert bench.RING_NOISE_OPTRAN in deck and bench.loop.OPTRAN not in deck
    assert deck.count("\nnoise v(sense) vforceout") == 2


def linear_bands(high=1005e6, step=20e6):
    return lambda band: high - step * band


def test_search_bands_follow_the_logic_binary_search():
    print("bands the search counts, exact comparisons")
    counted, unknown = bench.search_bands(linear_bands(), [15], tie=(0, 0))
    assert counted == {16, 8, 12, 14, 13, 11}
    assert unknown == set()

    # A fast ring at band 16 keeps the bit and walks to the slow bands
    counted, _ = bench.search_bands(linear_bands(), [12], tie=(0, 0))
    assert counted == {16, 24, 20, 22, 21, 19}


def test_search_bands_take_both_branches_of_a_tie():
    print("bands the search counts where a count can go either way")
    counted, _ = bench.search_bands(linear_bands(), [15])
    assert counted == {16, 8, 12, 10, 11, 14, 13}


def test_search_bands_stop_at_an_unknown_band():
    print("search walk with band 8 not measured")
    frequency = linear_bands()
    counted, unknown = bench.search_bands(lambda band: None if band == 8 else frequency(band), [15], tie=(0, 0))
    assert counted == {16}
    assert unknown == {8}


@pytest.mark.parametrize("bad", [float("nan"), -1e9, 0.0])
def test_search_bands_refuse_a_garbled_frequency(bad):
    with pytest.raises(ValueError):
        bench.search_bands(lambda band: bad, [15])


def test_bracket_gaps_in_both_orders():
    print("bands between the measured neighbours of N*fref")
    point = bench.loop.TunePoint
    bands = {0: point(0.79, 1000e6, 0.79, 1e-3), 5: point(0.79, 700e6, 0.79, 1e-3),
             6: point(0.79, 680e6, 0.79, 1e-3), 31: point(0.79, 400e6, 0.79, 1e-3)}
    assert bench.bracket_gaps(bands, [15]) == {2}
    assert bench.bracket_gaps(dict(reversed(list(bands.items()))), [15]) == {2}
    assert bench.bracket_gaps(bands, [12, 13]) == {18}
    assert bench.bracket_gaps(bands, []) == set()
    assert bench.bracket_gaps({5: bands[5], 6: bands[6]}, [14]) == set()


def test_band_estimate_is_linear_in_the_period():
    point = bench.loop.TunePoint
    ends = {0: point(0.79, 1e9, 0.79, 1e-3), 31: point(0.79, 0.5e9, 0.79, 1e-3)}
    assert bench.band_estimate(ends, 0) == pytest.approx(1e9)
    assert bench.band_estimate(ends, 31) == pytest.approx(0.5e9)
    assert 1 / bench.band_estimate(ends, 10) == pytest.approx(1e-9 + 10 * 1e-9 / 31)


def fake_sweeps(monkeypatch, frequency):
    decks = []

    def measure(points):
        return [bench.loop.TunePoint(point.vctrl, frequency(point.band), point.vctrl, 1e-3) for point in points]

    monkeypatch.setattr(bench, "run_sweep", lambda folder, name, header, vdd, points, cycles: (
        decks.append((name, [point.band for point in points])), measure(points))[1])
    monkeypatch.setattr(bench, "run_sweeps", lambda folder, name, header, vdd, points, cycles: (
        decks.append((name, [point.band for point in points])), measure(points))[1])
    return decks


def test_preset_sweep_measures_the_bands_the_search_counts(monkeypatch, tmp_path):
    print("preset sweep on an ideal bank")
    period = lambda band: 1 / 1.25e9 + band * (1 / 0.45e9 - 1 / 1.25e9) / 31
    decks = fake_sweeps(monkeypatch, lambda band: 1 / period(band))
    found = bench.preset_sweep(tmp_path, "tune_preset", "h", 1.2, 0.79, range(12, 19))
    counted, unknown = bench.search_bands(lambda band: found[band].frequency if band in found else None,
                                          range(12, 19))
    assert unknown == set() and counted <= set(found)
    assert 0 in found and 31 in found and len(found) < 32
    assert [name for name, _ in decks] == ["tune_preset_ends", "tune_preset_bands"]


def test_preset_sweep_measures_again_where_the_estimate_misled(monkeypatch, tmp_path):
    print("preset sweep on a bank that bows away from its estimate")
    period = lambda band: 1 / 1.25e9 + band * (1 / 0.45e9 - 1 / 1.25e9) / 31
    bow = lambda band: 1 + 0.12 * math.sin(math.pi * band / 31)
    decks = fake_sweeps(monkeypatch, lambda band: 1 / (period(band) * bow(band)))
    found = bench.preset_sweep(tmp_path, "tune_preset", "h", 1.2, 0.79, range(12, 19))
    _, unknown = bench.search_bands(lambda band: found[band].frequency if band in found else None, range(12, 19))
    assert unknown == set()
    assert bench.bracket_gaps(found, range(12, 19)) == set()
    assert decks[2][0] == "tune_preset_more1"


def test_preset_sweep_fails_on_a_bank_that_does_not_slow(monkeypatch, tmp_path):
    fake_sweeps(monkeypatch, lambda band: 1e9)
    with pytest.raises(SystemExit):
        bench.preset_sweep(tmp_path, "tune_preset", "h", 1.2, 0.79, range(12, 19))


def test_missing_bands_named_by_the_table_that_lacks_them(monkeypatch, tmp_path):
    print("bands that the model's runs reach beyond the parameter files")

    def fake_model(folder, name, arguments, required):
        if name == "model_check_lock_n13":
            return None, "exit 1: shrike_model: error: the ring runs in band 9, which the tuning table does not hold"
        if name.startswith("model_check_drift_search_tt") and name.endswith("n18"):
            return None, ("exit 1: shrike_model: error: the ring drifts in band 4, which the second tuning table "
                          "does not hold")
        if name.startswith("model_check_drift_search_125C") and name.endswith("n12"):
            return None, "exit 1: shrike_model: error: the ring runs in band 21, which the tuning table does not hold"
        return "", None

    monkeypatch.setattr(bench, "run_model", fake_model)
    missing, points = bench.missing_bands(tmp_path, {"icp_base": 1, "icp_scale": 1, "band_offset": 1}, "tt", "125C")
    assert missing == {"corner": {9}, "other": {4, 21}}
    assert points == {"corner": set(), "other": set()}


def test_missing_points_named_by_the_table_that_marks_them(monkeypatch, tmp_path):
    print("window points that the model's runs reach beyond the measured ones")

    def stop(band, point, second=""):
        return (None, f"exit 1: shrike_model: error: at t = 21.35 us the ring runs in band {band} at vreg 0.817563 V, "
                      f"on tune_vreg point {point} (0.900626 V), which the {second}tuning table marks as not measured")

    def fake_model(folder, name, arguments, required):
        if name == "model_check_lock_n14":
            return stop(13, 4)
        if name == "model_check_drift_search_tt_run_125C_n12":
            return stop(18, 3, "second ")
        if name == "model_check_drift_search_125C_run_tt_n18":
            return stop(6, 0)
        if name == "model_check_lock_n15":
            return None, "exit 1: shrike_model: error: no lock and open gate within 100 us of enable"
        if name == "model_check_lock_n16":
            return None, ("exit 1: shrike_model: error: at t = 21.35 us the ring runs in band 8 at vreg 0.7916 V with "
                          "the filter's preset low, which the tuning table holds at the preset alone")
        if name == "model_check_drift_search_125C_run_tt_n12":
            return None, ("exit 1: shrike_model: error: at t = 52.1 us the ring runs in band 20 at vreg 0.76 V with "
                          "the filter's preset low, which the second tuning table holds at the preset alone")
        return "", None

    monkeypatch.setattr(bench, "run_model", fake_model)
    missing, points = bench.missing_bands(tmp_path, {"icp_base": 1, "icp_scale": 1, "band_offset": 1}, "tt", "125C")
    assert missing == {"corner": set(), "other": set()}
    assert points == {"corner": {(13, 4), (8, None), (20, None)}, "other": {(18, 3), (6, 0)}}
