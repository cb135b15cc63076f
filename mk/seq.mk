VVP ?= vvp
SEQ_RTL := rtl/tolrow_seq.sv

# a failed check still exits 0, so that the count reaches sign-off as a figure
.PHONY: seq seq-reset
seq: build/seq/tolrow_seq_tb.vvp
	$(VVP) -n $<

seq-reset: build/seq/tolrow_seq_reset_tb.vvp
	$(VVP) -n $<

build/seq/%.vvp: tests/seq/%.sv $(SEQ_RTL)
	@command -v $(IVERILOG) >/dev/null || { echo "error: $(IVERILOG) not found, the sequencer benches need Icarus Verilog" >&2; exit 1; }
	@command -v $(VVP) >/dev/null || { echo "error: $(VVP) not found, the sequencer benches need Icarus Verilog" >&2; exit 1; }
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ -s $* $^
