Ring layout
===========

The ring and its band switches are drawn by layout/ring.py, a gdstk script that reads the device sizes of ip/ring.spice and places the kit's own nmos, pmos and cmim PCells (built through KLayout's Python module) with the wiring between them. ``make layout`` writes build/layout/ring.gds, and LVS holds it to ip/ring.spice, which carries no wire estimates, because the extraction gives the wiring. Every bench of signoff/shrike.toml simulates the extracted ring, and signoff/ring.toml judges the drawn ring alone. The GDS is never committed, and .ci/run builds it before it calls signoff. ``make layout-plot`` draws doc/ring_layout.png from it.

.. image:: ring_layout.png

Floorplan
---------

The block is 227.3 by 102.8 µm. The three stages sit side by side, and each holds an inverter column, a column for its fixed capacitor and one column for each bank bit. From the bottom up, every column has the same rows:

- the five band lines on Metal3, running under the whole block,
- the vss rail on Metal1 over a substrate tap,
- the NMOS row: the inverter's NMOS and the bank switches, each with its gates joined by a poly bar under the channel and its drains joined by a Metal1 bar above it,
- one NWell holding the inverter's PMOS, the keepers and an n-tap under the vreg rail,
- the MIM capacitors, with their bottom plates (Metal5) fed from below by a Metal2 trunk and a via stack, and their top plates joined by one TopMetal1 bar for each stage.

Each band line reaches the switch and keeper of its bit by one Metal2 line. Each stage output climbs on Metal2 to a stack up to TopMetal1, and reaches the next stage's gates on Metal3. The ring's output returns to the first stage on a Metal3 line along the whole block.

Every port is labelled on a pin shape in the top cell:

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - vreg
     - Metal1
     - rail across the top of the NWell
   * - band0 to band4
     - Metal3
     - left ends of the band lines
   * - out
     - Metal2
     - output trunk of the third stage
   * - vss
     - Metal1
     - rail under the NMOS row

The cmim PCell draws the MIM at the length asked, so the script rounds every MIM length to 10 nm to keep the plates on the 5 nm grid. The largest change is 0.04%, on the LSB.

Checks
------

``signoff run signoff/ring.toml --only drc,lvs,pex`` was run on the GDS of commit 746f1a3. DRC (the kit's main and extra rules) found no marker, and LVS matched uniquely, with 62 devices and 25 nets on each side. Extraction (capacitance only) gives 422.3 fF of wiring, which adds to each node as follows:

.. list-table::
   :header-rows: 1

   * - Node
     - Extracted wiring (fF)
     - Estimate in ip/ring.spice (fF)
   * - n1, n2
     - 58.8
     - 8
   * - out
     - 68.6
     - 8
   * - b1_4 (bit 4)
     - 19.2
     - 1
   * - b1_0 (bit 0)
     - 4.7
     - 1

The output carries the 150 µm return line, so it is the most loaded of the three nodes.

Ring bench
----------

The ring bench of signoff/ring.toml holds the drawn ring alone. It runs every band at the window's ceiling (vreg = 0.90 V), fed from a source through the regulator's output impedance and loaded by the shifter's input stage, which the deck draws as kit devices with the sizes of ip/shifter.spice (coupling capacitor, bias resistor, replica inverter and its capacitor, input inverter and the gates of the second inverter). The period is read at the input inverter's output. The bands at the filter's preset are figures of the osc bench of shrike.toml, which simulates the extracted ring with the real regulator, shifter and prescaler. The regulator's output impedance was measured by an AC current into vreg at slow_cold, vctrl = 0.90 V and a 2.6 mA load, on the regulator of commit 746f1a3 (a hand deck and fit, schematic). The network of the bench fits it within 15% from 1 MHz to 10 GHz:

.. list-table::
   :header-rows: 1

   * - Element
     - Value
     - Stands for
   * - Rzout + Lzout
     - 1.19 Ω, 22.4 nH
     - the regulator's loop, whose gain falls above 10 MHz
   * - Rzpass
     - 38.4 Ω
     - the pass device, diode-connected by its Miller capacitor near 1 GHz
   * - Czpass
     - 5.46 pF
     - the pass device's drain and the Miller capacitor

The impedance is 1.1 Ω at 1 MHz, 13.5 Ω at 100 MHz, 30 Ω at 1 GHz and 8.8 Ω at 3 GHz. The same measurement at tt (3.8 mA) and fast_hot (5.4 mA) reads 1.2 and 1.3 Ω at 1 MHz, 9.7 and 9.2 Ω at 100 MHz, 35 and 30 Ω at 1 GHz, and 9.9 and 10.2 Ω at 3 GHz (the same hand deck on the same regulator). The slow_cold loop is the slowest, so its larger inductance is kept, and the bench uses that one network at every corner.

Sign-off of the drawn ring
--------------------------

``signoff run signoff/ring.toml -j 1`` on commit fb50782 gave SIGNOFF PASS in 1148 s of wall time on the shared machine. DRC found no marker, LVS matched, the extraction ran, ring_range_high was met at all five corners, and the faults check caught the layout fault. The lock, LEF, rebuilt and goals checks had nothing to judge. The fault (tests/faults/layout_switch_drain_off_plate.patch) draws the drain strips of the band switches only over the channel, so every switch drain is left off its bottom plate, and LVS then counts 42 NMOS and 64 nets in the layout against 18 and 25 in the schematic.

The ring bench read these figures on the extracted ring at vreg = 0.90 V:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - slow_cold
     - fast_hot
   * - f_high_mhz (band 0)
     - 1726.1
     - 1323.9
     - 2301.3
     - 1145.0
     - 2556.5
   * - slowest band (MHz)
     - 661.6
     - 488.4
     - 923.7
     - 420.3
     - 1039.8
   * - largest step between bands (%)
     - 5.24
     - 5.42
     - 5.02
     - 5.39
     - 5.12
   * - wall time of the corner (s)
     - 226
     - 460
     - 234
     - 424
     - 231

Extraction slowdown
-------------------

The osc bench of shrike.toml gives the slowdown with the real regulator, shifter and prescaler around the ring. The extracted runs are ``signoff sim signoff/shrike.toml osc --corner X -j 1`` (on commits 2ec5e36 to 5ac5157, which have the same ring, blocks and bench). The schematic figures, with the estimated wire loads, come from the whole sign-off run in the CI run of commit 6aa5277. The other blocks are schematics in both.

.. list-table::
   :header-rows: 1

   * - Corner
     - range_high schematic (MHz)
     - extracted
     - ratio
     - preset_high schematic (MHz)
     - extracted
     - ratio
     - preset_low schematic (MHz)
     - extracted
     - ratio
   * - tt
     - 1875
     - 1748.3
     - 0.932
     - 1244
     - 1153.6
     - 0.927
     - 447.2
     - 440.4
     - 0.985
   * - slow
     - 1439
     - 1333.6
     - 0.927
     - 1125
     - 1039.5
     - 0.924
     - 388.3
     - 382.2
     - 0.984
   * - fast
     - 2492
     - 2341.6
     - 0.940
     - 1356
     - 1265.3
     - 0.933
     - 512.3
     - 505.3
     - 0.986
   * - slow_cold
     - 1250
     - 1156.5
     - 0.925
     - 1102
     - 1018.2
     - 0.924
     - 378.8
     - 372.7
     - 0.984
   * - fast_hot
     - 2752
     - 2591.5
     - 0.942
     - 1411
     - 1316.0
     - 0.933
     - 534.3
     - 526.9
     - 0.986

The fast bands run at 0.924 to 0.942 of the estimated schematic and the slowest band at 0.984 to 0.986, at every corner. The slowdown is far less than the 0.45 to 0.8 expected of a lightly loaded ring, because the fixed 350 fF and the bank dominate every node's load. Every row of the osc bench and the preset budget hold on the extracted ring, so the bank keeps the sizes that the five-corner work gave it. One corner of the osc bench took 1117 to 1645 s of wall time on the extracted ring, against 753 to 944 s on the schematic in that CI run, because the extraction gives every finger its own device. The rows of the osc bench read:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - slow_cold
     - fast_hot
   * - range_low (MHz)
     - ≤ 600
     - 198.1
     - 157.2
     - 286.5
     - 70.7
     - 468.5
   * - range_high (MHz)
     - ≥ 900
     - 1748.3
     - 1333.6
     - 2341.6
     - 1156.5
     - 2591.5
   * - band_overlap (%)
     - ≥ 3
     - 222.5
     - 197.1
     - 213.7
     - 476.2
     - 114.1
   * - preset_low (MHz)
     - ≤ 580
     - 440.4
     - 382.2
     - 505.3
     - 372.7
     - 526.9
   * - preset_high (MHz)
     - ≥ 930
     - 1153.6
     - 1039.5
     - 1265.3
     - 1018.2
     - 1316.0
   * - preset_step (%)
     - ≤ 6
     - 5.21
     - 5.34
     - 5.04
     - 5.39
     - 5.02
   * - preset (V)
     - 
     - 0.7910
     - 0.8267
     - 0.7466
     - 0.8723
     - 0.6778
   * - Kvco (GHz/V)
     - 
     - 3.97
     - 3.41
     - 4.57
     - 4.23
     - 3.62

In the first ring bench
~~~~~~~~~~~~~~~~~~~~~~~

An earlier ring bench, which loaded the ring with the whole shifter and also swept the filter's preset, compared the extracted ring with the schematic of ip/ring.spice as it then stood, with its estimated wire loads. The extracted runs are ``signoff sim signoff/ring.toml ring --corner X -j 1`` on the tree of commit 746f1a3, and the schematic runs are the same decks with the extracted ring replaced by that schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold schematic
     - slow_cold extracted
     - ratio
     - tt schematic
     - tt extracted
     - ratio
   * - f_high_mhz (band 0, 0.90 V)
     - 1246.1
     - 1150.3
     - 0.923
     - 1856.4
     - 1730.0
     - 0.932
   * - preset_high_mhz (band 0)
     - 1100.2
     - 1014.4
     - 0.922
     - 1233.0
     - 1142.7
     - 0.927
   * - preset_low_mhz (band 31)
     - 376.9
     - 370.8
     - 0.984
     - 442.7
     - 436.1
     - 0.985
   * - preset_step_max_pct
     - 5.73
     - 5.44
     -
     - 5.55
     - 5.22
     -

The preset is 0.8724 V at slow_cold and 0.7912 V at tt. Against the bare schematic, which has no wire loads at all, the extracted ring runs at 0.907 of its speed in band 0 at 0.90 V (1267.8 MHz), 0.906 at the preset (1119.3 MHz) and 0.980 in band 31 at the preset (378.3 MHz) at slow_cold (the same command with ``--schematic``, on the same tree). The fast bands slowed by 7 to 8% against the estimated schematic there, and the slowest band by 1.5%.
