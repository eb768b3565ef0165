# SHRIKE loop model

The loop model is an event-driven simulator of the SHRIKE loop around the Verilated control logic (rtl/, module shrike_logic). Each block keeps its own state, and the state changes only at events: reference and feedback edges, the end of the PFD's reset pulse, pclk edges, the logic's own timed events and the changes of its outputs. Between events the pump current is constant, so the filter and the regulator are solved in closed form, and the ring phase is integrated from the tuning table with five-point Gauss-Legendre panels. The time of the divider's N-th ring edge is found on that integral by a bracketed Newton search.

| Block | State | Equations |
|---|---|---|
| Reference | level, next edge | edges every 1/(2 fref), optional white phase noise (mt19937_64, fixed seed) |
| PFD | up, dn, reset time | up on a reference rising edge, dn on a feedback rising edge, both cleared pfd_reset_delay after the second |
| Pump | none | Icp = code (icp_unit_up up − icp_unit_dn dn) while bias_en is high and hold is low, plus icp_leak |
| Filter | vctrl, vc | Q = Cp vctrl + C vc integrates Icp, and vctrl − vc relaxes with τ2 = R C Cp / (C + Cp). With preset high the capacitor is pulled to preset_v through preset_r |
| Regulator | vreg | reg_tau dvreg/dt = vctrl + reg_offset − vreg while bias_en and reg_en are high, otherwise vreg decays to 0 |
| Ring | phase | f(band, vreg) linear between the tune_vreg points (extrapolated, never below 0), times the bench's scale factors, plus the injected frequency noise of the noise mode. A band with tune_measured marks runs only on segments whose two ends are measured |
| Divider | frame start, targets | fb_clk rises divider_delay after every N-th ring edge and falls after the (N/2)-th, with N = n_o taken at the frame boundary, and stays low while cnt_rstb is low |

The loop model also has a phase-domain part, which linearises the loop at a lock point and gives the loop's crossover, phase margin and phase noise by source (see Phase domain below).

The logic is evaluated at every ref_clk, fb_clk and pclk edge and at its own pending timed events, in picoseconds. pclk runs at 50 MHz, 73 ppm slow, so that its phase against the reference drifts. The logic is Verilated with `--x-initial-edge`, because its asynchronous resets must fire from the start although Verilator starts every signal at 0.

## Building

You need Verilator 5 with `--timing` and g++ with C++20 coroutines (the Verilated logic needs C++20, the model itself is C++17).

```
make -f model/Makefile          # build/model/shrike_model, model_check and libshrike_loop.a
make -f model/Makefile check    # unit tests
python3 -m pytest tests/test_model.py
```

Everything is written under build/model. The logic's sources come from rtl/sim.f.

## Command line

| Mode | Arguments | Prints |
|---|---|---|
| step | `--params FILE --n N --band B --icp CODE --vctrl V --vc V --phase-error S --cycles K` | `cycle t_ref_s t_fb_s offset_s vctrl_v vc_v` for K reference edges, then `vco_cycles = ...` |
| settle | as step | as step |
| relock | `--params FILE --n N [--loss S] [--stop low\|high]` | `lock_us`, `relock_locked_us`, `relock_gate_us`, `relock_settled_us` |
| bench | `--params FILE [--n N]` | `reference_cycles_per_s`, `wall_20us_s` |
| phase | `--params FILE --band B --code C --vreg V [--offsets F1,F2,...]` | `n`, `f_out_mhz`, `icp_ua`, `kvco_hz_per_v`, `fc_mhz`, `pm_deg`, `jitter_ps` and `jitter_SOURCE_ps` for each source, then one line for each offset |
| lock | `--params FILE --n N --icp-base B --icp-scale S --band-offset O` | `band`, `icp_code`, `vctrl_v`, `vreg_v`, `lock_us`, `fc_mhz`, `pm_deg`, `relock_gate_us`, `relock_settled_us`, `relock_us` |
| drift | `--params-search FILE_A --params-run FILE_B --n N --icp-base B --icp-scale S --band-offset O [--ramp S]` | `band`, `icp_code`, `vctrl_v`, `vreg_v`, `fc_mhz`, `pm_deg`, `vctrl_min_v`, `vctrl_max_v`, `in_window`, `gate_held` |
| noise | `--params FILE --band B --code C --vreg V --seed S --cycles K` | `offset_hz sphi_sim_dbc_hz sphi_model_dbc_hz` for each band of offsets, then `segments` and `resolution_hz` |

In step and settle the controls are fixed (hold and preset low, no logic action). The run starts with C at vc and Cp at vctrl, vreg settled, and the first reference edge S seconds ahead of the first feedback edge (S < 0 puts the feedback edge first). The offset is t_fb − t_ref for the nearest feedback edge, and vco_cycles counts the ring edges between the first and the last printed reference edge. Progress goes to stderr in these two modes, so stdout holds only the table.

The relock mode starts from reset, writes DIV and CTRL (enable and gate_request) and waits for the gate to open. After 10 µs more it stops the reference for `--loss` (10 µs by default) and times the return to lock, to the open gate, and to the first reference edge after which 64 offsets stay within ±100 ps of the static offset. The static offset is the mean of the last 64 offsets before the loss (printed as `steady_offset_ps`), because the pump's static phase offset is where the loop returns to. The bench mode times a 20 µs cold start with the logic.

The phase mode needs every noise key. N is the multiple of f_ref nearest to the ring's frequency at (band, vreg), and a point more than 2% away from it is refused. Each offset line reads `offset_hz = ... closed_loop_db = ... phase_noise_dbc = ...` followed by `ref_dbc`, `pump_dbc`, `resistor_dbc`, `regulator_dbc` and `ring_dbc`. closed_loop_db is |G/(1 + G)| in dB, so it is 0 dB in band and shows the peaking directly. The noise figures are single-sideband densities at the output in dBc/Hz.

The lock mode writes ICP (icp_base, icp_scale and band_offset), DIV and CTRL after reset, so the logic runs its own search. Band, pump code, vctrl and vreg are taken at the last reference edge 10 µs after the gate opens, and fc and the margin come from the phase domain at that point. A 10 µs loss with the reference stopped low follows, and relock_us is the larger of relock_gate_us and relock_settled_us.

The drift mode searches and locks with FILE_A and then, 10 µs after the gate opens, moves the ring's tuning table, the pump currents, the regulator and the filter resistor to those of FILE_B in 1000 equal steps over the ramp (100 µs by default). Temperature moves far slower than the loop, and the steps keep each frequency change small, so the loop tracks the ring without a new search. The run ends 30 µs after the ramp. vctrl_min_v and vctrl_max_v are taken at every reference edge from the start of the ramp, in_window is 1 when both are within 0.65 to 0.90 V, and gate_held is 1 when gate_en stayed high throughout. fc and the margin come from the phase domain with FILE_B at the final point.

The noise mode starts in lock with fixed controls, as the step mode does, at vctrl = vreg − reg_offset with N taken from the table as in the phase mode. Seeded white and flicker frequency noise from ring_fm_white and ring_fm_flicker, scaled by (f_out / ring_noise_f)², is added to the ring's frequency in steps of 1/(16 f_ref), and no other source is noisy. After 1000 cycles of settling, the ring phase against f_out·t is sampled at every step for K cycles. Its spectrum is a Welch average with a Hann window and half overlap, over the largest power-of-two segment that still gives eight segments. Bins from the fourth up to 25 MHz are averaged in ten bands a decade, and the phase-domain S_Phi of the ring alone is averaged over the same bins. Progress goes to stderr, as in step and settle.

A bad argument exits with 2, and a model error (a bad parameter file, a band that the table does not hold, no lock) with 1.

## Library

A logic bench includes model/loop.h and links build/model/libshrike_loop.a with the two Verilated archives under build/model/verilated (`-pthread -latomic`). Times are in seconds.

| Call | Effect |
|---|---|
| `Loop loop(read_parameters(path))` | power up with rst_n low, filter and regulator at 0 V |
| `run_until(t)`, `run_for(dt)`, `now()` | advance the simulation |
| `run_until_signal(signal, value, deadline)` | run until a traced signal takes the value, returning the time or NaN at the deadline |
| `drive_rst_n(level)` | drive the reset pin now |
| `apb_write(address, data)`, `apb_read(address)`, `apb_error()` | one APB transfer over pclk, run to completion |
| `stop_reference(high)`, `resume_reference()` | stop at the next edge to that level, restart now |
| `set_reference_frequency(f)`, `set_reference_jitter(rms, seed)` | change the reference from its next edge |
| `force_feedback(f)`, `release_feedback()` | replace the divider's fb_clk by a fixed source from now |
| `slip_ring(factor)`, `scale_tuning(factor)`, `scale_band(band, factor)` | scale the ring frequency |
| `set_leakage(current)` | leakage into vctrl |
| `set_ring_noise(f)` | add f to the ring's frequency from now |
| `drift(parameters, weight)` | move the ring table, pump currents, regulator and filter resistor by weight (0 to 1) from the starting parameters to these |
| `fix_controls(controls)`, `set_filter(vctrl, vc)`, `settle_regulator()`, `align_reference(t)`, `align_feedback(t)` | fixed-control starts |
| `trace(signal)` | every change of a pin or logic output, with `at(t)`, `last_rise(t)`, `last_fall(t)`, `next_rise(t)`, `next_fall(t)`, `count_changes(t0, t1)` |
| `reference_edges()`, `feedback_edges()`, `offsets()` | edge times, and the state at every reference rising edge |
| `vctrl()`, `vc()`, `vreg()`, `ring_frequency()`, `ring_edges()`, `frame_errors()` | analog state and checks |
| `PhaseModel model(parameters, band, code, vreg)` (model/phase.h) | the phase domain at a lock point, with `crossover()`, `phase_margin()`, `open_loop(f)`, `closed_loop(f)`, `noise(f)`, `ring_noise(f)` and `jitter(f1, f2)` |

A model error is thrown as `shrike::ModelError`.

model/hal.h binds the C bring-up routine's HAL (sw/shrike_hal.h, doc/bringup_routine.rst) to a loop. `shrike_hal_read` and `shrike_hal_write` are `apb_read` and `apb_write`, `shrike_hal_wait_us` runs the loop, and `shrike_hal_time_ns` reads `now()`.

| Call | Effect |
|---|---|
| `hal_attach(&loop)` | route the HAL to this loop, forgetting earlier actions and writes |
| `hal_at(t, action)` | run `action(loop)` when the HAL's time passes t, for a stopped reference or another disturbance |
| `hal_writes()` | every register write through the HAL, with its time |

## Parameter file

One file a corner, read by a strict reader. Comment lines start with `#`, and the header lists every key with its unit. Data lines are `key = value [value ...]` in SI units. A missing, unknown, repeated or unparsable key is an error that names the key, and a line that is not `key = value` is named by its number. There are no defaults.

| Key | Unit | Meaning |
|---|---|---|
| f_ref | Hz | reference frequency |
| vdd | V | supply |
| pfd_reset_delay | s | width of the PFD's reset pulse |
| icp_unit_up, icp_unit_dn | A | pump current per code unit |
| icp_leak | A | leakage into vctrl, positive charges it |
| filter_r, filter_c, filter_cp | Ω, F, F | series R-C with Cp across it |
| preset_v | V | filter preset voltage |
| preset_r | Ω | resistance of the preset path to the integrating capacitor |
| reg_tau | s | regulator time constant |
| reg_offset | V | vreg − vctrl in steady state |
| divider_delay | s | N-th ring edge to fb_clk rising edge |
| tune_vreg | V | vreg points of the tuning table, ascending |
| tune_band | Hz | one line a band: the band, then one frequency per tune_vreg point |
| tune_measured | | optional, one line a band that has a tune_band row: the band, then 1 for each tune_vreg point that was measured and 0 for one that was not |

The noise keys below are needed only by the phase and noise modes, and every other mode reads a file without them. A mode that needs a key the file lacks stops with exit 1 and names every such key. The noise mode needs only the three ring keys.

| Key | Unit | Meaning |
|---|---|---|
| temperature | K | device temperature, for the filter resistor's 4kTR |
| ring_noise_f | Hz | ring frequency at which the ring noise was measured |
| ring_fm_white | Hz²/Hz | one-sided white frequency noise of the ring's own devices at ring_noise_f |
| ring_fm_flicker | Hz² | flicker coefficient of the same, S_f(fm) = ring_fm_white + ring_fm_flicker / fm |
| reg_noise_white | V²/Hz | one-sided regulator noise (OTA and pass device) referred to vctrl, white part |
| reg_noise_flicker | V² | its flicker coefficient |
| pump_noise_white | A²/Hz | one-sided pump output noise per code unit while both sources are on |
| pump_noise_flicker | A² | its flicker coefficient |
| ref_noise | dBc/Hz | reference phase noise, flat |

A band absent from the table is an error only when the ring runs in it. The model holds a band with tune_measured marks to its measured points: when the ring's frequency (either table's while a drift moves between them) or the phase domain's lock point puts any weight on a point marked 0, the run stops with "the ring runs in band B at vreg V, on tune_vreg point K (V_K V), which the [second ]tuning table marks as not measured". A point exactly on a measured point gives its neighbour no weight. A band with one measured point is one that the logic only counts during the search, so it may run on its other points while the filter's preset is high, and once the preset is low the run stops with "the ring runs in band B at vreg V with the filter's preset low, which the [second ]tuning table holds at the preset alone". A band without marks runs over the whole table, as every band of a file without marks does. tests/cases/model_tt.params holds the typical corner, with the run that gave each figure. tests/cases/model_tt_noise.params adds noise keys to it, which are hand figures for a test case and not measurements.

## Phase domain

The loop is linearised at a lock point as a type-II third-order charge-pump loop. Kvco is the slope of the tuning table's segment that holds vreg, so it is the one the event-driven ring uses there.

| Quantity | Equation |
|---|---|
| Pump current | Icp = code (icp_unit_up + icp_unit_dn) / 2 |
| Filter | Z(s) = (1 + s R C) / (s (C + Cp) (1 + s τ2)), τ2 = R C Cp / (C + Cp) |
| Regulator | H_reg(s) = 1 / (1 + s reg_tau) |
| Open loop | G(s) = (Icp / 2π) Z(s) H_reg(s) e^(−s T/2) (2π Kvco / s) / N, T = 1 / f_ref |
| Crossover | fc where \|G(j 2π fc)\| = 1, by bisection on ln f |
| Phase margin | PM = atan(ωc R C) − atan(ωc τ2) − atan(ωc reg_tau) − ωc T/2 |
| Closed loop | H(s) = G / (1 + G) |

Each source reaches the output phase through its own transfer, as in "PLL Phase Noise/Jitter Modeling" (lecture slides, noise transfer functions). A voltage at vctrl reaches it through V(s) = H_reg (2π Kvco / s) / (1 + G).

| Source | One-sided density | Transfer to the output phase |
|---|---|---|
| Reference | 2 · 10^(ref_noise / 10) | N² \|H\|² |
| Pump | code (pump_noise_white + pump_noise_flicker / fm) pfd_reset_delay f_ref | \|Z\|² \|V\|² |
| Filter resistor | 4kTR | \|C / (C + Cp) / (1 + s τ2)\|² \|V\|² |
| Regulator | reg_noise_white + reg_noise_flicker / fm | \|V\|² |
| Ring | S_f(fm) (f_out / ring_noise_f)² / fm² | 1 / \|1 + G\|² |

The ring's phase noise follows from its frequency noise as in Lee and Hajimiri, "Oscillator phase noise: a tutorial". S_Phi is half of each output density (single sideband, in dBc/Hz), and the rms jitter estimate is sqrt(2 ∫ S_Phi df) / (2π f_out) over 10 kHz to 25 MHz. The integral is taken by composite Simpson on ln f with 2048 intervals.

The half-period delay stands for the PFD's sampling, as the phase-margin budget assumes, while the event-driven loop applies the pump charge at the sampling instant. The noise mode was run on commit 3680ff7 with `--params tests/cases/model_tt_noise.params --band 5 --code 13 --vreg 0.7696 --cycles 40000` and seeds 1, 2 and 3 (model, hand noise figures). Averaged over the three seeds, the phase domain lies 0.4 to 1.1 dB above the event-driven loop between 1.1 and 11 MHz. With the delay set to 0 in a separate evaluation of the same PhaseModel code at those offsets, which is not a command of the model, the two agree within 0.4 dB, and the margin at that point is 71.8° instead of 65.4°. The phase domain is therefore conservative near fc.
