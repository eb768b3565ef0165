Crossings and mismatch
======================

The five locked corners pair slow transistors with wcs passives and fast transistors with bcs passives, and they take slow_cold and fast_hot at the low supply only. The specification's ranges also allow the other pairings and the other supply end. The configuration crossings/shrike.toml holds seven such crossings as its own corners. It lists the same library and spice settings as signoff/shrike.toml and the shortest bench of each block (bias, pump, regulator, divider, duty, gate and osc), and it has no rows, so you read its figures against the rows of signoff/shrike.toml by hand. CI does not run it, because .ci/run runs only the configurations in signoff/.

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

You run one bench at one crossing with ``make crossings BENCH=osc CROSSING=ss_bcs_cold``, and every bench at every crossing, one run after another, with ``make crossings-all``. Each run goes to build/crossings/BENCH_CROSSING, or under ``CROSSING_OUT`` if you set it. ``make crossings-all`` carries on past a failed run and exits non-zero at the end with the list of failed runs. On one ngspice thread a run takes about 3 s for bias, 9 to 15 s for regulator, 5 to 9 s for duty, 2.2 to 2.5 minutes for gate, 4 to 5 minutes for divider, 4.5 to 5.5 minutes for pump, and 4.3 to 5.7 minutes for osc.

Results
-------

Every figure below comes from the schematic (junction areas and estimated wire loads, no layout) on the blocks and benches of commit 3ea5b8d, with the crossings configuration of commit dc3f03e, which adds the duty bench. Since commit 246cb7e the crossings configuration, like signoff/shrike.toml, simulates the drawn ring's extraction (``make crossings`` builds the GDS first), and these runs have not been repeated on it. Each run was made with ``signoff sim crossings/shrike.toml BENCH --corner CROSSING -j 1``, one ngspice process at a time. A limit in brackets is the bound of a row that signoff judges at tt only (the mismatch rows below), and the others are the limits of the rows of signoff/shrike.toml. Two misses remain:

.. list-table::
   :header-rows: 1

   * - Finding
     - Crossings
   * - Preset outside the 0.65 to 0.90 V window
     - ss_bcs_cold (0.927 V), ff_wcs_hot (0.628 V)
   * - Regulator loop margin under 60°
     - ss_bcs_cold (56.0° at vctrl = 0.65 V)

The pump's mismatch and static offset, and the regulator's bandwidth and systematic offset, are within their bounds at every crossing.

Regulator
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Crossing
     - Preset (V)
     - Bandwidth (MHz, ≥ 80)
     - Loop margin (°, ≥ 60)
     - vreg − vctrl, worst (mV, [±5])
   * - ss_bcs_cold
     - 0.927
     - 325.0
     - 56.0
     - 0.24
   * - ss_bcs_hot
     - 0.888
     - 248.4
     - 63.0
     - −0.66
   * - ff_wcs_cold
     - 0.706
     - 190.8
     - 82.8
     - 0.79
   * - ff_wcs_hot
     - 0.628
     - 140.8
     - 84.5
     - 2.04
   * - ff_wcs_cold_high
     - 0.705
     - 243.0
     - 83.1
     - 1.06
   * - slow_cold_high
     - 0.870
     - 230.1
     - 68.5
     - 0.66
   * - fast_hot_high
     - 0.677
     - 326.1
     - 74.0
     - 3.05

The preset is the one that the regulator bench reads from the filter alone, on its own supply, as the osc bench does. It is the filter's preset reference, whose current is Vgs/R on rppd, so bcs passives raise the preset and wcs passives lower it, and at these two crossings the passives act against the transistors' own shift. Each regulator figure is the worst of vctrl = 0.65, 0.775 and 0.90 V. The lowest margin at every crossing is at 0.65 V, where the ring draws least. At ss_bcs_cold the ring there draws 0.31 mA (a fitted 215 Ω) beside the 300 µA bleed, and the loop crosses at 215 MHz with 56.0° of margin. The same bench at slow_cold (``signoff sim signoff/shrike.toml regulator --corner slow_cold`` on the same blocks) sees nearly the same ring load at 0.65 V (0.30 mA, 212 Ω) and crosses at 159 MHz with 67.6°. The bias bench gives ib_reg = 8.24 µA at ss_bcs_cold against 6.33 µA at slow_cold (``signoff sim signoff/shrike.toml bias --corner slow_cold`` on the same blocks), so the bcs rppd raises the OTA's current by 30%. With the smaller bcs capacitance of xcc, this moves the loop's crossing 36% higher, while the poles set by the light ring load and the cold ss devices stay where they were. The circuit was not changed in these runs, so this miss is open.

Pump and bias
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Crossing
     - Up / down at code 16 (µA)
     - Up / down at code 63 (µA)
     - Worst mismatch (%, [≤ 6.5])
     - Static offset (ps, [±30])
     - Hold leakage (nA)
     - ib_pump / ib_reg (µA)
     - Bias start-up (ns)
   * - ss_bcs_cold
     - 42.6 / 43.1
     - 160.7 / 165.0
     - 5.07
     - 19.9
     - 0.013
     - 13.46 / 8.24
     - 48
   * - ss_bcs_hot
     - 44.6 / 44.7
     - 167.3 / 170.2
     - 6.06
     - 3.3
     - 0.751
     - 13.68 / 15.61
     - 221
   * - ff_wcs_cold
     - 24.8 / 24.8
     - 93.9 / 94.6
     - 2.75
     - −9.2
     - 0.069
     - 7.57 / 6.77
     - 45
   * - ff_wcs_hot
     - 24.3 / 24.0
     - 90.8 / 90.5
     - 1.91
     - −22.1
     - 0.821
     - 7.13 / 12.41
     - 169
   * - ff_wcs_cold_high
     - 25.1 / 24.8
     - 95.4 / 94.8
     - 2.26
     - 7.7
     - 0.063
     - 7.57 / 7.09
     - 29
   * - slow_cold_high
     - 33.3 / 33.2
     - 126.2 / 127.2
     - 2.14
     - 27.0
     - 0.010
     - 10.32 / 6.70
     - 62
   * - fast_hot_high
     - 33.5 / 33.0
     - 125.8 / 124.5
     - 2.41
     - −15.8
     - 1.031
     - 9.82 / 16.84
     - 107

The pump currents are read at 0.775 V and the mismatch is the worst of codes 16, 28 and 63 at 0.65, 0.775 and 0.90 V, as the pump bench prints them, on nominal devices. No locked row judges the pump or the bias. The largest static offset is 27.0 ps at slow_cold_high and the largest mismatch 6.06% at ss_bcs_hot (code 63 at 0.90 V), both inside their bounds.

Gate, divider and duty
~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Crossing
     - Shortest gate phase (%, ≥ 35)
     - Start pulses (0)
     - Division at 2.8 GHz
     - Shortest fb_clk high (ns)
     - Duty bench frequency (MHz)
     - Duty (%, [42 to 58])
   * - ss_bcs_cold
     - 49.79
     - 0
     - correct
     - 2.823
     - 1133.9
     - 48.93
   * - ss_bcs_hot
     - 49.72
     - 0
     - correct
     - 2.829
     - 1126.4
     - 48.09
   * - ff_wcs_cold
     - 49.72
     - 0
     - correct
     - 2.841
     - 710.3
     - 46.94
   * - ff_wcs_hot
     - 49.91
     - 0
     - correct
     - 2.847
     - 743.1
     - 46.36
   * - ff_wcs_cold_high
     - 49.75
     - 0
     - correct
     - 2.844
     - 709.0
     - 46.95
   * - slow_cold_high
     - 49.76
     - 0
     - correct
     - 2.830
     - 774.1
     - 47.80
   * - fast_hot_high
     - 49.87
     - 0
     - correct
     - 2.849
     - 1047.2
     - 47.88

The divider column is the bench's div_ok (N = 12, N = 18 and a step from 18 to 12, counted edge by edge at a 2.8 GHz input). The duty bench runs the ring in band 7 at the filter's preset, so its frequency follows the preset and is not near 900 MHz at the crossings.

Oscillator
~~~~~~~~~~

The osc bench reads the filter's preset alone and then sweeps all 32 bands at 0.65 V, at the preset and at 0.90 V, with two 25 mV steps either side of the preset in the band nearest 900 MHz, 98 runs a crossing. Every crossing was run. Every run kept its operating point, with no failed gmin or source stepping in any sweep log and no band that did not oscillate, so the 9 runs that lost their operating point in the earlier crossing runs (ff_wcs_cold, ff_wcs_cold_high and slow_cold_high) do not recur. Their mends were the filter's own supply in the osc bench and its 1 GΩ shunt (design failures, Osc bench operating point lost at 0.90 V, and Osc bench operating point lost at fast).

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
     - Duty (%)
     - Meets
   * - ss_bcs_cold
     - 0.927
     - 85.1
     - 1375.0
     - 470.7
     - 569.5
     - 1538.2
     - 5.47
     - 47.4 to 50.6
     - no: the preset is outside the window, so the bench printed nothing
   * - ss_bcs_hot
     - 0.888
     - 189.7
     - 1585.0
     - 193.1
     - 568.5
     - 1527.1
     - 5.46
     - 47.0 to 48.8
     - yes (printed by the bench)
   * - ff_wcs_cold
     - 0.706
     - 246.2
     - 2268.2
     - 208.2
     - 348.6
     - 992.4
     - 5.59
     - 43.4 to 47.8
     - yes (printed by the bench)
   * - ff_wcs_hot
     - 0.628
     - 402.2
     - 2505.1
     - 112.8
     - 363.4
     - 1034.5
     - 5.55
     - 43.0 to 47.3
     - no: the preset is outside the window, so the bench printed nothing
   * - ff_wcs_cold_high
     - 0.705
     - 246.9
     - 2270.4
     - 207.9
     - 347.9
     - 990.1
     - 5.58
     - 44.3 to 47.8
     - yes (printed by the bench)
   * - slow_cold_high
     - 0.870
     - 72.4
     - 1250.5
     - 467.5
     - 374.9
     - 1090.3
     - 5.62
     - 45.4 to 50.0
     - yes (printed by the bench)
   * - fast_hot_high
     - 0.677
     - 476.4
     - 2757.5
     - 112.2
     - 534.3
     - 1411.7
     - 5.37
     - 46.5 to 48.1
     - yes (printed by the bench)

At ss_bcs_cold and ff_wcs_hot the bench ran every band and then refused its table, because the preset lies outside the 0.65 to 0.90 V window. Their figures were computed from the bench's table (osc_table.txt in the run folder) with the functions of benches/osc_figures.py, leaving out only the check that every band rises from 0.65 V through the preset to 0.90 V, which a preset outside the window cannot pass. At both crossings the bands cover 600 to 900 MHz and the preset figures are within their limits, so the miss is the preset itself. The duty column is the range over every run of the sweep, which no row of the osc bench judges. The fastest band at 0.90 V reaches 2505 MHz at ff_wcs_hot, below the 2.8 GHz at which the divider bench runs.

Earlier record
--------------

The crossings were first run on the blocks of commit a67acb6 (osc at commit 126d54e), before the bias, filter, pump and regulator were redesigned (commits 2b7cac0, 7f9e7d5, 2debda6 and 0ae6dab, f5d8cd6, and the regulator's 300 µA bleed of 405a352). The misses of those runs that the redesign mended are kept here:

.. list-table::
   :header-rows: 1

   * - Figure
     - Crossing
     - Commit a67acb6
     - Commit 3ea5b8d
     - Mend
   * - Regulator bandwidth (MHz, ≥ 80)
     - ff_wcs_hot
     - 76.3
     - 140.8
     - the regulator biased from ip/bias, with its wider folding sources and cascodes
   * - vreg − vctrl, worst (mV, [±5])
     - ff_wcs_hot, fast_hot_high
     - 10.90, 9.35
     - 2.04, 3.05
     - the same
   * - Pump mismatch (%, [≤ 6.5])
     - ss_bcs_hot
     - 7.93
     - 6.06
     - ib_pump from the flat Vgs/R reference
   * - Pump static offset (ps, [±30])
     - ss_bcs_cold, ss_bcs_hot, ff_wcs_hot, slow_cold_high, fast_hot_high
     - 109.6, 36.7, −45.9, 41.2, −82.9
     - 19.9, 3.3, −22.1, 27.0, −15.8
     - the two-stage idle follower, its input pair at 80/2 µm

The ring, shifter, PFD, prescaler, counter and gate are those of the earlier runs. The presets at ss_bcs_cold and ff_wcs_hot (0.927 and 0.628 V) are those of the earlier runs as well, since the filter's preset reference was not changed.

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

The set adds about 2.2 minutes of CPU time to a sign-off run (3 × 23 s, 30 × 1 s and 4 × 10 s, with signoff's own time). The samples were run with ``signoff sim signoff/shrike.toml BENCH --corner tt --samples N -j 1`` on the schematic, with the benches of commit 7feefd4: pump_match with 3 samples, regulator with 30 and duty with 6 (from 46.30 to 49.05%), and the nominal runs of pump_match and duty with ``--samples 0``. The nominal regulator figure is from the same run as its samples. Sample k runs with seed k, so the first samples of a longer run are those that the row takes.

The regulator bench now biases the OTA from ip/bias and fits the ring's load in each run, which takes about 20 s of CPU time a run at tt. Its 30 samples and nominal run took 629 s of CPU time, 5.4 minutes on two cores (``signoff sim signoff/shrike.toml regulator --corner tt -j 2`` on the blocks of commit 5e3d57d, schematic), so the set now adds about 12 minutes of CPU time to a sign-off run.

The pump's static offset in sample 1 is −40.2 ps, with the currents' mismatch at only 1.86% in the same sample, so most of that offset comes from the switching charge of the steering gates and not from the DC currents. The row stays at ±30 ps and is on the pending list.
