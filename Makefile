# SHRIKE make targets
CONFIG := signoff/shrike.toml
CORNER ?= tt
BLOCKS := bias pfd pump filter regulator ring shifter prescaler counter gate
PYTHON ?= python3
RUNS ?= build/runs
SPEC ?= build/signoff/shrike/spec

.PHONY: loop test python-packages model signoff osc gate regulator bias pump divider logic layout layout-plot \
	loop-full loop-standins tables plots results model-bench crossings crossings-all bringup flow flow-image

# Run a bench at CORNER into $(RUNS)/TARGET_CORNER and print its log (command.log or run.log) as it grows.
# signoff sim shows the bench's own lines only when it ends, and the recipe keeps signoff's exit status.
define bench_run
	rm -rf $(RUNS)/$@_$(CORNER)
	$(3) $(PYTHON) benches/follow.py --log $(RUNS)/$@_$(CORNER)/spec/$(1)/$(CORNER)/$(2) -- \
	  signoff sim $(CONFIG) $(1) --corner $(CORNER) --out $(RUNS)/$@_$(CORNER)
endef

# the loop bench in its two runs at one corner (the main job)
loop: model layout
	$(call bench_run,loop,command.log)

# block measurements and the loop model over N = 12 to 18 at one corner
model-bench: model layout
	$(call bench_run,model,command.log)

# Python packages that the tests and benches import
python-packages:
	PIP_BREAK_SYSTEM_PACKAGES=1 $(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# tests of the project's own code
test: python-packages
	$(PYTHON) -m pytest -q tests

# the C++ loop model around the Verilated logic
model:
	$(MAKE) -f model/Makefile

# the C bring-up routine and its cases against the model
bringup: model
	$(MAKE) -f sw/Makefile

# the drawn ring (build/layout/ring.gds), which every configuration simulates extracted
layout: python-packages
	$(PYTHON) layout/ring.py

# the datasheet's plot of the drawn ring
layout-plot: layout
	klayout -zz -rd gds=build/layout/ring.gds -rd png=doc/ring_layout.png -r layout/plot_ring.py

# the whole sign-off
signoff: model layout
	signoff run $(CONFIG)

# one bench at one corner: make osc CORNER=slow
osc gate regulator bias pump divider: layout
	$(call bench_run,$@,run.log)

# the logic bench around the model, with the Icarus reset test
logic: model layout
	signoff sim $(CONFIG) logic

# the logic through the stock OpenROAD flow with 2 threads, timed at slow and fast after routing
flow:
	$(PYTHON) flow/run.py --work build/flow

# the routed layout's picture for doc/flow.png, from the last make flow, with KLayout's Python module
flow-image:
	$(or $(PYTHON_EXE),$(PYTHON)) flow/image.py --results build/flow/orfs/results/ihp-sg13g2/shrike_logic/base --png doc/flow.png

# the whole loop on transistors in one run, over 30 minutes a corner
loop-full: layout
	$(call bench_run,loop_full,command.log)

# the one-run loop with every block as its behavioural stand-in, whose figures are named standin_*
loop-standins: layout
	$(call bench_run,loop_full,command.log,SHRIKE_STANDINS="$(BLOCKS)")

# block benches at the crossings of the specification's ranges, outside CI
CROSSINGS := ss_bcs_cold ss_bcs_hot ff_wcs_cold ff_wcs_hot ff_wcs_cold_high slow_cold_high fast_hot_high
CROSSING_BENCHES := regulator pump bias divider duty gate osc
CROSSING_OUT ?= build/crossings

# one bench at one crossing: make crossings BENCH=osc CROSSING=ss_bcs_cold
crossings: layout
	@test -n "$(BENCH)" -a -n "$(CROSSING)" || { echo "crossings: give BENCH and CROSSING"; exit 1; }
	signoff sim crossings/shrike.toml $(BENCH) --corner $(CROSSING) -j 1 --out $(CROSSING_OUT)/$(BENCH)_$(CROSSING)

# every bench at every crossing, one run after another
crossings-all:
	@failed=""; \
	for bench in $(CROSSING_BENCHES); do \
	  for crossing in $(CROSSINGS); do \
	    echo "crossings: $$bench at $$crossing"; \
	    $(MAKE) --no-print-directory crossings BENCH=$$bench CROSSING=$$crossing || failed="$$failed $$bench/$$crossing"; \
	  done; \
	done; \
	if [ -n "$$failed" ]; then echo "crossings: failed:$$failed"; exit 1; fi; \
	echo "crossings: every run finished"

tables:
	$(PYTHON) tables/make_tables.py

# datasheet plots from the last whole sign-off run
plots:
	$(PYTHON) doc/plots.py $(SPEC)

# datasheet results table from a sign-off run: make results RUN="CI run of commit C" [SPEC=DIR/spec]
results:
	@test -n "$(RUN)" || { echo 'results: give RUN, for example RUN="CI run of commit 6aa5277"'; exit 1; }
	$(PYTHON) tables/results_table.py $(SPEC) --run "$(RUN)" --config $(CONFIG)
