# ----------------------------------------------------------------------
# Makefile: netlists, demo, tests and sign-off of varclk
# ----------------------------------------------------------------------
SHELL := /bin/bash
PYTHON ?= python3
SCH := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,netlist/%.spice,$(SCH))

.PHONY: netlists demo test signoff pending tests plots

netlists: $(NETLISTS)

netlist/%.spice: xschem/%.sch xschem/nfet.sym xschem/pfet.sym tools/netlist.py
	$(PYTHON) tools/netlist.py $< $@

demo:
	signoff sim signoff/varclk.toml loop --corner tt
	$(PYTHON) tools/plot_lock.py build/signoff/varclk.sim.loop/spec/loop/tt doc/plots/lock_tt.png

tests:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/varclk.toml

pending:
	@echo "---- signoff/pending: what is not met or not built yet ----"
	@cat signoff/pending

test: tests pending signoff
