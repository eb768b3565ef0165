SHRIKE clock PLL
================

SHRIKE is an integer-N clock PLL on IHP SG13G2 for the sampling clock of a data converter. It multiplies a 50 MHz reference by N = 12 to 18 and gives 600 to 900 MHz at clk_out, from 1.2 V ±5% over −40 to 125 °C. A charge pump and a series R–C filter set the control voltage vctrl, a regulator copies vctrl onto the supply of a three-stage inverter ring, and a 5-bit bank of switched MIM capacitors on every stage sets the ring's band. A binary band search at start-up picks the band, and the pump current is then set from N and that band, so the loop bandwidth stays near 2 MHz over N and corners without a further calibration. The output passes a glitch-free gate that opens only once the loop is locked.

.. list-table:: Operating conditions
   :header-rows: 1
   :widths: 30 30

   * - Quantity
     - Range
   * - Reference at ref_clk
     - 50 MHz, 0 to 1.2 V logic levels
   * - Multiplication N (DIV register)
     - 12 to 18
   * - Output at clk_out
     - N · 50 MHz, 600 to 900 MHz, into 100 fF
   * - Supplies vdda and vddd
     - 1.2 V ±5%
   * - Temperature
     - −40 to 125 °C
   * - Host clock pclk
     - 50 MHz, asynchronous to ref_clk

Block diagram
-------------

::

    ref_clk ─►┌─────┐ up/dn ┌──────┐     ┌────────┐ vctrl ┌───────────┐ vreg ┌──────┐ ┌─────────┐ ┌──────┐
              │ pfd ├──────►│ pump ├────►│ filter ├──────►│ regulator ├─────►│ ring ├►│ shifter ├►│ gate ├─► clk_out
          ┌──►└─────┘       └──▲───┘     └───▲────┘       └───────────┘      └──▲───┘ └────┬────┘ └──▲───┘
          │ fb_clk      icp[5:0], hold    preset          band[4:0] ────────────┘          │         │ gate_en, gate_clr
          └──── counter ◄── prescaler (TSPC ÷4/5) ◄─────────────────────────────────────────┘         │
    rst_n, APB ─► logic (pclk, ref_clk and fb_clk domains) ─► band, icp, hold, preset, n, enables, gate_en, flags
    bias feeds pump (flat Vgs/R), regulator and shifter (constant-gm)

The analog part is one SPICE top level, ip/shrike.spice, which only connects the blocks in ip/. The control logic is the SystemVerilog module shrike_logic in rtl/ (rtl/files.f lists its sources). The two are delivered as separate views, and you connect them pin by pin as the table under Pins shows. The README describes each block and its sizing.

Getting started
---------------

You need the tools listed in the README under Commands. From a clean clone, two commands take you to a locked loop and its figures:

.. code-block:: sh

   make test
   make loop CORNER=tt

``make test`` runs the project's own tests. ``make loop CORNER=tt`` builds the loop model around the Verilated logic, then runs the loop bench at tt into build/runs/loop_tt and prints its log as it grows. The bench closes the loop at N = 18 with the logic co-simulated. Run A starts from the filter's preset with a 2 ns phase error (behavioural ring, shifter and dividers, the rest on transistors). Run B continues on transistors alone with a 200 ps phase step and then stops the reference. The bench ends with its figures as ``name = value`` lines. In the CI run of commit 6aa5277 the tt run printed, among others, these lines (schematic):

.. code-block:: text

   band = 7
   icp_code = 16
   f_lock_mhz = 900.02
   locked_a = 1
   spur_dbc = -50.2
   power_mw = 5.268
   refloss_cycles = 2.98
   locked = 1
   step_error_pct = 11.4

``locked = 1`` needs both runs. Over the last 64 reference cycles of run A every reference-to-feedback offset must lie within 100 ps and the ring must make exactly 64·N cycles, and in run B the transistor ring must make exactly 10·N cycles over the ten cycles after the step with a correction of the right sign. In the CI run of commit c57c16c the loop bench took 986 to 1196 s of CPU a corner, with every bench running beside it on 8 cores.

``make signoff`` runs every bench at the five corners, and its last line is the verdict. ``make results RUN="CI run of commit C"`` then writes the table under Results from build/signoff/shrike/spec, and ``make plots`` makes the plots from the same run. Both take ``SPEC=DIR`` for a run kept elsewhere.

Pins
----

These are the pins that you connect when you place SHRIKE.

.. list-table:: Pins of the macro
   :header-rows: 1
   :widths: 20 10 10 60

   * - Pin
     - Direction
     - Width
     - Function
   * - ref_clk
     - in
     - 1
     - 50 MHz reference, to the PFD (ip/shrike.spice) and to ref_clk_i of the logic
   * - clk_out
     - out
     - 1
     - Output clock at N · fref, driven for 100 fF. Held low while the gate is closed
   * - vdda
     - supply
     - 1
     - 1.2 V for the bias, PFD, pump, filter and regulator
   * - vddd
     - supply
     - 1
     - 1.2 V for the shifter, prescaler, counter and gate
   * - vss
     - ground
     - 1
     - Common ground
   * - pclk_i
     - in
     - 1
     - Host APB clock, 50 MHz
   * - rst_ni
     - in
     - 1
     - Asynchronous reset, active low
   * - psel_i, penable_i, pwrite_i
     - in
     - 1
     - APB control
   * - paddr_i
     - in
     - 5
     - Byte address
   * - pwdata_i
     - in
     - 32
     - Write data
   * - prdata_o
     - out
     - 32
     - Read data, valid while psel_i is high and pwrite_i low
   * - pready_o
     - out
     - 1
     - Always 1, so every transfer has no wait state
   * - pslverr_o
     - out
     - 1
     - Access to an unmapped address
   * - ref_lost_o
     - out
     - 1
     - Reference lost, live
   * - locked_o
     - out
     - 1
     - Loop locked, live

The logic drives the analog top through the following nets. The ring runs from vreg, which the regulator makes from vctrl inside the macro, so no pin carries it.

.. list-table:: Connections between the logic and ip/shrike.spice
   :header-rows: 1
   :widths: 22 22 56

   * - Logic port
     - Analog pins
     - Function
   * - band_o[4:0]
     - band4 to band0
     - Ring band, a higher code adds capacitance and slows the ring
   * - icp_o[5:0]
     - icp5 to icp0
     - Pump code, 2 µA a unit
   * - hold_o
     - hold
     - Parks both pump branches
   * - preset_o
     - preset
     - Connects vctrl to the preset reference, which follows the ring's speed
   * - gate_en_o, gate_clr_o
     - gate_en, gate_clr
     - Opens the output gate, and clears its flops and latch
   * - bias_en_o, reg_en_o
     - bias_en, reg_en
     - Enable the bias and the regulator
   * - n_o[4:0]
     - n4 to n0
     - N for the counter, changed just after an fb_clk rising edge
   * - cnt_rstb_o
     - cnt_rstb
     - Counter reset, active low
   * - fb_clk_i
     - fb_clk
     - Divided ring clock, from the counter to the PFD and the logic

Registers
---------

The registers sit on a 32-bit APB slave with byte addresses. Bits that no field names read as 0, and writes to them are ignored. An access to any other address reads 0, writes nothing and asserts pslverr_o.

.. list-table:: Register map
   :header-rows: 1
   :widths: 14 10 14 62

   * - Register
     - Address
     - Reset
     - Use
   * - CTRL
     - 0x00
     - 0x00000000
     - Enable, output request and band override
   * - DIV
     - 0x04
     - 0x00000010
     - Multiplication N
   * - ICP
     - 0x08
     - 0x00110E0B
     - Fields of the pump code
   * - BAND
     - 0x0C
     - 0x00000010
     - Band in use (read), override band (write)
   * - STATUS
     - 0x10
     - 0x00000000
     - Lock and sticky event flags

.. list-table:: Register fields
   :header-rows: 1
   :widths: 14 8 18 8 8 44

   * - Register
     - Bits
     - Field
     - Access
     - Reset
     - Meaning
   * - CTRL
     - 0
     - enable
     - RW
     - 0
     - Starts the sequence. Clearing it closes the gate and turns the analog blocks off
   * - CTRL
     - 1
     - gate_request
     - RW
     - 0
     - Opens the output gate whenever the loop is locked
   * - CTRL
     - 2
     - band_override
     - RW
     - 0
     - Takes the band from BAND and skips the search
   * - CTRL
     - 4:3
     - lock_window
     - RW
     - 0
     - Lock detector window: 0 or 3 for 64 reference cycles, 1 for 32, 2 for 16
   * - DIV
     - 4:0
     - n
     - RW
     - 16
     - N. A write outside 12 to 18 is refused and sets STATUS.cfg_error
   * - ICP
     - 5:0
     - icp_base
     - RW
     - 11
     - Intercept of the pump code
   * - ICP
     - 15:8
     - icp_scale
     - RW
     - 14
     - Slope of the pump code
   * - ICP
     - 21:16
     - band_offset
     - RW
     - 17
     - Ring period offset in band codes
   * - BAND
     - 4:0
     - band
     - RW
     - 16
     - A read returns the band in use. A write sets the override band, which only counts while band_override is set
   * - STATUS
     - 0
     - locked
     - RO
     - 0
     - Loop locked, live, low while ref_lost is flagged or a clock is stalled
   * - STATUS
     - 1
     - ref_lost
     - W1C
     - 0
     - The reference was lost
   * - STATUS
     - 2
     - freq_error
     - W1C
     - 0
     - The loop slipped, or an acquisition timed out
   * - STATUS
     - 3
     - cal_failed
     - W1C
     - 0
     - A band search ended more than 5.9% from N · fref
   * - STATUS
     - 4
     - cfg_error
     - W1C
     - 0
     - A DIV write was refused

The sticky STATUS bits are set by their event and cleared by writing 1 to them. An event in the same pclk cycle as the clear wins, so the bit stays set. The pump code is

   code = icp_base + ⌊icp_scale · N · (band_offset + band) / 1024⌋, clamped to 1 to 63,

and the reset values of ICP are fitted so that the loop's unity-gain frequency stays nearest 2 MHz over the five corners and N = 12 to 18 (README, Loop gain from the calibration). You should keep them unless the loop is characterised again.

Start-up
--------

At power-up, hold rst_ni low until both supplies are within range. With rst_ni low every output of the logic takes its reset value without a clock, so the gate is closed and cleared, the pump is parked, the preset switch is closed and the bias and regulator are off. After rst_ni rises, the delayed reset releases one chain delay later (see Reset in operation), and the register block leaves reset two pclk edges after that. Wait at least 100 ns after rst_ni rises before the first write, because an earlier write can fall inside the reset.

Keep ref_clk and pclk running, then bring the loop up as follows:

#. Write DIV with N if it is not 16.
#. Leave ICP and CTRL.lock_window at their reset values.
#. Write CTRL = 0x3 (enable and gate_request).
#. Poll STATUS until locked (bit 0) reads 1, or wait for locked_o. gate_en rises with lock, and clk_out starts two to three output cycles later, once the gate's synchroniser has passed it.
#. Read BAND for the calibrated band, and write 0x1E to STATUS, so that a later read shows only new events.

The C bring-up routine in sw/ brings the loop up through these registers, and `doc/bringup_routine.rst <bringup_routine.rst>`_ describes it.

After enable the sequencer turns the bias and the regulator on, holds vctrl at the preset with the pump parked, and searches the band. Each binary step sets one bit from the MSB, waits 16 reference cycles and counts fb_clk edges over 64. A count above 64 means the ring is fast, so the bit stays set. The final code and its neighbour towards the target are then counted over 256 cycles each, and the nearer is kept, so band 0 and band 31 can both be chosen. The pump code is set from N and the kept band, the preset and the pump are released, and the loop acquires. Lock is declared after two consecutive windows within ±1 count, and gate_en rises only then and only while CTRL.gate_request is set.

.. list-table:: Cold start with the default lock window
   :header-rows: 1
   :widths: 50 20 20

   * - Phase
     - Reference cycles
     - Time
   * - Wake: bias and regulator on, vctrl at the preset
     - 100
     - 2 µs
   * - Binary search, five steps of 16 + 64 cycles
     - 400
     - 8 µs
   * - Final code and its neighbour, 16 + 256 cycles each
     - 544
     - 10.9 µs
   * - Acquisition, two lock windows at least
     - 128
     - 2.6 µs

In the CI run of commit 6aa5277, the logic bench (the RTL closed around the loop model) released the preset 21.06 µs after the enable and opened the gate at 23.62 µs, for N = 12 and N = 18 on the parameter files of tt, slow_cold and fast_hot. The search takes a fixed number of reference cycles at every corner.

Normal operation
----------------

In lock the gate stays open and clk_out runs at N · fref. The lock detector keeps counting fb_clk edges over every window and adds up the count errors since lock. A sum that reaches ±2 counts sets STATUS.freq_error, closes the gate and parks the pump. The reference is still present, so the ring may have moved, and the held band is counted again at the preset before any relock. The preset settles for 2 µs (100 cycles), as at wake, and fb_clk is counted over 256 cycles, as for the search's final code. A band within 9 counts (3.5%, over half the largest band step) is kept, and the loop relocks on it from the preset. Otherwise the search runs again from band 16 and sets cal_failed if no band is within 6%. If the freq_error comes within 40 µs of a relock, the search runs at once, and with band_override set the loop relocks on the override band without the check. In the logic bench on the loop model (``signoff sim signoff/shrike.toml logic`` on commit e7bd4c1), a ring made 50% faster in lock at fast_hot failed the check on band 11, and the loop relocked on band 25 with vctrl at 0.675 V, where the relock on band 11 ended at 0.593 V before the check was added (a hand run of the same case on the logic of commit 3ea5b8d). The gate reopened 29.0 µs after the step.

Temperature drift after the search is taken up by vctrl alone. The logic cannot see vctrl, so any change of ring speed that the loop follows without a freq_error is taken up the same way. The drift rows in Results give the loop's bandwidth and vctrl after a search at one temperature end and a run at the other (model).

You can clear CTRL.gate_request at any time to stop clk_out without disturbing the loop. The gate closes through its own synchroniser and never cuts an output phase short. Setting gate_request again reopens it while the loop is locked. STATUS.locked and locked_o follow the loop live, and you can read STATUS while the reference is missing, because the register block runs on pclk.

Reference loss
--------------

The reference is watched from two clocks. On pclk, the reference check samples the reference's edge count on every falling edge and compares it with the sample taken two pclk periods earlier. While enable is set, an unchanged count raises ref_lost, which closes the gate and parks the pump directly. This needs no fb_clk, so it serves every state, from the wake to lock, and a reference missing from power-up. On fb_clk, the watchdog parks the pump at the first sample that sees no new reference edge and raises ref_lost on the second, once the search has begun. ref_lost_o is raised by whichever check comes first. An fb_clk count that has not moved for 8 pclk cycles clears locked and closes the gate, and gate_clr follows one pclk cycle later so that a stopped ring cannot restart through an open gate.

Two pclk periods span a reference edge as long as pclk runs below 95 MHz, so a running reference is never flagged. At 50 MHz the reference check raises ref_lost 2 to 3 reference periods after the first missing edge, and it stays within the specification's 4 periods for pclk down to 40 MHz. The table gives the delay from the first missing edge to ref_lost with the reference stopped at N = 18 in each state. The rows outside lock come from the logic bench's sweeps of 144 stops, in which the reference is moved in twelfths of a period and stopped after 12 successive edges, so the stops cover a whole pclk period and the fb_clk period. Each sweep ran on the parameter files of tt, slow and slow_cold. The other rows come from the bench's loss cases on the tt file, with the reference stopped high and low. All of them come from the logic bench (``python3 benches/logic/run.py`` on commit 893f4f5, loop model around the RTL).

.. list-table:: Delay from the first missing reference edge to ref_lost
   :header-rows: 1
   :widths: 50 25 25

   * - Where the reference stops
     - Delay (reference periods)
     - Bench case
   * - Wake, 1 µs after the CTRL write
     - 2.06 to 2.98
     - loss_wake_sweep
   * - First search step, band 16 at the preset
     - 2.07 to 2.98
     - loss_search_sweep
   * - Second search step
     - 2.32
     - loss_search
   * - Acquisition
     - 2.39
     - loss_acquire
   * - Lock
     - 2.41
     - loss_lock
   * - Lock, with fb_clk 1.35 times slower
     - 2.41
     - loss_lock_slow_fb
   * - Lock, 0 to 3 edges after ref_lost cleared
     - 2.43
     - ref_again

The rows reference_loss_flag_wake and reference_loss_flag_search in Results hold the sweeps to 4 periods, and the reference_loss_flag row gives the delay in lock on the transistor loop with the logic co-simulated.

Note that the output slows before the gate closes. The tri-state PFD keeps its down output on until the pump is parked, so vctrl falls by 55 to 62 mV and clk_out slows by up to 26% (periods up to 1.50 ns at slow_cold) for up to three reference periods before the gate closes. The review of the built design (design review of the SHRIKE plan, section Review of the built design) read these figures from the loop bench's run B at all five corners on the schematic and found no output phase cut short. In that run the flag came about 3 periods after the first missing edge, before the pclk check flagged it earlier, so they bound the slowing now. This project has not measured them again. A converter clocked by SHRIKE must therefore accept output periods up to 26% long for up to three reference periods before clk_out stops.

While ref_lost stands, vctrl is held on the filter. After 1024 fb_clk cycles of loss (21.11 µs in the logic bench of the CI run of commit 6aa5277, on the loop model) the holdover timer closes the preset switch, so a loss of any length leaves the ring near its preset speed. When the reference returns, the sequencer relocks on the same band and reopens the gate after lock. The relock row in Results gives the time after a 10 µs loss (model). A loss during the band search freezes the step in progress and repeats it. STATUS.ref_lost stays set until you clear it, and ref_lost_o follows the flag live.

Calibration failure
-------------------

A kept band more than 15 counts in 256 (5.9%) from N · fref sets STATUS.cal_failed and keeps the gate closed. The search is retried every 64 µs for as long as enable is set, so a reference that comes right later still leads to lock. In the logic bench of the CI run of commit 6aa5277, in its case with the ring's tuning halved on the loop model so that no band reaches 900 MHz, the searches started every 77.46 µs (64 µs of wait and the search itself), and the gate stayed closed. An acquisition or a relock that does not lock within 40 µs sets STATUS.freq_error and reruns the search.

A ring that moves out of the bank's reach in lock ends the same way after its freq_error. At slow_cold a ring 30% slower has no band within 6% at the preset (band 0 runs at 786 MHz), so the search sets cal_failed and the gate stays closed (logic bench case ring_step_out_of_reach on commit e7bd4c1, model).

If cal_failed stays set, check the reference frequency and the value in DIV. You can also set CTRL.band_override with a band in BAND to skip the search, which is useful while bringing up a board, but the loop then locks only if that band reaches N · fref within the control window (0.65 to 0.90 V).

Register writes in lock
-----------------------

A write to DIV, a write to BAND while band_override is set, a change of band_override, or clearing enable first closes the gate and parks the pump, then applies the change and runs a new search, or turns the analog blocks off when enable was cleared. A write to ICP also closes the gate and parks the pump, but then relocks on the same band with the new pump code and no search. Writes to STATUS, to CTRL.gate_request and to CTRL.lock_window take effect without closing the gate. A BAND write with band_override clear only stores the override value.

In the logic bench of the CI run of commit 6aa5277 (loop model), gate_en fell 180 ns before the band changed after a DIV write, and the gate reopened 21.78 µs after the write. After an ICP write it reopened 2.90 µs after the write.

A write is passed from pclk to the ref_clk domain by a handshake, so a write made while the reference is missing waits until ref_clk runs again. Reading the register back returns the new value at once, except BAND, which returns the band in use.

Reset in operation
------------------

rst_ni clears gate_en at once. The analog enables, BAND, the pump code, the preset and gate_clr follow through the delayed reset, a chain of 84 kit delay cells (20.5 ns with the kit's fast timing library, 50.3 ns with its slow one), so the gate has closed before the ring's speed changes and gate_clr never cuts an output phase short. A reset pulse of any width runs the whole sequence, and gate_en stays low until the delayed reset has been released. Every register returns to its reset value, so you must enable the loop again. In the logic bench of the CI run of commit 6aa5277 (loop model), a reset in lock dropped gate_en at once and raised gate_clr one chain delay later with either cell delay, and an 8 ns rst_ni pulse gave the same.

Results
-------

The table below is doc/results.rst, which ``make results`` writes from a sign-off run's spec/values.csv. In the CI run of commit c57c16c every transistor bench simulated the drawn ring's extraction (capacitance only) and every other block from its schematic with junction areas, and the model rows come from the loop model on block parameters measured so at the same corner. signoff labels such figures schematic, because nine of the ten blocks have no layout, so the source column reads schematic for them. The mismatch samples of ring_duty simulate the extracted ring as well, and those of regulator_offset hold the bias, regulator and shifter on the ring's fitted load line. The verdict of its spec check was SIGNOFF OPEN, with 34 of its 35 items passed. The one that failed is on signoff/pending: pump_static_offset, where mismatch sample 2 reads +55.0 ps against ±30 ps. Jitter figures are estimates of the phase-domain model from .noise and impulse-sensitivity benches, with the reference's phase noise assumed at −150 dBc/Hz, because ngspice's devices are silent in a transient.

.. include:: results.rst

In that run the reference spur was read over 8 reference periods after 10 to settle, with no phase step. It met the row at every corner, but it missed the design budget of −50 dBc at fast and slow_cold, which signoff/pending lists as spur_design_budget with its cause. The duty bench of that run read ring_duty 10 ns after the ring's held start, before the shifter's coupling settled (45.6% in its worst sample). It now reads from 25 ns (see the README).

Plots
-----

``make plots`` makes the three plots below from the last sign-off run. The plots shown were made from the CI run of commit 246cb7e, from the osc bench at every corner, the model bench at slow (the corner of the worst jitter), and run A of the loop bench at tt, all with the extracted ring.

.. figure:: tuning.png

   Frequency of every band at the filter's own preset at each corner (osc bench, extracted ring, the other blocks from their schematics). The band search counts at this voltage, so every corner must span 600 to 900 MHz here.

.. figure:: lock.png

   Lock transient of run A at tt from the preset with a 2 ns phase error (loop bench, behavioural ring, shifter and dividers, the rest on transistors).

.. figure:: phase_noise.png

   Output phase noise by source at slow (model estimate from the model bench's block measurements).

Layout
------

The ring and its band switches are drawn by a script, and the figure shows the drawn ring. Every transistor bench of signoff/shrike.toml simulates its extraction, and signoff/ring.toml judges it alone, with DRC, LVS and ring_range_high at the five corners.

.. figure:: ring_layout.png

   Layout of the ring and its band switches.

The logic goes through the kit's stock OpenROAD flow. The figure shows the routed logic.

.. figure:: flow.png

   The routed control logic.

No other block is drawn yet. The table counts the ring by its drawn size, the bounding box of build/layout/ring.gds, and every other block by its devices as the netlists size them (``python3 tables/block_area.py`` after ``make layout``, which writes tables/block_area.md). The device columns count W·L of every MOS, the body of every resistor, the plate of every MIM capacitor and the footprint of every kit cell, for the ring as well. Spacing, wells, guard rings and routing come on top, so every block but the ring will be larger once it is drawn.

.. list-table:: Area of each block
   :header-rows: 1
   :widths: 12 20 11 11 11 11 12 12

   * - Block
     - Counted by
     - MOS W·L (µm²)
     - Resistor body (µm²)
     - MIM (µm²)
     - Kit cells (µm²)
     - Device sum (µm²)
     - Area (µm²)
   * - bias
     - devices
     - 299
     - 277
     - 1,600
     - 0
     - 2,176
     - 2,176
   * - counter
     - devices
     - 0
     - 0
     - 0
     - 383
     - 383
     - 383
   * - filter
     - devices
     - 102
     - 158
     - 169,823
     - 5
     - 170,087
     - 170,087
   * - gate
     - devices
     - 3
     - 0
     - 0
     - 174
     - 177
     - 177
   * - pfd
     - devices
     - 0
     - 0
     - 0
     - 167
     - 167
     - 167
   * - prescaler
     - devices
     - 5
     - 0
     - 0
     - 0
     - 5
     - 5
   * - pump
     - devices
     - 3,215
     - 6
     - 4,626
     - 49
     - 7,896
     - 7,896
   * - regulator
     - devices
     - 1,418
     - 58
     - 5,329
     - 0
     - 6,806
     - 6,806
   * - ring
     - drawn, 227.3 × 102.8 µm
     - 92
     - 0
     - 3,347
     - 0
     - 3,439
     - 23,362
   * - shifter
     - devices
     - 4
     - 75
     - 100
     - 0
     - 179
     - 179
   * - total
     -
     - 5,137
     - 574
     - 184,825
     - 778
     - 191,315
     - 211,238

The filter's 250 pF holds 89% of the device area. It sets the resistor's share of the jitter, and the README, section Area, explains why it is kept at this size.
