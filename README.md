# SHRIKE

SHRIKE is an integer-N clock PLL on IHP SG13G2 that clocks the sampling front end of a data converter. It multiplies a 50 MHz reference by N = 12 to 18, giving 600 to 900 MHz, from 1.2 V ±5% over −40 to 125 °C. The loop is a charge-pump PLL whose three-stage ring runs from a regulated supply, and the control voltage sets that supply directly. The ring's range is set by a 5-bit bank of switched MIM capacitors, and the pump current is derived from N and the calibrated band so that the loop bandwidth holds near 2 MHz over corners.

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), is the user guide for placing and running SHRIKE: its pins and registers, the start-up sequence, reference loss and calibration failure, and the results at the five corners.

```
 ref_clk ─►┌─────┐ up/dn ┌──────┐     ┌────────┐ vctrl ┌───────────┐ vreg ┌──────┐ ┌─────────┐ ┌──────┐
           │ pfd ├──────►│ pump ├────►│ filter ├──────►│ regulator ├─────►│ ring ├►│ shifter ├►│ gate ├─► clk_out
       ┌──►└─────┘       └──▲───┘     └───▲────┘       └───────────┘      └──▲───┘ └────┬────┘ └──▲───┘
       │ fb_clk      icp[5:0], hold    preset          band[4:0] ────────────┘          │         │ gate_en, clr
       └──── counter ◄── prescaler (TSPC ÷4/5) ◄─────────────────────────────────────────┘
 bias feeds pump (flat Vgs/R), regulator and shifter (constant-gm)
 logic (rtl/, on ref_clk, fb_clk and the host's pclk) drives band, icp, hold, preset, gate_en, clr,
 the enables, n and the counter's reset, and raises ref_lost and locked
```

## Results

The tables below were printed by the whole `signoff run signoff/shrike.toml` inside `bash .ci/run` on a clean clone of commit ed02571 (8 cores, empty HOME, a copy of the shared documents beside it, nothing else running), by the bench named in the last column. Every bench of that run simulated the drawn ring's extraction (capacitance only, from build/layout/ring.gds) with the other blocks from their schematics with junction areas, and rows marked model come from the loop model on parameters measured so. signoff's table labels these rows met on the schematic, while its notes list every block but the ring as simulated with no layout extracted. The mismatch samples simulate the extracted ring too (see On the extracted ring), except regulator_offset, whose deck holds the bias, regulator and shifter on the ring's fitted load line. The spec check was SIGNOFF OPEN, 36 of 37 items passed in 1902 s, and the one that failed is pump_static_offset's sample 2, which is on signoff/pending. signoff/ring.toml gave SIGNOFF PASS. Jitter figures are estimates of the phase-domain model, with the reference's phase noise assumed at −150 dBc/Hz.

| Row | Limit | tt | slow | fast | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|---|---|
| range_low | ≤ 600 MHz | 197.7 | 156.8 | 286.1 | 70.7 | 467.6 | osc |
| range_high | ≥ 900 MHz | 1742 | 1328 | 2336 | 1150 | 2586 | osc |
| band_overlap | ≥ 3% | 222 | 197 | 213 | 476 | 114 | osc |
| preset_low (own) | ≤ 580 MHz | 439.6 | 381.3 | 504.7 | 372.0 | 526.2 | osc |
| preset_high (own) | ≥ 930 MHz | 1151 | 1036 | 1263 | 1014 | 1313 | osc |
| preset_step (own) | ≤ 6% | 5.19 | 5.38 | 5.07 | 5.34 | 5.10 | osc |
| runt_free_gate | ≥ 35% | 49.92 | 49.70 | 49.79 | 49.76 | 49.88 | gate |
| gate_start_clean (own) | 0 pulses | 0 | 0 | 0 | 0 | 0 | gate |
| regulator_bandwidth (own) | ≥ 80 MHz | 245.7 | 148.0 | 579.3 | 176.4 | 206.2 | regulator |
| regulator_phase_margin (own) | ≥ 60° | 72.7 | 73.8 | 71.3 | 67.5 | 74.5 | regulator |
| bandwidth_low | ≥ 1.4 MHz | 1.928 | 1.696 | 1.985 | 2.014 | 1.813 | model |
| bandwidth_high | ≤ 2.6 MHz | 2.035 | 1.947 | 2.306 | 2.182 | 1.882 | model |
| phase_margin | ≥ 55° | 65.5 | 66.2 | 64.2 | 65.5 | 64.1 | model |
| jitter | ≤ 10 ps | 4.36 | 4.79 | 3.93 | 4.34 | 4.67 | model |
| jitter_stretch (printed) | ≤ 8 ps | 4.36 | 4.79 | 3.93 | 4.34 | 4.67 | model |
| worst jitter source (own figure) | ≤ 4 ps a source | resistor 3.57 | resistor 3.81 | resistor 3.29 | resistor 3.47 | resistor 3.75 | model |
| relock | ≤ 20 µs | 2.72 | 2.72 | 2.72 | 2.72 | 2.72 | model |
| drift_bandwidth_low, drift_bandwidth_high (own) | 1.4 to 2.6 MHz | 1.92 to 2.02 | 1.71 to 2.26 | 1.81 to 2.20 | 1.70 to 2.26 | 1.86 to 2.16 | model |
| drift_vctrl_low, drift_vctrl_high (own) | 0.65 to 0.90 V | 0.749 to 0.793 | 0.820 to 0.879 | 0.666 to 0.756 | 0.820 to 0.879 | 0.667 to 0.755 | model |
| lock_typical | locked | 1 |  |  |  |  | loop |
| lock_every_corner | locked | 1 | 1 | 1 | 1 | 1 | loop |
| reference_spur (settled) | ≤ −35 dBc | −51.1 | −53.1 | −49.6 | −50.2 | −51.6 | loop |
| step_spur_dbc (own figure, read during the step's correction) | printed | −38.5 | −36.0 | −39.8 | −37.7 | −37.2 | loop |
| power | ≤ 20 mW at tt | 5.32 |  |  |  |  | loop |
| reference_loss_flag | ≤ 4 cycles | 2.21 | 2.21 | 2.27 | 2.21 | 2.27 | loop |
| model_agreement | ≤ 20% | 8.5 | 12.3 | 17.2 | 5.4 | 9.6 | loop |
| logic_bench, logic_cases, logic_reset | 0 failures, ≥ 6 cases, 0 unknowns | 0, 63, 0 | | | | | logic |
| reference_loss_flag_wake, reference_loss_flag_search (own; the logic's RTL around the loop model on the tt, slow and slow_cold files) | ≤ 4 cycles | 2.977, 2.983 | | | | | logic |
| route_violations, setup_slack, hold_slack | 0, ≥ 0 ns, ≥ 0 ns | 0, 4.347 (slow), 0.097 (fast) | | | | | flow (routed logic) |

The mismatch rows run at tt on the kit's mismatch models with a fixed seed for each sample. Every sample holds except one of the pump's static offset.

| Row (own) | Limit | Samples | Worst sample | Bench |
|---|---|---|---|---|
| pump_current_mismatch | ≤ 6.5% | 3 | 2.64% | pump_match |
| pump_static_offset | ±30 ps | 3 | +55.0 ps (open), others +11.3 and −2.4 | pump_match |
| regulator_offset | ±5 mV | 30 | 2.53 mV | regulator_match |
| ring_duty | 42 to 58% | 4 | 47.35% | duty |

The regulator at slow_cold (176.4 MHz, 67.5°) and pump_match's sample 3 (−2.4 ps) differ from the CI run of commit 246cb7e (141.8 MHz, 74.3° and +19.1 ps), whose figures came from operating points of ngspice's transient fallback, which left them unsettled. Their decks now reach every operating point by Newton, gmin or source stepping (doc/failures.rst, Operating points from the transient fallback). Against the CI run of commit c57c16c only the loop bench's figures moved. The logic's host clock now comes from a source in the loop bench's decks (doc/failures.rst, Time reversal when the pclk check flagged the loss), which moves ngspice's time points and each run's start, so the settled spur moved by up to 0.9 dB and model_agreement by up to 5.7 points (17.2% at fast, against 11.5%). reference_loss_flag fell from 2.92 to 3.04 cycles to 2.21 to 2.27, because the pclk check now flags first (see Logic).

The reference spur is read from the spur deck, which starts from run B's probed start with no phase step, settles 10 reference cycles and reads the next 8 through a Hann window. It meets the row's −35 dBc at every corner with 14.6 dB of margin or more, and it misses the architecture's −50 dBc design budget at fast (−49.6 dBc). The spur is ripple on vctrl at the reference frequency. The pump's switching charge at each comparison (7.4 fC taken and returned within 1 ns, −51.8 dBc alone at tt in a hand deck) sets most of it, and the loop's correction of the ring's slowing after its start adds the rest (doc/failures.rst, Settled spur at the design budget). Less switching charge in the steering gates, or a third pole in the filter, would mend it, and neither is tried yet, so the miss stands on signoff/pending as spur_design_budget. The step deck's reading (step_spur_dbc) is printed beside it, and it reads the correction pulses of the 200 ps step.

The faults check plants two logic faults and two circuit faults in copies of the project. Each circuit fault is caught by signoff's own row with its bench run at slow_cold alone, the corner where it shows least: the gate's latch transparent while the clock is high gives runt_free_gate 20.4%, and the filter resistor drawn at half its length gives bandwidth_low 1.161 MHz (doc/failures.rst, Circuit faults rerun at every corner). In that run the faults check caught all four (PASS, 4 of 4, in 576 s). Power is 5.32 mW at tt on the extracted ring, against 5.27 mW on the schematic with its wire estimates (CI run of commit 96a8fea).

![Band frequencies at each corner's preset](doc/tuning.png)

![Phase noise by source at slow](doc/phase_noise.png)

![Lock transient at tt](doc/lock.png)

`make plots` made the three plots from the CI run of commit 246cb7e, whose figures differ from these by the amounts above: the osc bench's tuning at every corner on the extracted ring, the model bench's phase noise by source at slow (the corner of the worst jitter, an estimate), and the loop bench's run A at tt (behavioural ring, shifter and dividers fitted to the extracted ring, the rest on transistors, from the preset with a 2 ns phase error).

### Sign-off CPU

.ci/run prints the CPU (user and system) of every step, of each configuration and of each bench (its figure cpu_s), and its last CPU line sets the whole run against a budget of 12,000 s, which would let a machine with 2 cores finish within CI's 120 minutes with margin. The whole `bash .ci/run` of commit c57c16c took 12,374 s of CPU and 2043 s (34 minutes) of wall time on 8 cores with nothing else running, 3% over the budget. The whole `bash .ci/run` of commit ed02571 took 15,895 s of CPU and 2603 s (43 minutes) on 8 cores with nothing else running, 32% over. In that run the benches that commit ed02571 left as they were took 24 to 36% more CPU than in the run of commit c57c16c (osc 1504 against 1108 s, model 3271 against 2412 s, gate 520 against 419 s, signoff/ring.toml 779 against 624 s), and the loop bench 27% more (6798 against 5354 s), so the machine ran slower, and a hand run of the tt spur deck with the new host clock source took 1% less CPU than with the old one. The miss stays on signoff/pending as ci_cpu_budget. A machine with 2 cores needs at least 12,374 / 2 s, about 103 minutes, for the CPU of the faster run even with both cores busy throughout, and 133 minutes for the slower one, so it would finish within CI's 120 minutes only if its cores are as fast as those of the first.

The CI run of commit da5cf36, with the benches as they were before, took 18,625 s of CPU and 4181 s of wall time on this machine while other simulations ran beside it (the review of the drawn ring measured 17,477 s for commit 7b6209f on an idle machine of this kind). The table sets the two runs side by side. Before, the loop, model and osc figures are the benches' own CPU lines summed over the corners, and the gate, regulator_match and flow figures come from the sources named. After, every figure is the cpu_s that .ci/run printed.

| Part | CPU before (s) | CPU after (s) | What changed |
|---|---|---|---|
| loop, 5 corners | 6980 (ngspice) | 5354 | logic reset chain on short cells and the release 34 ns earlier, run A ended once settled, the moved probe resumed |
| model, 5 corners | 2818 | 2412 | window points stepped from their margin and measured only where a model run goes |
| filter fault | 2691 (model bench at 5 corners) | about 820 (model bench at slow_cold, clean and faulty) | caught at slow_cold alone through signoff sim |
| osc, 5 corners | 1687 | 1108 | 30 and 40 time steps a period in place of 55, both Kvco points in one deck |
| gate, 5 corners | 670 to 835 (134 to 167 s a corner, `signoff sim` on commit d64696b) | 419 | source ramps matched to the phase spacing, clr 6 ns after the reset, no plain Newton start |
| gate fault | the gate bench at 5 corners | about 165 (slow_cold, clean and faulty) | caught at slow_cold alone through signoff sim |
| regulator_match, 30 samples | 707 (`signoff sim` on commit d64696b) | 20 | a deck of its own on the regulator bench's fitted load line |
| regulator, pump_match, duty | about 390 | 343 | proper operating points in place of the transient fallback |
| flow | about 720 (the flow's own logs) | 750 | unchanged |
| logic and its two faults | not printed | 142 | unchanged |
| signoff/ring.toml | not printed | 624 (the configuration) | unchanged |
| make test | not printed | 160 | unchanged |

The loop bench's run B decks take most of what is left: its step and spur decks run about 640 ns of the whole circuit on transistors at 50 time steps a 900 MHz period, some 770 s a corner, and each transistor deck solves its own operating point, about 50 s. doc/failures.rst, Sign-off run time, records each change, the figures before and after it, and the cuts tried and not taken.

### On the extracted ring

The ring is drawn (doc/ring_layout.rst), and every bench of signoff/shrike.toml simulates its extraction. `signoff run signoff/ring.toml` judges the drawn ring alone. In the CI run of commit 246cb7e it gave SIGNOFF PASS, with DRC clean, LVS matched, the extraction, ring_range_high met at all five corners and the layout fault caught, and `signoff run signoff/ring.toml --release` on commit 3ea5b8d, with the same ring, also gave SIGNOFF PASS on a clean clone. The bank was not re-centred, because the extracted ring runs at 0.92 to 0.94 of the schematic with estimated wire loads in its fast bands and at 0.98 in its slowest band (doc/ring_layout.rst, Extraction slowdown), and every row holds on it.

The table sets the extracted ring (CI run of commit 246cb7e) beside the schematic ring with its wire estimates (CI run of commit 96a8fea, the same benches otherwise), for the rows that the ring moves most.

| Row | Limit | Ring | tt | slow | fast | slow_cold | fast_hot |
|---|---|---|---|---|---|---|---|
| ring_range_high (signoff/ring.toml) | ≥ 900 MHz | extracted | 1726 | 1324 | 2301 | 1145 | 2557 |
| range_high | ≥ 900 MHz | extracted | 1745 | 1330 | 2340 | 1152 | 2591 |
| | | schematic | 1873 | 1435 | 2490 | 1245 | 2752 |
| preset_high (own) | ≥ 930 MHz | extracted | 1151 | 1037 | 1264 | 1015 | 1314 |
| | | schematic | 1241 | 1122 | 1354 | 1098 | 1408 |
| preset_step (own) | ≤ 6% | extracted | 5.19 | 5.34 | 5.01 | 5.29 | 5.06 |
| | | schematic | 5.51 | 5.65 | 5.34 | 5.61 | 5.37 |
| bandwidth_low | ≥ 1.4 MHz | extracted | 1.930 | 1.696 | 1.986 | 2.014 | 1.812 |
| | | schematic | 1.902 | 1.794 | 1.985 | 2.141 | 1.789 |
| jitter | ≤ 10 ps | extracted | 4.36 | 4.79 | 3.93 | 4.33 | 4.67 |
| | | schematic | 4.37 | 4.87 | 3.93 | 4.23 | 4.63 |
| reference_spur (settled) | ≤ −35 dBc | extracted | −50.8 | −52.8 | −49.4 | −49.5 | −51.6 |
| | | schematic | −50.2 | −52.8 | −49.8 | −48.4 | −51.4 |
| model_agreement | ≤ 20% | extracted | 9.2 | 13.3 | 11.1 | 9.7 | 8.7 |
| | | schematic | 12.7 | 12.6 | 16.8 | 15.5 | 10.9 |

The gate bench holds no ring. The mismatch samples of the duty and regulator_match benches simulate the extracted ring too (149 extracted capacitors in the ring of each sample's netlist in that run), and pump_match holds no ring. An earlier hand run had suggested that a bench with a sampled row simulates every block from its schematic, so regulator_offset has a bench of its own (regulator_match). It no longer runs the regulator's deck: the ring moved its own line by under 1% in any sample, which moves the error by a few µV, so its samples solve the DC error on the line that the regulator bench fits at tt (doc/failures.rst, regulator_match ran the regulator's whole deck in every sample), and hold no ring.

## Commands

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with its d_cosim library, Icarus Verilog, Verilator 5 with `--timing`, g++ with C++20 coroutines, Python 3 and the sign-off command `signoff`, which is installed on the design machines. `make test` installs the Python packages that it needs (requirements.txt). The project writes no checks of its own for what `signoff` judges. The last line of a `signoff run` is its verdict, and only SIGNOFF PASS is signed off.

| What | Command |
|---|---|
| Tests of the project's own code (the README's test command) | `make test` |
| Build the loop model around the Verilated logic | `make model` |
| Loop bench in its two runs at one corner (the main job) | `make loop CORNER=tt` |
| Logic bench around the model, with the Icarus reset test | `make logic` |
| The whole sign-off | `make signoff` |
| Block measurements and the loop model over N = 12 to 18 at one corner | `make model-bench CORNER=tt` |
| One bench at one corner | `make osc CORNER=slow` (also `gate`, `regulator`, `bias`, `pump`, `divider`) |
| The whole loop on transistors in one run, over 30 minutes a corner | `make loop-full CORNER=tt` |
| The one-run loop with behavioural stand-ins for every block, whose figures are named standin_* | `make loop-standins` |
| One block bench at one crossing outside the locked corners (see Crossings and mismatch) | `make crossings BENCH=osc CROSSING=ss_bcs_cold` |
| Every block bench at every crossing, one after another | `make crossings-all` |
| Regenerate the gm/ID and delay tables | `make tables` |
| Regenerate the logic bench's parameter files of the corners given from model-bench runs (see Loop model) | `python3 tables/make_logic_params.py --commit C tt=DIR slow=DIR slow_cold=DIR fast_hot=DIR` |
| Datasheet plots from the last whole sign-off run (needs matplotlib) | `make plots` |
| Datasheet results table (doc/results.rst) from the last whole sign-off run | `make results RUN="CI run of commit C"` |
| Draw the ring (build/layout/ring.gds) and its LVS netlist (doc/ring_layout.rst) | `make layout` |
| Plot the drawn ring into doc/ring_layout.png | `make layout-plot` |
| The logic through the stock OpenROAD flow (doc/flow.rst) | `make flow` |
| Draw the routed logic into doc/flow.png | `make flow-image` |
| Build the C bring-up routine (sw/) and run its cases against the model (doc/bringup_routine.rst) | `make bringup` |

The bench targets (loop, model-bench, loop-full, loop-standins and the block benches) run into build/runs/TARGET_CORNER (or under `RUNS`) and print the bench's log as it grows, because `signoff sim` shows the bench's own lines only when it ends. Their exit status is that of `signoff sim`.

CI (`.ci/run`) installs what it uses (with python3 and python3-pip), refuses a Verilator before 5, runs `make test`, builds the model, draws the ring, runs `signoff run` on every configuration in signoff/ side by side (each into build/ci/NAME.log, printed when both end), and prints signoff/pending. It checks that OpenROAD and Yosys are on the path and that `$PDK_ROOT` and `$FLOW_HOME` name folders.

## Blocks

Each block is one hand-written SPICE subcircuit in ip/, sized from the gm/ID and delay tables in tables/ (generated by tables/make_tables.py). The top level, ip/shrike.spice, only connects them. All control inputs are 0 or 1.2 V logic levels, driven by the logic.

| Block | Ports | Function |
|---|---|---|
| bias | en ib_pump ib_reg ib_shift vdda vss | ib_pump is 10 µA from an NMOS's Vgs forced across rppd by an amplifier, at a current density where it stays flat over process, temperature and supply. ib_reg and ib_shift are 10 µA from a beta-multiplier constant-gm reference on rppd. Both references have their own start-up, and everything is parked while en is low |
| pfd | ref fb up upb dn dnb vdda vss | Tri-state PFD of two kit flip-flops, about 200 ps of delay in the reset |
| pump | up upb dn dnb icp0..icp5 hold ib_pump vctrl vdda vss | Current-steering pump, 2 µA unit, 6-bit code, idle branch held at vctrl by a follower, hold parks both branches |
| filter | vctrl preset vdda vss | R = 1.6 kΩ, C = 250 pF in 32 MIM devices, Cp = 5 pF, preset switch to a PMOS replica of the ring at 44.6 µA/µm, which follows the ring's speed and not vdda |
| regulator | vctrl vreg en ib_reg vdda vss | Folded-cascode OTA and PMOS pass device, unity gain, with a 300 µA minimum load on vreg |
| ring | vreg band0..band4 out vss | Three-stage inverter ring on vreg with a 5-bit MIM bank on each stage |
| shifter | in out ib_shift vreg vddd vss | AC-coupled level shifter to full vddd swing |
| prescaler | clk mod out vddd vss | TSPC ÷4/5 (mod = 1 divides by 5) |
| counter | clk n0..n4 rstb mod fb_clk vddd vss | Pulse-swallow counter, N = 4P + S, kit cells |
| gate | clk gate_en clr clk_out vddd vss | Two-flop synchroniser, latch and AND, driver for 100 fF, clr clears the flops and latch |

## Area

The ring is drawn (doc/ring_layout.rst), so the table counts it by its drawn size, the bounding box of its top cell in build/layout/ring.gds (227.3 × 102.8 µm). No other block is drawn yet, and each of them is counted by its devices as the netlists size them: W·L of every MOS, the body of every resistor, the plate of every MIM capacitor and the footprint of every kit cell (from the kit's LEF). Spacing, wells, guard rings and routing come on top, so every block but the ring will be larger once it is drawn. The device columns are given for the ring as well, so their totals count the devices of every block. `python3 tables/block_area.py` makes the table from ip/ and from the layouts that signoff/shrike.toml names (run `make layout` first) and writes it to tables/block_area.md. The script stops on any cap_cmim larger than the kit's largest MIM device (5625 µm², DRC rule MIM.g) or above the cmim pycell's 8 pF, and `make test` runs the same check on ip/.

| Block | Counted by | MOS W·L (µm²) | Resistor body (µm²) | MIM (µm²) | Kit cells (µm²) | Device sum (µm²) | Area (µm²) |
|---|---|---|---|---|---|---|---|
| bias | devices | 299 | 277 | 1,600 | 0 | 2,176 | 2,176 |
| counter | devices | 0 | 0 | 0 | 383 | 383 | 383 |
| filter | devices | 102 | 158 | 169,823 | 5 | 170,087 | 170,087 |
| gate | devices | 3 | 0 | 0 | 174 | 177 | 177 |
| pfd | devices | 0 | 0 | 0 | 167 | 167 | 167 |
| prescaler | devices | 5 | 0 | 0 | 0 | 5 | 5 |
| pump | devices | 3,215 | 6 | 4,626 | 49 | 7,896 | 7,896 |
| regulator | devices | 1,418 | 58 | 5,329 | 0 | 6,806 | 6,806 |
| ring | drawn, 227.3 × 102.8 µm | 92 | 0 | 3,347 | 0 | 3,439 | 23,362 |
| shifter | devices | 4 | 75 | 100 | 0 | 179 | 179 |
| total |  | 5,137 | 574 | 184,825 | 778 | 191,315 | 211,238 |

Counted so, the blocks take 211,238 µm², and the ring's drawn box (23,362 µm²) is 6.8 times the area of its devices. The filter holds 89% of the device area. Its 250 pF is 32 MIM devices of 72.13 µm square (7.82 pF each) and its 5 pF pole capacitor is one more. The design holds 184,825 µm² of MIM in all, 1.06 times the kit's recommended MIM area for a whole chip (rule MIM.gR, 174,800 µm²).

The filter is this large because of its resistor's noise. In the whole run of commit ab1aae8, the model bench gives the resistor's jitter as 3.81 ps at slow, its worst corner, with 1.6 kΩ and 250 pF, in a total of 4.85 ps (model estimates). Halving R while doubling C and Cp keeps the zero and C/Cp, and doubling the pump current keeps the bandwidth. The resistor's noise power then halves, so its share falls by 1/√2 to about 2.7 ps, and the total to about 4.0 ps if the other sources stay as they are. That doubles the filter's MIM to 339,646 µm² and brings the design to 354,648 µm², about twice the recommended chip total. The present filter already meets the jitter limit (10 ps) and keeps every source within 4 ps, so it stays at 250 pF.

## Logic

The control logic (rtl/, SystemVerilog, one module a file) runs in three clock domains, every clock at 50 MHz. The register block runs on the host's APB clock pclk, so you can read STATUS while the reference is lost. The sequencer, band search, lock detector, frequency monitor, timeouts and pump-code product run on ref_clk. A 7-bit Gray counter of fb_clk edges, the reference watchdog, the holdover timer and the n register run on fb_clk, and the reference and fb_clk checks run on pclk. Every crossing goes through a named synchroniser (shrike_sync2, shrike_sync2_half_cycle, shrike_handshake, shrike_reset_sync). rtl/files.f lists the synthesis sources, and rtl/sim.f adds a simulation model of the kit delay cell.

| Port | Direction | Width | Function |
|---|---|---|---|
| ref_clk_i | in | 1 | 50 MHz reference |
| fb_clk_i | in | 1 | divided ring clock from the counter |
| pclk_i | in | 1 | host APB clock, 50 MHz, asynchronous to ref_clk |
| rst_ni | in | 1 | asynchronous reset, active low |
| psel_i, penable_i, pwrite_i | in | 1 | APB control |
| paddr_i | in | 5 | byte address |
| pwdata_i | in | 32 | write data |
| prdata_o | out | 32 | read data |
| pready_o | out | 1 | always 1 (no wait states) |
| pslverr_o | out | 1 | unmapped address |
| band_o | out | 5 | ring band (band0 to band4) |
| icp_o | out | 6 | pump code (icp0 to icp5) |
| hold_o | out | 1 | parks the pump |
| preset_o | out | 1 | closes the filter's preset switch |
| gate_en_o | out | 1 | opens the output gate |
| gate_clr_o | out | 1 | clears the gate's flops and latch |
| bias_en_o, reg_en_o | out | 1 | enable the bias and the regulator |
| n_o | out | 5 | N for the counter, changed just after an fb_clk rising edge |
| cnt_rstb_o | out | 1 | counter reset, active low |
| ref_lost_o | out | 1 | reference lost (watchdog or pclk reference check) |
| locked_o | out | 1 | loop locked, live |

| Register | Address | Fields | Reset |
|---|---|---|---|
| CTRL | 0x00 | [0] enable, [1] gate_request, [2] band_override, [4:3] lock_window (0 or 3: 64 cycles, 1: 32, 2: 16) | 0 |
| DIV | 0x04 | [4:0] n. A write outside 12 to 18 is refused and sets cfg_error | 16 |
| ICP | 0x08 | [5:0] icp_base, [15:8] icp_scale, [21:16] band_offset | 11, 14, 17 |
| BAND | 0x0C | [4:0] band. Reads the band in use, and a write sets the override value | 16 |
| STATUS | 0x10 | [0] locked (live, low while ref_lost), [1] ref_lost, [2] freq_error, [3] cal_failed, [4] cfg_error. Bits 1 to 4 are sticky, write 1 to clear | 0 |

After you set CTRL.enable the sequencer enables the bias and the regulator, holds vctrl at the preset with the pump parked, and waits 2 µs. The band search then makes five binary steps from the MSB, each waiting 16 reference cycles and counting fb_clk edges over 64. The final code and its neighbour towards the target are counted over 256 cycles each and the nearer is kept, so band 0 and band 31 can both be chosen. A kept band more than 15 counts in 256 (5.9%) away sets cal_failed, keeps the gate closed and retries the search every 64 µs. Otherwise the pump code is set to icp_base + icp_scale·N·(band_offset + band)/1024, clamped to 1 to 63, the preset and the pump are released, and lock is declared after two consecutive windows within ±1 count. Only then, and with CTRL.gate_request set, does gate_en rise. A cold start at tt takes 23.6 µs from enable to the open gate (logic bench).

In lock the monitor adds up the count error of every window and raises freq_error at ±2. The watchdog parks the pump at the first fb_clk sample that sees no new reference edge and raises ref_lost on the second, which closes the gate directly. After 1024 fb_clk cycles of loss the holdover timer closes the preset. When the reference returns the loop relocks on the same band and reopens the gate after lock. A freq_error in lock, with the reference present, means that the ring may have moved, so the held band is first counted at the preset over 256 cycles after 100 cycles of settling. It is kept within 9 counts (3.5%), and otherwise the search runs again from band 16. An acquisition or relock that fails within 40 µs raises freq_error and reruns the search at once. A write to DIV or ICP, a BAND write while band_override is set, a change of band_override or clearing enable first closes the gate and parks the pump. An ICP write in lock relocks on the same band without a new search. rst_n clears gate_en at once, and the analog enables, BAND, the pump code, the preset and gate_clr follow through a reset delayed by 84 kit delay cells (20.5 ns with the kit's fast timing library, 50.3 ns with its slow one), so the gate has closed before the ring's speed changes and clr never cuts an output phase short. A latch holds a short rst_n pulse at the chain's input until the chain has passed it, so a reset pulse of any width runs the whole sequence, and gate_en stays low until the delayed reset has been released.

The host clock pclk also watches both clocks. While CTRL.enable is set, the reference check (shrike_ref_monitor) compares the reference's edge count on each falling pclk edge with the count two pclk periods earlier and sets ref_lost when it has not moved, and an fb_clk count that has not moved for 8 pclk cycles clears locked. Either closes the gate and parks the pump, so a reference missing from power-up or in the wake, or a ring that stops together with the reference, is flagged too, and a stopped ring gets gate_clr before it can restart. The reference check needs no fb_clk, so it flags a loss within 4 reference periods in every state, whatever band the search is counting. Two pclk periods always span a reference edge below 95 MHz, and at pclk's 50 MHz the flag comes 2 to 3 periods after the first missing edge. With the reference stopped at N = 18 in the logic bench (``python3 benches/logic/run.py`` on commit 893f4f5, loop model around the RTL), ref_lost came 2.06 to 2.98 periods after the first missing edge in the wake, 2.07 to 2.98 in the first search step (144 stops each on the tt, slow and slow_cold files, rows reference_loss_flag_wake and reference_loss_flag_search), 2.32 in the second step, 2.39 in the acquisition and 2.41 in lock. On the transistor loop with the logic co-simulated, in lock, it came 2.21 to 2.27 periods after it at the five corners (reference_loss_flag, CI run of commit ed02571). On a lost reference the tri-state PFD keeps its down output on until the pump is parked, so vctrl falls by 55 to 62 mV and clk_out slows by up to 26% (periods up to 1.50 ns at slow_cold) for up to three reference periods before the gate closes. The review of the built design (design review of the SHRIKE plan, section Review of the built design) read these figures from the loop bench's run B at all five corners on the schematic, with the flag about 3 periods after the first missing edge, and found no output phase cut short, and this project has not measured them again.

## Loop model

model/ holds a C++17 event-driven simulator of the loop around the Verilated logic (model/README.md). Between events it solves the R–C–Cp filter and the regulator's pole in closed form and integrates the ring phase from a tuning table f(band, vreg). Its parameters come from one plain file a corner, and tests/cases/model_tt.params holds the tt figures of the first-cut blocks, each naming its run, which the model's own tests use.

The logic bench runs on tests/cases/logic_tt.params, logic_slow.params, logic_slow_cold.params and logic_fast_hot.params. `python3 tables/make_logic_params.py --commit C CORNER=DIR ...` writes the file of each corner given from the model.params that `signoff sim signoff/shrike.toml model --corner CORNER --out DIR` leaves in DIR/spec/model/CORNER, and names the run (folder and commit) above every key. The tt, slow_cold and fast_hot files come from such runs on commit 636c573 (schematic ring with its wire estimates). The slow file comes from `signoff sim signoff/shrike.toml model --corner slow --out build/runs/model_slow` on commit 9a17444, whose ring is the drawn ring's extraction, and it marks the tuning points that the run measured. tests/test_logic_params.py fails when their filter keys differ by more than 1% from the values that ip/filter.spice's rppd and cap_cmim geometry gives with the kit's sheet resistance, end resistance and MIM density at the file's corner, or when their pump unit keys differ by more than 25% from the pump's design unit of 2 µA.

On this machine a 20 µs cold start with the logic at N = 18 takes 0.061 to 0.067 s of wall time (three runs of `build/model/shrike_model bench --params tests/cases/model_tt.params`), or 15 000 to 16 400 reference cycles a second. The one-run transistor loop took 2305 s for the 2.77 µs of its closed-loop deck at tt (doc/loop_full.rst), which is about 16 600 s for 20 µs. The model is therefore about 2.6·10⁵ times faster, from one run of each on one machine with other simulations running beside them.

## Loop gain from the calibration

The loop gain is Icp·R·Kvco/(2πN). The pump's unit current comes from a reference that is flat over process, temperature and supply (2.05 to 2.09 µA at code 16 over the five corners, pump bench), and the filter presets vctrl where a replica of the ring carries a set current, so the ring runs near the same speed at the preset at every corner. After the band search the ring runs at N·fref, and the band tells the lock point within the bank. The pump code is icp_base + icp_scale·N·(band_offset + band)/1024, clamped to 1 to 63. band_offset = 17 is the ring period's offset in band codes at the preset (15.4 to 18.2 over the corners), and icp_base = 11 and icp_scale = 14 are fitted so that the model's unity-gain frequency stays nearest 2 MHz over the five corners and N = 12 to 18. `python3 tables/fit_pump_code.py` makes the fit from the model bench's parameter files in tables/pump_code (copied from `signoff sim signoff/shrike.toml model --corner C` on commit f1df0b6, schematic) and writes tables/pump_code/fit.txt. The RTL's reset values live in rtl/shrike_pkg.sv, and the loop and model benches read them from there.

| Corner | Bands, N = 12 to 18 | Pump codes | fc (MHz), model |
|---|---|---|---|
| tt | 19 to 7 | 16 | 1.90 to 2.03 |
| slow | 15 to 5 | 16 | 1.79 to 1.93 |
| fast | 24 to 10 | 17 | 1.99 to 2.29 |
| slow_cold | 14 to 4 | 16 | 2.14 to 2.33 |
| fast_hot | 25 to 11 | 17 to 18 | 1.78 to 1.87 |

The fc column is the phase-domain model's unity-gain frequency at the lock point that the model's own search finds, with the fitted fields, as fit.txt lists it (worst ratio to 2 MHz 1.16). The whole sign-off run gives the rows from the model bench with the same fields (Results above).

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| osc | the filter's preset from its operating point in a deck of its own, then regulator, ring and shifter with the prescaler as load, every band at vctrl = 0.65 V, at the preset and at 0.90 V, bands in groups of eight, one transient a group with the ring held through its operating point, the first band read 25 ns after the start and each later one 2.5 ns after its code step, the band nearest 900 MHz 25 mV either side of the preset in one transient, the second point 15 ns after the step of vctrl, at 30 time steps a period of the fastest band in a deck at 0.65 and 0.90 V and 40 at the preset | f_low_mhz, f_high_mhz, overlap_min_pct, preset_low_mhz, preset_high_mhz, preset_step_max_pct, preset_v, kvco_ghz_per_v, duty |
| gate | 16 phases of gate_en opening, and of a reset closing it with clr a chain delay (6 ns) later, an 8 ns reset pulse, the clock stopping 2 ns after gate_en falls, a ring stopped high or low with the gate open and restarted after clr, a start with the flops at 1, a band change after gate_en falls | min_phase_pct, start_pulses |
| regulator | the regulator on ip/bias at vctrl = 0.65, 0.775 and 0.90 V, each loaded by a line fitted to the ring's own current there in the band nearest 900 MHz at the filter's preset (interpolated from bands 0 and 31), with current and slope from two plateaus 25 mV apart in one short transient; AC response and DC error on that line | reg_bw_mhz, reg_pm_deg, reg_error_mv |
| model | every band at the filter's preset and the bands that lock over the window, at the corner and at the other temperature end (−40 °C above 50 °C, else 125 °C); pump, PFD, filter and regulator as in the loop bench; the ring's impulse sensitivity from 24 charge kicks in one transient at the lock point of N = 15; .noise of the ring's output stage at the kick phases, of the regulator and of the pump. It writes model.params and model_other.params and runs the model's cold start, phase domain, drift and noise modes | bw_min_mhz, bw_max_mhz, pm_min_deg, jitter_ps and its sources, relock_us, drift_bw_min_mhz, drift_bw_max_mhz, drift_vctrl_min_v, drift_vctrl_max_v, gamma_rms, ring_noise_check_db, band, code and fc for each N |
| loop | tuning near the lock point and the blocks that the model needs, then two runs at N = 18 with the logic co-simulated in Icarus. Run A: behavioural ring, shifter and dividers fitted at the corner, the rest on transistors, from the preset with a 2 ns phase error until its offsets have stayed within 100 ps for 20 reference cycles and then a whole 64-cycle lock window, and for at most 150 cycles after the release. Run B: every block on transistors from the lock point, where two probes beside run A find the ring at N·fref, a 200 ps phase step, ten cycles, then the reference stops. Beside run B, the spur deck from the same start with no step: ten cycles to settle, then 8 for the spur. The loop model is run on both starts and compared | locked, spur_dbc, spur_offset_ps, step_spur_dbc, power_mw, refloss_cycles, step_error_pct, settle_error_pct and the lock-point figures |
| logic | 63 self-checking cases of the logic closed around the loop model on the tt parameter file, with the cold starts also on the slow_cold and fast_hot files, the reference stopped at 144 phases in the wake and in the first search step on the tt, slow and slow_cold files, and the Icarus reset test | failures, cases, refloss_wake_cycles, refloss_search_cycles, reset_unknowns |
| regulator_match | benches/regulator_offset.sp with the kit's mismatch models, 30 fixed-seed samples at tt: bias, regulator and shifter, with the DC error at vctrl = 0.65, 0.775 and 0.90 V on the ring's line that the regulator bench fits at tt (copied by benches/offset_line.py) | reg_error_mv |
| ring (signoff/ring.toml) | the drawn ring alone, extracted, on a source through the regulator's fitted output impedance, loaded by the shifter's input stage as kit devices, every band at vreg = 0.90 V | f_high_mhz, each band's frequency |
| flow | the logic through the stock OpenROAD flow on ihp-sg13g2 (flow/run.py, doc/flow.rst), then the routed layout timed with the kit's slow and with its fast Liberty alone, with a 5% derate | violations, setup_slack_ns, hold_slack_ns and their parts |
| loop_full | the whole loop on transistors in one run, 130 cycles from the preset (outside CI, over 30 minutes a corner) | as loop, from one run |
| bias, pump, divider | block benches with no row, which `signoff run` skips, so you run them with make | output currents, pump currents, mismatch and static offset, division |

In the loop bench, locked = 1 needs both runs. Over the last 64 reference cycles of run A every reference-to-feedback offset is within 100 ps and the behavioural VCO made exactly 64·N cycles. In run B the transistor VCO makes exactly 10·N cycles over the ten cycles after the step, the offset shrinks, the integrating capacitor moves with the sign of the step, and at the end of the window the logic shows the pump released, the gate open, locked high and ref_lost low. The spur deck runs beside run B's step deck as a second ngspice process. It starts from run B's moved start with the same release, but its reference edges sit on the probed fb_clk edges, so the loop starts at zero offset. spur_dbc is the larger reference sideband of clk_out against its carrier over the 8 reference periods that follow the first ten, through a Hann window over exactly those periods, from the exact Fourier integrals of the recorded waveform. The figure is given only when clk_out runs at N·fref to within half a bin, fb_clk has an edge near every reference edge, and at the end the logic shows the pump released, the gate open, locked high and ref_lost low. spur_offset_ps is the mean reference-to-feedback offset over the same window. step_spur_dbc is the older reading from run B, an unwindowed FFT over the last 8 periods of the step's correction, and no row judges it. Power is the mean supply power over run B's window with the gate open into 100 fF. refloss_cycles counts reference periods from the first missing edge to ref_lost. step_error_pct is the larger of the model's phase error over run B's ten cycles and its error in the integrating capacitor's excursion, each relative to run B's own.

The loop wrapper runs the logic's reset chain on 10 ps cells, as no pin leaves its parked level before the release, so the power-up reset ends 5.8 ns in. Every deck then releases at the first fb_clk edge (after the one that the reference starts at) that comes 36 ns or more after its start, once the ring's frequency has settled to within about 0.15 MHz, which is about 49 ns in at tt and slow_cold. The first probe runs 38 ns, and the moved probe resumes for one more period when the compare edge falls past its end. Run A runs in pieces of 5 cycles through ngspice's pipe mode. `signoff sim signoff/shrike.toml loop --corner tt` took 1168 s of CPU on commit 6437000 (run A 115 cycles, the step deck 344 s, the spur deck 421 s) against 1473 s on commit d64696b, and 1060 s against 1350 s at slow_cold on commit 957f3ff (run A 145 cycles), both on the extracted ring beside other runs on an 8-core machine, with lock unchanged, reference_spur within 0.2 dB, power and reference_loss_flag within 0.001 mW and 0.01 cycles, and model_agreement at 9.4% against 9.2% at tt and 6.4% against 9.7% at slow_cold. fast_hot was not run. Details are in doc/failures.rst, Sign-off run time.

The model bench runs its decks in up to four ngspice processes at once, one thread each: the two temperature ends side by side, each end's inner bands and window points as two decks, and then the divider and blocks, the other end's blocks, and the ISF and noise decks. Every tuning point has its own operating point, so the split gives the same figures as one deck, and each tuning transient stops soon after its last measured edge, with a longer rerun for a point that stops short. The operating points of its tuning and divider decks start from nodesets that a guess deck takes at 0.65 V in bands 0 and 31 (tune_header.spice in the run folder). ngspice releases them before its last iterations, so each point still ends on its own operating point, in about 15 Newton iterations where gmin stepping took about 1900. Here and in the loop bench the blocks are measured in three decks: blocks.sp reads the static pumps, the filter and the regulator from one AC analysis and its operating point, blocks_pfd.sp runs the PFD and its pump through the edge pairs, and blocks_idle.sp reads the idle pump from a transient at 100 ps steps. The ring noise deck finds its operating points by source stepping alone.

The model bench writes model.params at the corner and model_other.params at the other temperature end of the same process and supply, each line with the deck that gave it, and then runs the model. The model's own search picks the band at every N, so the bench measures at the preset the bands that the logic's search can count, and over the window the bands that the search can keep, and it fails if the model keeps a band that it has not measured there. Over the window it measures the three points about the preset of each row, and every point only for the first row and for the rows that a regulator load is fitted on. The parameter files mark the measured points of each row (tune_measured), and the model stops on a segment with an end that was not measured, as it stops on a band that its table does not hold. The bench therefore runs the model's lock and drift runs before it prints any figure, measures every band and window point that they stopped on, and runs them again. A band measured at the preset alone is marked there alone, and the model lets it run only while the filter's preset is high, since the logic counts it only then. The tuning table is tabulated against vctrl plus the regulator's offset, so the model's vreg maps back to the measured vctrl. Every tuning point runs from its own operating point with the ring held through it, settles for 5 ns and is measured over four cycles. Its transient stops a fifth of a period after its last measured edge would come at the lowest frequency expected for it, and a point that stops short runs again longer. Bands 1 to 30 are expected from bands 0 and 31, and the window rows other than the first from the first row's shape. The first row steps at 45 a cycle of the top of each point's plausible range (1.45 to 1.6 times the slope guess). Every other window point steps at 45 a cycle of 1.06 times the frequency that the first row's shape gives it, except the row of the band that the ISF deck runs in (N = 15), which keeps the step of its plausible range, because the ISF's kick phases follow that row's lock point and Gamma_dc moves with its last digits. Gamma is normalised to q_max, the charge a node swings through a cycle, taken from the ring's supply current over three nodes. The ring's white and flicker frequency noise follow from Gamma / q_max and the output stage's short-circuit current noise at the kick phases, with the three stages taken as equal, so q_max itself does not enter them. The reference noise is assumed (−150 dBc/Hz), not measured, and every jitter figure is an estimate of the phase-domain model. When the model does not lock at some N, the bench prints lock_failures and each locked N's band, code and fc, and it leaves out the figures over every N, so those rows fail. The same holds for the drift rows when a drift run does not lock. With the shape's step the window sweeps ran 21% fewer time steps at tt and 28% fewer at fast (tuning decks only), and the bench printed 428 s of CPU at tt and 629 s at fast against 515 s and 769 s before (`signoff sim signoff/shrike.toml model --corner tt` and `--corner fast` on commit 11178f1 against d64696b, the drawn ring's extraction and the other blocks' schematics, one run at a time on a shared machine, where the unchanged preset decks also ran about 15% faster in the later runs). gamma_rms, gamma_dc, the ring's noise and every jitter figure stayed to the digit, or moved by 0.001 ps, and the unity-gain figures moved by up to 0.35% (Design failures, Model bench paid twice through the filter fault). Measuring the window points only where a model run goes left every figure the same at tt, fast and slow_cold, and took the window's time points from 48,643 to 41,129 at fast and from 26,568 to 26,412 at slow_cold but from 28,261 to 30,630 at tt, where the lock runs reach the 0.90 V points of rows that had been scaled from other rows before (`signoff sim signoff/shrike.toml model --corner CORNER` on commits 52401fd and 50bae8e against commit 731b684, the drawn ring's extraction and the other blocks' schematics; Design failures, Window points measured only where a model run goes). `python3 benches/model.py --measure-only` with --header, --netlist, --dir, --vdd, --temp and --corner stops after the parameter files, for hand runs.

## Open items

signoff/pending lists every row that is not met yet, with its reason, best figure and attempts, and every part of the specification that is not built yet: one mismatch sample of the pump's static offset, the settled spur against the −50 dBc design budget at two corners, a large ring step that the loop follows without raising freq_error (vctrl then leaves the window with no flag), two misses of the crossing runs, which were rerun on the blocks of commit 3ea5b8d (the preset outside the control window at two passives crossings and the regulator's margin at ss with bcs passives, cold, doc/crossings.rst), the sign-off's CPU against its budget (ci_cpu_budget), the tuning decks that may still reach an operating point through ngspice's transient fallback, the findings of the review of the drawn ring that are not built yet (the ring's rails, the standby current, the logic's parameter files on the drawn ring, the MIM area and the supply rejection), and the locked rows of the drawn pump and gate, which are not drawn yet. The flow bench (doc/flow.rst), the ring layout with its fault (doc/ring_layout.rst) and the C bring-up routine (sw/, doc/bringup_routine.rst) are built. doc/design_review.rst holds the review findings and their state, and doc/failures.rst the design failures met so far. `signoff run signoff/shrike.toml --release` has not been run yet: its release bars allow no open item, and pump_static_offset, whose four attempts are recorded, is not marked out of reach in the locked limits, so it would fail on that row alone. `signoff run signoff/ring.toml --release` gave SIGNOFF PASS (see On the extracted ring).
