# SHRIKE make targets
CONFIG := signoff/shrike.toml
CORNER ?= tt
BLOCKS := bias pfd pump filter regulator ring shifter prescaler counter gate

.PHONY: loop test signoff osc gate regulator bias pump divider loop-standins tables plots

# closed loop at the typical corner (the main job)
loop:
	signoff sim $(CONFIG) loop --corner tt

# tests of the project's own measurement and table code
test:
	python3 -m pytest -q tests

# the whole sign-off
signoff:
	signoff run $(CONFIG)

# one bench at one corner: make osc CORNER=slow
osc gate regulator bias pump divider:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# the loop with every block as its behavioural stand-in
loop-standins:
	SHRIKE_STANDINS="$(BLOCKS)" signoff sim $(CONFIG) loop --corner $(CORNER)

tables:
	python3 tables/make_tables.py

# datasheet plots from the last whole sign-off run
plots:
	python3 doc/plots.py build/signoff/shrike/spec
