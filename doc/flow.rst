Logic through the stock flow
============================

The logic (rtl/, top shrike_logic) is placed and routed by the stock OpenROAD flow of the installed ORFS ($FLOW_HOME) on ihp-sg13g2. One script, flow/run.py, runs the flow from synthesis to its final report in a work folder of its own, then times the routed layout once with the kit's slow Liberty and once with its fast Liberty, each in an OpenROAD session of its own with the extracted parasitics (6_final.spef) and the project's constraints. ``make flow`` runs it into build/flow, and the flow bench (signoff/shrike.toml) runs the same script in its own folder. OpenROAD runs with 2 threads.

.. image:: flow.png
   :width: 60%

Settings
--------

flow/config.mk holds the settings. Those that differ from the platform's defaults are listed here.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Variable
     - Value
     - Reason
   * - SYNTH_HDL_FRONTEND
     - slang
     - Yosys reads the SystemVerilog with its built-in read_slang
   * - CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES
     - slow fast, from $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
     - the flow repairs at 1.08 V, 125 °C and at 1.32 V, −40 °C, with the kit's own Liberty (typical for synthesis)
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 40, 0.60
     - 55 and 0.60 left 1366 routing violations after the router's first pass and 60 and 0.70 left 1420, against 1182 here, and both took longer a pass
   * - GPL_TIMING_DRIVEN
     - 0
     - the timing-driven placer stops on a timer assertion on this design (doc/failures.rst, Flow bench)
   * - CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE
     - 8, 100
     - the kit's fanout limit of 8 binds the clock tree too
   * - SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL
     - 1, flow/post_cts.tcl
     - timing is repaired after the tree with the constraints read again, so that port budgets count from the tree's mean arrival
   * - HOLD_SLACK_MARGIN
     - 0.1 ns
     - the flow repairs both corners in one session and the bench times one at a time, so hold is repaired with a margin
   * - MAKE_TRACKS, FASTROUTE_TCL
     - flow/tracks.tcl, flow/fastroute.tcl
     - tracks on the cells' grid (0.48 µm in x, 0.42 µm in y on Metal1 to Metal5) and a layer adjustment of 0.3
   * - FILL_CELLS
     - sg13g2_fill_1, sg13g2_fill_2
     - no decap cells
   * - PRE_FLOORPLAN_TCL, PRE_PDN_TCL, POST_PDN_TCL
     - flow/floorplan_pre.tcl, flow/pdn_pre.tcl, flow/pdn_post.tcl
     - the reset delay line, below

Constraints
-----------

flow/shrike_logic.sdc declares ref_clk, fb_clk and pclk at 50 MHz, each on its own input, and the three as asynchronous clock groups, because every crossing between them passes a named synchroniser or handshake. Cells and nets are derated by 5% early and late. Every input is driven by sg13g2_buf_4 and every output carries 10 fF. The APB inputs and outputs have 4.0 ns (maximum) and 0 ns (minimum) of external delay on pclk, and the analog controls and flags the same on each of the three clocks. Once the tree is built these delays count from each clock's mean arrival at its registers (at_mean_arrival, from /opt/signoff/sdc.tcl). rst_ni is a false path, because every domain releases the delayed reset through its own reset synchroniser. The latch that holds a short reset closes a loop through the delay chain, and the timer cuts it at the AND gate ahead of the chain, so only the unclocked path from rst_ni into the chain loses its timing.

Reset delay line
----------------

The 84 sg13g2_dlygate4sd3_1 cells of u_reset_delay carry dont_touch from the RTL, so the floorplan's timing repair can neither remove nor resize them. global_connect skips dont_touch instances, so the chain is released for the power grid step and marked again after it. The latch (sg13g2_dllrq_1) is not dont_touch, because the resizer stops when a load on the net it buffers may not be moved, and the kit has no other cell with the latch's footprint. Both timing sessions stop unless all 84 cells and the latch are still in the routed design.

Figures
-------

The bench prints these figures. violations adds the DRC violations left by detailed routing (5_route_drc.rpt, checked against the router's last count), the nets that break the antenna rule (check_antennas), signal nets with no wire and open supply pins. The slack figures are the worse of the two corners, each read with that corner's Liberty alone and the 5% derate. The rows route_violations, setup_slack and hold_slack judge violations, setup_slack_ns and hold_slack_ns.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - slow
     - fast
     - Bench
   * - DRC violations after routing
     - 0 (one routing)
     -
     - 0
   * - Antenna violations (nets)
     - 0
     - 0
     - 0
   * - Unrouted nets, open supply pins
     - 0, 0
     - 0, 0
     - 0, 0
   * - Worst setup slack (ns)
     - 4.404
     - 5.348
     - 4.404
   * - Worst hold slack (ns)
     - 0.244
     - 0.100
     - 0.100

The figures come from the routed and extracted layout of the flow bench run by ``signoff sim signoff/shrike.toml flow`` on commit 3b1e7b0, and the picture above from its GDS. The three rows are met. The worst setup path is the fb_clk watchdog flag, launched on the falling edge, to gate_en_o against its 4 ns output budget, and the worst hold path is a synchroniser's second stage at fast. The flow's own final report, which holds both corners in one session, reads the same setup slack and 0.102 ns of hold slack. The logic is 3983 cells (434 of them sequential) in 60996 µm², 46% of a 132379 µm² core, and the run took 1028 s of wall time with 2 threads, of which detailed routing took 703 s, on a machine shared with other simulations.

Running it
----------

``make flow`` runs the flow into build/flow and prints the figures. ``make flow-image`` draws doc/flow.png from the GDS of the last ``make flow`` with KLayout's Python module, through $PYTHON_EXE, which has it. CI does not draw it. The flow's own ``make lvs`` fails as installed and is not used.
