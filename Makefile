# ----------------------------------------------------------------------
# Makefile: netlists, demo, tests and sign-off of varclk
# ----------------------------------------------------------------------
SHELL := /bin/bash
PYTHON ?= python3
SCH := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,netlist/%.spice,$(SCH))

.PHONY: netlists demo test signoff pending tests plots params loop-steps

netlists: $(NETLISTS)

netlist/%.spice: xschem/%.sch xschem/nfet.sym xschem/pfet.sym tools/netlist.py
	$(PYTHON) tools/netlist.py $< $@

# demo: the loop at tt (its settling run and its transistor run) and the lock plot. signoff sim exits non-zero when a row is
# missed; the demo then goes on when the bench itself printed its figures, and fails when it did not.
DEMO_RUN := build/signoff/varclk.sim.loop/spec/loop/tt
DEMO_FIGURES := locked phase_locked dj_pp_ps power_mw g_code

# the bench's progress notes: each simulator run's start and end, the transients' steps, its time
PROGRESS := ^\# (run [^ ]+ (started|ended)|.* of one core at a |.*stalled|operating point and logic ready|bench [a-z_0-9]+ took|bench time:)

# sim_followed BENCH,CORNER: signoff sim, with the progress notes of the bench's command log shown
# while it runs, because signoff sim prints nothing but its table, at the end. Its exit code is left
# in status, and its own output follows the notes.
define sim_followed
rm -f build/signoff/varclk.sim.$(1)/spec/$(1)/$(2)/command.log; mkdir -p build; \
signoff sim signoff/varclk.toml $(1) --corner $(2) > build/sim_$(1)_$(2).txt 2>&1 & sim=$$!; \
tail -n +1 -F --pid=$$sim build/signoff/varclk.sim.$(1)/spec/$(1)/$(2)/command.log 2>/dev/null | \
  grep --line-buffered -E '$(PROGRESS)' | \
  while IFS= read -r line; do echo "$$(date +%H:%M:%S)  $(1) $(2): $${line#\# }"; done; \
status=0; wait $$sim || status=$$?; cat build/sim_$(1)_$(2).txt
endef

demo:
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check \
	  --root-user-action=ignore -r tools/requirements-plots.txt
	@$(call sim_followed,loop,tt); \
	for f in $(DEMO_FIGURES); do \
	  grep -q "^$$f = " $(DEMO_RUN)/command.log 2>/dev/null || \
	    { echo "demo: the loop bench printed no $$f (signoff exit $$status): see $(DEMO_RUN)/command.log"; exit 1; }; \
	done; \
	[ $$status -eq 0 ] || echo "demo: signoff sim exited $$status: a row is missed (table below)"
	$(PYTHON) tools/plot_lock.py $(DEMO_RUN) doc/plots/lock_tt.png
	@echo "---- loop at tt: figures of $(DEMO_RUN)/command.log ----"
	@grep -E "^($(subst $() ,|,$(DEMO_FIGURES))) = " $(DEMO_RUN)/command.log
	@grep -E "^# (settle transient|settling run: CLOSE|settling run at lock|transistor run:|locked:|bench loop took|entry:)" $(DEMO_RUN)/command.log || true
	@cat build/signoff/varclk.sim.loop/spec/table.md

tests:
	$(PYTHON) -m pytest -q tests

# params: the logic testbench's model parameters, written by the model bench's fit at each corner
# (benches/model_fit.py) and copied here. No bench reads them but the model bench, which compares
# its own fit with them. The three corners run side by side in one signoff sim, which exits
# non-zero when a row is missed; the copy fails only when the bench wrote no parameter file.
MODEL_RUN := build/signoff/varclk.sim.model/spec/model

params:
	@rm -f $(MODEL_RUN)/{tt,ss,ff}/params.txt
	@signoff sim signoff/varclk.toml model --corner tt,ss,ff || true
	@for c in tt ss ff; do \
	  [ -f $(MODEL_RUN)/$$c/params.txt ] || { echo "params: the model bench wrote no parameters at $$c"; exit 1; }; \
	  { sed -n '1,/^$$/p' $(MODEL_RUN)/$$c/params.txt | sed "s/# params.txt:/# $$c.txt:/"; \
	    echo "# Written by make params from the model bench's fit at $$c."; \
	    echo "# The logic's testbench loads this set, and the model bench prints its drift from a new fit."; echo; \
	    sed '1,/^$$/d' $(MODEL_RUN)/$$c/params.txt; } > model/params/$$c.txt; \
	done

# loop-steps: the loop bench's transistor run at every corner rerun at maximum steps of 1.25, 1.0
# and 0.75 ps, and the table doc/attempts/loop_steps.md (outside CI). LOOP_RUNS holds the bench's
# corner folders (those of a CI run are build/signoff/varclk/spec/loop). A corner without its
# transistor run gets the loop bench first, in an output folder of its own, because signoff sim
# empties its output folder and one folder takes one run at a time. LOOP_CIRCUITS names the runs'
# circuits where LOOP_RUNS holds copies of the bench's folders, whose decks include the copies.
LOOP_RUNS ?= build/signoff/varclk.sim.loop/spec/loop
LOOP_CIRCUITS ?=
LOOP_STEPS := build/loop_steps
CORNERS := tt ss ff

loop-steps:
	@mkdir -p $(LOOP_STEPS); runs=""; \
	for c in $(CORNERS); do \
	  if ls $(LOOP_RUNS)/$$c/cycles_s*/cycles.json >/dev/null 2>&1; then runs="$$runs $(LOOP_RUNS)/$$c"; continue; fi; \
	  echo "loop-steps: no transistor run at $$c in $(LOOP_RUNS), so the loop bench runs first ($(LOOP_STEPS)/bench_$$c)"; \
	  signoff sim signoff/varclk.toml loop --corner $$c --out $(LOOP_STEPS)/bench_$$c \
	    > $(LOOP_STEPS)/bench_$$c.txt 2>&1 & \
	  runs="$$runs $(LOOP_STEPS)/bench_$$c/spec/loop/$$c"; \
	done; \
	wait; \
	$(PYTHON) tools/loop_steps.py --out $(LOOP_STEPS) --doc doc/attempts/loop_steps.md \
	  $(if $(LOOP_CIRCUITS),--circuits "$(LOOP_CIRCUITS)") $$runs

# signoff counts each bench as one core and gives each planted fault its share of -j. The benches'
# simulator processes take the machine's core slots (benches/common.py, VARCLK_CORES), so signoff
# may start more benches than there are cores: the loop at every corner starts at once, and a
# fault's three corners run side by side, while about one process a core runs.
SIGNOFF_JOBS ?= 18

signoff:
	signoff run -j $(SIGNOFF_JOBS) signoff/varclk.toml

pending:
	@echo "---- signoff/pending: what is not met or not built yet ----"
	@cat signoff/pending

test: tests pending signoff
