Design review
=============

The plan was reviewed before design work by reading and hand calculation. Each finding below has a failing case that was worked through, the fix taken into the design, and the test or run that covers it. A finding whose parts are not built yet is marked pending, and its case stands on the pending list (signoff/pending).

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, state
   * - R1
     - Band search counts at the preset, but only the window ends were budgeted. With a 1.9 times speed spread and a 4-bit bank, N = 18 at slow and N = 12 at fast fall outside 6% of every band, so calibration fails while the range rows pass.
     - serious
     - 5-bit bank with a capacitance ratio near 2.8, and a budget at the preset: slowest band at most 580 MHz, fastest at least 930 MHz, step at most 6%.
     - osc bench rows preset_low, preset_high and preset_step (built, met at all five corners on the schematic). Logic bench cold starts at N = 12 and 18 on the parameter files of tt, slow_cold and fast_hot, made from model-bench runs on commit f6d2d0f (built, passing).
   * - R2
     - The top of the range does not survive extraction if the ring slows like an unloaded one.
     - serious
     - Junction areas and estimated wire loads in every schematic, and a schematic budget with 12% margin at the top.
     - osc bench on the schematic with wire loads (built). Extracted ring (pending, no layout yet).
   * - R3
     - Sampling fb_clk with ref_clk counts the beat, so 52 and 48 MHz read alike and the search fails.
     - serious
     - Gray counter of fb_clk edges in the fb_clk domain, read through two flip-flops.
     - Logic bench cases search_fb_52mhz and search_fb_48mhz (opposite decisions on every bit) and fb_coincident (counts 63 to 65, no freq_error in 100 µs). Built, passing.
   * - R4
     - The binary search never counts its final code, so band 0 can never be kept.
     - serious
     - Count the final code and its neighbour, keep the nearer.
     - Logic bench cases only_band0_n18 and only_band31_n12 (built, passing). The planted fault logic_final_code, a search that never counts its final code, is caught by them.
   * - R5
     - The constant-gm pump current goes as 1/mobility while Kvco after the search does not, so the bandwidth moves 1.5 to 1.7 times over corners.
     - serious
     - Pump code from N and the calibrated band, icp_scale·N·(band_offset + band)/1024.
     - Pump code from N and the band in the logic (shrike_pump_code), logic bench cases pump_code_n12 and pump_code_n18. Once the preset tracked the ring's speed the band no longer told the corners apart, so the pump's unit current now comes from a flat Vgs/R reference (2.05 to 2.09 µA at code 16 over the five corners, pump bench) and the fields are fitted (T1). Model bench bandwidth rows at five corners.
   * - R6
     - Sampling delay and regulator took 13 to 15 degrees at 2.6 MHz, against 10 budgeted, so phase margin failed at slow.
     - serious
     - C/Cp = 50, one-pole regulator with at least 80 MHz bandwidth, fc held to 2 MHz ±15%.
     - Regulator bench rows regulator_bandwidth and regulator_phase_margin (built, met at all five corners). Model bench phase_margin row (built, met at all five corners).
   * - R7
     - A watchdog armed only in lock missed a loss during search, and its flag came after more than 4 reference cycles.
     - serious
     - Armed from the search, flag on the second empty sample, pump parked at the first.
     - Logic bench cases loss_search, loss_acquire, loss_lock and loss_lock_slow_fb, each with the reference stopped high and low (flag 2.9 to 3.7 reference periods after the first missing edge). Loop bench refloss_cycles with the co-simulated logic.
   * - R8
     - Register writes and reset acted on the analog blocks with the gate open, and the bias could collapse under the shifter.
     - serious
     - Writes go through the sequencer, rst_n closes the gate at once and the analog enables fall later.
     - Gate bench case with the clock stopping 2 ns after gate_en falls (built). Logic bench cases div_write_lock, icp_write_lock, band_write_lock and override_lock: the gate falls 180 to 200 ns before the change, and the new lock point equals a cold start's (built, passing).
   * - R9
     - cal_failed was a dead end after a reference that came back at the wrong frequency.
     - serious
     - The search retries every 64 µs while enabled.
     - Logic bench cases ref_double (locks 36.8 µs after the reference is right) and cal_impossible (retries 63.9 µs apart, gate never opens). Built, passing.
   * - R10
     - The first loop bench would take 25 to 60 minutes a corner.
     - serious
     - One transistor run of about 3.5 µs a corner from a manual band and the preset, lock window 16.
     - Loop bench in the two-run form with the logic co-simulated: 386 to 394 s a corner when run alone on this machine (tt, fast, slow_cold, fast_hot; times in the README). The one-run loop is the make target loop-full. Built.
   * - M1
     - The jitter lines added to 6.2 ps and the resistor alone could give 5.5 ps.
     - minor
     - R about 4 kΩ, C about 100 pF, budget re-added to 6 ps.
     - Superseded by T2 (R = 2 kΩ). Model bench jitter by source at every corner.
   * - M2
     - A 2-count threshold per window never flags a slip below 1.5%.
     - minor
     - Accumulate the count error since lock and flag at ±2.
     - Logic bench case slip_1pct (gate closes 2.8 µs after a 1% slip) and slip_tracked (a tracked 1% step raises nothing). Built, passing.
   * - M3
     - A flag that clears on the first toggle reopens the gate too early.
     - minor
     - The flag holds until the sequencer acknowledges it.
     - Logic bench loss cases: the flag is kept for at least three reference edges after the return and the gate stays closed until lock. Built, passing.
   * - M4
     - The window that spans a loss raises a false freq_error.
     - minor
     - That window is discarded.
     - Logic bench loss cases check that no freq_error is raised after the return. Built, passing.
   * - M5
     - A sticky locked bit hides a lost lock.
     - minor
     - locked is live.
     - Logic bench case locked_live (STATUS reads 0x01, then 0x04, then 0x05). Built, passing.
   * - M6
     - The first acquisition had no timeout, and ICP code 0 was accepted.
     - minor
     - 40 µs timeout, pump code clamped to 1 to 63.
     - Logic bench cases icp_scale_zero and pump_code_clamp (code 1, never 0) and acquire_timeout (search rerun 40.0 µs after acquisition starts). Built, passing.
   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, state
   * - S1
     - Band and pump code found at one temperature end are frozen while the part drifts to the other. The bandwidth heads for 3.4 MHz and vctrl can leave its window. The pump bench shows the first-cut pump's current at a fixed code rising 27% from the fast to the slow corner (26.4 to 33.6 µA at code 28), less than the 1.7 times of the case, so the case holds in kind.
     - serious
     - The model bench measures the tuning and pump tables at the other temperature end of the same process and supply, and the model searches at one end and drifts to the other over 100 µs without a new search. The flat pump current removes most of the drift of the loop gain.
     - Model bench rows drift_bandwidth_low, drift_bandwidth_high, drift_vctrl_low and drift_vctrl_high at five corners, N = 12 and 18 both ways.
   * - S2
     - At the slow corner the first search band gives an fb_clk period of 39.8 ns, so the one-bit reference toggle is sampled at the same level twice and ref_lost is raised for ever.
     - serious
     - A 3-bit Gray count of ref_clk edges crosses to fb_clk, and the slowest band visited keeps fb_clk above a third of the reference.
     - The watchdog samples a 3-bit Gray count of reference edges. Logic bench case search_fb_third (no false ref_lost in 40 µs, a real loss still flagged). Built, passing.
   * - S3
     - A loss of a few milliseconds lets vctrl leak to ground, the ring stops, and the flag clocked by fb_clk can never be acknowledged.
     - serious
     - The holdover timer closes the preset switch 1024 fb_clk cycles after ref_lost is raised.
     - Logic bench case loss_long_holdover, a 10 ms loss with 50 nA of leakage: the preset closes after 1024 fb_clk cycles, the ring runs at 876 MHz against 877 MHz at the preset, and the loop relocks 2.7 µs after the return. Built, passing.
   * - S4
     - The gate's synchroniser flops are clocked by the ring, so at power-up they may hold 1 and pass the first pulses of a ring whose supply is still rising.
     - serious
     - The gate has a clr input that clears both flops and the latch while the ring is disabled.
     - Gate bench case with the flops and latch started at 1 and the ring starting (built, row gate_start_clean).
   * - S5
     - Reset moves BAND to 16 while the gate is still closing, giving a 29% phase at the fast corner.
     - serious
     - BAND, the pump code, the preset and the enables take a reset delayed 20 ns by kit delay cells, and band_override changes are sequenced.
     - Gate bench case with a frequency step after gate_en falls (built). Logic bench case reset_in_lock (band, enables, pump code and preset move 20.0 ns after gate_en falls) and override_lock; Icarus reset test (0 unknowns). Built, passing.
   * - S6
     - The default lock window accepts a 6% frequency error, so a relock at the window end counts as lock.
     - serious
     - Default window of 64 cycles, and a freq_error within 40 µs of a relock counts as a failed relock.
     - Logic bench cases relock_3pct (no lock 3% off, freq_error at 40.5 µs) and freq_error_after_relock. Built, passing.

Findings of the third review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, state
   * - T1
     - The pump code does not cancel N. The period is linear in band with an offset of about 15 codes, so N·(15 + band) is constant over N and N·(56 + band) is not, and fc runs from 1.5 to 2.5 MHz over N and corners.
     - serious
     - The ICP register holds icp_base, icp_scale and band_offset, and the code is icp_base + icp_scale·N·(band_offset + band)/1024, to be fitted so that Icp·Kvco/N is flat over the five corners.
     - tables/fit_pump_code.py fits the fields to the model bench's parameter files of the five corners (icp_base 11, icp_scale 14, band_offset 17, fc 1.78 to 2.33 MHz over corners and N in the model, with the 1.6 kΩ filter, from model bench runs of commit f1df0b6). Model bench bandwidth rows at five corners, and tests of the fit and of the code product.
   * - T2
     - The jitter budget was not redone for the measured Kvco. The 4 kΩ resistor and the OTA give up to 7.3 and 6.2 ps by hand, and slow N = 12 reaches 10.0 ps.
     - serious
     - R and the OTA noise come down until the model's worst corner is at most 7 ps.
     - R = 1.6 kΩ with C = 250 pF and Cp = 5 pF, a 2 µA pump unit with the code refitted (icp_base 11, icp_scale 14), the OTA's first stage scaled by four, and its cascodes kept saturated at fast_hot. Model bench jitter by source at every corner and N (jitter row, and each source printed as its own figure), from one model bench run a corner on commit f1df0b6: at most 4.85 ps in all (slow), the resistor at most 3.81 ps (slow) and the regulator at most 2.30 ps (slow), with the whole sign-off run's figures in the README.
   * - T3
     - Nothing on ref_clk can act on a lost reference, so the gate stayed open and the register block could not report the flag.
     - serious
     - ref_lost gates gate_en and forces hold directly in the fb_clk domain, ref_lost and locked are pins, and the register block runs on pclk.
     - Logic bench loss cases (gate_en low within 4 reference periods, STATUS read during the loss). Loop bench refloss_cycles. Built.
   * - T4
     - A model-agreement figure over ten transistor cycles cannot see the integrating path, so a model with C doubled still agrees within 6%.
     - serious
     - The comparison also takes the excursion of the integrating capacitor's voltage.
     - Loop bench step_error_pct, and a test in which the model's C is doubled and the comparison must fail (tests/test_agreement.py). Built.
   * - T5
     - The delayed reset of the analog controls waited for clock edges that never come at power-up.
     - serious
     - A chain of 50 kit delay cells asserts the reset about 20 ns after rst_n with no clock, and the release is synchronous.
     - Icarus reset test with both clocks held at 0, then each clock alone (0 unknowns). Logic bench reset_in_lock. Built, passing.
   * - T6
     - The corners did not bound the ring, which speeds up when hot. The fastest band runs at 671 MHz at slow_cold and the slowest at 724 MHz at fast_hot at the preset.
     - serious
     - Two corners added to the locked limits, and the bank or the preset to be redesigned for all five.
     - The filter presets vctrl from a PMOS replica of the ring fed by a self-biased Vgs/R reference (0.678 V at fast_hot to 0.872 V at slow_cold), and the bank was rescaled. osc rows at five corners, and the divider bench at 2.8 GHz.
   * - T7
     - The osc bench finds no operating point at slow_cold, so every band reads 0.
     - serious
     - A proper start at every corner.
     - The osc bench holds the ring's output through the operating point, switches the filter off after reading its preset, and gives the prescaler's dynamic nodes a 1 GΩ path. osc bench at five corners.
