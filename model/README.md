# SHRIKE loop model

The loop model is an event-driven simulator of the SHRIKE loop around the Verilated control logic (rtl/, module shrike_logic). Each block keeps its own state, and the state changes only at events: reference and feedback edges, the end of the PFD's reset pulse, pclk edges, the logic's own timed events and the changes of its outputs. Between events the pump current is constant, so the filter and the regulator are solved in closed form, and the ring phase is integrated from the tuning table with five-point Gauss-Legendre panels. The time of the divider's N-th ring edge is found on that integral by a bracketed Newton search.

| Block | State | Equations |
|---|---|---|
| Reference | level, next edge | edges every 1/(2 fref), optional white phase noise (mt19937_64, fixed seed) |
| PFD | up, dn, reset time | up on a reference rising edge, dn on a feedback rising edge, both cleared pfd_reset_delay after the second |
| Pump | none | Icp = code (icp_unit_up up − icp_unit_dn dn) while bias_en is high and hold is low, plus icp_leak |
| Filter | vctrl, vc | Q = Cp vctrl + C vc integrates Icp, and vctrl − vc relaxes with τ2 = R C Cp / (C + Cp). With preset high the capacitor is pulled to preset_v through preset_r |
| Regulator | vreg | reg_tau dvreg/dt = vctrl + reg_offset − vreg while bias_en and reg_en are high, otherwise vreg decays to 0 |
| Ring | phase | f(band, vreg) linear between the tune_vreg points (extrapolated, never below 0), times the bench's scale factors |
| Divider | frame start, targets | fb_clk rises divider_delay after every N-th ring edge and falls after the (N/2)-th, with N = n_o taken at the frame boundary, and stays low while cnt_rstb is low |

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

In step and settle the controls are fixed (hold and preset low, no logic action). The run starts with C at vc and Cp at vctrl, vreg settled, and the first reference edge S seconds ahead of the first feedback edge (S < 0 puts the feedback edge first). The offset is t_fb − t_ref for the nearest feedback edge, and vco_cycles counts the ring edges between the first and the last printed reference edge. Progress goes to stderr in these two modes, so stdout holds only the table.

The relock mode starts from reset, writes DIV and CTRL (enable and gate_request) and waits for the gate to open. After 10 µs more it stops the reference for `--loss` (10 µs by default) and times the return to lock, to the open gate, and to the first reference edge after which 64 offsets stay within ±100 ps. The bench mode times a 20 µs cold start with the logic.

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
| `fix_controls(controls)`, `set_filter(vctrl, vc)`, `settle_regulator()`, `align_reference(t)`, `align_feedback(t)` | fixed-control starts |
| `trace(signal)` | every change of a pin or logic output, with `at(t)`, `last_rise(t)`, `last_fall(t)`, `next_rise(t)`, `next_fall(t)`, `count_changes(t0, t1)` |
| `reference_edges()`, `feedback_edges()`, `offsets()` | edge times, and the state at every reference rising edge |
| `vctrl()`, `vc()`, `vreg()`, `ring_frequency()`, `ring_edges()`, `frame_errors()` | analog state and checks |

A model error is thrown as `shrike::ModelError`.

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

A band absent from the table is an error only when the ring runs in it. tests/cases/model_tt.params holds the typical corner, with the run that gave each figure.
