One-run transistor loop
=======================

The whole loop on transistors in one run is kept as the make target ``make loop-full CORNER=...`` (bench loop_full, benches/loop_full.py). It is the form that the two-run loop bench stands in for in sign-off, because one run takes over the 30 minutes a corner for which it may serve. The run starts at N = 18 from the filter's preset with a 2 ns phase error, with the band and pump code set by the bench from its own tuning near the lock point, and runs 130 reference cycles after the pump is released. Lock is judged over the last 64 reference cycles: every reference-to-feedback offset within 100 ps and exactly 64·N VCO cycles.

The table holds one run at each of tt, slow and fast, made by hand with ``signoff sim signoff/shrike.toml loop_full --corner X`` on the tree of commit 1c5675b (the logic did not exist yet, so the bench drives the control pins from sources). The three corners ran side by side with other simulations on 8 cores, one ngspice thread each. Every figure is from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14

   * - Figure
     - tt
     - slow
     - fast
   * - Band, pump code
     - 5, 13
     - 0, 12
     - 19, 17
   * - Filter preset (V)
     - 0.7734
     - 0.7313
     - 0.8179
   * - Ring at the preset (MHz)
     - 919.2
     - 789.6
     - 900.5
   * - Kvco near the lock point (GHz/V)
     - 4.31
     - 3.91
     - 3.65
   * - Initial error (ns)
     - 2.008
     - 2.002
     - 2.016
   * - Worst offset, last 64 cycles (ps)
     - −77.1
     - 472.4
     - −46.8
   * - VCO cycles, last 64 cycles
     - 1152
     - 1152
     - 1152
   * - Spur (dBc)
     - −51.2
     - −50.7
     - −54.6
   * - Power (mW)
     - 3.332
     - 2.683
     - 5.279
   * - Locked
     - yes
     - no
     - yes
   * - Run time
     - 42.3 min
     - 39.4 min
     - 43.7 min

The slow corner fails. Its preset is a divider of vdda at 0.731 V, where the fastest band runs at only 790 MHz, so the run starts 12% below 900 MHz and is still pulling in after 130 cycles. This is the open item preset_reference, and the oscillator's redesign for five corners is where it is mended. The figures at tt and fast equal those of the earlier sign-off runs to the printed digit.
