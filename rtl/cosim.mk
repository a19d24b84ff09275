# d_cosim library of the logic, built from the repository root

COSIM_DIR  := build/cosim
COSIM_SO   := $(COSIM_DIR)/jinreq_cosim.so
COSIM_TOP  := jinreq_cosim
COSIM_SRC  := rtl/therm2bin.sv rtl/req.sv rtl/dwa.sv rtl/jinreq_logic.sv rtl/jinreq_cosim.sv
NGSPICE    ?= ngspice

.PHONY: cosim cosim-clean

cosim: $(COSIM_SO)

# vlnggen names its library after a *.v source and writes a bare ".so" with only
# *.sv sources, so we rename the one library it leaves.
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
