SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3
CONFIG := signoff/tolrow.toml
JOBS ?= 8
VDD ?= 1.6

CELLS := tolrow_bitcell tolrow_foot tolrow_wpulse tolrow_wdrv tolrow_rsense tolrow_rowdec
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
# xschem exits 1 with no netlist when HOME has no .xschem folder
XSCHEM_HOME := $(CURDIR)/build/xschem_home
NETLISTS := $(CELLS:%=build/netlist/%.spice)
KITLIB := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(foreach cell,tolrow_bitcell tolrow_foot tolrow_row,build/layout/$(cell).mag) build/layout/tolrow_row.gds
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

need = command -v $(1) >/dev/null || { echo "error: $(1) not found, $(2)" >&2; exit 1; }

.PHONY: all build netlist layout picture pex generated typ mc model devices crossings wmargin-supply test signoff clean
all: build

build: netlist cosim layout

include mk/cosim.mk
include mk/seq.mk
include mk/flow.mk
include mk/datasheet.mk

netlist: $(NETLISTS) build/netlist/tolrow_row_lvs.spice

build/netlist/%.spice: xschem/%.sch
	@$(call need,xschem,the leaf cells are netlisted from their schematics)
	@test -f $(XSCHEMRC) || { echo "error: no xschemrc under PDK_ROOT=$(PDK_ROOT)" >&2; exit 1; }
	@mkdir -p build/netlist $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $*' $@ || { echo "error: no subcircuit in $@" >&2; rm -f $@; exit 1; }

# the row for LVS: the netlisted leaf cells ahead of the hand-written row
build/netlist/tolrow_row_lvs.spice: build/netlist/tolrow_bitcell.spice build/netlist/tolrow_foot.spice spice/tolrow_row.spice
	cat $^ > $@

layout: $(LAYOUTS)

# one run of the script draws and saves all three cells
$(LAYOUTS) &: layout/tolrow_row.tcl
	@$(call need,magic,the row is drawn in Magic)
	@test -f $(MAGICRC) || { echo "error: no Magic rc file under PDK_ROOT=$(PDK_ROOT)" >&2; exit 1; }
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/magic.log 2>&1
	@grep '^drc ' build/layout/magic.log

picture: doc/tolrow_row.png

doc/tolrow_row.png: layout/render.py build/layout/tolrow_row.gds
	@$(KLAYOUT_PYTHON) -c 'import klayout.lay' 2>/dev/null || { echo "error: no klayout module for $(KLAYOUT_PYTHON)" >&2; exit 1; }
	$(KLAYOUT_PYTHON) layout/render.py build/layout/tolrow_row.gds $@

# the drawn row signed off alone, then the write and read benches on the extracted bitcell and foot
pex: build
	@$(call need,signoff,it checks and extracts the drawn row)
	signoff run signoff/tolrow_row.toml -j 2
	signoff sim $(CONFIG) write read --corner tt -j 2 --out build/sim_pex

# regenerates the committed bench decks and vectors from their scripts
generated:
	$(PYTHON) benches/macro_vectors.py
	$(PYTHON) benches/leak_deck.py
	$(PYTHON) benches/write_deck.py
	$(PYTHON) benches/row_write_deck.py

typ: build
	@$(call need,signoff,it runs the benches)
	@$(call need,ngspice,it simulates the macro)
	signoff sim $(CONFIG) macro -j $(JOBS) --corner tt

mc: build
	@$(call need,signoff,it runs the benches)
	@$(call need,ngspice,it simulates the margins)
	@$(PYTHON) -c 'import sys; v = float(sys.argv[1]); sys.exit(not 1.5 <= v <= 1.95)' '$(VDD)' 2>/dev/null \
	  || { echo "error: VDD=$(VDD) is not a supply between 1.5 and 1.95 V" >&2; exit 1; }
	signoff sim $(CONFIG) hold wmargin -j $(JOBS) --samples 50 --at vdd=$(VDD)

# the model at every corner from its block runs, and its leakage at three temperatures
MODEL_CORNERS := tt ss_cold ff_cold fs_cold sf_hot
model: build
	@$(call need,signoff,it runs the model bench)
	@$(call need,ngspice,it simulates the blocks)
	rm -rf build/model
	signoff sim $(CONFIG) model -j $(JOBS) --out build/model/corners > build/model_corners.log 2>&1 \
	  || { tail -n 20 build/model_corners.log; exit 1; }
	signoff sim $(CONFIG) model -j $(JOBS) --corner ff_cold --at temp=-40,27,85 --out build/model/temperature \
	  > build/model_temperature.log 2>&1 || { tail -n 20 build/model_temperature.log; exit 1; }
	$(PYTHON) model/report.py build/model/corners/spec/model --corners $(MODEL_CORNERS) \
	  --temperature build/model/temperature/spec/model --out build/model

# the write devices of the bitcell alone, at the slow-NMOS corners
devices:
	@$(call need,ngspice,it simulates the devices)
	@test -f $(KITLIB) || { echo "error: no $(KITLIB)" >&2; exit 1; }
	@mkdir -p build/devices
	@for corner in fs ss; do \
	  { echo "* tolrow bitcell write devices, $$corner, -40 C, $(VDD) V"; echo ".lib $(KITLIB) $$corner"; \
	    echo ".temp -40"; echo ".param vdd=$(VDD)"; tail -n +2 benches/write_devices.sp; } > build/devices/$$corner.sp; \
	  (cd build/devices && ngspice -b $$corner.sp > $$corner.log 2>&1); \
	  grep -q 'ceiling_margin_mv = ' build/devices/$$corner.log \
	    || { echo "error: no figures in build/devices/$$corner.log" >&2; exit 1; }; \
	  echo "$$corner, -40 C, $(VDD) V"; sed -n 's/^[a-z0-9.]*\.\([a-z0-9_]* = \)/  \1/p' build/devices/$$corner.log; \
	done

# each block's shortest benches where the specification's ranges cross, outside sign-off
crossings: build
	@$(call need,signoff,it runs the benches)
	@status=0; \
	for crossing in "ss_cold --at temp=85" "ff_cold --at vdd=1.6 --at temp=85" "fs_cold --at temp=85"; do \
	  corner=$${crossing%% *}; \
	  signoff sim $(CONFIG) read write hold --samples 2 -j $(JOBS) --corner $$crossing \
	    --out build/crossings/$$corner > build/crossings_$$corner.log 2>&1 || status=1; \
	  grep -E '^row|error' build/crossings_$$corner.log; \
	done; \
	exit $$status

# write margin against supply at the slow-NMOS corners, outside sign-off
SUPPLY_CORNERS ?= ss_cold fs_cold
wmargin-supply: build
	@$(call need,signoff,it runs the benches)
	@status=0; \
	for corner in $(SUPPLY_CORNERS); do \
	  for vdd in 1.7 1.8 1.95; do \
	    signoff sim $(CONFIG) wmargin --samples 50 -j $(JOBS) --corner $$corner --at vdd=$$vdd \
	      --out build/supply/$$corner-$$vdd > build/supply_$$corner-$$vdd.log 2>&1 || status=1; \
	    grep -E '^row wmargin_(mean|sigma)_'$$corner'|error' build/supply_$$corner-$$vdd.log; \
	  done; \
	done; \
	exit $$status

test: build
	@$(PYTHON) -c 'import pytest' 2>/dev/null || { echo "error: pytest not found for $(PYTHON)" >&2; exit 1; }
	$(PYTHON) -m pytest -q tests

signoff: build
	@$(call need,signoff,it is the project's sign-off)
	signoff run $(CONFIG)

clean:
	rm -rf build
