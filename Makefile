SHELL   := /bin/bash
PYTHON  ?= python3
CORNER  ?= tt
BUILD   := build
STAMP   := $(BUILD)/.setup

.PHONY: setup layout loop loop-behav loop-trip-cases blocks flow crossings test plots clean

# pip packages a fresh machine may lack, the eda tools come with the image
$(STAMP): requirements.txt
	@mkdir -p $(BUILD)
	@for t in ngspice verilator yosys signoff; do \
	  command -v $$t >/dev/null || { echo "missing tool: $$t"; exit 1; }; done
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

setup: $(STAMP)

include rtl/cosim.mk

# the drawn banks, for every deck that holds them. defined above the rules that name
# them, since make expands a rule's prerequisites where it reads the rule
BANKS   := hawtc_dco_coarse hawtc_dco_fine
LAYOUT  := $(BANKS:%=$(BUILD)/layout/%.gds)

$(BUILD)/layout/%.gds: layout/%.py $(STAMP)
	@mkdir -p $(@D)
	$(PYTHON) $<

# the extracted netlists with parallel devices merged, which the loop's decks simulate
EXTRACTED := $(BANKS:%=$(BUILD)/extracted/%.merged.spice)

$(BUILD)/extracted/%.spice: $(BUILD)/layout/%.gds circuits/%.sp signoff/%.toml
	signoff extract signoff/$*.toml

.SECONDARY: $(BANKS:%=$(BUILD)/extracted/%.spice)

$(BUILD)/extracted/%.merged.spice: $(BUILD)/extracted/%.spice layout/merge_parallel.py
	$(PYTHON) layout/merge_parallel.py $< $@

loop: $(STAMP) cosim $(EXTRACTED)
	$(PYTHON) benches/hawtc_bench.py loop --full --corner $(CORNER)

loop-behav: $(STAMP) cosim $(EXTRACTED)
	$(PYTHON) benches/hawtc_bench.py loop --full --corner $(CORNER) --behav all

loop-trip-cases: $(STAMP) cosim $(EXTRACTED)
	cd benches && SIGNOFF_CORNER=$(CORNER) $(PYTHON) -m hawtcbench.trip_cases

layout: $(LAYOUT) $(EXTRACTED)

blocks: $(STAMP) $(EXTRACTED)
	$(PYTHON) benches/hawtc_bench.py blocks --corner $(CORNER)

# the logic through the stock OpenROAD flow, into build/flow
flow: $(STAMP)
	$(PYTHON) flow/run.py

# the drawn banks' configurations run beside the whole design's, each into its own
# log, printed after it
test: $(STAMP) cosim $(EXTRACTED)
	$(PYTHON) -m pytest -q tests
	rc=0; pids=; rm -rf $(BUILD)/runs; mkdir -p $(BUILD)/runs; \
	for c in signoff/*.toml; do \
	  case $$c in *.limits.toml|signoff/hawtc.toml) continue;; esac; \
	  signoff run $$c > $(BUILD)/runs/$$(basename $$c .toml).log 2>&1 & pids="$$pids $$!"; done; \
	signoff run signoff/hawtc.toml || rc=1; \
	for p in $$pids; do wait $$p || rc=1; done; \
	for f in $(BUILD)/runs/*.log; do echo "== $$f"; cat $$f; done; \
	echo "== CPU time of this shell and its children (user, system) =="; times; \
	echo "== signoff/pending (what is not met or not built yet) =="; \
	cat signoff/pending; exit $$rc

# the blocks bench and pdmm at the crossings of the corners, once, outside CI
CROSSINGS := ss_cold ss_cold_hv ss_hot_hv ff_cold_lv ff_hot_lv ff_hot_hv tt_cold_lv tt_cold_hv tt_hot_lv tt_hot_hv ff_rc_high ss_rc_low

crossings: $(STAMP) $(EXTRACTED)
	for c in $(CROSSINGS); do \
	  signoff sim benches/crossings.toml blocks pdmm --corner $$c --out $(BUILD)/signoff/cross_$$c; done

plots: $(STAMP)
	$(PYTHON) doc/plots/make_plots.py

clean:
	rm -rf $(BUILD)
