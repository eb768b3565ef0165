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
     - osc bench rows preset_low, preset_high and preset_step at every corner (built). Model cold start at N = 12 and 18 (pending).
   * - R2
     - The top of the range does not survive extraction if the ring slows like an unloaded one.
     - serious
     - Junction areas and estimated wire loads in every schematic, and a schematic budget with 12% margin at the top.
     - osc bench on the schematic with wire loads (built). Extracted ring (pending, no layout yet).
   * - R3
     - Sampling fb_clk with ref_clk counts the beat, so 52 and 48 MHz read alike and the search fails.
     - serious
     - Gray counter of fb_clk edges in the fb_clk domain, read through two flip-flops.
     - Logic bench cases at 52 and 48 MHz (pending, no logic yet).
   * - R4
     - The binary search never counts its final code, so band 0 can never be kept.
     - serious
     - Count the final code and its neighbour, keep the nearer.
     - Logic bench cases with only band 0 or only band 31 in reach (pending).
   * - R5
     - The constant-gm pump current goes as 1/mobility while Kvco after the search does not, so the bandwidth moves 1.5 to 1.7 times over corners.
     - serious
     - Pump code from N and the calibrated band, icp_scale·N·(band_offset + band)/1024.
     - Loop bench computes the code this way; table of Icp, Kvco and Icp·Kvco/N in the README. Model bandwidth rows (pending).
   * - R6
     - Sampling delay and regulator took 13 to 15 degrees at 2.6 MHz, against 10 budgeted, so phase margin failed at slow.
     - serious
     - C/Cp = 50, one-pole regulator with at least 80 MHz bandwidth, fc held to 2 MHz ±15%.
     - Regulator bench rows regulator_bandwidth and regulator_phase_margin (built). Model phase margin (pending).
   * - R7
     - A watchdog armed only in lock missed a loss during search, and its flag came after more than 4 reference cycles.
     - serious
     - Armed from the search, flag on the second empty sample, pump parked at the first.
     - Loop bench refloss_cycles and logic bench cases (pending, no logic yet).
   * - R8
     - Register writes and reset acted on the analog blocks with the gate open, and the bias could collapse under the shifter.
     - serious
     - Writes go through the sequencer, rst_n closes the gate at once and the analog enables fall later.
     - Gate bench case with the clock stopping 2 ns after gate_en falls (built). Logic bench DIV write in lock (pending).
   * - R9
     - cal_failed was a dead end after a reference that came back at the wrong frequency.
     - serious
     - The search retries every 64 µs while enabled.
     - Logic bench cases (pending).
   * - R10
     - The first loop bench would take 25 to 60 minutes a corner.
     - serious
     - One transistor run of about 3.5 µs a corner from a manual band and the preset, lock window 16.
     - Loop bench, timed at each corner (built; times in the README).
   * - M1
     - The jitter lines added to 6.2 ps and the resistor alone could give 5.5 ps.
     - minor
     - R about 4 kΩ, C about 100 pF, budget re-added to 6 ps.
     - Filter built with these values. Model jitter by source (pending).
   * - M2
     - A 2-count threshold per window never flags a slip below 1.5%.
     - minor
     - Accumulate the count error since lock and flag at ±2.
     - Logic bench case with fb 1% slow (pending).
   * - M3
     - A flag that clears on the first toggle reopens the gate too early.
     - minor
     - The flag holds until the sequencer acknowledges it.
     - Logic bench reference-return case (pending).
   * - M4
     - The window that spans a loss raises a false freq_error.
     - minor
     - That window is discarded.
     - Logic bench (pending).
   * - M5
     - A sticky locked bit hides a lost lock.
     - minor
     - locked is live.
     - Logic bench register read (pending).
   * - M6
     - The first acquisition had no timeout, and ICP code 0 was accepted.
     - minor
     - 40 µs timeout, pump code clamped to 1 to 63.
     - The loop bench clamps the code. Logic bench cases (pending).

Findings of the second review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, state
   * - S1
     - Band and pump code found at one temperature end are frozen while the part drifts to the other. The bandwidth heads for 3.4 MHz and vctrl can leave its window. The pump bench shows the first-cut pump's current at a fixed code rising 27% from the fast to the slow corner (26.4 to 33.6 µA at code 28), less than the 1.7 times of the case, so the case holds in kind.
     - serious
     - Not built yet. The model must search at one temperature end and run at the other, and the pump's unit current and the window must be sized for that drift.
     - Model cases (pending).
   * - S2
     - At the slow corner the first search band gives an fb_clk period of 39.8 ns, so the one-bit reference toggle is sampled at the same level twice and ref_lost is raised for ever.
     - serious
     - Not built yet. A two-bit Gray count of ref_clk edges crosses to fb_clk, and the slowest band visited is checked as well as the fastest.
     - Logic bench case with fb_clk below 0.67 times the reference (pending).
   * - S3
     - A loss of a few milliseconds lets vctrl leak to ground, the ring stops, and the flag clocked by fb_clk can never be acknowledged.
     - serious
     - Not built yet. The preset switch closes while ref_lost is set.
     - Logic bench case with a 10 ms loss and leakage in the model (pending).
   * - S4
     - The gate's synchroniser flops are clocked by the ring, so at power-up they may hold 1 and pass the first pulses of a ring whose supply is still rising.
     - serious
     - The gate has a clr input that clears both flops and the latch while the ring is disabled.
     - Gate bench case with the flops and latch started at 1 and the ring starting (built, row gate_start_clean).
   * - S5
     - Reset moves BAND to 16 while the gate is still closing, giving a 29% phase at the fast corner.
     - serious
     - Not built yet in the logic. BAND and preset take the delayed reset, band_override changes are sequenced.
     - Gate bench case with a frequency step after gate_en falls (built). Logic bench (pending).
   * - S6
     - The default lock window accepts a 6% frequency error, so a relock at the window end counts as lock.
     - serious
     - Not built yet. Default window of 64 cycles, freq_error within 40 µs of a relock counts as a failed relock.
     - Logic and model cases (pending).
