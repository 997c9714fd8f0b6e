# HAWTC logic for d_cosim: the Makefile fragment that the project Makefile includes.
#
#   make cosim      build build/cosim/hawtc_cosim.so (Verilator through `ngspice vlnggen`)
#                   from rtl/*.sv and print its absolute path
#
# A deck loads it with
#   .model hawtc_logic d_cosim simulation="<that path>" delay=20p
# The input and output lists go from the highest bit down (see rtl/hawtc_cosim.sv).
# d_cosim starts every output at 0 and emits the presets only after its delay at the
# first time step: in benches/cosim_smoke.sp (delay 20p, 50 ps dac_bridge edges) the
# codes cross mid-supply at 45 ps; through the DC operating point they are 0.
#
# vlnggen's stock d_cosim shim cannot carry ports wider than 31 bits, and the
# cosimulation interface has a 48-bit input and a 117-bit output: the shim is copied
# from ngspice's scripts folder, patched with rtl/cosim_shim.patch, and put first on
# ngspice's sourcepath through build/cosim/.spiceinit, where vlnggen looks for it.
# vlnggen names the library after the last `.v` source it is given, so the top file is
# passed through a link hawtc_cosim.v (Verilator reads every file as SystemVerilog).
# ngspice exits 0 even when Verilator fails: the recipe checks that the library exists.

# Included at the top of a Makefile, this fragment must not take its default goal.
COSIM_SAVED_GOAL := $(.DEFAULT_GOAL)

COSIM_DIR     := build/cosim
COSIM_SO      := $(COSIM_DIR)/hawtc_cosim.so
COSIM_TOP     := rtl/hawtc_cosim.sv
COSIM_SRC     := $(filter-out $(COSIM_TOP),$(sort $(wildcard rtl/*.sv)))
NGSPICE_SCRIPTS ?= /usr/local/share/ngspice/scripts

.PHONY: cosim cosim-clean

cosim: $(COSIM_SO)
	@echo $(abspath $(COSIM_SO))

$(COSIM_SO): $(COSIM_TOP) $(COSIM_SRC) rtl/cosim_shim.patch rtl/cosim.mk
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)/shim
	cp -r $(NGSPICE_SCRIPTS)/src/ngspice $(NGSPICE_SCRIPTS)/src/verilator_main.cpp \
	      $(NGSPICE_SCRIPTS)/src/verilator_shim.cpp $(COSIM_DIR)/shim/
	cd $(COSIM_DIR)/shim && patch -s verilator_shim.cpp < $(abspath rtl/cosim_shim.patch)
	printf 'set num_threads=1\nset sourcepath = ( %s $$sourcepath )\n' \
	       $(abspath $(COSIM_DIR)/shim) > $(COSIM_DIR)/.spiceinit
	ln -s $(abspath $(COSIM_TOP)) $(COSIM_DIR)/hawtc_cosim.v
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module hawtc_cosim \
	      $(abspath $(COSIM_SRC)) hawtc_cosim.v > vlnggen.log 2>&1 \
	  || { tail -30 vlnggen.log; exit 1; }
	@test -f $@ || { tail -30 $(COSIM_DIR)/vlnggen.log; \
	                 echo "cosim: vlnggen made no $@ (log: $(COSIM_DIR)/vlnggen.log)"; exit 1; }

cosim-clean:
	rm -rf $(COSIM_DIR)

.DEFAULT_GOAL := $(COSIM_SAVED_GOAL)
