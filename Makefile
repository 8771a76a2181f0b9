CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := sparam_on sparam_off sparam_off_return compression switching idle time_constants model
SPDT_BENCHES := sparam return_on return_open compression switching idle
PYTHON3 ?= python3
VENV := build/venv
VENV_STAMP := $(VENV)/installed
PYTHON := $(VENV)/bin/python

all: results

include Makefile.xschem
include Makefile.review
include Makefile.layout
include Makefile.datasheet

.PHONY: all results test pytest signoff pending touchstone plots clean model

# PYTHON PACKAGES
# The measurement code and the sign-off post scripts run in build/venv, so a new machine
# needs only the EDA tools and python3.
$(VENV_STAMP): requirements.txt
	rm -rf $(VENV)
	$(PYTHON3) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# VERILOG-A MODEL
MODEL_OSDI := build/model/mt_switch.osdi

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/mt_switch.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# RESULTS AT TT
results: netlist layout model $(VENV_STAMP)
	signoff sim signoff/mikro_throw.toml $(BENCHES) --corner tt --samples 0 --out build/results
	signoff sim signoff/mikro_throw_spdt.toml $(SPDT_BENCHES) --corner tt --samples 0 --out build/results_spdt
	@cat build/results/spec/table.md build/results_spdt/spec/table.md

# WHOLE CHECK
test: netlist pytest signoff pending

pytest: $(VENV_STAMP)
	$(PYTHON) -m pytest -q

signoff: netlist layout lef model $(VENV_STAMP)
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "OPEN ITEMS (signoff/pending)"
	@cat signoff/pending

# TOUCHSTONE
# The switch alone: the S-parameter benches run with cload=0, so the files hold no bench load
# and an integrator cascades the receive path's own. Sign-off's rows are judged with the
# 150 fF load, so those that signoff sim prints here are not figures of the switch. The corners
# are those of signoff/mikro_throw.limits.toml, which the SPDT's limits repeat. The old files go
# first, so that a corner whose raw is missing leaves no file behind and fails the target.
TOUCHSTONE_CORNERS := tt ss_hot ss_cold ff_hot ff_cold
SPDT_STATES := throw1 throw2 open
TOUCHSTONE_AT := cload=0
TOUCHSTONE_CONTENTS := extracted mt_core, mt_driver, mt_well_bias and buses, mt_pwell, L1 and L2 of 0.75 nH (Q 10 at 3 GHz); no load; 50 ohm reference, port 1 RF_IN, port 2 RF_OUT
TOUCHSTONE_CONTENTS_SPDT := extracted mt_core_spdt, mt_driver_spdt, mt_well_bias and buses, mt_pwell, four line inductors of 0.75 nH (Q 10 at 3 GHz); no load; 50 ohm reference, port 1 RF_IN, ports 2 and 3 RF_OUT1 and RF_OUT2

touchstone: netlist layout model $(VENV_STAMP)
	rm -rf build/touchstone
	signoff sim signoff/mikro_throw.toml sparam_on sparam_off --corner $$(echo $(TOUCHSTONE_CORNERS) | tr ' ' ,) \
	  --samples 0 --at $(TOUCHSTONE_AT) --out build/touchstone/runs -j 2
	@for corner in $(TOUCHSTONE_CORNERS); do \
	  for state in on off; do \
	    $(PYTHON) -m measure.sparam touchstone build/touchstone/runs/spec/sparam_$$state/$${corner}_cload_0.0/sparam.raw \
	      build/touchstone/mikro_throw_$${state}_$$corner.s2p \
	      --comment "mikro_throw, switch $$state, corner $$corner, written by make touchstone" \
	      --comment "$(TOUCHSTONE_CONTENTS)" || exit 1; \
	  done; \
	done
	signoff sim signoff/mikro_throw_spdt.toml sparam --corner $$(echo $(TOUCHSTONE_CORNERS) | tr ' ' ,) \
	  --samples 0 --at $(TOUCHSTONE_AT) --out build/touchstone/runs_spdt -j 2
	@for corner in $(TOUCHSTONE_CORNERS); do \
	  for state in $(SPDT_STATES); do \
	    $(PYTHON) -m measure.sparam touchstone build/touchstone/runs_spdt/spec/sparam/$${corner}_cload_0.0/$$state.raw \
	      build/touchstone/mikro_throw_spdt_$${state}_$$corner.s3p \
	      --comment "mikro_throw_spdt, $$state, corner $$corner, written by make touchstone" \
	      --comment "$(TOUCHSTONE_CONTENTS_SPDT)" || exit 1; \
	  done; \
	done

clean:
	rm -rf build

# PLOTS
plots: netlist layout model $(VENV_STAMP)
	signoff sim signoff/mikro_throw.toml sparam_on sparam_off compression switching --corner tt --samples 0 --out build/plots
	PYTHONPATH=. $(PYTHON) doc/plots/plot.py build/plots/spec
