# rtl/cosim.mk: builds the logic for ngspice's d_cosim (included by the top Makefile).
#
#   make cosim    ->  build/cosim/jinreq_cosim.so
#
# ngspice's vlnggen script runs Verilator on the RTL and links the result with
# ngspice's d_cosim shim.  It names its output after a *.v source; with only
# *.sv sources the name comes out empty (".so"), so the one library it leaves
# in the build folder is renamed here.
# Run from the repository root; no machine paths, no -march=native.

COSIM_DIR  := build/cosim
COSIM_SO   := $(COSIM_DIR)/jinreq_cosim.so
COSIM_TOP  := jinreq_cosim
COSIM_SRC  := rtl/therm2bin.sv rtl/req.sv rtl/dwa.sv rtl/jinreq_logic.sv rtl/jinreq_cosim.sv
NGSPICE    ?= ngspice

.PHONY: cosim cosim-clean

cosim: $(COSIM_SO)

$(COSIM_SO): $(COSIM_SRC) rtl/cosim.mk
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && $(NGSPICE) vlnggen -- --top-module $(COSIM_TOP) \
	    -Wall -Wno-fatal $(addprefix ../../,$(COSIM_SRC)) > vlnggen.log 2>&1 \
	    || { cat vlnggen.log; exit 1; }
	so=$$(find $(COSIM_DIR) -maxdepth 1 -name '*.so'); \
	test "$$(echo "$$so" | wc -w)" = 1 || { cat $(COSIM_DIR)/vlnggen.log; exit 1; }; \
	mv "$$so" $@

cosim-clean:
	rm -rf $(COSIM_DIR)
