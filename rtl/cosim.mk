# included at the top of a makefile, so it must not take the default goal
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
# the stock shim cannot carry ports wider than 31 bits, so a patched copy goes
# first on ngspice's sourcepath, where vlnggen looks for it
	cd $(COSIM_DIR)/shim && patch -s verilator_shim.cpp < $(abspath rtl/cosim_shim.patch)
	printf 'set num_threads=1\nset sourcepath = ( %s $$sourcepath )\n' \
	       $(abspath $(COSIM_DIR)/shim) > $(COSIM_DIR)/.spiceinit
# vlnggen names the library after the last .v source it is given
	ln -s $(abspath $(COSIM_TOP)) $(COSIM_DIR)/hawtc_cosim.v
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module hawtc_cosim \
	      $(abspath $(COSIM_SRC)) hawtc_cosim.v > vlnggen.log 2>&1 \
	  || { tail -30 vlnggen.log; exit 1; }
# ngspice exits 0 even when verilator fails
	@test -f $@ || { tail -30 $(COSIM_DIR)/vlnggen.log; \
	                 echo "cosim: vlnggen made no $@ (log: $(COSIM_DIR)/vlnggen.log)"; exit 1; }

cosim-clean:
	rm -rf $(COSIM_DIR)

.DEFAULT_GOAL := $(COSIM_SAVED_GOAL)
