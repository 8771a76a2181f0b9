CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := sparam_on sparam_off sparam_off_return compression switching idle time_constants
PYTHON3 ?= python3
VENV := build/venv
VENV_STAMP := $(VENV)/installed
PYTHON := $(VENV)/bin/python

all: results

include Makefile.xschem
include Makefile.review
include Makefile.layout

.PHONY: all results test pytest signoff pending touchstone plots clean

# PYTHON PACKAGES
# The measurement code and the sign-off post scripts run in build/venv, so a new machine
# needs only the EDA tools and python3.
$(VENV_STAMP): requirements.txt
	rm -rf $(VENV)
	$(PYTHON3) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# RESULTS AT TT
results: netlist layout $(VENV_STAMP)
	signoff sim signoff/mikro_throw.toml $(BENCHES) --corner tt --samples 0 --out build/results
	@cat build/results/spec/table.md

# WHOLE CHECK
test: netlist pytest signoff pending

pytest: $(VENV_STAMP)
	$(PYTHON) -m pytest -q

signoff: netlist layout $(VENV_STAMP)
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "OPEN ITEMS (signoff/pending)"
	@cat signoff/pending

# TOUCHSTONE
touchstone: netlist layout $(VENV_STAMP)
	signoff sim signoff/mikro_throw.toml sparam_on sparam_off --corner tt --samples 0 --out build/touchstone/runs
	@mkdir -p build/touchstone
	$(PYTHON) -m measure.sparam touchstone build/touchstone/runs/spec/sparam_on/tt/sparam.raw build/touchstone/mikro_throw_on_tt.s2p
	$(PYTHON) -m measure.sparam touchstone build/touchstone/runs/spec/sparam_off/tt/sparam.raw build/touchstone/mikro_throw_off_tt.s2p

clean:
	rm -rf build

# PLOTS
plots: netlist layout $(VENV_STAMP)
	signoff sim signoff/mikro_throw.toml sparam_on sparam_off compression switching --corner tt --samples 0 --out build/plots
	PYTHONPATH=. $(PYTHON) doc/plots/plot.py build/plots/spec
