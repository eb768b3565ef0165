Bring-up routine
================

The bring-up routine (sw/shrike_bringup.c and sw/shrike_bringup.h) is plain C99 that starts SHRIKE through its APB registers, keeps the output gate closed until the loop is locked, and reacts to the flags in STATUS. It allocates nothing and prints every step through a log callback that you pass in. It reaches the hardware only through the four functions of sw/shrike_hal.h, which you implement on your platform.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - HAL function
     - Meaning
   * - ``uint32_t shrike_hal_read(uint32_t address)``
     - one APB read at a byte address
   * - ``void shrike_hal_write(uint32_t address, uint32_t value)``
     - one APB write
   * - ``void shrike_hal_wait_us(uint32_t microseconds)``
     - wait, or advance simulated time
   * - ``uint64_t shrike_hal_time_ns(void)``
     - a free-running time in nanoseconds

The register addresses and fields are defines in sw/shrike_bringup.h, named after the register map (``SHRIKE_CTRL_GATE_REQUEST``, ``SHRIKE_STATUS_CAL_FAILED`` and so on).

Calls
-----

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Call
     - Effect
   * - ``shrike_init(pll, log, context)``
     - sets the log callback and the ICP fields to the register's reset values (base 11, scale 14, band offset 17)
   * - ``shrike_bringup(pll, n)``
     - the whole sequence below, returning ``SHRIKE_OK`` with the gate open
   * - ``shrike_set_div(pll, n)``
     - a new N in lock, with the gate closed until the new lock
   * - ``shrike_service(pll)``
     - checks STATUS once and handles ref_lost, freq_error and a lost lock. Call it from your main loop or a timer, every microsecond or so

Every call returns ``SHRIKE_OK``, ``SHRIKE_ERR_ARGUMENT`` (N outside 12 to 18, nothing written), ``SHRIKE_ERR_REGISTER`` (a register did not read back, or cfg_error was set) or ``SHRIKE_ERR_TIMEOUT``. The structure ``shrike_pll`` holds the state (off, running, no reference or failed), N, the band in use, the pump code that the ICP rule gives for that band, the last lock time and counts of every flag seen.

If you want other ICP fields, set ``pll->icp`` after ``shrike_init``. The pump code follows from them as icp_base + icp_scale·N·(band_offset + band)/1024, clamped to 1 to 63, exactly as the logic computes it.

Sequence
--------

The routine expects rst_n to have been released by your board's power-on reset. It resets the block through CTRL and never needs the pin. ``shrike_bringup`` runs these steps and prints one line for each:

1. Clear CTRL, which closes the gate and parks the pump, wait 2 µs and clear the sticky STATUS bits.
2. Write DIV and read it back, with STATUS.cfg_error checked.
3. Write ICP and read it back.
4. Write CTRL with enable set and gate_request clear.
5. Poll STATUS every microsecond until locked is set, for at most 200 µs. A cal_failed is reported with the band the search kept and cleared, and the hardware's own retry is left to run. A freq_error (no lock within 40 µs of acquisition) is reported and cleared, and the hardware's new search is left to run.
6. Read BAND, report the lock time, the band and the pump code, and write CTRL with gate_request set.

If no lock comes within 200 µs, the routine prints the timeout, clears CTRL so that the block is off with the gate closed, and returns ``SHRIKE_ERR_TIMEOUT``. You can call it again once the cause is removed.

``shrike_set_div`` clears gate_request, writes DIV and then waits for STATUS.locked to fall before it polls for the new lock. This wait is needed because the write reaches the reference domain through a synchroniser, and STATUS.locked still shows the old lock until the sequencer has taken it. In the test it was still set at the read just after the write and clear at the next poll, 1.1 µs later. It then raises gate_request again.

Events in lock
--------------

``shrike_service`` reads STATUS once.

* ref_lost: the hardware has already closed the gate and parked the pump. The routine reports it and clears gate_request, so the gate stays closed after the reference returns until the routine has seen the new lock. On every later call it writes 1 to STATUS.ref_lost and reads it back. The bit stays set while the reference is missing, because a set wins over the clear, so the first read that shows it clear means the reference is back. The routine then runs the bring-up again from step 5, which takes the hardware's own relock on the same band, and falls back to the whole sequence if no lock comes within 200 µs. It waits for the reference without a limit, with the gate closed, so your application decides from ``pll->state`` how long to go on.
* freq_error or locked clear without ref_lost: the routine reports it, clears gate_request and freq_error, and runs the bring-up again from step 5 as above.

Timeouts
--------

.. list-table::
   :header-rows: 1
   :widths: 25 12 63

   * - Timeout
     - Value
     - Reason
   * - poll period
     - 1 µs
     - shorter than one 64-cycle lock window (1.28 µs), so lock is seen within about a microsecond
   * - disable
     - 2 µs
     - longer than the crossing of the CTRL write and the close and park states (8 reference cycles), so the block is off before the flags are cleared
   * - lock falls after DIV
     - 5 µs
     - the write's crossing and the close state take about 1 µs
   * - lock
     - 200 µs
     - a cold start takes 23.6 µs (2 µs wake, 400 cycles of binary search, 544 cycles of final counts, two lock windows). A failed acquisition adds 40 µs and a new search about 19 µs, and a failed calibration retries 64 µs later with a search of 13 to 19 µs. A freq_error in lock adds the band check (356 cycles, 7.1 µs) before the relock or the new search. 200 µs covers a cold start with one failed acquisition, or the first calibration and two retries

Running it against the model
----------------------------

``make bringup`` builds the routine with build/bringup/bringup_cases, which links it against the loop model (model/README.md). model/hal.cpp implements the HAL on the model: reads and writes are APB transfers on pclk through the Verilated logic, and a wait runs the loop's events. The cases call the routine's functions directly, and they stop the reference or slow the ring through the model's own C++ API, never through the HAL. Run one case as

.. code-block:: none

   build/bringup/bringup_cases --params tests/cases/logic_tt.params reference_loss

tests/test_bringup.py runs every case in ``make test`` and checks the lines that the routine printed and the state that it left: the counter's N, the ring's cycles over 200 reference periods, gate_en, locked, STATUS, BAND and the pump code against the ICP rule. Every case also checks that gate_request was raised only while locked was high and that gate_en never rose before it. The test runs the N = 12 case with N = 13 expected, which must fail, and two deliberate bugs in a copy of the routine (tests/cases/bringup_gate_request_early.patch and bringup_gate_kept_on_loss.patch), each of which must fail its case.

Results
-------

The table gives what the cases printed on tests/cases/logic_tt.params at commit 2e62383. These are model figures, on block parameters measured on the schematic (with no layout). Times are from enable unless the row says otherwise. Each case took 0.25 to 1.4 s of wall time.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Case
     - What the routine printed, and the state it left
   * - n12
     - locked 24 µs after enable on band 19, pump code 16, and the gate requested 0.08 µs later. The logic's locked output rose 23.62 µs after enable. The ring ran at 12.000 fref, and STATUS read 0x01
   * - n18
     - as n12 on band 7, pump code 16, with the ring at 18.000 fref
   * - reference_loss
     - at N = 18, the reference stopped low 5.7 µs after gate_request was raised. The ref_lost pin rose 3.03 reference periods after the stop, and the routine printed ref_lost with STATUS 0x02 at its next poll, 0.6 µs after the stop. The reference came back 10 µs later, the routine saw STATUS clear 0.33 µs after that, the logic relocked on band 7 2.72 µs after the return, and the routine raised gate_request, so the gate opened 3.68 µs after the return
   * - ring_step
     - at N = 18, the ring was made 30% slower 5.7 µs after gate_request was raised. The logic's locked fell 0.20 µs later with the gate closed, and the routine printed freq_error in lock with STATUS 0x04 at its next poll. Band 7 failed its count at the preset, the logic searched again and locked on band 0 with vctrl at 0.797 V (0.789 V before the step). The routine saw the lock 23 µs after its first report and raised gate_request, so the gate opened 23.76 µs after the step. This row is from the case as tests/test_bringup.py runs it on commit a53fcaa
   * - cal_impossible
     - every band at half speed (no band within 6% of 900 MHz). The routine printed cal_failed at 16.7, 93.8 and 170.8 µs with band 0 kept, since the hardware retried twice, then the timeout 201 µs after enable, cleared CTRL, and bias_en fell. The gate never opened
   * - div_change
     - locked at N = 12 on band 19, then DIV 18. The gate closed 0.12 µs after the call, the counter's N changed 0.42 µs after the DIV write, and the logic locked on band 7 21.84 µs after the write, which is a whole search. The routine saw the lock at 21.92 µs and raised gate_request

The test runs every case on tests/cases/logic_slow_cold.params and logic_fast_hot.params as well. There the bands at N = 12 and 18 are 14 and 4 (pump code 16) and 25 and 11 (pump code 17), and every case passes. Except in ring_step, the lock and relock times are those of tt, because the logic counts them in reference cycles.

In ring_step at fast_hot the logic searched again after the step and locked on band 2 (from band 11) with vctrl at 0.677 V, and the gate opened 30.00 µs after the step. At slow_cold no band can reach 900 MHz inside the control window once the ring is 30% slower: band 0 runs at 786 MHz at the preset and 890 MHz at 0.90 V. The search therefore set cal_failed at every try, the routine timed out, ran the bring-up once more, timed out again at 437 µs, and left CTRL cleared with the gate closed. The test holds slow_cold to that outcome. Before the band check was added, the logic relocked on its old band there with vctrl at 0.959 V, above the window (the same case on commit 3ea5b8d).

Note that the logic cannot see vctrl. A change of ring speed that the loop follows without a freq_error is taken up by vctrl alone, as temperature drift is. On the model a ring 20% slower at slow_cold was followed on band 4 with vctrl at 0.922 V, and a ring 30% faster at fast_hot on band 11 with vctrl at 0.618 V, both outside the window and with no flag (hand runs of the logic bench with the ring step changed, on commit a53fcaa). A step of the ring this large in lock is far beyond what temperature drift gives.
