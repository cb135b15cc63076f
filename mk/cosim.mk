IVERILOG ?= iverilog
COSIM_VVP := build/cosim/tolrow_seq.vvp

.PHONY: cosim
cosim: $(COSIM_VVP)

# d_cosim loads this file into libvvp and attaches the ivlng VPI itself
$(COSIM_VVP): rtl/tolrow_seq.sv
	@command -v $(IVERILOG) >/dev/null || { echo "error: $(IVERILOG) not found, d_cosim needs Icarus Verilog" >&2; exit 1; }
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $<
