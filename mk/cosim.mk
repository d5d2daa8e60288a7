# Sequencer compiled for d_cosim
COSIM_VVP := build/cosim/cw_selftest.vvp

.PHONY: cosim

cosim: $(COSIM_VVP)

$(COSIM_VVP): rtl/cw_selftest.sv tb/cw_selftest_cosim.sv
	@mkdir -p build/cosim
	iverilog -g2012 -s cw_selftest_cosim -o $@ $^
