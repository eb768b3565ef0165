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
     - osc bench rows preset_low, preset_high and preset_step (built, met at all five corners on the extracted ring, CI run of commit 246cb7e). Logic bench cold starts at N = 12 and 18 on the parameter files of tt, slow_cold and fast_hot, made from model-bench runs on commit f6d2d0f (built, passing).
   * - R2
     - The top of the range does not survive extraction if the ring slows like an unloaded one.
     - serious
     - Junction areas and estimated wire loads in every schematic, and a schematic budget with 12% margin at the top.
     - osc bench on the drawn ring's extraction in every bench of signoff/shrike.toml: range_high 1152 to 2591 MHz, preset_high at least 1015 MHz, preset_step at most 5.34% (whole sign-off run in the CI run of commit 246cb7e), and ring_range_high 1145 to 2557 MHz on the ring alone (signoff/ring.toml, same run). Built, met at all five corners; the extracted ring runs at 0.92 to 0.98 of the schematic with wire loads (doc/ring_layout.rst).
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
     - Logic bench cases loss_search, loss_acquire, loss_lock and loss_lock_slow_fb, each with the reference stopped high and low (flag 2.32 to 2.41 reference periods after the first missing edge, commit 893f4f5, where the pclk check flags first). Loop bench refloss_cycles with the co-simulated logic.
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

Findings of the review of the built design
------------------------------------------

The built five-corner design was read for faults in the analog blocks and their benches, in the logic and the model, and in the evidence behind the results. The V rows are faults found in the first fixes of the U rows, and the fixes below carry their mends.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, state
   * - U1, V1
     - gate_clr followed rst_n at once and cleared the gate's latch without a clock, so a reset in lock cut a high phase to 20 to 26% of the period. An 8 ns rst_n pulse let gate_en rise again before the delayed reset had acted.
     - serious
     - gate_clr follows the delayed reset only. A kit latch holds a short rst_n pulse at the chain's input until the chain has passed it, and gate_en stays low from rst_n falling until the delayed reset has been released.
     - Gate bench: rst_n falling at 16 phases of an open gate at 900 MHz with clr 12 ns later, and an 8 ns rst_n pulse, in runt_free_gate (49.79 to 49.91% at tt, slow_cold and fast_hot, ``signoff sim signoff/shrike.toml gate --corner CORNER`` on commit 8f3b650; with clr 0.1 ns after rst_n the bench reads 11.3%). Since commit 27e68e4 clr follows 6 ns after rst_n, still after every gate has closed (within 3.1 ns), and the bench reads 49.76 to 49.92% at the same corners. Logic bench cases reset_in_lock_fast, reset_in_lock_slow, reset_pulse_8ns_fast and reset_pulse_8ns_slow check gate_en and gate_clr. Built, passing.
   * - U2, V2, V3
     - Nothing was flagged without fb_clk. With no reference from power-up STATUS read 0, and with ring and reference stopped in lock, locked stayed 1 and gate_en 1. A flag raised on pclk never reached the sequencer, and a stopped ring could restart through a gate whose flops cannot close without a clock.
     - serious
     - Checks on pclk watch both Gray counts. A reference count equal to the sample two pclk periods earlier sets ref_lost, and an fb_clk count that has not moved for 8 pclk cycles clears locked, and either closes the gate. The flag enters the sequencer's lost state through two ref_clk flops and holds until a relock, and a stopped ring gets gate_clr.
     - Logic bench cases no_reference_from_enable, ring_stop_lock and ring_and_reference_stop, each with the clocks' return. Gate bench cases with the ring stopped high and low under an open gate, clr asserted and the ring restarted (0 pulses; 4 without clr). Built, passing.
   * - U3
     - The watchdog cleared its miss and lost flops while the flag was acknowledged, so a reference that stopped again 0 to 2 edges after its return was never flagged and vctrl leaked away.
     - serious
     - The watchdog keeps detecting while its flag is acknowledged.
     - Logic bench cases ref_again_0_edges to ref_again_3_edges with 50 nA of leakage (flagged, holdover). Built, passing.
   * - U4, V4
     - The spur row read the step's correction pulses over 8 periods with no window, and the −50 dBc design budget was not measured.
     - serious
     - A zero-offset deck from run B's probed start, beside the unchanged step deck, settles 10 reference cycles and reads the spur over 16 with a window.
     - Loop bench spur_dbc from that deck, with the step deck's reading kept as step_spur_dbc: −50.8, −52.8, −49.4, −49.5 and −51.6 dBc at tt, slow, fast, slow_cold and fast_hot, read over 8 reference periods after 10 to settle (whole sign-off run in the CI run of commit 246cb7e, extracted ring; −50.2, −52.6, −49.8, −48.8 and −51.4 dBc over 16 periods in the CI run of commit 6aa5277, schematic). Built; the −50 dBc design budget is missed at fast and slow_cold and stands on signoff/pending (spur_design_budget).
   * - U5
     - The filter's 20 cap_cmim of 8327 µm² each could not be drawn, because the kit's largest MIM device is 5625 µm².
     - serious
     - 32 devices of 72.13 µm square (5203 µm², 7.82 pF) with the same 250.1 pF, and the area of each block in the README.
     - tests/test_ip_devices.py checks every cap_cmim in ip/ against the kit's limit. Model bench at tt and fast_hot unchanged within 0.5% (``signoff sim signoff/shrike.toml model`` on the blocks of commit 5e3d57d). Built, passing.
   * - U6
     - The regulator bench used an ideal 10 µA bias and a tt ring load at every corner, so its bandwidth figures at slow_cold and fast_hot were not those of the part.
     - serious
     - The regulator bench biases the OTA from ip/bias and loads vreg with the ring's own current and slope at each window level, measured at the corner. It found a margin of 59.8° at slow_cold and 0.65 V, mended by a 300 µA minimum load on vreg.
     - Regulator bench at five corners (margin at least 67.6°, bandwidth at least 148 MHz, ``signoff sim signoff/shrike.toml regulator --corner CORNER`` on the blocks of commit 5e3d57d). Built, passing.
   * - U7
     - The logic bench read a tt parameter file of the first cut and represented the corners by scaling its tuning table.
     - serious
     - Parameter files of the current blocks at tt, slow_cold and fast_hot, generated by tables/make_logic_params.py from named model-bench runs, and the cold starts run on the corner files.
     - Logic bench; tests/test_logic_params.py fails when a file's filter or pump keys no longer match ip/. Built, passing.
   * - U8
     - A wrong reset value could not fail the reset test, so a counter dividing by 12 with DIV reading 16 passed.
     - serious
     - The reset test counts a wrong reset value as it counts an unknown.
     - Icarus reset test (the planted fault logic_pump_code_no_reset is caught by logic_reset), and the logic bench case div_reset_value. Built, passing.
   * - U9
     - The delayed reset assumed 0.4 ns a cell, while the kit's fast timing gives about 0.24 ns, and the flow could resize or remove the chain.
     - serious
     - 84 cells, 20.5 ns with the kit's fast library (1.32 V, −40 °C, 0.240 and 0.244 ns a cell) and 50.3 ns with its slow one, four times the gate's closing time at 600 MHz. rtl/ says the flow must keep the chain and not time rst_n through it.
     - Logic bench reset cases at the fast and slow cell figures. The flow bench keeps the 84 delay cells dont_touch through the stock flow (the latch is kept by its footprint, doc/flow.rst), times no path from rst_ni, and stops unless the chain and its latch are whole after routing. Built, passing.
   * - U10, V5
     - The README quoted no whole run of the current main, the crossing runs predated the redesigned blocks and three lost operating points were not listed, and CI did not install pip or check Verilator's version.
     - moderate
     - The README's figures come from the whole CI run of the current main. .ci/run installs python3 and python3-pip and refuses a Verilator before 5. doc/crossings.rst names the blocks and commits of the crossing runs, and every miss stands on signoff/pending.
     - CI; doc/crossings.rst; signoff/pending rows crossing_*. Built. The crossings were rerun on the blocks of commit 3ea5b8d (schematic ring with its wire estimates, 49 runs of ``signoff sim crossings/shrike.toml BENCH --corner CROSSING -j 1``): every operating point was found, and two misses remain on signoff/pending (crossing_preset_window, crossing_regulator_margin).

Findings of the bring-up cases
------------------------------

The bring-up routine's cases run the C routine against the loop model (doc/bringup_routine.rst). The row below is a fault that they found in the logic.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, state
   * - relock_band_after_ring_step
     - After a 30% slowing of the ring in lock the logic relocked on its old band without any view of vctrl. At slow_cold the model ended at vctrl 0.959 V, above the window, and on silicon the pump's compliance could stop that relock.
     - moderate
     - After a freq_error in lock the held band is counted at the preset, as the search counts its final code, and kept only within 9 counts of 256. Otherwise the search runs again, and it sets cal_failed when no band is within 6%. A reference loss still relocks on the held band.
     - Logic bench cases ring_step_search at the fast and slow cell delays and ring_step_out_of_reach, and the bring-up case ring_step at tt, slow_cold and fast_hot (model, commit a53fcaa). Built, passing. At slow_cold the ring is then out of reach and the routine stops with the gate closed. A ring step that the loop follows without raising freq_error still leaves vctrl outside the window with no flag (0.922 V for a ring 20% slower at slow_cold, 0.618 V for 30% faster at fast_hot, model, hand runs of the logic bench on commit a53fcaa), listed on signoff/pending as vctrl_after_tracked_ring_step.

Findings of the reference-loss sweeps
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, state
   * - ref_lost_outside_lock
     - ref_lost came 10 reference periods late in the wake and up to 5.7 in the first search step.
     - serious
     - pclk check compares the reference count two samples apart.
     - Logic bench sweeps: at most 2.98 (commit 893f4f5). Built.

Findings of the review of the drawn ring and the finished specification
------------------------------------------------------------------------

After the ring was drawn and the specification built, the landed project was read again with short ngspice decks and model probes. W5 is built but misses its budget by 3%. The other rows stand on signoff/pending until their parts are built.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, state
   * - W1
     - The ring's vss and vreg rails are 0.8 µm Metal1 over the whole block with both pins at one end, about 21 Ω from the far stage, which the capacitance-only extraction hides. On Magic's RC extraction the ring bench reads 962 MHz at slow_cold against 1145 MHz.
     - serious
     - Rails strapped on stacked metal, with the rail resistance computed by the layout script and tested.
     - Not built yet (signoff/pending, ring_rails).
   * - W2, W6
     - The sequencer drives preset high while off and at reset, so SHRIKE draws about 0.7 mA disabled, and clearing CTRL.enable does not power it down while the reference is missing.
     - serious
     - preset low while off and at reset, a disable path from pclk into the delayed reset, and a standby row of at most 20 µA.
     - Not built yet (signoff/pending, standby_current).
   * - W3
     - The logic bench's parameter files come from model-bench runs on the schematic ring, 7 to 10% faster than the drawn one.
     - moderate
     - Files regenerated from the final blocks with a digest of the block files behind them.
     - Not built yet (signoff/pending, logic_params_on_drawn_ring).
   * - W4
     - SHRIKE alone holds 1.06 times the kit's recommended MIM area for a whole chip (rule MIM.gR).
     - moderate
     - Recorded as a design budget that the present architecture misses, until a lower Kvco lets the filter shrink.
     - Area table (README, Area). Open (signoff/pending, mim_over_chip_recommendation).
   * - W5
     - The sign-off did not fit CI's 120 minutes on a 2-core machine: a whole ``.ci/run`` took 18,625 s of CPU (CI run of commit da5cf36, with other simulations beside it; 17,477 s on an idle machine for commit 7b6209f) of CPU (user and system) on 8 cores.
     - serious
     - .ci/run prints the CPU of every step, of each configuration and of each bench, against a budget of 12,000 s. The benches were made cheaper where they spent their CPU, with every row, corner and sample kept, and the two circuit faults are caught by their rows at one corner each (doc/failures.rst, Sign-off run time).
     - .ci/run's CPU lines. The CI run of commit c57c16c took 12,374 s of CPU and 34 minutes on 8 cores, every row met before still met at five corners and all four faults caught. Built, 3% over the budget (signoff/pending, ci_cpu_budget).
   * - W7
     - Nothing states or bounds how the output follows supply noise, which can outweigh the random jitter of a sampling clock.
     - moderate
     - A supply-rejection budget of at most 0.3 ps rms per mV of vdda ripple from 100 kHz to 100 MHz, with a supply bench as an own row.
     - Not built yet (signoff/pending, supply_rejection).
