# the sequencer through the kit's OpenROAD flow, and the delays that pass between it and the macro
.PHONY: flow seq-delays loop-delays

flow:
	@$(call need,openroad,it places and routes the sequencer)
	flow/run.sh

# the routed clock-to-output delays into the macro benches
seq-delays: flow
	$(PYTHON) flow/seq_delays.py

# the macro's own delays into the sequencer's SDC; two macro runs of about 20 minutes each. signoff sim
# exits non-zero when the run misses a row of another corner (supply_current), so the script, which fails
# on a missing figure, decides.
loop-delays: build
	@$(call need,signoff,it runs the macro bench)
	signoff sim $(CONFIG) macro --corner ss_cold --out build/loop_ss_cold -j 1 > build/loop_ss_cold.log 2>&1 & slow=$$!; \
	signoff sim $(CONFIG) macro --corner ff_cold --out build/loop_ff_cold -j 1 > build/loop_ff_cold.log 2>&1 & fast=$$!; \
	wait $$slow; wait $$fast; true
	$(PYTHON) flow/loop_delays.py
