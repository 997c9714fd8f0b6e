SHELL   := /bin/bash
PYTHON  ?= python3
CORNER  ?= tt
BUILD   := build
STAMP   := $(BUILD)/.setup

.PHONY: setup loop loop-behav loop-trip-cases blocks test plots clean

# pip packages a fresh machine may lack, the eda tools come with the image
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

loop-trip-cases: $(STAMP) cosim
	cd benches && SIGNOFF_CORNER=$(CORNER) $(PYTHON) -m hawtcbench.trip_cases

blocks: $(STAMP)
	$(PYTHON) benches/hawtc_bench.py blocks --corner $(CORNER)

test: $(STAMP) cosim
	$(PYTHON) -m pytest -q tests
	signoff run signoff/hawtc.toml; rc=$$?; \
	  echo "== CPU time of this shell and its children (user, system) =="; times; \
	  echo "== signoff/pending (what is not met or not built yet) =="; \
	  cat signoff/pending; exit $$rc

plots: $(STAMP)
	$(PYTHON) doc/plots/make_plots.py

clean:
	rm -rf $(BUILD)
