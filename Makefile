# Gielo: receive-clock PLL on sky130A.  Every figure comes from these targets or from `signoff run`.
SHELL := /bin/bash
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := pfd cp lf ldo vco pkdet bias div2q div2 fbbuf tspc8 outbuf
CORNER ?= tt
TEMP ?=
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))

.PHONY: all netlist layout extracted divider loop blocks pfd gain drift budget model-check model-test measure-test logic reset flow ripple test plots datasheet clean check-kit check-python
all: netlist

check-kit:
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set; Gielo needs the sky130A kit" >&2; exit 1; }
	@test -f "$(XSCHEMRC)" || { echo "error: no sky130A kit under PDK_ROOT=$(PDK_ROOT) ($(XSCHEMRC) missing)" >&2; exit 1; }

# Python packages that the scripts import (.ci/run installs the same)
PY_PACKAGES := numpy matplotlib
check-python:
	@$(PYTHON) -c 'import importlib.util, sys; missing = [p for p in sys.argv[1:] if not importlib.util.find_spec(p)]; \
	  missing and sys.exit("error: " + " and ".join(missing) + (" are" if missing[1:] else " is") \
	  + " not installed for $(PYTHON): $(PYTHON) -m pip install $(PY_PACKAGES)")' $(PY_PACKAGES)

# Leaf cells: xschem in batch, top level as a .subckt, into build/xschem (not committed).
netlist: check-kit $(NETLISTS)
build/xschem/%.spice: xschem/%.sch | check-kit
	@mkdir -p build/xschem $(HOME)/.xschem
	@cd build/xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o . ../../$< > $*.xschem.log 2>&1 \
	  || { cat $*.xschem.log; echo "error: xschem could not netlist $<" >&2; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "error: $@ has no .subckt $*" >&2; exit 1; }
	@echo "netlisted $< -> $@"

# The drawn divider: layout/div2q.tcl draws div2q from the kit's device generators into build/layout, signoff
# extract leaves Magic's netlist in build/extracted/div2q.spice, and layout/merge_parallel.py writes it with each
# device's fingers as one instance to build/pex/div2q.spice, the netlist that the loop's benches and both
# sign-offs simulate (`make extracted`).  `make divider` then signs the block off with signoff/div2q.toml: DRC in
# both decks, LVS, extraction and the divider bench at its corners.  JOBS=N limits the sign-off to N cores.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
extracted: build/pex/div2q.spice
layout: build/layout/div2q.gds
build/layout/div2q.gds: layout/div2q.tcl | check-kit
	@mkdir -p build
	@rm -f $@
	@magic -dnull -noconsole -rcfile $(MAGICRC) layout/div2q.tcl < /dev/null > build/div2q_magic.log 2>&1 \
	  || { tail -20 build/div2q_magic.log; echo "error: magic could not draw layout/div2q.tcl" >&2; exit 1; }
	@grep '^div2q:' build/div2q_magic.log
	@test -f $@ || { echo "error: magic wrote no $@" >&2; exit 1; }
build/extracted/div2q.spice: build/layout/div2q.gds build/xschem/div2q.spice build/xschem/div2.spice | check-kit
	signoff extract -D simulated= signoff/div2q.toml
	@test -f $@ || { echo "error: signoff extract wrote no $@" >&2; exit 1; }
# the simulated netlist: Magic's, with each device's parallel fingers as one instance
build/pex/div2q.spice: build/extracted/div2q.spice layout/merge_parallel.py
	$(PYTHON) layout/merge_parallel.py $< $@
divider: check-kit build/pex/div2q.spice
	signoff run signoff/div2q.toml $(if $(JOBS),-j $(JOBS))

# One corner or both of a process: CORNER=tt|ss|ff with TEMP (27; 105 or -40), a process alone (CORNER=ff: both
# ff corners), or a corner's name (tt, ss_hot, ss_cold, ff_cold, ff_hot).  Runs go to build/<target>/<corner>.
CORNERS = $(shell $(PYTHON) sim/gielo_sim.py corners $(CORNER) $(TEMP) || echo BAD)
define each_corner
	@test "$(CORNERS)" != "BAD" || { $(PYTHON) sim/gielo_sim.py corners $(CORNER) $(TEMP); exit 1; }
	@set -e; for c in $(CORNERS); do echo "== $(1) at $$c"; $(PYTHON) $(2) --corner $$c; done
endef

# The corner's bench (sim/corner.py, signoff's bench loop) at one corner, one part of it: each part runs the VCO
# bench first, since its calibrations, readings and curves feed every stage.
loop: check-python netlist extracted
	$(call each_corner,loop,sim/corner.py --part loop $(if $(FREF),--fref $(FREF)))

blocks: check-python netlist extracted
	$(call each_corner,blocks,sim/corner.py --part blocks)

drift: check-python netlist extracted
	$(call each_corner,drift,sim/corner.py --part drift)

ripple: check-python netlist extracted
	$(call each_corner,ripple,sim/corner.py --part ripple)

# The model rows' own bench (sim/gain.py, signoff's bench gain, at tt in the sign-off): the loop's gain at the
# reference's ends and middle.
gain: check-python netlist extracted
	$(call each_corner,gain,sim/gain.py)

# The PFD's deck (sim/pfd.py, signoff's bench pfd): reset pulse and perr cases.
pfd: check-python netlist extracted
	$(call each_corner,pfd,sim/pfd.py)

budget: check-python netlist extracted
	$(call each_corner,budget,model/budget.py)

model-check: check-python netlist extracted
	$(call each_corner,model-check,sim/corner.py --part model-check)

# The linear loop model's own test (DR-7's closed-form case, the search's c / c+1 rule).
model-test: check-python
	$(PYTHON) model/test_pll.py

# The measurement code's own tests (tests/run.py): signals with known answers through each bench's readings, worst-of
# picks in both orders, missing and garbled inputs.  A failure fails the target unless tests/run.py lists it as a
# known miss, which it prints.  One short ngspice run a quad case, no kit.
measure-test: check-python
	$(PYTHON) tests/run.py

# The logic's self-checking bench (Verilator), no corners.
logic:
	$(PYTHON) sim/logic.py

# The logic's reset test in Icarus: reset low from time 0 and from an unknown level, outputs checked for X or Z.
reset:
	$(PYTHON) sim/reset.py

# The logic's OpenROAD flow on sky130hd (flow/config.mk) and its checks: timing at the slow and fast corners,
# DRC, LVS, antennas and power, into build/flow/.
flow:
	$(PYTHON) flow/flow.py

# The project's test: the model's own test, the measurement tests, the drawn divider (drawn from layout/div2q.tcl,
# then its own sign-off), the loop's sign-off at every corner, then the list of what is not met yet.
test: netlist model-test measure-test divider
	signoff run signoff/gielo.toml
	@echo "--- signoff/pending: not met or not built yet ---"
	@cat signoff/pending

# The committed plots in doc/ (each names its run): from the benches of the last `make test`, or of another
# checkout's build folder with BUILD=DIR; RUN="..." names the run in each plot.  OUT=DIR writes the plots and
# the datasheet there instead, and leaves doc/ as it is.
plots: check-python
	$(PYTHON) doc/plots.py $(if $(BUILD),--build $(BUILD)) $(if $(RUN),--run "$(RUN)") $(if $(OUT),--out $(OUT))

# doc/datasheet.md from the same sign-off run as the plots.  The layout picture needs KLayout's Python
# ($$PYTHON_EXE doc/div2q_layout.py), so OUT gets a copy of the committed one.
datasheet: plots
	$(if $(OUT),cp doc/div2q_layout.png $(OUT)/)
	$(PYTHON) doc/datasheet.py $(if $(BUILD),--build $(BUILD)) $(if $(RUN),--run "$(RUN)") \
	  $(if $(OUT),--out $(OUT)/datasheet.md)

clean:
	rm -rf build
