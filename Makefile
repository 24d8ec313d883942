# tileclock build and checks
SHELL := /bin/bash
PYTHON ?= python3
CELLS := refbuf bbpd dco_bias dco_dac dco_ring restorer outbuf lc_latch mode_latch tspc_dff code_driver
CELLS += clock_driver gate_inv gate_nand2 gate_nand3 gate_nor2 gate_mux2 div_driver clock_split pout_buffer pout_driver prescaler_input_copy
XSCHEM := xschem --rcfile xschem/xschemrc --tcl 'set undo_type memory' -n -s -q -x

.PHONY: all netlists

all: netlists

# leaf cells, schematic to SPICE
netlists: $(foreach cell,$(CELLS),$(if $(wildcard xschem/$(cell).sch),build/xschem/$(cell).spice))

build/xschem/%.spice: xschem/%.sch xschem/xschemrc $(wildcard xschem/symbols/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) -N $(@F) $<
	@test -s $@ && grep -q '^\.subckt $*' $@ || { echo "xschem wrote no .subckt $* into $@"; rm -f $@; exit 1; }

.PHONY: rtl test unit logic-test signoff loop loop-2w plots clean

JOBS ?= $(shell nproc)

# logic
rtl:
	$(MAKE) -s -f benches/loop/cosim/Makefile VVP=build/cosim/loop_cosim.vvp

logic-test:
	bash tests/logic/run.sh

# own tests: measurement code and logic
unit:
	$(PYTHON) -m pytest -q tests

# the main job: the whole closed loop on transistors at the typical corner, and its plot
LOOP_RUN := build/signoff/tileclock.sim.loop_full/spec/loop_full/tt

loop: netlists
	signoff sim signoff/tileclock.toml loop_full --corner tt
	$(PYTHON) plots/lock_transient.py $(LOOP_RUN)/loop.data --out doc/figures/lock_transient.png

# the whole loop with every wire load doubled, run once and recorded in the datasheet
LOOP_2W_RUN := build/signoff/loop_2w

loop-2w: netlists
	signoff sim signoff/tileclock.toml loop_full --corner tt --at cwire=3e-16 -j 1 --out $(LOOP_2W_RUN)

# DCO tuning curves from the newest dco bench runs
plots:
	$(PYTHON) plots/dco_tuning.py

# everything CI runs
test: netlists rtl unit logic-test signoff

signoff: netlists
	@echo "== open items (signoff/pending)"; cat signoff/pending
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build

# targets of the model, logic and flow benches
-include mk/*.mk
