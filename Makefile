CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := sparam_on sparam_off sparam_off_return compression switching idle time_constants
PYTHON ?= python3

all: results

include Makefile.xschem
include Makefile.review

.PHONY: all results test pytest signoff pending touchstone plots crossings clean

# RESULTS AT TT
results: netlist
	signoff sim signoff/mikro_throw.toml $(BENCHES) --corner tt --samples 0 --out build/results
	@cat build/results/spec/table.md

# WHOLE CHECK
test: netlist pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q

signoff: netlist
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "OPEN ITEMS (signoff/pending)"
	@cat signoff/pending

# TOUCHSTONE
touchstone: netlist
	signoff sim signoff/mikro_throw.toml sparam_on sparam_off --corner tt --samples 0 --out build/touchstone/runs
	@mkdir -p build/touchstone
	$(PYTHON) -m measure.sparam touchstone build/touchstone/runs/spec/sparam_on/tt/sparam.raw build/touchstone/mikro_throw_on_tt.s2p
	$(PYTHON) -m measure.sparam touchstone build/touchstone/runs/spec/sparam_off/tt/sparam.raw build/touchstone/mikro_throw_off_tt.s2p

clean:
	rm -rf build

# PLOTS
plots: netlist
	signoff sim signoff/mikro_throw.toml sparam_on sparam_off compression switching --corner tt --samples 0 --out build/plots
	PYTHONPATH=. $(PYTHON) doc/plots/plot.py build/plots/spec

# CORNER CROSSINGS
crossings: netlist
	signoff sim review/crossings.toml sparam_on sparam_off switching idle time_constants \
	  --corner ss_reslow_hot,ss_reslow_cold,ff_reshigh_hot,ff_reshigh_cold,ff_hot --samples 0 \
	  --out build/crossings -j 3 > build/crossings.log || { cat build/crossings.log; exit 1; }
	cat build/crossings.log
	$(PYTHON) review/crossings.py build/crossings/spec/values.csv build/crossings.log doc/review_crossings.md
