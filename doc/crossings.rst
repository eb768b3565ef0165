Crossings and mismatch
======================

The five locked corners pair slow transistors with wcs passives and fast transistors with bcs passives, and they take slow_cold and fast_hot at the low supply only. The specification's ranges also allow the other pairings and the other supply end. The configuration crossings/shrike.toml holds seven such crossings as its own corners. It lists the same library, spice settings and block benches as signoff/shrike.toml and has no rows, so you read its figures against the rows of signoff/shrike.toml by hand. CI does not run it, because .ci/run runs only the configurations in signoff/.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Passives (res, cap, hbt)
     - Supply (V)
     - Temperature (°C)
   * - ss_bcs_cold
     - ss
     - bcs
     - 1.14
     - −40
   * - ss_bcs_hot
     - ss
     - bcs
     - 1.14
     - 125
   * - ff_wcs_cold
     - ff
     - wcs
     - 1.14
     - −40
   * - ff_wcs_hot
     - ff
     - wcs
     - 1.14
     - 125
   * - ff_wcs_cold_high
     - ff
     - wcs
     - 1.26
     - −40
   * - slow_cold_high
     - ss
     - wcs
     - 1.26
     - −40
   * - fast_hot_high
     - ff
     - bcs
     - 1.26
     - 125

Running the crossings
---------------------

You run one bench at one crossing with ``make crossings BENCH=osc CROSSING=ss_bcs_cold``, and every bench (bias, pump, regulator, divider, gate, osc) at every crossing, one run after another, with ``make crossings-all``. Each run goes to build/crossings/BENCH_CROSSING, or under ``CROSSING_OUT`` if you set it. ``make crossings-all`` carries on past a failed run and exits non-zero at the end with the list of failed runs. The osc bench takes 6 to 10 minutes a run on one thread, and the others take a few seconds to 4 minutes.

Results
-------

Every figure below comes from the schematic (junction areas and estimated wire loads, no layout). Each was printed by ``make crossings BENCH=B CROSSING=C CROSSING_OUT=/work/runs/crossmis_x`` with the blocks and benches of commit a67acb6 (osc at commit 126d54e, whose osc bench and blocks are the same), one ngspice thread a run. The run folder is /work/runs/crossmis_x/B_C. A limit in brackets is a bound of the mismatch rows below, which signoff judges at tt only.

These runs describe the blocks of commit a67acb6, and four blocks have been redesigned since:

.. list-table::
   :header-rows: 1

   * - Block
     - Change since the crossing runs
     - Commits
   * - bias
     - ib_pump from a flat Vgs/R reference
     - 2b7cac0
   * - filter
     - 1.6 kΩ, 250 pF and 5 pF
     - 7f9e7d5
   * - pump
     - two-stage idle follower, its input pair at 80/2 µm
     - 2debda6, 0ae6dab
   * - regulator
     - PMOS cascode kept saturated at fast_hot
     - f5d8cd6

The ring, shifter, PFD, prescaler, counter and gate are unchanged, apart from comments. The osc, gate, pump and divider benches have changed as well (the divider bench now runs at 2.8 GHz). The crossings are to be rerun on the final blocks once the ring is extracted, because the extracted ring moves every tuning figure. Until then every miss and every lost operating point of these runs stands on signoff/pending:

.. list-table::
   :header-rows: 1

   * - Finding
     - Crossings
   * - Preset outside the 0.65 to 0.90 V window, so the osc figures were not printed
     - ss_bcs_cold (0.927 V), ff_wcs_hot (0.628 V)
   * - Osc runs that lost their operating point
     - ff_wcs_cold (5 runs), ff_wcs_cold_high (3), slow_cold_high (1)
   * - Regulator bandwidth under 80 MHz
     - ff_wcs_hot (76.3 MHz)
   * - Regulator's systematic vreg − vctrl over the 5 mV offset bound
     - ff_wcs_hot (10.90 mV), fast_hot_high (9.35 mV)
   * - Pump's up/down mismatch over the 6.5% bound
     - ss_bcs_hot (7.93%)
   * - Pump's static offset outside ±30 ps
     - ss_bcs_cold, ss_bcs_hot, ff_wcs_hot, slow_cold_high, fast_hot_high

Oscillator
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Crossing
     - Preset (V)
     - f_low (MHz, ≤ 600)
     - f_high (MHz, ≥ 900)
     - Overlap (%, ≥ 3)
     - Slowest band at preset (MHz, ≤ 580)
     - Fastest band at preset (MHz, ≥ 930)
     - Largest step at preset (%, ≤ 6)
     - Meets
   * - ss_bcs_cold
     - 0.927
     - 84.6
     - 1376.0
     - 469.9
     - 570.7
     - 1541.9
     - 5.46
     - no: the preset is 27 mV above the window, so the script printed nothing
   * - ss_bcs_hot
     - 0.888
     - 190.2
     - 1586.3
     - 192.3
     - 568.7
     - 1528.1
     - 5.47
     - yes (printed by the script)
   * - ff_wcs_cold
     - 0.706
     - 246.4
     - 2269.3
     - 207.5
     - 349.1
     - 994.3
     - 5.59
     - not measured: 5 of 98 runs lost their operating point (bands 1 and 8 at the preset, 6, 12 and 17 at 0.90 V); the rest meet
   * - ff_wcs_hot
     - 0.628
     - 407.4
     - 2572.3
     - 114.8
     - 369.3
     - 1050.7
     - 5.53
     - no: the preset is 22 mV below the window, so the script printed nothing
   * - ff_wcs_cold_high
     - 0.705
     - 247.1
     - 2272.1
     - 209.1
     - 348.5
     - 992.1
     - 5.59
     - not measured: 3 runs lost their operating point (bands 1 and 10 at 0.90 V, band 2 at the upper Kvco point); the rest meet
   * - slow_cold_high
     - 0.870
     - 71.9
     - 1251.3
     - 466.8
     - 375.2
     - 1091.6
     - 5.62
     - not measured: band 20 lost its operating point at the preset; the rest meet
   * - fast_hot_high
     - 0.677
     - 479.3
     - 2759.4
     - 111.1
     - 536.8
     - 1418.0
     - 5.36
     - yes (printed by the script)

The figures script refuses a table whose preset lies outside the 0.65 to 0.90 V window, or where a band did not run, so those crossings have no printed figures. The figures in their rows were computed from the bench's table (osc_table.txt in the run folder) with the functions of benches/osc_figures.py, the failed bands left out.

The lost operating points are the failure that the osc bench already shows at 0.90 V at tt and fast_hot (design failures, Osc bench operating point lost at 0.90 V). Its mend was not on main when these runs were made. Note also that the fastest band at 0.90 V runs at 2759 MHz at fast_hot_high and 2572 MHz at ff_wcs_hot, while the divider bench divides a 900 MHz input only.

Regulator, gate and divider
~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bandwidth (MHz, ≥ 80)
     - Loop margin (°, ≥ 60)
     - vreg − vctrl, worst (mV)
     - Shortest gate phase (%, ≥ 35)
     - Start pulses (0)
     - Division at 900 MHz
     - Meets
   * - ss_bcs_cold
     - 280.5
     - 68.2
     - −0.28
     - 49.78
     - 0
     - correct
     - yes
   * - ss_bcs_hot
     - 126.8
     - 70.6
     - 1.78
     - 49.73
     - 0
     - correct
     - yes
   * - ff_wcs_cold
     - 231.0
     - 77.7
     - 1.21
     - 49.77
     - 0
     - correct
     - yes
   * - ff_wcs_hot
     - 76.3
     - 82.4
     - 10.90
     - 49.74
     - 0
     - correct
     - no: regulator bandwidth 76.3 MHz
   * - ff_wcs_cold_high
     - 251.9
     - 75.7
     - 1.58
     - 49.82
     - 0
     - correct
     - yes
   * - slow_cold_high
     - 240.6
     - 79.1
     - 0.49
     - 49.65
     - 0
     - correct
     - yes
   * - fast_hot_high
     - 133.5
     - 74.9
     - 9.35
     - 49.70
     - 0
     - correct
     - yes

The divider column is the bench's div_ok (N = 12, N = 18 and a step from 18 to 12, counted edge by edge at a 900 MHz input). The regulator's worst error is the systematic offset over the window, with no mismatch. It reaches 9 to 11 mV with ff transistors hot, against the 5 mV offset bound of the mismatch row below, which is judged at tt only.

Pump and bias
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Crossing
     - Up / down at code 16 (µA)
     - Up / down at code 63 (µA)
     - Worst mismatch (%)
     - Static offset (ps, [±30])
     - Hold leakage (nA)
     - Bias outputs (µA)
     - Bias start-up (ns)
   * - ss_bcs_cold
     - 26.2 / 26.4
     - 99.1 / 101.0
     - 4.12
     - 109.6 (outside ±30)
     - 0.003
     - 8.24
     - 145
   * - ss_bcs_hot
     - 50.8 / 50.9
     - 190.0 / 194.0
     - 7.93
     - 36.7 (outside ±30)
     - 0.760
     - 15.61
     - 184
   * - ff_wcs_cold
     - 22.2 / 22.1
     - 84.0 / 84.6
     - 2.63
     - 11.6
     - 0.031
     - 6.77
     - 141
   * - ff_wcs_hot
     - 41.8 / 41.4
     - 156.0 / 156.6
     - 2.77
     - −45.9 (outside ±30)
     - 0.863
     - 12.41
     - 174
   * - ff_wcs_cold_high
     - 23.6 / 23.3
     - 89.5 / 88.9
     - 2.26
     - −27.2
     - 0.029
     - 7.09
     - 129
   * - slow_cold_high
     - 21.7 / 21.6
     - 82.2 / 82.6
     - 1.75
     - 41.2 (outside ±30)
     - 0.002
     - 6.70
     - 139
   * - fast_hot_high
     - 56.8 / 56.0
     - 213.5 / 212.5
     - 2.20
     - −82.9 (outside ±30)
     - 1.078
     - 16.84
     - 155

The pump currents are read at 0.775 V and the mismatch is the worst of codes 16, 28 and 63 at 0.65, 0.775 and 0.90 V, as the pump bench prints them. No locked row judges the pump or the bias. The static offset is judged against the ±30 ps bound that the mismatch row below derives from the spur budget.

Mismatch rows
-------------

signoff/shrike.toml has four rows with ``samples``, which signoff runs at tt with the kit's mismatch libraries (mos_tt_mismatch, res_typ_mismatch, cap_typ_mismatch), one fixed seed a sample, and every sample must hold. Their bounds come from the architecture's Budgets:

- The spur budget is −50 dBc. A net charge Icp·t that reaches the filter once a reference cycle gives a sideband of Kvco·Icp·t·\|Z\| (with \|Z\| = 738 Ω, the filter's impedance at 50 MHz), and the pump code keeps Icp·Kvco = 2π·N·fc/R. At N = 18, fc = 2.3 MHz and R = 2 kΩ this is −50 dBc at t = 33 ps, so the static offset must stay within ±30 ps.
- In lock, up and down flow together for the PFD's reset overlap, 446 ps at tt in the pump matching bench. A mismatch ΔI/I alone gives an offset of ΔI/I times that overlap, so it must stay under 6.7% to keep within 30 ps.
- The preset sits 28 mV inside the window at slow_cold and fast_hot, and lock may move vctrl by 11 mV from it (5.86% at d ln f/dV = 5.4/V). A third of the 17 mV left goes to the OTA's offset, which gives ±5 mV.
- The output duty budget is 50 ± 8%.

The pump rows use benches/pump_match.sp, which measures up against down current and the static offset on one bias, PFD and pump, so that a sample compares both sides of the same die. The block bench (pump.sp) builds each case from its own bias and pump, and under mismatch its figures compare different dies. The duty row uses benches/duty.sp, the ring in band 7 with the regulator, shifter and prescaler load, driven by the filter in preset, near 900 MHz at tt.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Samples
     - Nominal tt
     - Worst sample
     - Time a sample
     - Meets
   * - pump_current_mismatch
     - pump_match.icp_mismatch_pct
     - ≤ 6.5%
     - 3
     - 1.97%
     - 2.55% (sample 3)
     - 23 s
     - yes
   * - pump_static_offset
     - pump_match.static_offset_ps
     - ±30 ps
     - 3
     - 0.67 ps
     - −40.2 ps (sample 1)
     - same run
     - no: sample 1
   * - regulator_offset
     - regulator.reg_error_mv
     - ±5 mV
     - 30
     - 1.39 mV
     - 2.25 mV (sample 23)
     - 1 s
     - yes
   * - ring_duty
     - duty.duty_pct
     - 42 to 58%
     - 4
     - 47.64%
     - 46.30% (sample 1)
     - 10 s
     - yes

The set adds about 2.2 minutes of CPU time to a sign-off run (3 × 23 s, 30 × 1 s and 4 × 10 s, with signoff's own time). The samples were run with ``signoff sim signoff/shrike.toml BENCH --corner tt --samples N -j 1`` on the schematic, with the benches of commit 7feefd4, in /work/runs/crossmis_pump_match_mux2 (3 samples), crossmis_regulator_mismatch (30), and crossmis_duty_tt (6, from 46.30 to 49.05%), and the nominal runs with ``--samples 0`` in crossmis_pump_match_mux_nominal and crossmis_duty_nominal. The nominal regulator figure is from the same run as its samples. Sample k runs with seed k, so the first samples of a longer run are those that the row takes.

The regulator bench now biases the OTA from ip/bias and fits the ring's load in each run, which takes about 20 s of CPU time a run at tt. Its 30 samples and nominal run took 629 s of CPU time, 5.4 minutes on two cores (``signoff sim signoff/shrike.toml regulator --corner tt -j 2``, /work/runs/filtreg_reg_tt, schematic), so the set now adds about 12 minutes of CPU time to a sign-off run.

The pump's static offset in sample 1 is −40.2 ps, with the currents' mismatch at only 1.86% in the same sample, so most of that offset comes from the switching charge of the steering gates and not from the DC currents. The row stays at ±30 ps and is on the pending list.
