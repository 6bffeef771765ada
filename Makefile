# varclk: a 4 GHz multiplying DLL on ASAP7 LVT. See README.md.
#   make netlists   xschem/*.sch -> netlist/*.spice (committed; a test checks they are reproduced)
#   make demo       the transistor loop at the typical corner, and docs/plots/lock_tt.png
#   make test       the project's tests, then the whole sign-off run and the pending list
#   make signoff    the sign-off run alone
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
	$(PYTHON) tools/plot_lock.py build/signoff/varclk.sim.loop/spec/loop/tt docs/plots/lock_tt.png

tests:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/varclk.toml

pending:
	@echo "---- signoff/pending: what is not met or not built yet ----"
	@cat signoff/pending

test: pending signoff tests
