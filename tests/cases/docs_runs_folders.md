# A document that names folders of the design machine

The osc bench took 137 s at tt (/work/runs/osc_new4_tt, schematic).
The CI run took 36 minutes (`bash .ci/run` in /work/ci_run3).
Decks go to /tmp/shrike/tables.
The crossings were rerun in /work/runs/cross_*, and the flow bench in /work/runs/flow_bench_final.
