# HAWTC: the transistor loop, its benches, tests and sign-off.
#   make loop         the whole transistor loop at tt (presets, divider latency, lock, step)
#   make loop-behav   the same loop on the behavioural views (fast)
#   make blocks       the blocks bench at tt (DCO tuning, dividers, detectors, buffer, bias)
#   make test         pytest, then signoff run signoff/hawtc.toml, then signoff/pending
#   make plots        the lock transient and tuning-curve PNGs in doc/plots/
SHELL   := /bin/bash
PYTHON  ?= python3
CORNER  ?= tt
BUILD   := build
STAMP   := $(BUILD)/.setup

.PHONY: setup loop loop-behav blocks test plots clean

# Everything the project needs that a fresh machine may lack: pip packages by name.
# The EDA tools (ngspice 45, Verilator, Yosys, signoff) come with the machine image.
$(STAMP): requirements.txt
	@mkdir -p $(BUILD)
	@for t in ngspice verilator yosys signoff; do \
	  command -v $$t >/dev/null || { echo "missing tool: $$t"; exit 1; }; done
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

setup: $(STAMP)

include rtl/cosim.mk

loop: $(STAMP) cosim
	$(PYTHON) benches/hawtc_bench.py loop --full --corner $(CORNER)

loop-behav: $(STAMP) cosim
	$(PYTHON) benches/hawtc_bench.py loop --full --corner $(CORNER) --behav all

blocks: $(STAMP)
	$(PYTHON) benches/hawtc_bench.py blocks --corner $(CORNER)

test: $(STAMP) cosim
	$(PYTHON) -m pytest -q tests
	signoff run signoff/hawtc.toml
	@echo "== signoff/pending (what is not met or not built yet) =="
	@cat signoff/pending

plots: $(STAMP)
	$(PYTHON) doc/plots/make_plots.py

clean:
	rm -rf $(BUILD)
