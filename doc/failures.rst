Design failures
===============

Each failure met during design is kept here with its cause and its fix.

Loop bench
----------

Stand-in PFD reset held for good
   The first behavioural PFD never raised up or dn. Cause: the AND of the two flip-flops was inverted before it reached their resets, so both were held in reset. Fix: the delayed AND drives the resets directly.

Time step too small at the PFD reset
   The stand-in loop stopped with "timestep too small" at the first PFD reset. Cause: the digital-to-analog bridges drove nodes with no capacitance, and the pump's current followed them. Fix: the stand-ins load their outputs with the input capacitance of the next stage (10 fF), as the real blocks do.

Headerless waveform files misread
   The measurement module first read files without a header by their column count, which cannot tell two waveform pairs from three single-scale vectors. Fix: single-scale files are read only with their header.

VCO count off by one at the window edge
   Counting VCO edges between the first and last reference edge of the lock window let a VCO edge that sits on a reference edge jitter in or out. Fix: the count window starts half a VCO period before the VCO edge nearest the first reference edge.

Stand-in ring drew no current
   With the transistor regulator in place of its stand-in, the loop missed lock by 2.8 ns and the tuning chose band 21 with a third of the expected gain. Cause: the ring stand-in drew nothing from vreg, and the regulator can only source current, so vreg sat above vctrl. Fix: the stand-in draws about 2 mA through 390 Ω, as the ring does.

Tuning runs too long for the loop bench
   The first tuning deck ran 200 ns at every band and took 2.5 minutes a point with the transistor ring. Fix: each point runs 15 ns of settling and 12 cycles of the slowest frequency it can have, with the step sized from the fastest, which takes about 5 s a point.

Static phase offset of the pump
   The first transistor loop settled with the feedback edge 98 ps ahead of the reference at pump code 14, against a lock tolerance of 100 ps. Cause: steering gates with the NMOS at half the PMOS width returned their channel charge unevenly, a net up charge of about 1.3 fC a cycle that does not scale with the code. Fix: NMOS 7 µm and PMOS 4 µm in every steering gate, which leaves +1 ps at tt and about ±28 ps at slow and fast. The rest follows the idle follower's offset and is not mended yet.

Idle follower offset at slow_cold and fast_hot
   At pump code 13 and the lock-point vctrl, the aligned-edge charge of the PFD and pump is −2.5 fC at slow_cold (−152 ps of the 16.5 µA pump current) and +4.3 fC at fast_hot (+96 ps), against +0.87 fC (+33 ps) at tt. The PFD is not the cause, because up and dn are equally wide at its outputs (621.5 ps at slow_cold, 422.8 ps at fast_hot, within 0.03 ps). The cause is the idle follower. Its output sits 11.4 mV below vctrl at slow_cold and 9.6 mV above it at fast_hot (0.1 mV below at tt), so nup and ndn jump by about 10 mV each time a branch is steered from idle to vctrl, and the charge of that step on their capacitance (mostly the drain of the 480 µm up source) is taken from or given to vctrl. Up alone then delivers 6.4 fC against 9.1 fC for dn alone at slow_cold. The offset follows the unequal drain voltages in the follower: the drain of xfolinp and the mirror diode sit at vdda less one PMOS gate voltage (0.68 V at slow_cold, 0.79 V at fast_hot), while xfolinn and xfolload have idle at their drains. Three attempts on the single-stage follower were not enough:

   - doubling the lengths of the input pair and the PMOS load (1 µm and 2 µm, widths doubled) gave −112 ps at slow_cold and +85 ps at fast_hot
   - four times the lengths (2 µm and 4 µm) gave −82 ps and +75 ps, so the loss is not mainly finite gain
   - NMOS cascodes on the input pair with their gates at vctrl (40/0.5 µm) gave −67 ps and +89 ps, which leaves the PMOS load's unequal source-drain voltages and an input pair at 40 to 65 mV of drain voltage

   Fix: a two-stage follower. The NMOS pair and its PMOS mirror drive a PMOS common-source stage (160/0.5 µm, 80 µA) at the current density of the mirror, so both drains of the pair sit at vdda less one PMOS gate voltage and the first stage has no systematic offset. An 80 µA NMOS sink loads the output, and a 3.0 pF Miller capacitor with 1.6 kΩ of rppd in series compensates it against the 3.9 pF on idle. A first cut with 1 µA/µm loads of 1 µm length held idle at vctrl 0.9 V at fast_hot only to −8.8 mV, because the pair's drains were then too low for its tail. Loads at 0.5 µA/µm and 0.5 µm fixed it. The table gives the schematic's figures before and after.

   .. list-table::
      :header-rows: 1

      * - Figure
        - Corner
        - Before
        - After
      * - idle − vctrl over 0.65 to 0.90 V
        - slow_cold
        - +1.6 to −12.6 mV
        - −0.4 to −0.6 mV
      * - idle − vctrl over 0.65 to 0.90 V
        - fast_hot
        - +12.5 to −7.7 mV
        - −0.2 to −0.7 mV
      * - idle − vctrl over 0.65 to 0.90 V
        - slow, tt, fast
        - not run
        - −0.2 to −0.9 mV
      * - settling of a 50 mV vctrl step to 1 mV
        - slow_cold, fast_hot
        - 49 ns, 30 ns
        - 38 ns, 24 ns, overshoot under 0.05 mV
      * - aligned-edge offset, code 13
        - slow_cold, fast_hot, tt
        - −152, +96, +33 ps
        - +49, +19, +22 ps
      * - pump bench static_offset_ps
        - slow_cold, fast_hot
        - 120.6, −22.5 ps
        - 45.2, 5.4 ps
      * - pump bench static_offset_ps
        - tt, slow, fast
        - −4.7, 28.5, −8.7 ps
        - 10.0, 8.1, 43.1 ps

   The pump bench's currents, mismatch and hold leakage move by less than 0.05 % and 0.001 nA at every corner. With idle now within 1 mV of vctrl, a charge of one sign is left at every corner (charge0_fc −0.3 fC at tt, −1.25 fC at fast and −0.8 fC at slow_cold on the pump bench), which is the steering gates' own charge. Without the old follower's offset, the pump bench's static offset is worse at tt and fast than before (10.0 against −4.7 ps at tt, 43.1 against −8.7 ps at fast), while its worst case over the five corners falls from 120.6 to 45.2 ps. Slow_cold and fast stay above the ±30 ps aimed at. The steering gates (xupoutn and its copies, sized against the old follower) were not resized and must be trimmed against this charge next. The aligned-edge figures come from a hand deck on the pump of commit fa9276c (before) and of commit 2debda6 (after), the follower error and settling from hand decks on both pumps (pump parked at code 13, vctrl stepped by 50 mV every 100 ns), and the pump bench from ``signoff sim signoff/shrike.toml pump --corner C -j 1`` on commit 2debda6 (after) and on commit fa9276c (before).

PFD left with dn asserted at the start
   The counter's first feedback edge came 5 ns after its release and ahead of the first reference edge, so the PFD held dn until the next reference edge and the run started from an error of −9 ns. Fix: the reference runs first with the pump parked, so the first feedback edge clears the PFD, and the pump is released just before the comparison edge.

Tuning at a voltage the filter never presets
   The bench tuned at 0.775 V while the filter's preset, a divider of vdda, sits at 0.731 V at slow and 0.818 V at fast, so the loop started up to 20% off frequency. Fix: the bench reads the filter's preset first and tunes there. The supply dependence of the preset itself is still open.

Loop still settling at the end of the run
   At tt the ring runs 2% fast at the preset in the nearest band, and the offset after the frequency pull-in decays with the filter zero (about 400 ns), so a 115-cycle run ended at −197 ps. Fix: 130 cycles after the release, which puts the lock window after the tail. The run then takes over 30 minutes a corner.

Two-run bench stuck in its operating point at fast
   In a CI run of the two-run loop bench, the fast corner had not finished after 30 minutes. Run by hand at fast, the deck of run B's frequency probe failed the first iteration, gmin stepping and source stepping, and was still in ngspice's transient operating point after 14 minutes. At slow_cold the tuning deck failed the same way ("Transient op failed, timestep too small"). Cause: a three-stage ring has only a metastable DC solution, which the steppings miss at ff and ss when cold, and ngspice's transient operating point then integrates the oscillating ring for 10 µs. Holding the ring's output at 0 through the operating point let the fast probe converge, but run B's own deck then failed at fast with every node NaN, and gmin stepping still failed at slow_cold with the bias alone. Fix, in three parts: a switch holds the ring's output at 0 through the operating point and opens at the first step (tuning decks) or at 1 ns (run B, after the counter leaves reset), in place of the current kick; 1 TΩ from every node to ground (``rshunt``, 1 pA/V) gives the prescaler's floating nodes and the bias start-up a DC path in the tuning, blocks and run B decks; and where the steppings still fail, the transient operating point runs 1 µs at 1 ns steps with the ring held.

Ring started from no load
   With the ring's output held at 0, run B at tt disagreed with the model by 25.7% (phase) and at slow by 26.1%, against 18.1% and 9.1% before with the kick, which had started the ring from its metastable point and its crowbar current. Cause: the regulator started unloaded, and the ring's edges moved against the model through the ten cycles. Holding the output at half the control voltage gave 19.0% at tt, but from there the ring grows out of its metastable point, so its start, and with it the probed timing of run B, hung on the last microvolt: at fast_hot run B began 910 ps from its step, and at slow_cold the ring of the tuning deck did not start. Fix: the output is held at 0, and a source draws the ring's running current from vreg until the ring is released.

Run B's start timed from a scaled probe
   Run B's reference edges were placed from a probe deck's fb_clk edges, scaled by the frequency that the moved start was to give. Once the ring started from a held output, run B at fast made 178 ring cycles against 180 and missed its 200 ps step. Cause: the probe and run B started from different control voltages, so their operating points and the ring's start differed, and the scaling could not follow. Fix: a second probe from the moved start, whose deck differs from run B's only in the reference, which is 0 at the operating point, gives run B's fb_clk edges directly.

Model's step response faster than run B at tt
   In the CI run of commit e3cf377 the model's phase after the 200 ps step undershoots to -54 ps where run B's ends near -6 ps, so step_error_pct is 22.7% at tt against at most 20. Cause, as far as it is known: run B's filter takes 2.69 fC in the first cycle where the blocks deck's pump gives 3.44 fC for the same pair of edges. Hand reruns of that run's decks showed the PFD pulses in run B differing by the offset plus 7 ps, the pump alone giving 3.43 fC a pair from the first pair after hold falls, and the bias nodes in the loop equal to the blocks deck's within 0.1 mV, so where the rest of the charge goes is not found yet. Not mended; the row is on the pending list with its attempts.

Pump charge read into an ideal source
   In the sign-off run of ec06035 the model corrected run B's 200 ps step faster than the transistors, by 25.1% at tt and 36.2% at fast_hot. Read from the capacitor voltages, run B's filter took about 0.6 fC (tt) and 1.0 fC (fast_hot) less for each comparison than the blocks deck's pump currents and aligned charge gave. Cause: the blocks deck drives the pump into an ideal source at the lock point, and the PFD's fb input through inverters. A hand deck with one PFD and pump for each load, fed run B's offsets (schematic, on the circuits of commit ec06035), gave at tt 29.1 µA of charge per offset and 0.71 fC at aligned edges into the source, but 26.9 µA and 0.11 fC into the filter with the regulator, and at fast_hot 34.0 µA and 1.11 fC against 31.1 µA and 0.34 fC. The counter's flop also gives fb a slower edge than the inverters (53 ps from 10 to 90% against 22 ps), the open filter's leakage at the lock point (14 nA at fast_hot) is not read, and the loop bench indexes the model's tuning table by vreg where the regulator's gain is 0.962 at fast_hot. A blocks deck that drives the pump into the filter and the regulator through a sense source, with fb from the counter's flop, the filter's leakage in icp_leak and the table indexed by vctrl plus the regulator's offset, gave 15.0% at tt and 23.0% at fast_hot in the loop bench on the ec06035 circuits (schematic). Its operating point is fragile: it fell to ngspice's transient operating point at tt until the vctrl node was held through an inductor, and with a nodeset that clears the PFD's flops fast_hot read 31.1% (same circuits), because the three measured comparisons still depend on the state that the operating point leaves in the pump. That deck was not taken, because it was not run at slow, fast and slow_cold nor with the 1.6 kΩ filter. Comparisons run before the measured ones, as the loop runs them, are the next step. The pump delivering about 7% less into the loop's own node than the present deck reads also means that the model's bandwidth figures are about 7% high.

Run B's ring slows after its start
   Run B's capacitor rises 0.145 mV in the ten cycles after the step at fast_hot where the model's peaks at 0.115 mV. Cause, as far as it is known: the bottom plates of the switched-off band capacitors are held by keepers of 0.15/2 µm, so after the ring starts from its held output they settle over some hundred ns and the ring slows through run B. The lock-point tuning deck run for 300 ns (schematic, on the circuits of commit ec06035) gave 898.07 MHz from 42 to 62 ns and 897.72 MHz from 262 to 282 ns at fast_hot, and 897.56 and 897.02 MHz at tt. Holding the plates at vreg through the operating point cut the drift at fast_hot only from 0.35 to 0.27 MHz, because the keepers settle the large plates well below vreg when hot. Not mended: run B would have to start some µs earlier, or the plates' running levels be measured for each corner and band.

Run A off lock at slow_cold from a loose time-step tolerance
   In the sign-off run of commit ec06035, run A at slow_cold ended with its worst offset at −124.3 ps in the 64-cycle lock window, against ±100 ps, while the model on the same start settled to −22.8 ps and run B held. Rerun by hand with up, dn and the logic's pins recorded (the settle deck of that sign-off run), the offset settled to about −25 ps by cycle 40 and held there, with ±10 ps from cycle to cycle, until cycle 105. It then walked to −115 ps by cycle 136 and stayed there to the end, while vctrl and the integrating capacitor moved by less than 0.1 mV. There was no second search and no slip: hold, preset and the recorded pump code bits stayed put after the release, and no feedback period after cycle 10 left 20 ns by more than 56 ps. The rerun gives the same −124.3 ps as the sign-off. Up and dn were 729 and 830 ps wide at the end. The same PFD and pump on a 5 ps step with vctrl held at 0.8735 V give 612 ps for the shorter pulse, and their charge a comparison crosses zero at −26 ps (hand deck on the same blocks, 25.5 µA, +0.61 fC at aligned edges), so no static offset in the circuit reaches −115 ps.

   Cause: the loop deck set ngspice's truncation tolerance back to trtol = 7 (``set xtrtol=7``), which the XSPICE devices otherwise lower to 1, and run A steps up to 1 ns. The PFD's reset path and the pump's switching edges then got steps of 82 to 145 ps while a pulse was on, so the pulses came out about 100 ps too wide and their charge error depended on where the time points fell, which drifts with the edges. The earlier attempts on this row (the tracking preset, the rebuilt idle follower, the flat pump current with the fitted code) changed the circuit and could not remove an error of the simulation.

   Fix: run A keeps the XSPICE trtol of 1. Run B keeps 7, because its 22 ps steps already resolve the PFD: rerun by hand at slow_cold with trtol 1, its offsets and pulse widths moved by less than 3 ps and its capacitor voltage by less than 1 µV (run B's deck of that sign-off run, rerun at trtol 7 and at trtol 1). The table gives run A's figures at slow_cold (schematic).

   .. list-table::
      :header-rows: 1

      * - Run A setting
        - Worst offset, last 64 cycles
        - Up and dn at the end
        - Run time
      * - trtol 7, 1 ns step (as signed off)
        - −124.3 ps
        - 729, 830 ps
        - 133 s
      * - trtol 1, 1 ns step
        - −12.1 ps
        - 626, 635 ps
        - 199 s
      * - trtol 1, 100 ps step
        - −12.2 ps
        - 626, 635 ps
        - 300 s

   With the fix the loop locks at every corner. The table gives ``signoff sim signoff/shrike.toml loop --corner C -j 1`` on commit b8d9b99, with the fix (schematic) against the sign-off run of commit ec06035. step_error_pct still misses at tt and fast_hot, as before.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - slow
        - fast
        - slow_cold
        - fast_hot
      * - locked
        - 1
        - 1
        - 1
        - 1
        - 1
      * - run A worst offset, ec06035
        - −54.8 ps
        - −90.3 ps
        - 17.7 ps
        - −124.3 ps
        - −26.3 ps
      * - run A worst offset, fix
        - 6.2 ps
        - −27.7 ps
        - 20.2 ps
        - −12.1 ps
        - −2.4 ps
      * - run B final offset, fix
        - 5.2 ps
        - −16.5 ps
        - 0.4 ps
        - 3.9 ps
        - 1.8 ps
      * - step_error_pct, fix
        - 24.9%
        - 10.6%
        - 18.7%
        - 16.1%
        - 34.8%
      * - settle_error_pct, fix
        - 11.9%
        - 3.7%
        - 26.8%
        - 11.8%
        - 19.7%
      * - run A time, fix
        - 215 s
        - 178 s
        - 203 s
        - 206 s
        - 175 s

   Run A took 133 s at slow_cold before the fix. settle_error_pct there went from 9.3% to 11.8%.

Run B at a coarser time step
   To shorten the loop bench, run B was tried at 30 and 40 time steps a 900 MHz period in place of 50 (benches/loop.py of commit 9cf21e4 run by hand at tt with the tuning, blocks and run A decks of its own sign-off run reused, schematic). The run at 30 steps stopped with "time reversal in Icarus Shim VPI" at the logic's release. Cause: a step rejected just after Icarus had run to the release went back 20 ps, and d_cosim cannot take a step back. Time points on both picoseconds around the release removed it. The figures still moved. final_offset_ps_b went from 5.7 ps to 9.2 ps at 30 steps (with the first probe cut to 46 ns) and to −2.3 ps at 40, and step_error_pct from 25.1% to 21.5% and 21.2%. Fix: run B stays at 50 steps, so its decks are unchanged, and only the second probe was shortened, to 2 ns past the fb_clk edge that the step is compared at. The first probe keeps its 30 to 68.7 ns window. In a hand run of the 30-step probe to 70 ns on the same tree a 30 to 45 ns window read the ring 72 kHz faster than the whole window, and the start frequency carries such a difference into the final offset.

Time reversal when the pclk check flagged the loss
   With the pclk check in the logic, the loop bench's step deck at tt stopped with "time reversal (3.237e-07->3.236936408e-07) in Icarus Shim VPI" (`signoff sim signoff/shrike.toml loop --corner tt` on the tree of commit 893f4f5, extracted ring). Cause: the wrapper made pclk itself, so the flag, the gate and the pump park changed at a pclk edge inside Icarus, which falls inside ngspice's time step. ngspice then cut the step and asked Icarus for a time that it had already passed, and d_cosim cannot go back. Before, the 8-cycle count raised its flag only after run B had ended, so no pin changed at a pclk edge during a run. Fix: pclk is a 50 MHz pulse source in the deck, at the phase that the wrapper gave it, into the logic through the input bridge like the other clocks. With 50 ps ramps the tt spur deck of that run took 503 s of CPU against 491 s with the clock inside the wrapper, because ngspice cuts its step at a source's corners. With 5 ns ramps it took 485 s (three hand runs of the same deck side by side), so the source has 5 ns ramps.

Spur read during the step's correction
   The reference_spur row read −39.1 dBc at tt and −36.7 dBc at slow in the CI run of commit ab1aae8, from an unwindowed FFT of clk_out over the last 8 of run B's ten cycles after the 200 ps step, against the −50 dBc design budget. Cause: in those cycles the loop is still correcting the step, and clk_out runs 0.6 MHz off N·fref, so the carrier leaks into the sideband bins of an unwindowed record. Read through a Hann window, the same 8 cycles give −49.6 dBc at tt (benches/loop.py run by hand on the tree of commit 598384b, schematic). The FFT also resampled the record at 64 points a carrier period, which reads a −50.0 dBc modulation of a clock with 40 ps edges as −51.2 dBc. Fix: a spur deck beside the step deck from the same start, at zero offset, reads spur_dbc over 16 reference periods after 10 to settle, through a Hann window, from the exact Fourier integrals of the record. The step deck's reading is kept as step_spur_dbc.

Spur deck out of lock after its first lock window
   The first spur deck at tt closed the gate 15 cycles after the release, parked the pump and began a new search (benches/loop.py run by hand on the tree of commit 38d82a7, schematic). Cause: the loop wrapper presets the logic in lock with the lock window's base at the fb_clk count of the release, but the fb_clk counter leaves reset at the release and its count reaches the reference domain through two sync stages. The first 16-cycle window counted 13 edges and the monitor raised freq_error. Run B stops before the end of a window, so it never showed. Fix: the base is preset three counts back, so the first window counts 16 edges with fb_clk behind the reference and 17 with it ahead, which the monitor accepts.

Reference spur at the design budget
   The spur deck reads −50.1 dBc at tt, −52.4 dBc at slow and −49.8 dBc at fast against the −50 dBc budget (benches/loop.py run by hand at tt, slow and fast on signoff's header and netlist, on the tree of commit 598384b, schematic; slow_cold and fast_hot not run). The spur is the control voltage's ripple. At tt the fref lines of vctrl (83 µV) and vreg (81 µV) alone give −49.7 and −49.9 dBc through Kvco = 3.94 GHz/V, and the ring's edges carry a 1.10 ps line at fref (−50.1 dBc). Leakage and the run's numerical floor are not the cause. Between comparisons the filter keeps its charge to within 0.1 fC, and the record's lines between the reference harmonics, over three bins from the carrier, lie 30 to 50 dB below the sidebands. Cause: each comparison moves charge into the filter and back. A hand deck of the bias, PFD, pump, filter and regulator, with a resistor for the ring and clean edges through kit inverters (on the blocks of commit 598384b, tt), gives up and down pulses of 451 ps at aligned edges. The filter takes 7.4 fC from 0.2 to 0.6 ns after the reference edge and returns it from 0.6 to 1.0 ns, which puts a 65 µV line on vctrl (−51.8 dBc), as in the spur deck's first cycles at zero offset (64 µV). In the spur deck's window the ring still slows after its start (Run B's ring slows after its start), so the loop adds about 0.9 fC a cycle (vc climbs 3.6 µV a cycle at tt and 2.7 µV at slow), which brings tt to −50.1 dBc. At fast, where Kvco is 4.55 GHz/V and the blocks deck's up current is 14% above the down current (40.5 against 35.5 µA), the first cycles at zero offset already read −50.8 dBc, and the window −49.8 dBc with vc climbing 2.5 µV a cycle. Not mended. The charge moved at each comparison comes from the steering gates' switching, and either less of it or a third pole in the filter would give margin.

Bias
----

Bias current too high
   30 squares of rppd gave 11.8 µA at tt. The current goes as 1/R², so the resistor was lengthened to 34.2 squares for 9.96 µA.

Off-state supply current read negative
   The bench read −0.3 to −3 µA with en low in its second window. Cause: nodes still settling after en fell. Fix: the off state is measured before the first rising en, from the operating point.

Worst of three in the bench
   max(a, b) in an ngspice let does not return the larger of two scalars. Fix: the bench prints the sum of the three off currents.

Pump current spread over the corners
   The constant-gm current goes as 1/(μR²), so the pump's current at code 16 (up, vctrl 0.775 V) was 20.2 µA at slow_cold, 32.7 µA at tt and 54.3 µA at fast_hot, and the loop bandwidth spread past its rows once the filter's preset tracked the ring. Fix: ib_pump now comes from its own reference, the Vgs of an NMOS (0.3/0.55 µm at about 33 µA/µm) forced across 243 squares of rppd by a small amplifier. At that density the gate voltage and rppd rise together at ss and fall together at ff. ib_reg and ib_shift stay on the constant-gm reference. Bias bench, schematic, ib_pump before and after:

   ==========  ========  ========  ========  ==========  ==========
   Corner      tt        slow      fast      slow_cold   fast_hot
   ==========  ========  ========  ========  ==========  ==========
   Before      9.96 µA   11.90 µA  9.20 µA   6.33 µA     16.23 µA
   After       10.00 µA  10.19 µA  9.91 µA   10.34 µA    9.81 µA
   ==========  ========  ========  ========  ==========  ==========

   At tt the supply moves it from 10.001 µA (1.14 V) to 9.994 µA (1.26 V). The pump bench at code 16 (up) went from 32.7, 38.9, 30.5, 20.2 and 54.3 µA to 32.8, 33.4, 32.8, 32.8 and 33.2 µA in the same corner order. Worst mismatch is 2.0, 3.7, 2.2, 4.5 and 2.0% (before 2.0, 4.7, 2.2, 3.8 and 4.3%), and the static offset is −4.5, 23.5, −6.1, 89.4 and −64.6 ps (before −4.7, 28.5, −8.7, 120.6 and −22.5 ps). The offset at fast_hot grew because its pump current fell by 39%, and the mismatch at slow_cold grew because its current rose by 63%. Start-up from en takes 74, 104, 35, 74 and 109 ns (before 153, 195, 121, 158 and 165 ns). The supply current at tt rose from 51 to 68 µA. Runs: ``signoff sim signoff/shrike.toml bias`` and ``pump`` with ``--corner C -j 1``, on commit 2b7cac0 (after) and on commit 4393de5 (before).

Flat reference rang at slow_cold
   The first cut of the flat reference (5 µA amplifier tail, no compensation, start-up kick into vgs) did not settle at slow_cold. ib_pump swung between 9.2 and 11.0 µA through the bench's 10 µs windows, and the start-up took 1.3 µs. Cause: the 65 kΩ resistor node has a pole near 50 MHz, close to the loop's unity gain on the mirror gate. Fix: 2.4 pF of MIM from pgate to vdda and a 2 µA tail put the unity gain near 10 MHz, after which the current holds within 0.01 µA from 5 to 10.9 µs at slow_cold and fast_hot (the bias bench's decks rerun by hand with waveforms on the reference that became commit 2b7cac0, with 246 squares). The kick now pulls pgate to vss instead of into vgs, which starts the reference in under 110 ns at every corner.

Bias bench ran at tt only
   The bench carried its own model libraries, temperature and supply, so signoff refused it at the other corners ("the deck ran at 27 C, not 125 C"). Fix: those lines were removed, and the corner's header now sets them.

Regulator
---------

Simple OTA could not reach the ceiling
   An NMOS pair with a mirror load lost regulation at vctrl = 0.9 V (67 mV error at tt, 195 mV at slow). Cause: the mirror-side input left saturation and the pass gate could not go low enough. Fix: folded cascode with the folding nodes about 0.35 V below vdda.

Bandwidth lost to long devices
   Folding sources at L = 2 µm cut the slow-corner bandwidth to 47 to 58 MHz, and an L = 2 µm NMOS mirror put a pole near 250 MHz. Fix: both at L = 1 µm.

OTA noise too high
   A 20 µm input pair gave 12 nV/√Hz at tt and 15.8 at slow. Fix: a 160 µm pair at 80 µA a side and low-gm/ID folding sources, giving 5.7 and 8.0 nV/√Hz at 1 MHz.

Compensation sized on the wrong load
   A resistor with 5 pF behaves unlike the ring (85 Ω slope, 0.6 pF), and compensation sized on it gave 61 MHz at slow on the ring's slope. Fix: the ring was measured, its equivalent put in the bench, and the compensation reduced to 0.86 pF with 420 Ω.

Phase margin read from the closed loop
   With the simple OTA the two inputs had unequal gains (vreg/vctrl = 1.047 at DC), so L = H/(1 − H) was 4° off. With the folded cascode it agrees with a broken-loop run within 1.1°.

Margin lost with the scaled OTA
   With the first stage scaled by four, the Miller capacitor at 3.46 pF and the zero resistor cut in proportion to 142 Ω, the regulator bench gave 56.3° at fast (regulator bench at fast, a trial made for commit 3be0770). Cause: the resistor no longer placed the left-half-plane zero low enough for the larger capacitor. Fix: 212 Ω (rppd 4/3 µm), which gives 67.1° at fast (regulator bench at fast on commit 3be0770).

Ring and shifter
----------------

Twice-minimum length too slow
   A ring at L = 0.26 µm ran only 1.0 GHz unloaded at tt. Fix: L = 0.13 µm, with the range set by the bank.

Binary bank short of range
   31 equal steps of 6% give a band ratio of 2.86, and the preset rows need 3.0 at slow. Fix, as a compromise: weights above binary towards the MSB and a fixed capacitor, giving 3.22 at slow with a worst step of 6.48% (still open on the pending list).

Ring did not start at the window floor
   A 10 fC kick left the ring at its metastable point at 0.65 V. Fix: the benches kick it with 1 mA for 200 ps.

Bottom plates swung below ground
   The plates of switched-off capacitors swung to −0.37 V and turned their switches on backwards. Fix: a weak 0.15/2 µm PMOS keeper to vreg on each plate.

Uneven carry steps
   The first weights gave 6.9% carry steps at slow against 5.4% LSB steps. Fix: the weights were rebalanced.

Ring out of reach of the preset at slow_cold and fast_hot
   With the preset a divider of vdda, band 0 ran at 494.7 MHz at slow_cold (0.733 V) and the slowest band at 723.7 MHz at fast_hot, so the search could not find N = 14 to 18 and N = 12 to 14 there. Cause: at one control voltage the ring's speed spans about 3.1 over the five corners, and a bank with steps of at most 6% spans about 3. Fix: the preset follows the ring's speed (see Preset followed the supply). Hand runs of the ring with the regulator and shifter (made for commit abbc441, schematic) put the usable preset at 0.855 to 0.888 V at slow_cold and 0.662 to 0.685 V at fast_hot with the first-cut bank.

Bank steps above 6% at the tracking preset
   With the new preset the first-cut bank stepped 6.32% from band 0 to band 1 at slow (0.827 V) and 6.48% at slow_cold (0.872 V), where the wcs MIM capacitors load the stage most (hand runs made for commit abbc441, schematic). Fix: every switched capacitor shortened to 0.91 of its length, which gave 5.76% at slow_cold, and the fixed capacitor lengthened from 34.3 to 38.5 µm, because the smaller bank alone put the slowest band at 541 MHz at the fast_hot preset.

Osc bench without an operating point at slow_cold
   The bench started the ring with a current kick from its metastable operating point, which gmin and source stepping miss at ss when cold, so every band read 0. Fix: as in the loop bench, a switch holds the ring's output at 0 through the operating point and opens at the first step, rshunt gives floating nodes a DC path, and the transient operating point runs 1 µs with the ring held where the steppings fail. Band 0's first run also grew from 40 to 90 ns, because at 0.65 V at slow_cold it runs near 208 MHz and 40 ns did not hold 11 cycles.

Osc bench operating point lost at 0.90 V
   In the runs of commit abbc441 (``signoff sim signoff/shrike.toml osc --corner tt`` and ``--corner fast_hot``) one band at vctrl = 0.90 V out of 98 runs a corner (band 28 at tt, band 21 at fast_hot) failed gmin stepping, source stepping and the held transient operating point, with every node NaN, so the band read 0 and the figures script failed the run. The same logs show gmin stepping failing in 20 to 60 runs a corner at every control voltage, rescued by source stepping or the 1 µs held transient. Cause: the filter, which the bench keeps only to read its preset, sits in the same matrix, and its self-biased preset reference is a positive-feedback loop that gmin and source stepping do not always solve. Hand decks of band 21 at 0.90 V at fast_hot (on the blocks of commit d71f4e3, schematic) lose the operating point with the filter in and converge at the first gmin step without it. Fix: the filter has its own supply, which is switched off after the preset is read. ngspice starts each operating point from the last point of the previous transient, so the failures fell on different bands in each run. Reloading the circuit before each run (``reset``) gave every operating point the same guess, but from that zero guess three of 98 runs lost their operating point at fast (osc bench of commit d4c5dfa), so the bench keeps the previous run's state as its guess.

Osc bench operating point lost at fast
   With the filter switched off, band 8 at 0.90 V and band 19 at 0.65 V still lost their operating point at fast (ff, 1.26 V, −40 °C, osc bench of commit 797c840). Cause: with the ring held, the prescaler's clock is static and its dynamic nodes have no DC path but the 1 TΩ shunt. A hand deck of band 8 at 0.90 V (same blocks, schematic) converges at the first gmin step without the prescaler or with a 1 GΩ shunt, and vreg moves by 0.06 mV between the two. Fix: the bench's shunt is 1 GΩ, which draws at most about 1 nA from any node.

Osc bench over ten minutes a corner
   The bench took 6 to 10 minutes a corner (osc bench of commit abbc441), most of it in transient operating points after failed gmin stepping and in band 0's first run at 0.65 V, 90 ns at an 8 ps step. A shorter settling time was tried and dropped: hand runs (on the blocks of commit d71f4e3, schematic) read band 0 at 0.90 V at fast_hot 2.6% fast from 6 ns and 0.1% fast from 10 ns, against 14 ns. Fix: with the filter switched off and the 1 GΩ shunt, every operating point of the sweep converges at the first gmin step at all five corners (osc bench of commit 2ef42ed, schematic), and the sweep runs from 0.90 V down, so every band's run is sized from a faster one. The first band at a lower voltage gets a window of 30 of the previous periods and one rerun sized from its first cycle when that holds fewer than 11 cycles (band 0 and band 5 at 0.65 V at slow_cold). The bench then took 242 to 354 s a corner in those runs.

Osc sweep at 40 steps a period
   To shorten the osc bench, its sweep was run with five periods at 40 time steps a period after the 10 ns of settling, in place of ten periods at 55. At tt every row moved by 0.16% or less and the bench took 203 s against 291 s (`signoff sim signoff/shrike.toml osc --corner tt -j 1` on commit 42db11a against commit 9cf21e4, schematic), but at slow_cold band 18 at 0.65 V stopped at 6.2 ns with "Timestep too small" on vdda, so no row was given (the same bench at slow_cold). Five periods at 55 steps then gave every row within 0.21% at tt and slow_cold in 215 s and 228 s (osc bench of commit cd1095e), but the duty figures moved by up to 7 points, because the second duty cycle is then the fifth while the shifter's duty still settles (duty_max_pct 52.52% against 59.52% at slow_cold). Not taken: the sweep stays at ten periods and 55 steps a period, and the bench keeps its time.

Duty bench read the shifter before it settled
   The duty bench read ring_duty over ten cycles from 10 ns after the ring's held start, and its worst mismatch sample read 46.3% at tt in the CI run of commit 6aa5277. The osc bench's settled readings showed that the shifter's AC coupling still settles then (duty 45.8% at 10 ns and 49.7% at 25 ns in band 0 at 0.90 V at tt, hand decks on the blocks of commit 3ea5b8d, schematic). Fix: the deck runs 40 ns and reads its ten cycles from 25 ns. Its four samples at tt then read 47.96 to 51.38% on the schematic ring with its wire estimates (``signoff sim signoff/shrike.toml duty --corner tt --samples 4`` with the deck of commit 592c3d2 on the tree of commit ec7849b, mismatch seeds 1 to 4) and 47.35 to 49.33% on the extracted ring (the same command on commit b1950fd). The whole CI run of commit 246cb7e, on the old deck, read 45.6% in its worst sample.

Regulator noise through the bias at fast_hot
   In the model the regulator gave 4.30 ps of jitter at fast_hot (N = 18) against 2.35 ps at slow, over the 4 ps a source (second attempt on the jitter budget). Its input-referred noise was 7.5 nV/√Hz at 1 MHz and 4.9 at 10 MHz, against 2.9 and 2.2 at tt. Cause: at fast_hot the constant-gm bias delivers 16.2 µA instead of 10, so the cascode bias resistor's drop put the folding nodes at 0.67 and 0.76 V, while the pass gate sits at 0.71 V. xcp2 was left with 45 mV and ran in triode, the OTA's DC loop gain fell to about 24 (vreg/vctrl 0.960), and the tail and folding currents no longer cancelled in the mirror. The bias block's mirror (xp4, xp3, xoreg) and the regulator's own bias devices then gave 68% of the noise weighted by 1/(f² + fc²) at fc = 2 MHz. Fix: the folding sources are twice as wide (224 µm, with xbp1 and xbp3 widened so the currents stay), the PMOS cascodes twice as wide (80 µm, with xbp2), and the cascode bias resistor is cut from 34 to 23 kΩ, which puts the folding nodes about 0.25 V below vdda. At fast_hot xcp2 then has 0.10 V, vreg/vctrl is 0.985, the bias devices give 14% of the weighted noise, and its white equivalent falls from 8.09 to 4.23 nV/√Hz (3.38 to 3.30 at tt, 4.77 to 4.45 at slow). The OTA's currents are unchanged. The table gives the model's jitter by source and the regulator bench.

   .. list-table::
      :header-rows: 1

      * - Figure
        - Corner
        - Before
        - After
      * - jitter_regulator_ps (model)
        - fast_hot, slow
        - 4.30, 2.35 ps
        - 2.34, 2.31 ps
      * - jitter_resistor_ps (model)
        - fast_hot, slow
        - 4.03, 4.24 ps
        - 4.26, 4.21 ps
      * - jitter_ps (model)
        - fast_hot, slow
        - 6.18, 5.22 ps
        - 5.20, 5.23 ps
      * - reg_bw_mhz, lowest
        - slow
        - 98.3 MHz
        - 106.1 MHz
      * - reg_pm_deg, lowest
        - fast
        - 67.1°
        - 67.2°
      * - reg_error_mv, 30 samples
        - tt
        - 0.64 to 2.25 mV
        - 0.35 to 1.93 mV
      * - reg_error_mv, nominal
        - fast_hot
        - 8.37 mV
        - 4.20 mV

   The resistor's figure at fast_hot rose because the search there now keeps a band one code lower at every N, so the pump code is 13 where it was 14, and fc is 1.71 to 1.90 MHz (1.76 to 1.84 before). The weighted noise figures come from hand .noise runs of the model bench's regulator deck with a contribution per device (made for commit f5d8cd6, schematic). The model figures come from ``signoff sim signoff/shrike.toml model --corner C -j 1`` (before: the sign-off run of commit ec06035; after: commit f5d8cd6), and the regulator bench from ``signoff sim signoff/shrike.toml regulator --corner C`` at all five corners (on the regulator of commit ec06035 and of commit f5d8cd6).

PFD, pump and filter
--------------------

DAC not ratiometric
   Code 28 gave 31.3 µA and code 63 gave 68 µA at tt. Cause: mixed finger widths brought in a narrow-width effect. Fix: every source, the diode and the tail are built from identical 1 µm fingers (28.24 and 61.94 µA).

Preset low
   The preset was 0.755 V at tt because the switch and end resistance were left out of the divider ratio. Fix: the top leg was trimmed from 17.85 to 16.55 µm for 0.773 V.

Preset followed the supply
   The divider of vdda put the preset at 0.733 V at 1.14 V and 0.818 V at 1.26 V, against a ring whose speed does not depend on vdda through the regulator. Fix: the preset is the source-gate voltage of a PMOS of the ring's length at 49 µA/µm, fed by a mirror of an NMOS Vgs across rppd. A DC sweep of the replica over the corners showed a current set by a resistor alone (I ∝ 1/R) would put slow_cold at 0.851 V and fast_hot at 0.691 V, outside their ranges, because rppd is high at wcs where the ring needs more voltage. Vgs/R at 100 µA/µm rises and falls with the resistor, so the current stays within about 5%. The preset moves by 0.9 mV from 1.14 to 1.26 V at tt.

Preset reference latched at full current
   The first reference amplifier took its tail from the reference NMOS, and its loads were too weak to carry that tail. At full current the tail grew with vgs, both amplifier outputs fell to 0.3 V, and the loop held 120 to 170 µA with vres 30 to 77 mV above vgs. Fix: a 10 µA tail at L = 1 µm and loads of 4 µm at L = 0.26 µm, after which vres settles within 3 mV of vgs at every corner.

Preset 20 mV high
   The first replica, 10 µm at about 55 µA/µm, preset 0.699 V at fast_hot and 0.766 V at fast, above their ranges. Fix: 11.2 µm, which gives 0.678 V at fast_hot, 0.747 V at fast, 0.791 V at tt, 0.827 V at slow and 0.872 V at slow_cold (hand operating points made for commit abbc441, schematic).

Filter leakage misread
   The first reading of 9 to 72 nA was the RC tail of a start with uic. From the operating point the leakage is under 1 nA.

Silent zeros in the pump bench
   ngspice's if does not expand {$var}, so the worst cases printed 0, which would pass a max limit. Fix: values go through plain vectors, and the worst cases start at −1.

Pump offset after the 2 µA unit
   Doubling the DAC sources, the cascodes, the up mirror and the idle follower with the steering gates left as they were gave a static offset of 21.8 ps at tt (pump bench at tt, a trial made for commit 3be0770) against 0.7 ps before, and 13.2% up/down mismatch at code 63 and 0.9 V at slow against 4.7%. Doubling the gates and their drivers brought every mismatch figure back to its old value, but left −24.5 ps at tt and −43.4 ps at fast (pump bench at tt and fast, a second trial made for commit 3be0770). Cause: the gates' charge does not scale exactly with the unit, since the switching edges and the nodes around them are not doubled with it. Fix: the NMOS of every steering gate is widened from 14 µm to 21 µm.

Jitter budget of the first cut
   At the measured Kvco the first cut's 4 kΩ zero resistor and OTA were each above the 4 ps share of the 7 ps budget (10 kHz to 25 MHz). By the hand estimate sigma_phi^2 = Sv·Kvco^2·pi/(2·fc) at fc = 2 MHz, Kvco = 3.1 GHz/V and N = 12 at slow, the resistor (4.47 kΩ from the kit at that corner) gave 7.2 ps and the OTA 6.6 ps. The OTA figure uses the schematic's input-referred .noise spectrum, weighted by 1/(f^2 + fc^2) over 10 kHz to 25 MHz (9.0 nV/√Hz white equivalent, 8.0 nV/√Hz at 1 MHz). Cause: the budget was set for a Kvco of at most 2.7 GHz/V (design review, M1) and not redone for the measured 3.1 to 4.3 GHz/V. Fix: R halved to 2 kΩ with C, Cp and the pump unit doubled (200 pF, 4 pF, 2 µA), which keeps Icp·R, the zero and C/Cp. The OTA's first stage was scaled by four in width and current, with the Miller capacitor, so its bandwidth and margin hold. The same estimate then gives 5.1 ps for the resistor and 3.3 ps for the OTA (4.55 nV/√Hz weighted, 4.0 at 1 MHz). The resistor is still above 4 ps at slow N = 12, and only the model's jitter by source can settle that row. These are schematic figures from hand .noise runs at slow on the regulator bench's load, on the regulator of commit f6d258e (before) and of commit 3be0770 (after).

Resistor jitter over its share after the regulator fix
   With the regulator's noise brought down, the filter resistor still gave 4.26 ps at fast_hot and 4.21 ps at slow in the model, over the 4 ps a source (third attempt on the jitter budget). At a fixed bandwidth its share goes as the square root of R, while the pump's own noise grows more slowly than its current. Fix: R lowered from 2.0 to 1.6 kΩ (rppd 4/24.5 µm), C raised from 200 to 250 pF (20 units of 12.5 pF) and Cp from 4 to 5 pF, so the zero and C/Cp = 50 stay. The pump current is raised by the code, not the unit: tables/fit_pump_code.py on the five corners' parameter files with this filter (``signoff sim signoff/shrike.toml model --corner C`` on commit 7f9e7d5) gives icp_base 10, icp_scale 16 (was 8), band_offset 17, codes 15 to 18 where they were 12 to 14, and fc 1.69 to 2.36 MHz (worst ratio 1.18 to 2 MHz, was 1.20). The capacitors grow from about 136 000 to 170 000 µm². The architecture's budgets hold no area figure for the filter. The table gives the model before (the second attempt's runs) and after. A refit on the model bench's parameter files of commit f1df0b6, after the blocks deck's fixes below and the pump's wider follower pair, gives icp_base 11, icp_scale 14 and band_offset 17 (worst ratio 1.16), which the logic's package now holds.

   .. list-table::
      :header-rows: 1

      * - Figure (model)
        - Corner
        - Before
        - After
      * - jitter_resistor_ps
        - fast_hot, slow
        - 4.26, 4.21 ps
        - 3.75, 3.83 ps
      * - jitter_regulator_ps
        - fast_hot, slow
        - 2.34, 2.31 ps
        - 2.29, 2.31 ps
      * - jitter_pump_ps
        - fast_hot, slow
        - 1.08, 1.36 ps
        - 0.96, 1.24 ps
      * - jitter_ps
        - fast_hot, slow
        - 5.20, 5.23 ps
        - 4.73, 4.87 ps
      * - bandwidth_low, bandwidth_high
        - fast_hot, slow
        - 1.71 to 1.90, 1.69 to 1.95 MHz
        - 1.77 to 1.93, 1.68 to 1.91 MHz
      * - phase_margin
        - fast_hot, slow
        - 63.8°, 66.2°
        - 64.0°, 66.3°
      * - drift_bandwidth_low, drift_bandwidth_high
        - fast_hot, slow
        - 1.75 to 2.16, 1.70 to 2.33 MHz
        - 1.81 to 2.21, 1.69 to 2.25 MHz

   At the other corners the model gives 3.58, 3.26 and 3.49 ps for the resistor, 1.95, 1.69 and 1.89 ps for the regulator and 4.41, 3.94 and 4.33 ps in all (tt, fast, slow_cold), with fc 1.89 to 2.30 MHz and the drift runs at 1.62 to 2.30 MHz. The loop bench at slow, the worst spur corner, gives −36.9 dBc (−36.9 before), lock in both runs and a model agreement of 11% (``signoff sim signoff/shrike.toml loop --corner slow`` on commit b6112eb, before the blocks deck's PFD clearing below). The logic bench passes with the new reset (0 failures in 43 cases, ``signoff sim signoff/shrike.toml logic`` on commit 6f4213a). The model figures come from ``signoff sim signoff/shrike.toml model --corner C -j 1`` on commit 6f4213a and at fast_hot on commit 2b9edce (whose blocks deck differs only in its 20 ps step limit).

Divider deck's operating point lost under the filter fault
   In the CI run of commit 2f7ae92 the faulted copy's model bench stopped at tt on its divider deck ("Transient op failed, timestep too small"), so bandwidth_low gave no value there and the faults check did not count the fault as caught, although bw_min_mhz fell to 1.05 to 1.24 MHz at the other four corners. The deck's lock point was 0.788795 V against 0.788794 V in the clean run, and by hand the deck converges at the second and fails at the first. Fix: the divider deck runs at the lock point rounded to 0.1 mV, and by hand all ten decks of that run (five corners, clean and faulted) converge on their rounded points (/tmp hand runs of the run's own decks, schematic). Only the divider's delay is read from this deck.

Filter fault left on the old resistor
   In the CI run of commit ab1aae8 the faults check stopped on tests/faults/filter_resistor_half_length.patch ("1 out of 1 hunk FAILED"), because the patch still changed the 2.0 kΩ resistor's line (l=30.6u) after the filter had moved to 1.6 kΩ (l=24.5u). Fix: the patch draws the 1.6 kΩ resistor at 12.25 µm (commit 2f7ae92), and its header gives the new values.


Output gate
-----------

Duty lost in the driver
   nand2_2 into inv_8 gave clk_out 46.4% high at tt and 45.1% at slow. Cause: the kit inverter's slow rising edge into 100 fF. Fix: nand2_2, inv_2, inv_4 and an own output pair with a PMOS three times the NMOS, which gives 49.9 to 50.1%.

Start-up case voided the bench
   Tying gate_en to ground in the start-up cases made wrdata fail with no such vector. Fix: gate_en is driven low by a kit inverter on its own net.

Divider
-------

Step divider misjudged in the bench
   A string comparison in the control loop treated its label as a vector, so div_ok read 0 with every count right. Fix: a numeric label compared with =.

Control logic
-------------

Final band judged on 64 counts
   A band 5.83% below N·fref counted 60 of 64, and the one-count step of 1.6% put it at 6.25%, so cal_failed was set with a band inside the 6% limit (logic bench case cold_n18_slow). Fix: the final code and its neighbour are counted over four back-to-back 64-cycle windows, 256 cycles, with a limit of 15 counts (5.86%).

BAND write dropped lock for nothing
   A BAND write with band_override clear reran the search, though the written value is not in use until the override is set. Fix: such a write only stores the value, and it goes through the sequence only while the override is set.

Gray decode read as a loop
   Verilator 5.032 from Debian flagged the chained Gray-to-binary decode as circular (UNOPTFLAT), while 5.046 did not. Fix: each bit is decoded in closed form as the XOR of the Gray bits above it.

Icarus traps in the reset test
   In Icarus 13 ``$isunknown`` of a concatenation wider than 32 bits returns 1 for known values, ``inside`` and ``unique`` are not supported, an enum in a ternary needs a cast, and comparing a string parameter with a literal stops elaboration. Fix: the reset test checks each signal on its own, and the RTL keeps to the subset that all three tools read.

Verilated logic stopped on the cell corner
   With the delay cell model reading +dlygate at time 0, every logic bench case stopped with "Verilog called $value$plusargs without testbench C first calling Verilated::commandArgs". Fix: the model's Logic class always passes its command arguments, with +dlygate only when a corner is asked for.

Release of the loop bench inside the power-up reset
   With 84 delay cells the wrapper's 5 ns power-up pulse is held at the chain's input until it has passed, so the delayed reset releases 61 ns after time 0 at the typical cell delay, after the old earliest release of 45 ns. Fix: the loop bench releases no earlier than 70 ns, and the wrapper stops when the delayed reset has not come and gone at the release.

Relock on a band that the ring had left
   In the bring-up routine's ring_step case a ring made 30% slower in lock raised freq_error, and the logic relocked on its old band 4 at slow_cold with vctrl at 0.959 V, above the 0.65 to 0.90 V window (the case as tests/test_bringup.py runs it on commit 3ea5b8d, model). Cause: after a freq_error the sequencer relocked on the held band without any view of vctrl, and the model's pump has no compliance limit. Fix: after a freq_error in lock the held band is counted at the preset over 256 cycles and kept only within 9 counts, otherwise the search runs again (commit e7bd4c1). The logic bench case ring_step_search covers it at the fast and slow cell delays.

No band in reach after a 30% slower ring at slow_cold
   With the band check, ring_step at slow_cold ends in cal_failed and a stopped bring-up instead of a relock (the same case on commit a53fcaa). Cause: band 0 runs at 786 MHz at the preset and 890 MHz at 0.90 V once the ring is 30% slower, so no band reaches 900 MHz inside the window. Not mended in the logic, because the only lock left is outside the window. A wider bank would be needed, and a step of this size has no cause in the specification's ranges.

Reference loss flagged late outside lock
   With the reference stopped at N = 18 in the wake, 1 µs after the CTRL write, ref_lost came 10.06 to 10.98 reference periods after the first missing edge. In the first search step, with band 16 at the preset, it came up to 4.60, 5.71 and 5.57 periods after it at tt, slow and slow_cold, against the specification's 4 (logic bench sweeps of 144 stops on each parameter file, commit 05ab275, loop model around the RTL). Cause: the fb_clk watchdog flags 3 to 4 fb_clk periods after the last reference edge, which is more than 4 reference periods once fb_clk runs below about 40 MHz. With band 16 at the preset (645, 548 and 552 MHz in the tt, slow and slow_cold files) fb_clk runs at 30 to 36 MHz in the first step for N = 18. The sequencer holds the watchdog's arm low in the wake, where the ring is still starting, so only the pclk check's count of 8 cycles flagged the loss there. The bench had missed it because its loss_search case stops the reference in the second step (band 8, fb_clk near 45 MHz at tt) at one phase, and the loop bench reads the flag in lock alone. A faster fb_clk watchdog cannot mend it, because fb_clk runs at whatever the band under test gives and not at all early in the wake. Fix: the reference check on pclk, the one clock that runs in every state, compares the reference's Gray count with the sample two pclk periods earlier, through the half-cycle synchroniser, and flags it at once (commit 893f4f5). It reads 2.06 to 2.98 periods in the wake and 2.07 to 2.98 in the first step, and 2.32 to 2.43 in the second step, the acquisition and lock, against 2.94 to 3.72 before. The sweeps stay in the bench as rows reference_loss_flag_wake and reference_loss_flag_search.

Loop model
----------

Counter loaded with N = 0 at cold start
   The Verilated logic's fb_clk-domain flops never took their reset, because rst_n is low from time 0 and Verilator starts every signal at 0, so no edge arrives. n_o stayed 0 and the model stopped at 0.63 µs. Fix: the logic is Verilated with ``--x-initial-edge``. The Icarus reset test covers unknown values separately.

Preset time constant
   Pulling vctrl to the preset through the switch's resistance gave a capacitor time constant of at least (R + preset_r)·C, about 0.4 µs against 0.22 µs in the schematic. Cause: the filter presets the capacitor from its own plate. Fix: the model pulls vc through preset_r, fitted to the schematic's 224.5 ns.

Reference edges drifted
   Adding half periods gave edge times such as 5.999999999999999e-08 s, and the error grew over long runs. Fix: every edge is placed on a grid from an anchor time.

First PFD pulse missing from the trace
   A change at t = 0 overwrote a trace's initial entry, which hid the PFD's first up pulse. Fix: a trace keeps its value before time 0.

Injected flicker noise short at high offsets
   The ring's flicker frequency noise, built as a sum of first-order processes an octave apart up to fs / 8 (100 MHz), fell 0.8 dB short of flicker / fm at 25 MHz (model_check, frequency_noise, with the lowest corner at 1 kHz). Cause: the processes beyond the last corner, whose densities are flat well below their corners, were left out. Fix: the flat sum of the missing processes joins the white samples. The corners also start 160 times below the first printed offset instead of 16 times, and the sum then stays within 0.1 dB of flicker / fm from 4 kHz to 25 MHz.

Logic bench
-----------

Register writes read too early
   The register-write cases read the traces as soon as the APB write returned, before the sequencer had acted. Fix: they wait for gate_en to fall, and 1 µs more.

Pump parked read at the wrong instant
   The check that the pump is parked read hold at the instant of a change. At the start of acquisition the new pump code and the release of hold come together by design. Fix: hold is read just before the change.

Test bands outside the watchdog's range
   only_band31_n12 put every other band at twice the frequency, so fb_clk ran at 2.9 times the reference during the search. Two consecutive fb_clk samples then saw no reference edge, and the watchdog raised ref_lost and held the search. The design keeps every visited band below 1.8 times the reference, so the case was wrong. Fix: the other bands are at 0.8 and 1.2 times, still at least 20% off.

Forced feedback opened the loop
   locked_live forced the feedback frequency to unlock the loop, which opened it and let vctrl run to the rail. Fix: it unlocks with a 30% step of the ring's frequency, with the loop closed.

Step grid of the band search
   After the final count went to 256 cycles, five cold-start cases failed the bench's check that every band change lies on the 80-cycle step grid. Fix: the check takes the five binary steps on the 80-cycle grid and the final code and its neighbour on a 272-cycle grid.

A stopped ring read as a false freq_error
   ring_stop_lock failed on freq_error after the return. The lock window that ends while the ring is stopped counts too few fb_clk edges and can close the gate before the host clock's check does, which is a true frequency error. Fix: the cases that stop the ring accept freq_error, and the reference-only cases still refuse it.

Model bench
-----------

Tuning sweeps over the time budget
   The first hand run at tt took 194 s to measure every band at the preset at both temperature ends and 314 s for the window rows, against about 8 minutes for the whole bench. Fix: the preset points run 4 cycles at 25 steps a cycle after 5 ns of settling, bracketed from bands 0 and 31, and only the bands that the drift runs can keep get every window point. The other bands that lock get the three points about the preset. In the first sign-off run at tt (``signoff sim signoff/shrike.toml model --corner tt`` on commit c4ca9d6, with one other run beside it) the preset sweeps took 129 s and the window sweeps 149 s. Measuring both bands of a near tie (below) raised the window sweeps at tt to 252 s, and the whole bench then took 531 s at tt, 319 s at slow_cold, 312 s at slow, 420 s at fast_hot and 436 s at fast (`signoff sim signoff/shrike.toml model --corner C -j 1` on the tree of commit 8c08926, two runs side by side on a machine shared with other benches). tt is still over the budget of about 8 minutes.

Noise spectra written without names
   The strict waveform reader refused the first ring noise spectrum, because the noise decks wrote it with wrdata but without wr_vecnames. Fix: every noise deck sets wr_vecnames.

First kick before the settled edges
   With 8 ns of settling and the first kick at 10 ns, the fit found one edge before the first kick and refused it. Fix: the kicks start four periods after the settling.

Kicks bunched in a fifth of the cycle
   At tt the kicks were placed from the 750 MHz of the tuning table, but the ring ran at 745.1 MHz at the kick deck's finer time step. With kicks 5 + 1/24 periods apart the drift ate the phase step, so the 24 kicks covered 4.18 to 5.48 rad only and Gamma_dc read +0.157. Fix: a probe of the same deck without kicks gives the period at the same time step, the kicks step round the cycle by the golden ratio (4.618 periods apart), and the reader refuses kicks that leave over π/4 of the cycle without a sample.

Search kept a band measured at the preset alone
   At tt the model's search kept band 9 for N = 15 where the bench had measured band 10 about the preset (765.4 and 735.2 MHz against 750 MHz at the preset), and a drift run at 125 °C kept band 22 for N = 12 where the bench had picked band 21. Cause: near ties, which the search's 256-cycle count and the window sweep's own preset point can tip either way. Fix: both bands across N·fref are measured when they are within 1% of a tie, and the bench fails when the model keeps a band that it has not measured about the preset, or a drift run one that it has not measured over the window at both ends.

Blocks deck read an unsettled preset
   With the 250 pF filter and the regulator of the second jitter attempt, the model bench at slow_cold stopped with "the model's search keeps band 13 at N = 12, which the bench measured at the preset alone" (``signoff sim signoff/shrike.toml model --corner slow_cold`` on the tree of commit 49dfbe0 with the filter of commit 7f9e7d5). Cause: the blocks deck's operating point failed gmin and source stepping and fell back to the 1 µs transient, which left the preset at 0.8675 V against 0.8723 V from the preset deck, so the model searched from another voltage than the bench had swept. At tt it left the preset 0.9 mV short. Fix: the blocks deck runs its fallback transient for 3 µs, which gives 0.87232 V at slow_cold and 0.79103 V at tt (the same bench on commit 7f9e7d5).

PFD started from the operating point's state
   After the pump code refit the model bench stopped at slow_cold on the blocks deck at 125 °C, where dn_rise3 was out of interval (``signoff sim signoff/shrike.toml model --corner slow_cold`` on commit b6112eb). Cause: the operating point, found by source stepping, left the PFD's dn flop set, so dn rose only twice after t = 0 and the pump ran from the start into the reference-lead window (charge_up −85 fC). Which state the flops take depends on the path that the operating point search follows, and the pump code changed that path. A first fix with one aligned pair ahead of the measured pairs cleared the flops, but the pump had not recovered from its 3 ns of dn by the next slot, and the parameter file read 1.56 µA up, 1.99 µA down and 204 nA of leakage, so the drift run's fc fell to 1.405 MHz (the same bench on commit 6745b6a). Per-slot charges of the same deck, run by hand, settle within the second aligned slot. Fix: the deck starts with two aligned pairs, and every edge and charge is measured from the third pair slot on. With five slots at slow_cold the transient then aborted on its last step (timestep too small at vctrlload) after every figure was measured, at 75 ns and again at 76.5 ns (the same bench on commit 2b9edce, and its deck run by hand). A 10 ps step limit instead of 20 ps runs to the end, moves charge_up by 1%, and adds about 25 s.

Progress lines of the model read as figures
   The lock command prints its progress as "shrike_model: ..." lines on stdout, and the strict reader stopped on the first one. Fix: the reader skips lines with that prefix and still refuses every other line that is not `name = value`.

Window points too slow at slow_cold
   The window sweep bracketed each point from the preset with d ln f/dV = 5 per volt, and at slow_cold band 4 at vctrl = 0.65 V ran below the bracket, so the deck ended before its sixth edge and the bench failed (`signoff sim signoff/shrike.toml model --corner slow_cold` on the bench as it was before commit 20bce3e). Cause: near its threshold the ring slows faster, 7.5 per volt from the osc bench at slow_cold. Fix: points below the preset are bracketed at 6.5 per volt with wider bounds, at the same number of steps a cycle.

Idle pump current read from a wrong operating point
   At slow_cold the blocks deck's operating point put tens of µA into the idle pump's vctrl source (−141 µA in the loop bench at slow_cold, before commit a95a027), and the model bench wrote icp_leak = −35 µA, so the model never locked at any N. The same deck's transient settles to −5 pA. Fix: the idle current is the average of the transient over the aligned and down pairs.

Pump code fit spread by the pump's bias
   The first fit of icp_base, icp_scale and band_offset over the five corners (tables/fit_pump_code.py on the model bench's parameter files of commits 7508d6c's parents) left fc 1.37 to 2.92 MHz, a worst ratio of 1.46 to 2 MHz. Cause: the constant-gm pump current spread 2.6 times from slow_cold to fast_hot, while the tracking preset makes the band nearly the same at every corner, so the code cannot tell the corners apart in the direction the pump needs. Fix: ib_pump comes from a flat Vgs/R reference, and the refit gives icp_base 10, icp_scale 8, band_offset 17 with fc 1.76 to 2.40 MHz (worst ratio 1.20).

Relock never settled at slow_cold
   With the pump's static offset of about +160 ps at slow_cold the model's relock check, 64 offsets within ±100 ps of zero, never passed, so no relock figure was given. Cause: the check measured the phase against zero, not against where the loop returns to. Fix: the settled phase is judged within ±100 ps of the mean of the last 64 offsets before the loss, printed as steady_offset_ps (a test with a ±0.1 µA leak checks that figure against leak·T/Icp).

Crossings and mismatch
----------------------

Bias bench held at 27 °C
   At its first crossing the bias bench was refused with "the deck ran at 27 C, not -40 C". Cause: the deck kept its own model libraries, temperature and supply from before signoff ran it, and signoff keeps a deck's .temp. It had run only at tt, because no row uses it. Fix: the deck takes its models, temperature and supply from signoff.

Pump figures compared different dies under mismatch
   The first mismatch run of the pump bench (``signoff sim signoff/shrike.toml pump --corner tt --samples 2``, before commit 7feefd4) gave up/down mismatches of −5.3 to +9.1% at one point and a static offset of 1e9 ps in one sample, with a negative charge gain. Cause: the block bench builds every case, and the early and late offset runs, from their own bias and pump, so under mismatch each case is another die. Fix: the pump_match bench measures every figure on one bias, PFD and pump, reruns the offset cases with alterparam on the same sample, and keeps its values in control variables across the plots of its runs.

Pump currents read from held PFD states
   The first pump_match bench held up or down from lone PFD edges and read the currents 7 to 25 ns later. At tt it gave 9.8% mismatch at code 63 and 0.90 V on nominal devices, against 2 to 8% from the operating point of the block bench at every crossing. Cause: in a long one-sided state the idle follower cannot hold the idle node, and the pump's output moves with it (its own netlist says so for long pulses). Fix: kit multiplexers (sg13g2_mux2_2) drive the pump from static levels for the current cases, which are read from the operating point as in the block bench, and from the PFD for the offset runs. The bench then gives 1.97% at tt (``signoff sim signoff/shrike.toml pump_match --corner tt --samples 0`` on commit 7feefd4).

Offset run started with the pump on
   One mismatch sample of pump_match at tt (seed 1) read −56 fC in both offset runs and no third up pulse. Cause: its operating point had the PFD's up flop set, so the pump drove vctrl towards vdda through the 1 MΩ hold before the run began. Fix: the multiplexers pass static levels with both sources off until 1 ns, and the PFD after it.

Preset outside the control window at two crossings
   At ss_bcs_cold the filter presets 0.927 V and at ff_wcs_hot 0.628 V, outside 0.65 to 0.90 V (osc bench runs of ``make crossings`` on commit 126d54e, schematic). Cause: the preset replica's current is Vgs/R, so bcs passives raise it and wcs lower it, and here they act against the transistors' own shift. Not mended.

Regulator bandwidth at ff with wcs passives, hot
   At ff_wcs_hot the regulator bench gives 76.3 MHz against at least 80, with a 82.4° margin (``make crossings BENCH=regulator CROSSING=ff_wcs_hot`` on commit a67acb6, schematic). Not mended then. Since the regulator bench took its bias from ip/bias and its ring load from a fit, the rerun of the crossings on the blocks of commit 3ea5b8d gives 140.8 MHz there, the lowest of the seven crossings (``signoff sim crossings/shrike.toml regulator --corner ff_wcs_hot -j 1``, schematic).

Regulator margin at ss with bcs passives, cold
   The rerun of the crossings on the blocks of commit 3ea5b8d gives the regulator's loop a 56.0° margin at ss_bcs_cold, at vctrl 0.65 V, against at least 60 (``signoff sim crossings/shrike.toml regulator --corner ss_bcs_cold -j 1``, schematic), where slow_cold gives 67.6°. The ring's load is nearly the same as at slow_cold (0.31 mA, 215 Ω against 0.30 mA, 212 Ω), but the bcs rppd raises ib_reg from 6.33 to 8.24 µA, so the OTA's transconductance rises and the loop crosses at 215 MHz against 159 MHz. The smaller bcs capacitance of the compensation capacitor may add to it, which was not measured. Not mended yet (crossing_regulator_margin on signoff/pending).

Pump offset at the crossings
   The pump bench's static offset reaches 109.6 ps at ss_bcs_cold, −82.9 ps at fast_hot_high, −45.9 ps at ff_wcs_hot, 41.2 ps at slow_cold_high and 36.7 ps at ss_bcs_hot, on nominal devices, against the ±30 ps that keeps the −50 dBc spur budget. Not mended then. After the idle follower's redesign (see Idle follower offset at slow_cold and fast_hot), the rerun of the crossings on the blocks of commit 3ea5b8d gives at most 27.0 ps, at slow_cold_high, and an up/down mismatch of at most 6.06% (``signoff sim crossings/shrike.toml pump --corner CROSSING -j 1``, schematic).

Offset read with too coarse a time step
   The pump and pump_match benches integrated the net charge of a cycle at a 20 ps step. On the pump_match circuit at tt on nominal devices, with the follower pair of the next entry, the charge was −0.33 fC at 20 ps, −1.09 fC at 10 ps and 5 ps, and −1.10 fC at 2 ps, so the offset read 11.6 ps where the converged figure is 35.5 to 36.0 ps. The pump as it was reads 42.1 ps at 10 ps. At 20 ps the pump bench's early run at tt also read −47 fC with a 485 fC/ns gain on the pump as it was (``signoff sim signoff/shrike.toml pump --corner tt`` on commit 9cf21e4), where the follower pair of the next entry at 10 ps reads −2.0 fC (the same command on commit 0ae6dab). Fix: both benches integrate at 10 ps. The charges by step come from hand decks of the pump_match circuit, schematic.

Pump static offset under mismatch
   Sample 2 of pump_match at tt gave +47.6 ps (charge −1.40 fC a cycle) against ±30 ps. Reruns of that sample's deck with the mismatch of chosen devices set back to nominal (delvto, factuo, w and l altered on the same seed, hand decks on the pump of commit 9cf21e4, 20 ps step) found the idle follower. Its output sat 3.1 mV below vctrl (0.4 mV nominal), 2.3 mV of it from the input pair, and every switch of nup and ndn from idle to vctrl took about 0.30 fC per mV from vctrl, mostly into the drain of the up source. Without the follower's mismatch the sample read 19.6 ps. The up against down current differed by only 0.23% at code 14 in that sample. The bench's own multiplexers added −0.43 fC. Attempt 1, a trim of every steering gate to 13 µm NMOS and 7 µm PMOS, is kept in the pending list. The later attempts, with the figures of the pump_match rows:

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Change
        - Step
        - Samples 1, 2, 3
        - Nominal at tt
      * - 2
        - follower pair from 20/0.5 µm to 80/2 µm
        - 20 ps
        - −17.3, +25.8, −1.1 ps
        - 11.6 ps
      * - 2
        - the same
        - 10 ps
        - +15.5, +59.4, +0.2 ps
        - 35.5 ps
      * - 3
        - attempt 2 and the idle NMOS of both branches from 21 to 20 µm
        - 10 ps
        - −15.9, +27.6, −34.8 ps
        - 4.2 ps
      * - 4
        - attempt 3 and the follower loads at 80/1 µm, its drive at 320/1 µm and its Miller capacitor at 4.7 pF
        - 10 ps
        - −13.4, +25.7, −30.7 ps
        - 4.2 ps

   The idle NMOS couples its gate edge into nup while the output gate is on, so each micrometre of it moves about 1 fC a cycle, nearly the same at every corner. On nominal devices at 10 ps attempt 3 gives 4.2, −12.4, 9.1, 6.2 and 5.4 ps at tt, slow, fast, slow_cold and fast_hot on the pump_match circuit (hand decks), against 35.5 ps at tt, 43.9 ps at fast and 35.1 ps at slow_cold with attempt 2 alone. The pump bench, where the PFD drives the pump directly as in the loop, disagrees. With attempt 3 it reads −15.0, −26.2, −16.9, −0.9 and −36.3 ps at the same corners (``signoff sim signoff/shrike.toml pump --corner C`` on the pump of commit 0ae6dab with the idle NMOS at 20 µm), and the pump as it was reads −1.4 ps at fast_hot at 10 ps (hand rerun of the pump bench of commit 9cf21e4 at a 10 ps step). The benches differ by 0.6 fC at tt and 1.3 fC at fast_hot, most likely through the multiplexers of pump_match, which the loop does not have. Attempt 3 centres the row's bench and not the loop, so it is not taken. Attempt 4 narrows sample 3 only by 4 ps and slows the follower (a 20 mV step settles to 0.2 mV in 63 ns at tt and 67 ns at fast_hot, against 47 and 54 ns), so it is not taken either. Attempt 2 is kept. From the measured sensitivities of idle to each device's threshold, it brings the follower's spread from about 1.8 to 0.7 mV at one sigma, and its step response at tt, slow, fast, slow_cold and fast_hot settles within 6 ns of the old one (hand decks). The loop bench was not rerun. With attempt 2 at 10 ps the pump bench reads 15.0, 1.5, 17.5, 26.2 and −7.2 ps at tt, slow, fast, slow_cold and fast_hot (``signoff sim signoff/shrike.toml pump --corner C`` on commit 0ae6dab), and its currents by code and its mismatch are those of the pump as it was to within 0.01% at those corners. With attempt 2 at 10 ps its charge sat 1.08 fC above nominal, and taking out one group's mismatch at a time in hand decks moved it by 0.58 fC for the PFD, 0.34 fC for the follower (its loads), 0.26 fC for the bench's multiplexers and 0.23 fC for the pump's NOR and NAND drivers. Most of it is edge timing ahead of the steering gates, which the pump alone cannot take out. Runs: ``signoff sim signoff/shrike.toml pump_match --corner tt -j 1 --samples 3`` on commit 9cf21e4 (before), on the pump of commit 0ae6dab with the benches' old 20 ps step (attempt 2), on that pump with the idle NMOS at 20 µm (attempt 3) and on commit 0ae6dab (attempt 2, 10 ps step, the state kept), and hand decks of the pump_match circuit on the same pumps. All figures are from the schematic.

Operating points from the transient fallback
   signoff noted that the regulator, duty and pump_match benches reached some of their operating points only through ngspice's transient fallback, which keeps the state at the end of a short transient as the operating point. There were three causes. The regulator bench opened Rlink for its AC part and left the ring on a supply with no DC path, and at slow_cold four of its six operating points there failed gmin and source stepping. The ring hold of the regulator and duty benches was a switch closed at 1 V of its control, and source stepping scales that control with every other source, so the switch opened on the way and let the ring run free. In duty's sample 4 the stepping failed so, and converged with a resistor in the switch's place. In pump_match's sample 3 the operating point after ``reset`` failed both steppings, as the PFD's flops and their reset loop gave it no single state. The fallback's state was not a settled operating point. It left vctrl at 0.314 V against 0.780 V in pump_match's sample 3, so that sample's offset was read far from the lock point, and at slow_cold the regulator's margin read 74.3° where the settled operating point gives 67.5°, the figure that the regulator's minimum load was sized for. Nodesets on the filter's preset reference did not help duty, and a 1 GΩ shunt helped it only without them, so neither was taken. Fix: the hold's switch is closed at 0 V of its control and opens at −1 V, a resistor from the ring's supply to ground, 1 TΩ through the ring fit, is set to 1 Ω for the regulator's AC part, and nodesets start the PFD with both flops clear. The optran lines are gone, and every operating point converges by Newton, gmin or source stepping at the corners and samples below. At tt the regulator bench's band search moved from band 6 to band 5. It reads band 31's period 6 ns after the ring's held start at 25 steps a period, and the ring leaves its held state on rounding noise, so the 1 TΩ resistor alone took that period from 2.2565 to 2.2731 ns in hand runs of the tt deck, and the target fell at code 5.47 against 5.53. The band search was left as it is. Runs: ``signoff sim signoff/shrike.toml regulator --corner C``, ``pump_match --samples 3`` and ``duty --samples 4`` on commit d64696b (before) and 7d13aa2 (after), extracted ring.

   .. list-table::
      :header-rows: 1

      * - Bench, corner or sample
        - Figure
        - Before
        - After
      * - regulator, tt
        - reg_bw_mhz, reg_pm_deg, reg_error_mv
        - 248.86, 72.645, 0.9100
        - 245.71, 72.731, 0.9105
      * - regulator, slow_cold
        - reg_bw_mhz, reg_pm_deg, reg_error_mv
        - 141.85, 74.281, 0.1798
        - 176.40, 67.547, 0.3106
      * - regulator, fast_hot
        - reg_bw_mhz, reg_pm_deg, reg_error_mv
        - 206.23, 74.536, 2.1623
        - the same
      * - pump_match, samples 1 and 2
        - icp_mismatch_pct, static_offset_ps
        - 1.927 and 2.637%, +11.30 and +55.02 ps
        - the same
      * - pump_match, sample 3
        - icp_mismatch_pct, static_offset_ps, pfd_overlap_ps
        - 2.034%, +19.11 ps, 474.48 ps
        - 2.034%, −2.44 ps, 474.55 ps
      * - duty, samples 1 to 3
        - duty_pct
        - 48.710, 49.138, 47.351%
        - 48.710, 49.138, 47.350%
      * - duty, sample 4
        - preset_v, freq_mhz, duty_pct
        - 0.77260 V, 796.13 MHz, 49.327%
        - 0.77286 V, 796.95 MHz, 49.329%

   The regulator bench's CPU went from 25.1, 47.6 and 25.0 s to 25.1, 25.8 and 20.4 s at tt, slow_cold and fast_hot, pump_match's from 169 to 140 s for its three samples and duty's from 73 to 56 s for its four.

Gate reset and stopped ring
---------------------------

Reset clear cut an output phase
   With gate_clr following rst_n at once, clr cleared the gate's latch with no clock, so clk_out fell in the middle of a high phase. The gate bench with clr 0.1 ns after each reset case's rst_n read a shortest high of 125.9 ps at tt (11.3% of the period) over the 16 phases. With one clr shared by the 16 cases it met the clock at a single phase and read 36.9%, which passes, so each case now has its own clr. Fix: gate_clr follows the delayed reset, a chain delay (12 ns at the fast corner) after rst_n, when the gate has long closed, and the reset cases then read 50.0% at tt (``signoff sim signoff/shrike.toml gate --corner tt`` on commit 8f3b650). Hand runs of the gate bench at tt on the schematic, with t_chain set to 0.1 ns: the deck of commit e75d304 (shared clr) and that of commit 8a4bcca (one clr a case).

Stopped ring restarted through an open gate
   A ring that stops with the gate open leaves the flops at 1, and gate_en falling cannot clear them without a clock. With clr held low in the bench's two stopped-ring cases, each passed two pulses after the restart with gate_en low (start_pulses = 4 at tt, the same two hand runs). Fix: the logic asserts gate_clr while the ring is stopped, and both cases then read no pulses.

Filter and regulator against the kit and the real bias
------------------------------------------------------

Filter capacitor over the kit's MIM device
   The 250 pF was 20 cap_cmim of 91.25 µm square (8327 µm², 12.5 pF each), over the kit's largest MIM device (5625 µm², DRC rule MIM.g) and the cmim pycell's 8 pF, so it could not be drawn. Fix: 32 devices of 72.13 µm square (5203 µm², 7.82 pF), which with the kit model's area and edge terms give 250.10 pF against 250.09 pF before. tests/test_ip_devices.py checks every cap_cmim in ip/ against both limits.

Regulator margin at light load
   The regulator bench fed the OTA an ideal 10 µA and loaded vreg with the ring's tt line at every corner. With the bias from ip/bias and the ring measured at each corner, the margin at slow_cold and vctrl = 0.65 V was 59.8°, against at least 60 (``signoff sim signoff/shrike.toml regulator --corner slow_cold`` on the blocks of commit 70df013, without the minimum load, schematic). Cause: the ring draws only 0.3 mA there, so the pass device's pole falls towards the loop's crossing near 130 MHz. Fix: a 300 µA minimum load on vreg from the regulator's NMOS bias, which gives 67.6° there and leaves the bandwidths as they were (the same command on the blocks of commit 5e3d57d). It costs 0.36 mW at tt. Hand AC runs on the same fitted loads, on the regulator without the minimum load, also tried a Miller capacitor of 52 µm square (65.7°, but 118 MHz at slow), a 300 Ω zero resistor (71.0°, with the -3 dB point moving past 1 GHz at fast) and a decoupling capacitor of 45 µm square (64.8°), and none of them was taken.

Sign-off run time
-----------------

Tuning decks started from zero
   Every tuning point of the model and loop benches solved its operating point from ngspice's default start, where the first Newton iteration diverges to NaN, so each point spent about 1900 iterations in dynamic gmin stepping (1.8 s at tt, as long as a preset point's transient). Fix: a guess deck solves the tuning circuit at 0.65 V in bands 0 and 31, and the model bench's tuning and divider decks start from .nodeset lines for every node that both guesses give within 10 mV (the band switches' plates differ, and the sources' nodes are left out). ngspice releases the nodesets before its last iterations, so each point still ends on its own operating point. At tt a point then converges in 10 to 20 iterations between 0.65 and 0.90 V, and its node voltages agree with the default start's to 2 µV, except a prescaler node on the 1 TΩ shunt (0.4 mV). Guesses taken at the preset did not converge at 0.65 V, and nodesets on the bias block alone made gmin stepping slower (3835 iterations), so neither is used. The loop bench's six tuning decks keep ngspice's own start. With the nodesets its lock point moved by 1 µV and the divider's delay by 0.4 ps at tt, and runs A and B then released 0.4 ns earlier and one ring cycle later than before, which moved step_error_pct from 16.0 to 16.6% and settle_error_pct from 13.2 to 23.5% (hand run of benches/loop.py with the nodesets, on the tree of commit 38f4320), for 11 s saved. The divider deck gets no nodesets for the counter, whose guess would need the counter's own slow operating point, so it still steps gmin, in 1600 iterations where it used to fail source stepping and fall back to the transient (7600).

Blocks deck's transient carried its static parts
   The blocks deck ran its 75 ns PFD transient at a 10 ps step with every static part in the circuit, four pumps, six bias blocks, two filters and the regulator, and solved its operating point twice (136 s of the loop bench at tt). Fix: the static pumps, the filters and the regulator are read from one AC deck, whose operating point is kept (option keepopinfo), and the PFD's transient deck holds only the reference buffers, the PFD and its pump. The idle pump's current is still read as a transient's average (see Idle follower offset at slow_cold and fast_hot above), in a deck of its own at 100 ps steps, which reads it within 0.05% of the 10 ps steps at tt and slow_cold in a seventh of the time (hand decks made for commit c8f1026). The static deck skips gmin stepping, which failed on it at tt, fast and slow_cold, and source stepping finds the same operating point at all five corners (to 2 µV where gmin stepping succeeds). At slow_cold the old deck's operating point fell back to the transient and left the static pumps at −753 and +824 µA, which the bench did not use; the new static deck reads 32.5 and 33.3 µA.

Loop bench's spur deck and run A ran past their readings
   On an otherwise idle machine the loop bench took 1140 s of ngspice CPU and 665 s of wall time at tt, and 1168 s and 697 s at slow_cold (``signoff sim signoff/shrike.toml loop --corner tt`` and ``--corner slow_cold`` on commit 3ea5b8d, schematic). At tt the spur deck took 454 s, the step deck 293 s, run A 174 s, run B's two probes 138 s, and the tuning and blocks decks 71 s. Fix: the spur deck reads 8 reference periods after its 10 to settle, in place of 16, and run A ends 150 reference cycles after its release, in place of 200. Each shorter deck is a prefix of the longer one (the new spur deck's clk_out edges at tt match the old deck's to 0.0 ps), so the figures were first read from the old records:

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt, 200 and 10 + 16
        - tt, 150 and 10 + 8
        - slow_cold, 200 and 10 + 16
        - slow_cold, 150 and 10 + 8
        - fast_hot, 200 and 10 + 16
        - fast_hot, 150 and 10 + 8
      * - spur_dbc
        - −50.23 dBc
        - −50.23 dBc
        - −48.92 dBc
        - −48.37 dBc
        - −51.32 dBc
        - −51.38 dBc
      * - spur_offset_ps
        - 16.4 ps
        - 18.5 ps
        - 13.8 ps
        - 16.3 ps
        - 3.1 ps
        - 2.8 ps
      * - offset_max_ps_a
        - 1.0 ps
        - −1.7 ps
        - −11.6 ps
        - −11.3 ps
        - −8.2 ps
        - −8.0 ps
      * - settle_error_pct
        - 21.3%
        - 21.3%
        - 11.6%
        - 11.6%
        - 13.7%
        - 13.7%

   The fast_hot columns come from the loop bench at fast_hot on commit 3ea5b8d and on commit f2ebe31. The bench then printed these figures (at tt and slow_cold on commits ed95ba6 and f2ebe31, schematic), and every figure of run B, the tuning and the blocks to the digit of the runs before, at all three corners. Run A's offsets stay within 100 ps from cycle 41 at tt, 44 at slow_cold and 40 at fast_hot, so its 64-cycle lock window, now from cycle 86, still lies on the settled loop. The spur moves at slow_cold because the window now reads the loop four periods earlier on average, while it still corrects the ring's slowing after its start (Run B's ring slows after its start). Its offset falls from 17 to 7 ps through the old record, and the sideband with it, from −48.4 dBc over periods 10 to 18 to −49.6 dBc over 18 to 26. Neither window reads the settled spur, which would take some µs of run. The new one reads the larger sideband, so it hides no spur and leaves the row less margin, not more. At tt and fast_hot, where the spur is steady, every 8-period window from period 5 on reads within 0.1 dB and 0.3 dB of the old figure.

   A shorter settling before the window was not taken. From the same records, 4 to 6 periods before an 8-period window read the spur within 0.2 dB of the old figure at tt and 0.4 dB at slow_cold, but the deck must run two periods past its first lock window, which closes 16 periods after the release, so that the pins at its end show that window's verdict (Spur deck out of lock after its first lock window). Ten and eight periods is the shortest deck that keeps the check, and tests/test_loop_two_run.py holds the schedule to it. Run A at 120 cycles was not taken either: its lock window would begin at cycle 56, and at slow_cold its worst offset there is 42 ps where it is 11 ps from cycle 86.

   The machine carried other runs beside these (load average 1 to 7), and the unchanged decks ran up to a quarter slower in some of them, so the saving is best judged by the deck lengths. The spur deck now runs 449 ns in place of 609 ns and run A 3.09 µs in place of 4.09 µs, which at the idle tt run's rates is 160 s of 1140, a seventh. The runs gave:

   ==========  ====================  ====================  ====================
   Corner      CPU before, after     Wall before, after    Spur deck before, after
   ==========  ====================  ====================  ====================
   tt          1140 s, 1054 s        665 s, 599 s          454 s, 358 s
   slow_cold   1168 s, 1210 s        697 s, 677 s          465 s, 440 s
   fast_hot    1296 s, 1098 s        796 s, 633 s          562 s, 387 s
   ==========  ====================  ====================  ====================

   At slow_cold the unchanged step deck took 365 s against 290 s before, and a second run at fast_hot on a lighter load took 1036 s and 581 s (the same bench on commit f2ebe31) with the same figures. The bench now prints its total ngspice CPU time as its last note but one.

Faster solvers and shorter runs not taken
   KLU made a preset tuning point slower (6.9 s against 6.3 s at tt) and the PFD transient no faster (30.5 s against 30.4 s), because the model evaluation of the PSP devices takes 90% of the time, not the factoring. Source stepping in place of gmin stepping in the osc bench saves about a third of the operating point's iterations at tt, but none at slow_cold (647 against 615 a point), so it is not taken. Settling the osc sweep for 7 ns in place of 10 ns reads band 0 at 0.90 V 0.15% fast at tt, and 5 ns 0.44% fast, as the ring is still settling (see Osc bench over ten minutes a corner). Fewer ISF kicks, a shorter kick spacing or a shorter ISF probe would move Gamma, so the ISF decks are kept. They also keep ngspice's own start for their operating points: started from the nodesets, the ISF read Gamma_dc −0.0370 against −0.0397 at slow_cold with its kicks at the same phases (hand rerun on the tree of commit e67baa7), and the ring's jitter share 1.1% higher. The ring noise deck's forced bias points move the shifter and prescaler between logic states, so one guess does not serve them all. Its 24 operating points are found by source stepping alone instead, which at tt, slow, fast and fast_hot takes a fifth of gmin stepping's iterations (8848 against 47112 at tt) and at slow_cold 5877 against 4200, with the same spectra to 2 ppm at all five corners (hand decks made for commit c8f1026).

Osc band stepping read the bands at different points of the ring's settling
   To cut the osc bench's CPU time, its bands were run in groups of eight in one transient each, with the band code stepped on 50 ps edges after the first band's 10 ns, 2.5 ns of settling after each step and six periods read a band, and the preset read in a deck of its own without the oscillator (osc bench of commit 5181dcf at tt and slow_cold, schematic). The bench took 279 s of CPU at tt against 611 s for the single-band runs (osc bench of commit 28bfef4), and every frequency stayed within 0.25% at tt and 0.38% at slow_cold. preset_step_max_pct, however, moved from 5.61% to 5.95% at slow_cold, against its limit of 6%. Cause: after the held start the ring's frequency still falls for tens of nanoseconds (band 0 at 0.90 V at slow_cold reads 1254 MHz at 10 ns and 1247 MHz at 19 ns), so the first band of each group, read 10 ns after the start, ran 0.3 to 0.45% faster than the stepped bands beside it, which are read later. The shifter's duty settles the same way, from 46.8% at 10 ns to 49.5% at 24 ns (band 0 at 0.90 V at tt, hand deck). Not taken: the bench keeps one run a band, so that every band is read at the same time after its start. Its sweep now runs without the filter, whose switched-off devices took about a third of each transient's time (20 ns of band 0 at 0.90 V at tt took 8.6 s with it and 5.5 s without, hand decks), and the preset is read in a deck of its own. At tt the bench then printed the same figures to every digit in 522 s of CPU against 611 s (osc bench of commit 03cd174, schematic, on a loaded machine).

Osc bench read every band 10 ns after its held start
   The osc bench ran 98 transients a corner, each from its own operating point with 10 ns of settling before ten periods were read, and took 239 s of CPU at tt and 244 s at slow_cold (``signoff sim signoff/shrike.toml osc --corner tt`` and ``--corner slow_cold`` on commit 3ea5b8d, schematic), 520 s or more beside the other benches. Long single-band runs showed that the 10 ns read every band before the ring and the shifter had settled. Band 0 at 0.90 V ran at 1875.1 MHz at 10 ns and 1872.2 MHz from 25 ns at tt, and at 1249.9 MHz at 10 ns, 1244.8 MHz at 25 ns and 1244.5 MHz at 33 ns at slow_cold, while the shifter's duty rose from 45.8% to 49.7% at tt and from 44.1% to 51.3% at slow_cold, as its coupling node settles over several 5 ns time constants (hand decks on the blocks of commit 3ea5b8d, schematic). Fix: the bands run in groups of eight in one transient each, as in the band stepping tried before, but the first band of each group is read 25 ns after the held start and every later band 2.5 ns after its code step, where the stepped bands of a hand deck read within 0.02% of single-band runs read from 25 to 28 ns. A short run of band 0 a voltage (8 ns at the window ceiling, a few of the previous voltage's periods below it) sizes the groups, and each band is read over four periods, one whole cycle of the ÷4 prescaler, whose load makes the ring's periods repeat in fours (about 0.1% apart at tt). The duty is taken over the same four periods. Run one corner at a time beside other work, the bench then took 137, 159, 174, 131 and 188 s of CPU at tt, slow, fast, slow_cold and fast_hot, against 239, 229, 297, 244 and 327 s for the old bench (the bench of commit 3289889 against that of commit 3ea5b8d, schematic, the old bench at slow, fast and fast_hot run by hand on the same netlists). preset_step_max_pct, always set by bands 15 and 16, read 5.513, 5.652, 5.343, 5.614 and 5.366% against 5.512, 5.718, 5.331, 5.615 and 5.368%. Single-band runs read from 30 ns put that step at 5.525% at tt, 5.688% at slow and 5.659% at slow_cold, and of the eight bands rerun that way the new bench read each within −0.023% to +0.062% and the old one +0.15% to +0.39% (hand decks, schematic). Every frequency moved by −0.42% to +0.28% against the old bench, most by what the ring still slowed after 10 ns (f_high_mhz 1245.2 against 1250.5 MHz at slow_cold), and duty_min_pct rose by 1.6 to 5.6 points, because the old bench read the shifter's duty unsettled. The largest error left is in the band after a code step that changes several bits (band 4 at the preset at slow_cold, +0.062%), which a settling of 3.5 ns in place of 2.5 ns halves at about 4% more time steps. It was not taken, as the step between such bands is never the largest.

Osc periods read from either edge moved the first band of each group
   Starting each reading at the first edge of either kind would let a band's window end half a period earlier, and the bench took 10% fewer time steps (a trial of the bench of commit 3289889 at tt and slow_cold, schematic). preset_step_max_pct, however, read 5.727% at slow_cold against 5.614%. Cause: 25 ns after the held start the shifter's duty still rises, so its falling edges drift later against its rising edges, and at slow_cold periods read between falling edges were 0.1% longer than between rising edges (Kvco band 4, the trial against the bench read from rising edges), which moved the first band of each group by 0.11 to 0.12%. Not taken: every band is read from a rising edge, as before.

Osc sweeps stepped finer than their readings need
   On the extracted ring the osc bench took 311 s of CPU at tt, 309 s at slow_cold and 346 s at fast_hot (``signoff sim signoff/shrike.toml osc --corner C`` on commit d64696b, two runs at a time). Of its 63,600 time points at tt, 25% went to the 25 ns after each deck's held start, 15% to the 2.5 ns after each code step, 43% to the readings, 12% to the windows past each band's fifth rising edge and 4% to band 0's scouts. An operating point took 0.2 s and the loading of a deck about 0.9 s, so neither was worth a change. At 55 steps a period trap read band 0 at 0.90 V at tt 0.07% slow against a run at twice the steps (1745.15 against 1746.10 MHz), in step with an error of about 2.2/steps², and in the slow bands the shifter's edges, far shorter than a step, spread single readings by about 0.15% (bands 16 to 23 at 0.65 V at slow_cold against 110 steps a period, hand decks). Fix, on commit 748cc7f: the sweeps at 0.65 and 0.90 V take 30 steps a period of their fastest band, the preset sweep and the Kvco points 40; band 0's scouts take 20; the bands at 0.90 V after the first deck are sized from the mean ratio a band of those already read in place of 6% a band (their windows held up to 7.4 periods, against 5.5 planned); windows sized from bands read in a sweep deck take a 2% margin in place of 5%; and both Kvco points run in one deck, the second 15 ns after a 50 mV step of vctrl. After that step band 6 at tt read +0.26% at 5 ns, +0.07% at 10 ns and +0.01% at 15 ns against its run from the held start, and band 2 at slow_cold +0.09% at 10 ns and +0.01% at 15 ns (hand decks). Every deck still starts at a carry of the band code, every first band is read 25 ns after the held start and every later one 2.5 ns after its code step. The bench now notes its Newton iterations, a steadier measure of its work than CPU seconds on a shared machine. The runs gave, with the new bench beside the old one or another new one:

   .. list-table::
      :header-rows: 1

      * - Corner
        - CPU before, after
        - Decks before, after
        - Time points before, after
      * - tt
        - 311 s, 204 s
        - 18, 17
        - 63,622, 37,641
      * - slow_cold
        - 309 s, 206 s
        - 19, 18
        - 58,079, 35,331
      * - fast_hot
        - 346 s, 229 s
        - 18, 17
        - 74,721, 43,033

   At tt the transients took 224,079 Newton iterations before and 159,088 after, 29% fewer, while the CPU fell by 34%. The figures moved as follows (before, after):

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - slow_cold
        - fast_hot
      * - f_low_mhz
        - 198.01, 197.69
        - 70.630, 70.665
        - 468.36, 467.60
      * - f_high_mhz
        - 1745.15, 1742.37
        - 1151.74, 1149.55
        - 2591.3, 2585.8
      * - overlap_min_pct
        - 222.68, 222.48
        - 475.49, 476.45
        - 114.32, 114.15
      * - preset_low_mhz
        - 439.78, 439.60
        - 372.18, 371.96
        - 526.50, 526.17
      * - preset_high_mhz
        - 1151.41, 1150.72
        - 1014.73, 1014.14
        - 1313.85, 1312.94
      * - preset_step_max_pct
        - 5.188, 5.185
        - 5.292, 5.335
        - 5.060, 5.096
      * - kvco_ghz_per_v
        - 3.9714, 3.9717
        - 4.3975, 4.3932
        - 3.6163, 3.6152
      * - duty_min_pct
        - 48.78, 48.41
        - 49.83, 49.35
        - 48.73, 48.65
      * - duty_max_pct
        - 49.74, 49.68
        - 51.16, 51.27
        - 49.51, 49.51

   preset_v and kvco_band did not move. Band by band, osc_table.txt moved at tt by −0.23 to −0.08% at 0.90 V, −0.12 to −0.02% at the preset, −0.05 to −0.04% at the Kvco points and −0.37 to +0.04% at 0.65 V, and every duty by at most 0.57 points. At slow_cold the moves were −0.24 to −0.06%, −0.12 to 0.00%, −0.05 to −0.04% and −0.66 to +0.51%, and the duty moved by −0.74 to +1.33 points, most in the slow bands at 0.65 V, where the spread of the readings grows with the step. At fast_hot they were −0.23 to −0.11%, −0.13 to +0.01%, −0.04% and −0.22 to −0.08%, and the duty moved by at most 0.14 points. A scout of 6 ns in place of 8 ns at 0.90 V held fewer than three rising edges at slow_cold, as the ring takes about 2 ns to start, and ran again, so it keeps its 8 ns.

Osc decks that read band 16 after its carry
   Decks of ten, ten and twelve bands a voltage in place of four of eight needed 2% fewer time steps over the measured bank at tt and slow_cold, but they read band 16 2.5 ns after the five-bit code step from band 15, where every deck of eight reads it 25 ns after a held start. preset_step_max_pct, always set by bands 15 and 16 or 7 and 8, moved from 5.188% to 5.058% at tt (``signoff sim signoff/shrike.toml osc --corner tt`` on commit d5349cc). Not taken: every deck starts at a carry of the band code (bands 0, 8, 16 and 24).

Osc preset sweep at 35 steps a period
   With every sweep at 35 steps a period the bench took 214 s of CPU at tt and 216 s at slow_cold, but preset_step_max_pct read 5.417% at slow_cold against 5.292% (``signoff sim signoff/shrike.toml osc --corner slow_cold`` on commit 7f977c2). Cause: the row is the largest of 31 band steps, so the spread of single readings raises it, and band 16, the first of its deck, takes fewer steps a period than band 15, the last of the deck before it. At 40 steps it read 5.344% (commit 83fecfb). Fix: the preset sweep and the Kvco points take 40 steps a period, and the sweeps at the window ends, whose rows keep wide margins, take 30. Below 35 steps each step takes more Newton iterations (bands 0 to 7 at 0.90 V at tt: 3.35 an accepted step at 55 steps, 3.73 at 35 and 3.93 at 30), but fewer in all (24,194, 17,250 and 15,755).

Every band measured at the preset
   The model bench measured all 32 bands at the preset at both temperature ends, 64 of its 110 tuning points, although the logic's band search counts about 18 bands over N = 12 to 18 at the corner and about 11 for the drift runs' N = 12 and 18 at the other end. Fix: the bench walks the search of rtl/shrike_sequencer.sv (band 16 first, five binary steps over 64 reference cycles, then the final band's neighbours) on the ends' estimate of every band and measures the bands that the walk reaches, then walks it again on the measurements until it needs no other band. Where a count can fall either way (f/(N·fref) − 1 from −1.5% to +3.1%) it follows both branches, and it adds any band between the measured bands on either side of N·fref. Both ends get every drift band. A band that is not measured is left out of the parameter files, and the model stops on a band that its table does not hold, so the bench runs the model's lock and drift runs once before it prints any figure and measures every band that they reach. With the parameter files of the runs before this change cut to the walked bands, the model gave the same lock, relock and drift output at tt and slow_cold (the model of commit c944f0f run by hand on those files). The bench then measured 20 and 13 bands at tt and 125 °C, and 17 and 13 at slow_cold and 125 °C, and printed every figure as before to the last digit (``signoff sim signoff/shrike.toml model --corner tt`` and ``--corner slow_cold`` on commit c944f0f against commit 3ea5b8d, schematic). The preset sweeps' time steps fell from 22315 to 13013 at tt and from 21504 to 12077 at slow_cold, and the tuning's from 54494 to 45192 at tt. In one run of each version at a time, each on a core of its own beside the other, the bench's CPU fell from 340 to 314 s at tt and from 332 to 279 s at slow_cold (/usr/bin/time of `signoff sim signoff/shrike.toml model` on commit 3ea5b8d and on commit c944f0f, schematic). CPU times on this shared machine move by up to a quarter from run to run, so the step counts are the firmer measure. On the extracted ring at tt (a scratch copy of signoff/shrike.toml with the ring's layout key, after `make layout`), one run of each version on two cores gave the same figures, and the bench's CPU fell from 573 to 547 s, its wall time from 334 to 330 s (commit 3ea5b8d against commit c944f0f).

Window points at a step from their margin not taken
   Each window point takes its step from the top of its plausible range, 1.45 to 1.6 times its expected frequency, so it runs 65 to 72 steps a cycle. Tying the step to the top of its margin (45 steps a cycle at 1.06 times the expected frequency for the rows read from the first row's shape) cut the window sweeps' CPU by about a fifth at tt and slow_cold, and the tuning figures moved by under 0.5%. The lock point of N = 15 moved by about 0.1 mV, however, and with it the phases at which the ISF deck's kicks land. Gamma_dc moved from −0.0341 to −0.0153 at tt and from −0.0386 to −0.0345 at slow_cold, Gamma_rms by 0.8% at tt, and jitter_ring_ps from 1.173 to 1.257 ps at tt (a trial of the model bench on the blocks of commit 3ea5b8d, schematic). Not taken, because Gamma_dc moves by far more than 1%. The ISF's Gamma_dc moves this much with any change of the lock point's last digits (see Faster solvers and shorter runs not taken). It is now taken for every row but the ISF band's (see Model bench paid twice through the filter fault).

Shorter settling of the tuning points not taken
   A hand deck of band 12 at the preset at tt at 65 steps a cycle read 745.9 MHz over four cycles after 5 ns of settling, 750.1 MHz after 3 ns and 747.4 MHz over two cycles after 5 ns, and 743.9 MHz after 8 ns (on the blocks of commit 3ea5b8d, schematic). The ring still slows by about 0.3% a nanosecond at 5 ns, as vreg settles to the running ring's load, so a shorter settling or fewer cycles would move every tuning point by 0.2 to 0.6%. The settling and the cycle counts are kept.

Model bench over half its CPU aim
   The aim was half of the model bench's CPU at tt and slow_cold. At slow_cold, before the change above, it spent about 297 s of CPU (sampled from its ngspice processes, commit 3ea5b8d): 82 s in the preset sweeps, 77 s in the window sweeps, 71 s in the ISF probe and deck, 38 s in the blocks' PFD transients at both ends, 17 s in the divider deck and about 12 s in the rest, the ring noise deck's 24 bias points among it with 3 s. The change takes about 30 s off the preset sweeps. The ISF decks cannot be shortened without moving Gamma (see above), and the blocks and divider decks are the loop bench's own (benches/loop.py), which the loop bench shares, so they are not changed here. Half of the CPU is therefore out of reach in the model bench's own decks.

Model bench paid twice through the filter fault
   A whole sign-off run must stay within 12,000 s of CPU, and the model bench costs it twice: once in the spec check and once more at every corner when the filter fault (filter_resistor_half_length) reruns bandwidth_low's bench. `signoff sim signoff/shrike.toml model` on commit d64696b (drawn ring extracted, the other blocks from their schematics) printed cpu_s = 515 s at tt and 769 s at fast. At fast the window sweeps took 373 s of it, the preset sweeps 147 s, and the divider, blocks, ISF and noise decks 235 s, of which the ISF probe and deck took 148 s and the divider 28 s (sampled from the ngspice processes). The other temperature end took about 142 s at tt and 255 s at fast of the whole.
   Splitting the drift rows and the other temperature end into a bench of their own was not taken, because the split duplicates nearly as much as the fault saves. The drift runs need the corner's own table and blocks as well: the preset walk for N = 12, 15 and 18 (the blocks run at the lock point of N = 15), the drift bands' rows, the row of N = 15's band, the blocks decks and the divider deck. From the deck time steps and part times of the runs above, that corner part costs about 162 s at tt and 240 s at fast, against 142 s and 255 s for the other end that the fault would no longer rerun. The split would therefore add about 20 s a corner at tt and save about 15 s at fast, and it was left out.
   Fix: the window points that are read from the first row's shape step at 45 a cycle of 1.06 times their expected frequency, in place of the top of their plausible range (1.45 to 1.6 times the slope guess), as tried before (see Window points at a step from their margin not taken). The row of the ISF band (N = 15) keeps its old step, so the ISF deck runs at the same lock point to the last digit. The window sweeps' time steps fell from 34,144 to 26,916 at tt and from 64,295 to 46,293 at fast, and the window sweeps' CPU from 170 to 133 s at tt and from 373 to 270 s at fast. cpu_s fell from 515 to 428 s at tt and from 769 to 629 s at fast (commit 11178f1 against d64696b, one run at a time). The unchanged preset decks also ran 13 to 16% faster in the later runs, so about half of that fall is the machine's lighter load. By the time steps, the bench saves about 7% at tt and 13% at fast, and the model rows' cost over the spec check and the fault's rerun falls by the same share, short of the 40% aimed at. The figures of the two runs:

   ==========================  ==============  ==============  ==============  ==============
   Figure                      tt before       tt after        fast before     fast after
   ==========================  ==============  ==============  ==============  ==============
   gamma_rms, gamma_dc         unchanged       unchanged       unchanged       unchanged
   bw_min_mhz                  1.930           1.928           1.986           1.985
   bw_max_mhz                  2.034           2.035           2.306           2.306
   pm_min_deg                  unchanged       unchanged       unchanged       unchanged
   jitter_ps                   4.357           4.358           unchanged       unchanged
   relock_us                   unchanged       unchanged       unchanged       unchanged
   fc_n12_mhz to fc_n18_mhz    up to −0.35%                    up to −0.22%
   kvco_min, kvco_max          2.746, 4.058    2.736, 4.052    2.966, 4.735    2.965, 4.726
   drift_bw_min_mhz            1.923           1.921           unchanged       unchanged
   drift_bw_max_mhz            2.031           2.024           2.207           2.204
   drift_vctrl_min_v, max_v    0.7490, 0.7934  0.7492, 0.7935  unchanged       unchanged
   drift_pm_min_deg            65.54           65.55           unchanged       unchanged
   ==========================  ==============  ==============  ==============  ==============

   jitter_resistor_ps and jitter_regulator_ps rose by 0.001 ps at tt, and every other figure printed the same digits, band and code at every N among them. Left for later: window points where the model never goes. At fast the drift runs keep vctrl within 0.666 to 0.756 V and at tt within 0.749 to 0.794 V, so the 0.90 V points of the drift bands (and at tt their 0.65 V points) are never used, about a fifth of the window's time steps. Leaving them out needs the model to stop on a table segment that was not measured, as it stops on a band that was not measured, and the parameter files that the logic bench and the pump-code fit take from this bench would then carry unmeasured points, so it was not done here. It was done later (see Window points measured only where a model run goes). The other temperature end's static blocks deck at 125 °C falls back to the transient operating point after source stepping fails, and takes 16 s of CPU at fast against 1.4 s at the corner.

Window points measured only where a model run goes
   The model bench measured every window point of the drift bands' rows at both temperature ends, although the drift runs keep vctrl within 0.666 to 0.756 V at fast and 0.749 to 0.794 V at tt. The rows of the other bands that the search can keep held the three points about the preset, and their outer points took the shape of the nearest full row, which the model would use without a word.
   Fix: each parameter file marks the measured window points of every band with a row (tune_measured, in the model's README), and the model stops with an error when the ring, either table of a drift, or the phase domain at a lock point puts weight on a point marked as not measured. A band measured at the preset alone is marked at that point alone, and the model lets it run only while the filter's preset is high, where the logic counts it during the search. With the preset high the ring still runs beside that point, because vreg ramps up at the start and the blocks deck's preset_v lies up to 0.18 mV (at fast) off the preset deck's point, but a ±5% change of every other point of those bands moved no lock output at tt (the model run by hand on the tt files). When a run reaches such a band with the preset low, the bench measures a row about the preset for it. The bench measures the three points about the preset for every row, and every window point only for the first row (the shape of the others) and for the rows that a regulator load is fitted on (the N = 18 band at the other end, and the N = 15 band at the corner where it is a drift band). The N = 18 row at the corner is extended outwards until it holds the divider deck's lock point. The bench then runs the model's lock and drift runs, measures each point that a run stopped on with the step and stop time that the first row's shape gives it, and runs them again, for up to eight rounds, as it already did for bands. Each point measured in both versions read the same to the last digit. reg_offset, the mean of vreg − vctrl over the measured points, moved by 0.002 to 0.23 mV, which the model cancels except in the drift's blend of the two offsets.
   The guard found that the lock runs already ran on scaled points at tt. At 21.35 µs of each lock run the first pump pulse after the search takes vctrl to 0.8169 V, 0.27 mV past the 0.8167 V point, so the ring ran 0.3% of the way towards the 0.90 V point of its band at every N but 13, and the points of bands 7, 9, 11 and 13 there were scaled. During the reference loss at N = 13 and 17 vctrl fell 0.01 mV below the 0.7333 V point, onto the scaled 0.65 V points of bands 15 and 7, and band 15's 0.90 V point was reached next. Those scaled points lay within 0.23% of their measurements, and a 5% change of them moved no printed figure (the model of this change run by hand on the tt files). At tt the bench now measures 7 points that it used to scale and leaves out 4 of the 48 it measured, 51 points in all, so its window takes more time points, not fewer. At fast it leaves out 13 of 78 and measures the 0.8167 V points of bands 9 and 25 at 125 °C, which the drift runs reach, 67 in all. At slow_cold, where the preset sits at 0.8723 V, the lock runs take vctrl below the 0.8167 V point in bands 3, 4, 5 and 7, so the bench measures their 0.7333 V points, three of them scaled before, and leaves out 4 points, 47 in all against 48.
   Every figure that the bench prints stayed the same to the digit at tt, fast and slow_cold, bands and codes at every N among them (``signoff sim signoff/shrike.toml model --corner CORNER`` on commit 52401fd at tt and on commit 50bae8e at fast and slow_cold, and once more on the earlier commits 6afb684 (tt, fast) and 6004fcf (slow_cold) of this change, against commit 731b684 run twice at tt and fast and once at slow_cold, the drawn ring's extraction and the other blocks' schematics, one run at a time). The time points are the rows of every tuning record of the window at both ends (tune_window decks, the first row and the added points included), which were the same in both runs of each version. The window's CPU is that of the window sweeps and the added points' rounds, and it and cpu_s are given for each run, the old bench's first.

   ==========================  ==================  ==================  ==================
   Figure                      tt                  fast                slow_cold
   ==========================  ==================  ==================  ==================
   bw_min_mhz, bw_max_mhz      1.928, 2.035        1.985, 2.306        2.014, 2.182
   pm_min_deg                  65.54               64.19               65.50
   jitter_ps                   4.358               3.928               4.336
   relock_us                   2.720               2.720               2.720
   drift_bw_min, max (MHz)     1.921, 2.024        1.814, 2.204        1.703, 2.264
   drift_vctrl_min, max (V)    0.7492, 0.7935      0.6661, 0.7563      0.8196, 0.8787
   gamma_rms, gamma_dc         0.8974, −0.0574     0.9443, −0.1508     0.9097, −0.0370
   window points               48, 51              78, 67              48, 47
   window time points          28,261, 30,630      48,643, 41,129      26,568, 26,412
   window CPU (s)              137, 123; 148, 138  223, 246; 210, 187  140; 124, 118
   cpu_s                       445, 396; 456, 417  573, 578; 570, 501  402; 393, 364
   ==========================  ==================  ==================  ==================

   Each figure above is that of every run, and the last four rows give the old bench, then the new one. The fifth of the window's time steps hoped for is therefore not reached. At fast the bench saves 15% of them and at slow_cold 0.6%, and at tt it spends 8% more, because every model run must now stay on measured points. The window's CPU fell by 6 to 24% at fast and rose by up to 20% at tt. At slow_cold its fall of 11 to 16% is the machine's load, since the time points moved by 0.6%, and cpu_s moved by less than the load moves it from run to run (unchanged decks such as the preset sweeps took 10 to 15% less CPU in some runs than in others). The logic-bench files that tables/make_logic_params.py writes from this bench's runs stop that script with "tune_measured repeated", because it takes every key but tune_band as a scalar. tables/fit_pump_code.py reads the new files, and its model runs hold to the marks (run by hand on the tt file of the new run, where it fitted icp_base 0, icp_scale 39 and band_offset 18 on that one corner alone). The logic bench's present files in tests/cases carry no marks, so the logic bench runs as before.

regulator_match ran the regulator's whole deck in every sample
   The regulator_offset row ran benches/regulator.sp for each of its 30 mismatch samples, 707 s of CPU at tt, 23.6 s a sample. In a hand run of sample 15 the preset's operating point took 1.9 s, the band search 4.4 s, the ring fit 12.5 s and the AC part 2.3 s, while the row reads only the DC error at three operating points. In the 30 samples each sample's own fit moved the ring's current by under 1% at each level (3.737 to 3.786 mA at 0.90 V) although the chosen band ran from 3 to 7, and in sample 15 1% more current on the line moved the error by −5.4, −3.8 and −2.5 µV at 0.90, 0.775 and 0.65 V, and 5% on its slope by 0.3 µV. Fix: regulator_match runs benches/regulator_offset.sp, which holds the bias, the regulator and the shifter and solves the three operating points on the line that the regulator bench fits at tt, copied into the deck by benches/offset_line.py. The deck names the digest of the blocks and the layout script that the line was fitted on, and a test fails when they change. On the same seeds the 30 errors moved by −0.0022 to +0.0038 mV, the worst (sample 15) from 2.5303 to 2.5327 mV and the least from −0.3858 to −0.3873 mV, and the bench took 25.8 s of CPU in all (``signoff sim signoff/shrike.toml regulator_match --samples 30`` on commits d64696b and 98a9820, extracted ring in the old deck).

Gate bench over half its CPU aim
   The aim was half of the gate bench's CPU a corner. Run side by side with the new deck on the same load, the deck of commit d64696b took 167.0, 138.6 and 134.3 s of CPU at tt, slow_cold and fast_hot (`signoff sim signoff/shrike.toml gate --corner CORNER`, schematic). A hand run of the deck that `signoff sim` wrote at tt, with `rusage all` after its transient, took 1824 time steps and 6751 Newton iterations over its 22.3 ns, and 216 more in the operating point. Loading the devices took 126 of the transient's 138 s, factoring 4 s. Expanding the kit's transistors took about 12 s (0.45 s a gate), and the operating point about 10 s. Every one of the 25 gates and its drivers is loaded at every time step, and most of them switch together on each clk_src edge, so each edge costs about 23 steps over the 300 ps that follow it, and 778 of the steps sit at the 20 ps maximum between edges. The deck's length is set by the reset pulse case (0.3 ns, then the chain delay, the 8 ns pulse and 2 ns of watching) and, 0.2 ns shorter, by the last phase case's clr.

   Four changes were taken, on commits 3d07fc9 to 31c38cd. The gate_en and clr sources ramp in period/16 (69 ps) in place of 50 ps, so the ramps of neighbouring phase cases meet end to end. With 50 ps ramps their corners stood 19 ps apart, and ngspice cut its step to a tenth of that gap after each of them (10% of the iterations). The chain delay that clr follows is 6 ns in place of 12 ns, so the deck runs 16.3 ns (19% of the iterations). Like the 12 ns before it, this is shorter than the logic's 20.5 ns at the fast corner's cell delay, because an earlier clr is the harder case. Every gate had closed within 3.1 ns of gate_en falling at tt, slow_cold and fast_hot, which leaves clr more than two periods after the last clk_out edge. The operating point starts with gmin stepping (option noopiter), since the plain Newton start failed after 100 iterations every time (115 iterations in place of 216), and Newton settles to 0.1 mV in place of 1 µV (vntol), which moves no clk_out edge by 0.01 ps (4%). The transient then takes 1274 steps and 4682 iterations at tt. Against a hand run with a 5 ps maximum step, the clk_out edges that the clock makes lie within 3.4 ps, against 3.5 ps before. The edges that clr makes move with its ramp and its new time.

   ==============  ========================  ========================  ========================
   Figure          tt before, after          slow_cold before, after   fast_hot before, after
   ==============  ========================  ========================  ========================
   min_phase_pct   49.88, 49.92              49.79, 49.76              49.91, 49.88
   start_pulses    0, 0                      0, 0                      0, 0
   out_rise_ps     39.059, 39.057            47.489, 47.490            38.899, 38.901
   out_fall_ps     51.727, 51.726            66.430, 66.430            52.241, 52.241
   cpu_s           166.98, 111.43            138.58, 99.99             134.31, 101.64
   ==============  ========================  ========================  ========================

   Each pair ran beside other work, and the CPU fell by 24 to 33%, not by half. With the gate's planted fault (its latch transparent while clk is high) applied to a copy of each commit, the bench at tt read min_phase_pct 9.49% against 9.47% before, so runt_free_gate still catches it.

   Not taken, from hand runs of the same deck at tt. A maximum step of 50 ps took 14% fewer iterations, but moved clk_out edges by up to 19 ps against the 5 ps run and read min_phase_pct 48.99, and 30 ps took 9% fewer and moved them by 5.6 ps. trtol 2 with a maximum step of 100 ps was more accurate (2.8 ps) but took 15% more iterations, as 315 steps were rejected at the edges that follow the clock's, and trtol 3 with 50 ps took 3% more (222 rejected) and was less accurate (4.7 ps). Gear integration took 14% more iterations. Clocks of the stopped and restarted rings taken from clk_src, in place of their own sine sources, saved 2% and would change their edges' shape, and abstol 1 nA saved 2%. The band case's clock has edges of its own, but without it the deck saved only 5%, which would not pay for a second deck.

   Half of the CPU is out of reach in one deck. Its length cannot go below 10.3 ns plus the chain delay while the reset pulse case is in it, and the steps an edge needs are set by the 20 ps maximum that keeps the edges within a few picoseconds. Putting the reset pulse case in a deck of its own and closing the phase cases 2.5 ns earlier would save about a sixth of what is left, with the stop cases moved earlier to keep their clr after the stop, and would make the bench a command bench. A chain delay of 4 ns would save about another tenth too, but leaves clr less than a period after the last edge at slow_cold.

Loop bench's decks waited for the logic's reset
   `signoff sim signoff/shrike.toml loop --corner tt` on commit d64696b (extracted ring) took 1473 s of CPU, and 1350 s at slow_cold. At tt the spur deck took 509 s, the step deck 416 s, the two step probes 151 and 132 s, run A 149 s, its probe 9 s, and the tuning and blocks decks about 107 s. Each of run B's four decks ran 87 to 94 ns up to its release or its end, because the loop wrapper released the logic only after its power-up reset, which passes the 84-cell delay chain twice (61 ns with the typical cells). Each deck also spent some 20 s in gmin and source stepping before the transient operating point, and run A ran 150 reference cycles after its release at every corner.

   Fix, in three parts. The wrapper sets every cell of the reset chain to 10 ps, so the reset ends 5.8 ns in and every register still passes through it. Nothing of the logic reaches the pins before the release, and the wrapper's check that the release lies after the reset stays. The release then waits for the ring, whose frequency comes within 0.03 MHz of its later value 20 ns after it starts at tt and within 0.15 MHz at slow_cold (the step probes of the runs above), so that the 15 ns frequency window before the release lies past that: the earliest release is at 36 ns, and the compare edge at tt is now the third fb_clk edge at 49 ns in place of the fifth at 87 ns. The first probe ends 2 ns past the earliest release, since the moved probe extrapolates to the compare edge, and the moved probe resumes its transient for one more period where the moved start puts that edge past its end, in place of running again from its start (which it did at tt once the release moved). Run A runs in pieces through ngspice's pipe mode and ends once its offsets have stayed within 100 ps for 20 cycles and then a whole 64-cycle lock window, checked every 5 cycles, and at 150 cycles at the latest. A piece resumes the same transient, so its record is a prefix of the uninterrupted run's (tests/test_loop_two_run.py checks this on an RC deck to the last digit). At tt its offsets come within 100 ps at cycle 26 and within 6 ps at cycle 46, at slow_cold within 100 ps at cycle 56 and within 20 ps at cycle 80.

   `signoff sim signoff/shrike.toml loop --corner tt` on commit 6437000, and the same at slow_cold on commit 957f3ff (the same decks), gave these deck lengths and CPU times, before and after:

   ================  ==============================  ==============================
   Deck              tt                              slow_cold
   ================  ==============================  ==============================
   first probe       93.7 to 38.0 ns, 151 to 86 s    93.7 to 38.0 ns, 101 to 46 s
   moved probe       90.9 to 70.7 ns, 132 to 102 s   92.3 to 72.0 ns, 89 to 52 s
   step              at most 427 to 391 ns,          at most 430 to 390 ns,
                     416 to 344 s                    394 to 319 s
   spur              448 to 411 ns, 509 to 421 s     450 to 410 ns, 485 to 389 s
   run A             150 to 115 cycles,              150 to 145 cycles,
                     149 to 101 s                    166 to 146 s
   whole bench       1473 to 1168 s                  1350 to 1060 s
   ================  ==============================  ==============================

   At both corners the moved probe's 71 and 72 ns include the resumed period, which the first run of this change (commit f81bf58 at tt) spent on a second run of the probe from its start. The tuning, blocks and run A's probe decks are unchanged. The machine carried other benches beside these runs, so the deck lengths are the firmer measure. The figures moved as follows (schematic blocks with the extracted ring):

   ====================  ==================  ==================
   Figure                tt                  slow_cold
   ====================  ==================  ==================
   offset_max_ps_a       1.2 to 2.5 ps       −13.4 to 21.1 ps
   f_start_mhz_b         899.927 to 899.981  899.856 to 899.725
   initial_offset_ps_b   198.2 to 201.4 ps   200.6 to 201.0 ps
   final_offset_ps_b     −8.9 to −10.5 ps    −15.8 to −7.3 ps
   vc_excursion_mv_b     0.1016 to 0.0991    0.0936 to 0.0985
   spur_dbc              −50.8 to −50.6 dBc  −49.5 to −49.3 dBc
   spur_offset_ps        10.2 to 10.2 ps     0.0 to 6.8 ps
   power_mw              5.316 to 5.316      4.410 to 4.409
   refloss_cycles        2.98 to 2.98        3.01 to 3.01
   step_error_pct        9.2 to 9.4%         9.7 to 6.4%
   settle_error_pct      16.7 to 17.3%       16.8 to 18.1%
   ====================  ==================  ==================

   locked, locked_a, vco_cycles_a and vco_cycles_b, the band, the pump code and every tuning and blocks figure stayed the same. At slow_cold the first probe now reads the ring over 21 to 38 ns, where it still runs 0.15 MHz faster than over the 55 to 94 ns that it read before, so run B starts 0.27 MHz below N·fref in place of 0.14 MHz, and its final offset and step_error_pct move with that. A first probe run to 60 ns would read it within 0.04 MHz of the old window, for some 20 s of CPU, and was not run. offset_max_ps_a moves most at slow_cold because run A's window now begins at cycle 81, where the offset still falls from about 18 ps towards its settled −12 ps. fast_hot was not run.

Run B's operating point straight from the transient
   Every transistor deck of the loop bench failed dynamic gmin, true gmin and source stepping at tt before ngspice's transient operating point found the point. Skipping the steppings (``optran 0 0 0 1n 1u 0``) took a probe's operating point from 51 s to 32 s of CPU at tt, with every analog node within 60 µV of the stepped start (a hand rerun of the first probe's deck of the tt run above). In the bench, however, the transient operating point of the moved probe then stopped with "Transient op failed, timestep too small" at tt, and the first probe's at slow_cold, where dynamic gmin stepping finds the point. Not taken: run B's decks keep the steppings ahead of the transient. A transient operating point of 400 ns in place of 1 µs, or at 5 ns steps in place of 1 ns, left the switched-off band plates 50 to 64 mV and the filter's amplifier nodes up to 79 mV from the 1 µs run's, so it would start the ring's slowing (Run B's ring slows after its start) from another point, and was not taken either.

Loop bench over half its CPU aim
   The aim was half of the loop bench's CPU, some 600 s a corner. The bench's rows need about 640 ns of run B's circuit on transistors at 50 time steps a 900 MHz period after the releases: ten cycles from the step, the missing edge and up to four periods to ref_lost in the step deck, and 18 periods in the spur deck. That circuit takes about 1 s of CPU a nanosecond at tt (3.5 Newton iterations a time point, 85% of the time in device evaluation), and every deck's operating point about 50 s, so run B's step and spur decks alone take some 800 s. Half of the bench is out of reach while both keep their time step and lengths. Left untried: the spur deck at fewer time steps a period (its spur is a 1 ps modulation of the edges, so it needs its own comparison at every corner), and starting the step and spur decks from the moved probe's state instead of their own operating point and pre-release run.

Circuit faults rerun at every corner
   A fault with fails = "spec:ROW" makes signoff rerun the row's bench at every corner in a patched copy. The filter fault (filter_resistor_half_length, bandwidth_low) therefore ran the model bench five times more, 2691 s of CPU in the CI run of commit da5cf36, and the gate fault (gate_latch_transparent_high, runt_free_gate) the gate bench five times more. One corner shows either fault as surely as five. Fix: each circuit fault runs `signoff sim` on its bench at slow_cold alone as its command, and is caught when signoff's own row is printed as missed and the command exits with 1. slow_cold is the corner where each fault shows least: the halved resistor gives bandwidth_low 1.161 MHz there (2.014 MHz without it, the widest at any corner), and the transparent latch gives runt_free_gate 20.4% (9.5% at tt). signoff also runs each command once on a clean copy, where every row is met, so each fault costs its bench twice at one corner in place of five times.

Sign-off over its CPU budget
   The whole ``bash .ci/run`` of commit c57c16c took 12,374 s of CPU, 3% over the 12,000 s budget, from 18,625 s for commit da5cf36 (both CI runs on this machine, the first with other simulations beside it). The loop bench took 5354 s of it, the model bench 2412 s and the filter fault about 820 s more, the osc bench 1108 s, the flow 750 s and signoff/ring.toml 624 s. Three attempts are recorded above: the benches made cheaper (loop, model, osc, gate, regulator_match and the proper starts), the model bench's window points measured only where a model run goes, and the circuit faults caught at one corner. Half of the loop bench is out of reach while run B keeps its time step and lengths (see Loop bench over half its CPU aim). Left to try: the step and spur decks started from the moved probe's state, and the spur deck at fewer time steps a period with its own comparison at every corner. The miss stands on signoff/pending as ci_cpu_budget.

Flow bench
----------

dont_touch read as a number
   OpenROAD stopped at link with "stoi" on the synthesised netlist. Cause: its Verilog reader takes the value of a dont_touch attribute as an integer, and the RTL gave "true". Fix: the attribute is "1", which OpenROAD reads and marks the delay cells dont_touch at link.

Resizer stopped on the latch of the reset delay
   Global placement stopped with RSZ-3006 while it buffered rst_late_n (nine loads). Cause: the latch on that net was dont_touch too, and the resizer does not skip a load that may not be moved. Fix: the latch is not dont_touch. The kit has no other cell with its footprint, so the flow can neither resize nor remove it, and the flow checks after routing that all 84 delay cells and the latch are still there.

Delay cells left without supply
   global_connect skips dont_touch instances, so the delay cells' VDD and VSS pins stayed open after the power grid was built (warning ODB-0383). Fix: the flow clears dont_touch on the chain before the power grid step and sets it again after it, and the bench counts open supply pins as violations.

Timing-driven placement stopped on a timer assertion
   With the timing-driven global placer, the flow stopped on an assertion in sta::BfsIterator::enqueue during the placer's repair of rst_late_n, which sits in the loop that the latch closes through the chain. Cutting the loop at the latch's enable (set_disable_timing) did not help. Fix: the placement is not timing-driven (GPL_TIMING_DRIVEN = 0), which costs nothing at 50 MHz, and the timing repair after placement and after the clock tree runs as usual.

Ring layout
-----------

MIM edges off the 5 nm grid (DRC round 1)
   The first GDS of layout/ring.py broke 3.1 mim_drw_Offgrid and 3.1 metal5_drw_Offgrid with 24 markers each, all at the tops of the bank capacitors (DRC of signoff/ring.toml on a draft of the script before commit 60b7f53). Cause: ip/ring.spice sizes the bank in lengths such as 4.562 µm, and the cmim PCell draws the MIM and its Metal5 plate at that length, off the kit's 5 nm grid. Fix: the script rounds every MIM length to 10 nm, which moves the LSB by 0.04% and the largest capacitor by 0.005%. The second round passed with no marker (the script of commit 60b7f53).

Wire estimates in the schematic held against the layout (LVS round 1)
   LVS refused ip/ring.spice because its 18 wire estimates (Cw...) are ideal capacitors, which cannot be drawn (LVS of signoff/ring.toml on commit 60b7f53). Fix: layout/ring.py also writes build/layout/ring.spice, the netlist without those capacitors, and signoff/ring.toml holds the layout to it. The next round matched uniquely, 62 devices and 25 nets on each side (commit 7f1edc6). Once every bench of shrike.toml simulated the extracted ring, ip/ring.spice lost its estimates and the copy was dropped, so LVS now holds the layout to ip/ring.spice itself, and layout/ring.py refuses a netlist with any element that is no kit device.

Extracted ring in every bench past the sign-off time
   The CI run of commit 5996861 gave the ring its layout key in signoff/shrike.toml, so every bench simulated the extracted ring. The loop bench locked at all five corners and the block benches met their rows, but the osc bench at every corner and the model bench at fast were cut off at their 20-minute limits, and the run took 96 minutes with SIGNOFF FAIL. Cause: the extraction's coupling capacitors make the ring's transients 1.5 to 3 times slower, and the sign-off starts the osc bench and the model bench first, so the loop bench waits for their slots. Fix for now: signoff/shrike.toml simulates the ring's schematic with its wire estimates, and signoff/ring.toml judges the drawn ring. The osc and model benches' CPU time must come down before the extracted ring can return to every bench (extracted_ring_in_every_bench on signoff/pending). After the osc bench's band groups, the shorter spur deck and run A, and the model bench's walked bands, the CI run of commit 246cb7e simulated the extracted ring in every bench again: SIGNOFF OPEN with only pump_static_offset's sample 2 failing, the osc bench at 593 to 717 s a corner, the model bench at 364 to 663 s and the loop bench at 1298 to 1478 s, and 52 minutes for the whole .ci/run on 8 cores. The ring's layout key is back in signoff/shrike.toml and ip/ring.spice has lost its wire estimates.
