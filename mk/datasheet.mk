SIGNOFF_RUN ?= build/signoff/tolrow
ROW_RUN ?= build/signoff/tolrow_row
RUN_LABEL ?= the last signoff run in $(SIGNOFF_RUN)
ROW_LABEL ?= the last signoff run in $(ROW_RUN)
SWEEP_DIR ?= build/sweep
SWEEP_JOBS ?= 2
SWEEP_SUPPLIES := 1.5,1.6,1.7,1.8,1.95
MODEL_JSON ?= build/model/model.json
# Debian's python3-matplotlib serves the system interpreter, which need not be the first python3 on PATH
DATASHEET_PYTHON ?= /usr/bin/python3

.PHONY: datasheet sweeps sweep-access sweep-margins sweep-leak read-boost

datasheet:
	@$(DATASHEET_PYTHON) -c 'import matplotlib' 2>/dev/null || { echo "error: no matplotlib for $(DATASHEET_PYTHON) (Debian: python3-matplotlib)" >&2; exit 1; }
	$(DATASHEET_PYTHON) doc/datasheet.py --signoff-run $(SIGNOFF_RUN) --run-label '$(RUN_LABEL)' \
	  --row-run $(ROW_RUN) --row-label '$(ROW_LABEL)' --sweeps $(SWEEP_DIR) --supply-runs build/supply \
	  --model $(MODEL_JSON) --out doc/datasheet.md --plots doc/plots

# sweeps for the plots, outside sign-off; each corner has its own run folder. signoff sim exits non-zero
# when a row is missed, which a sweep below the specified supply expects, so only a run without figures fails.
sweeps: sweep-access sweep-margins sweep-leak read-boost

# one sweep run inside a target's loop: $(1) is signoff sim's arguments, $(2) the run's name under
# $(SWEEP_DIR), $(3) the pattern of the lines shown from its log; a run without values.csv sets status
sweep_run = signoff sim $(1) --out $(SWEEP_DIR)/$(2) > $(SWEEP_DIR)/$(2).log 2>&1; \
	  test -f $(SWEEP_DIR)/$(2)/spec/values.csv || status=1; \
	  grep -E '$(3)|error' $(SWEEP_DIR)/$(2).log;

sweep-access: build
	@$(call need,signoff,it runs the benches)
	@mkdir -p $(SWEEP_DIR)
	@status=0; \
	for run in read-tt read-ss_cold write-tt write-ss_cold; do \
	  $(call sweep_run,$(CONFIG) $${run%%-*} --corner $${run#*-} --at vdd=$(SWEEP_SUPPLIES) -j $(SWEEP_JOBS),$$run,^row) \
	done; \
	exit $$status

MARGIN_SAMPLES ?= 20
sweep-margins: build
	@$(call need,signoff,it runs the benches)
	@mkdir -p $(SWEEP_DIR)
	@status=0; \
	for run in hold-tt hold-ss_cold wmargin-tt wmargin-ss_cold; do \
	  $(call sweep_run,$(CONFIG) $${run%%-*} --corner $${run#*-} --at vdd=$(SWEEP_SUPPLIES) \
	    --samples $(MARGIN_SAMPLES) -j $(SWEEP_JOBS),$$run,^row) \
	done; \
	exit $$status

# one leak run at each temperature, in a folder of its own; the supply is set so that the 1.8 V row
# adds no second run at each temperature
sweep-leak: build
	@$(call need,signoff,it runs the benches)
	@mkdir -p $(SWEEP_DIR)
	@status=0; \
	for temp in -40 27 85; do \
	  $(call sweep_run,$(CONFIG) leak --corner ff_cold --at temp=$$temp --at vdd=1.95 -j 1,leak-ff_cold-$$temp,^row) \
	done; \
	exit $$status

# the published read boost, a measurement only, from its own configuration outside signoff/
BOOST_LEVELS := 0,1
read-boost: build
	@$(call need,signoff,it runs the benches)
	@mkdir -p $(SWEEP_DIR)
	@status=0; \
	for corner in tt ss_cold; do \
	  $(call sweep_run,benches/boost.toml read_boost --corner $$corner --at boost=$(BOOST_LEVELS) -j $(SWEEP_JOBS),boost-$$corner,t_access_ns) \
	done; \
	exit $$status
