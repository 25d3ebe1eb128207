# layout/core.mk: the drawn VCO and ILFT cores (included by the Makefile: include layout/core.mk).
#   make core   draws vco_core and ilft_core in Magic (layout/core.tcl), checks them in Magic's rules and in
#               the kit's KLayout deck (one thread), then LVS (Magic + netgen) and C-only extraction through
#               signoff, merges the extracted MOS fingers into multi-finger devices (layout/merge.py:
#               build/merged/CELL.spice, the netlists that every bench runs) and prints each tank lead's
#               inductance (layout/leads.py), failing where spice/lo24.sp's lead parameters differ from it by
#               more than 1 %. Fails on any error.
# GDS and extraction output go under build/ (never committed).
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
CORE_DIR := build/core
CORE_CELLS := vco_core ilft_core
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_DRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py

.PHONY: core core-gds core-drc core-lvs core-pngs

core: core-gds core-drc core-lvs
	for c in $(CORE_CELLS); do $(PYTHON_EXE) layout/merge.py build/extracted/$$c.spice build/merged/$$c.spice spice/$$c.sp || exit 1; done
	$(PYTHON_EXE) layout/leads.py --check spice/lo24.sp $(CORE_DIR)/vco_core.gds $(CORE_DIR)/ilft_core.gds

# npn13G2 cells from the kit's PCell, npn13G2_x1 (the pairs' dummies), _x4, _x8 and _x10, read by Magic with 'gds readonly true'
$(CORE_DIR)/npn.gds: layout/npn.py
	mkdir -p $(CORE_DIR)
	NX="1 4 8 10" OUT=$@ klayout -b -r layout/npn.py

# Magic draws each cell (its own DRC count in the log must be 0), then the GDS gets rppd's EXTBlock
$(CORE_DIR)/%_core.gds: layout/core.tcl layout/gdsfix.py $(CORE_DIR)/npn.gds
	CELL=$*_core magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl > $(CORE_DIR)/$*_core.magic.log 2>&1
	grep -q "^CORE $*_core: wrote .*, Magic DRC 0$$" $(CORE_DIR)/$*_core.magic.log || \
	  { grep -A20 "^DRC\|rror" $(CORE_DIR)/$*_core.magic.log; exit 1; }
	$(PYTHON_EXE) layout/gdsfix.py $@

core-gds: $(addprefix $(CORE_DIR)/,$(addsuffix .gds,$(CORE_CELLS)))

# the kit's KLayout deck, one thread (--density_thr sets its threads), on each cell (density is for finished
# tiles); run_drc.py exits 1 on any violation
core-drc: core-gds
	for c in $(CORE_CELLS); do \
	  rm -rf $(CORE_DIR)/drc_$$c; mkdir -p $(CORE_DIR)/drc_$$c; \
	  $(PYTHON_EXE) $(KLAYOUT_DRC) --path=$(CORE_DIR)/$$c.gds --topcell=$$c --run_dir=$(CORE_DIR)/drc_$$c \
	    --mp=1 --density_thr=1 --no_density > $(CORE_DIR)/drc_$$c.log 2>&1 || { tail -5 $(CORE_DIR)/drc_$$c.log; exit 1; }; \
	done

# LVS (Magic + netgen) and C-only extraction (build/extracted/CELL.spice) through signoff
core-lvs: core-gds
	for c in $(CORE_CELLS); do $(SIGNOFF) extract signoff/$$c.toml $$c || exit 1; done

core-pngs: core-gds
	for c in $(CORE_CELLS); do $(PYTHON_EXE) layout/png.py $(CORE_DIR)/$$c.gds docs/$$c.png 480; done
