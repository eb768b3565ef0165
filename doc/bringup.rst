Loop bring-up
=============

The loop was first closed on behavioural stand-ins of every block (benches/standins/), and each stand-in was then replaced by its transistor block while the others stayed. Every run below is the one-run loop bench (then benches/loop.py, now benches/loop_full.py) at tt, N = 18, from the preset, on the schematic. The stand-in counter divides by N at once and ignores its reset, so runs that still use it start with an error of 7 to 9 ns instead of 2 ns. Run times are for one ngspice thread.

.. list-table::
   :header-rows: 1
   :widths: 22 10 12 12 10 34

   * - Blocks on transistors
     - Locked
     - Worst offset (ps)
     - Spur (dBc)
     - Run time
     - What the swap changed
   * - none
     - yes
     - −4.8
     - −61.1
     - 30 s
     - Band 13 at 898.9 MHz, pump code 26 on the stand-in tuning law.
   * - bias
     - yes
     - −4.8
     - −57.8
     - 3.4 min
     - Nothing in the loop, because the stand-in consumers ignore the bias currents. The 20 transistors cost more time than every stand-in together.
   * - bias, regulator
     - no
     - −2829
     - −33.6
     - 7.8 min
     - The ring stand-in drew no current, and the regulator can only source, so vreg sat above vctrl and the tuning chose band 21 with 0.93 GHz/V. The ring stand-in now draws 2 mA through 390 Ω.
   * - bias, regulator, filter
     - yes
     - −4.7
     - −61.6
     - 9 min
     - Power 2.79 mW from the regulator and the loaded ring stand-in.
   * - bias, regulator, filter, pump, pfd
     - yes
     - −65.7
     - −47.4
     - 9.6 min
     - A static offset of about −55 ps appears, the feedback leading, from the pump's net charge at zero phase error. The spur rises by 14 dB.
   * - bias, regulator, filter, pump, pfd, ring, shifter
     - no
     - −107.3
     - −47.1
     - 23 min
     - The transistor ring tunes at 4.1 GHz/V, so the pump code falls to 14 and the same charge error gives a static offset of −98 ps, which the 100 ps lock tolerance cannot hold.

   * - every block but the gate
     - no
     - −103.7
     - −47.4
     - 33 min
     - The transistor divider honours its reset, so the first feedback edge came 5 ns after the release and ahead of the first reference edge, which left the PFD with dn asserted. The start-up sequence of the bench was changed (below).
   * - every block
     - no
     - −101.7
     - −47.1
     - 40 min
     - The gate adds 0.34 mW with the output open into 100 fF (3.48 mW in all). The static offset is unchanged.

Start-up sequence of the bench
------------------------------

The reference runs from 40 ns with the counter held in reset, so the PFD holds up asserted while the pump is parked (hold) and the filter is held at the preset. The counter's first feedback edge, about 5 ns after its release, clears the PFD, and the release is placed so that the second feedback edge lands 2 ns after a reference edge. The pump and the preset are released between the two, and the phase error is read at the first comparison that drives the pump.

With this sequence and the balanced pump steering, the whole transistor loop of the CI run (130 reference cycles after the release) locks at tt with a worst offset of −77 ps over the last 64 cycles, a reference spur of −51.2 dBc and 3.33 mW, and at fast with −46.8 ps. At slow it starts 12% below 900 MHz from band 0 at its 0.731 V preset and is still settling at the end of the run.
