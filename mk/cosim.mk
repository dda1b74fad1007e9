# TEST-ACCESS REGISTER FOR D_COSIM
# ngspice's ivlng takes the top module's inputs and outputs in declaration order.
COSIM_DIR := build/cosim
COSIM_VVP := $(COSIM_DIR)/bgr_tar.vvp
COSIM_SOURCES := rtl/bgr_tar.sv benches/lib/bgr_tar_cosim.sv

.PHONY: cosim
cosim: $(COSIM_VVP)

$(COSIM_VVP): $(COSIM_SOURCES)
	@mkdir -p $(COSIM_DIR)
	iverilog -g2012 -Wall -s bgr_tar_cosim -o $@ $(COSIM_SOURCES)
