# lo24: make typ (the main job), make check (what CI runs: the tests, then the sign-off).
# signoff is the project's sign-off command (installed on the machine); only SIGNOFF PASS is signed off.
SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/lo24.toml

.PHONY: typ test check corners model model_params logic flow datasheet clean

# make core: the drawn VCO and ILFT cores (layout/core.mk)
include layout/core.mk
.DEFAULT_GOAL := typ

# The drawn cores first (make core: the macro runs their merged extracted netlists), then LDO start-up from
# enable on its own bench, then the whole macro for 60 ns from EN_VCO at tt, with the rail at its operating
# point, printing its figures.
# The job succeeds when the macro run locks: benches/typ_check.py finds the figure locked = 1 on signoff's
# figures line of macro at tt, and fails on a missing, garbled or 0 one. Its other figures are printed and
# judged by make check (some of its rows are still open, so signoff sim's own exit status is not the job's:
# the pipe's status is tee's).
typ: core
	$(SIGNOFF) sim $(CONFIG) ldo_start --corner tt --out build/typ/ldo_start
	mkdir -p build/typ
	$(SIGNOFF) sim $(CONFIG) macro --corner tt --out build/typ/macro | tee build/typ/macro.log
	$(PYTHON) benches/typ_check.py build/typ/macro.log

test:
	$(PYTHON) -m pytest -q tests

# The real-number model's own testbench (model/tb_lo24_model.sv) under Icarus Verilog, once for each corner's
# committed parameter file (model/params/lo24_CORNER.svh, written by the model bench): tuning monotonic within
# each code, codes in order, no output with EN_VCO or EN_LDO low, OUTP's period, the start-up and relock
# delays. Each corner prints "CORNER: N passed, M failed"; the target fails on any failed check, compile error
# or missing parameter file, after running every corner.
IVERILOG ?= iverilog
VVP ?= vvp
MODEL_CORNERS := tt ss_hot ss_cold ff_hot ff_cold

model:
	@mkdir -p build/model; status=0; \
	for c in $(MODEL_CORNERS); do \
	  $(IVERILOG) -g2012 -I model -DLO24_PARAMS='"params/lo24_'$$c'.svh"' -s tb_lo24_model \
	    -o build/model/tb_$$c.vvp model/lo24_model.sv model/tb_lo24_model.sv \
	    && $(VVP) -n build/model/tb_$$c.vvp || { echo "make model: $$c failed"; status=1; }; \
	done; exit $$status

# Copy each corner's parameter file from a model bench run into model/params/ (the file names its run):
# make model_params MODEL_RUNS=build/scratch/model, with the runs in MODEL_RUNS/CORNER (signoff sim's --out).
MODEL_RUNS ?= build/scratch/model
model_params:
	for c in $(MODEL_CORNERS); do cp $(MODEL_RUNS)/$$c/spec/model/$$c/lo24_$$c.svh model/params/ || exit 1; done

# The tests; the drawn cores (make core: DRC, LVS, extraction) and their own sign-off (DRC, LVS, extraction
# and a row on each core alone); then every row of the macro at every corner. signoff exits 1 on SIGNOFF
# FAIL and 2 on ERROR, and 0 on PASS or OPEN (all that failed is on signoff/pending), so make fails exactly
# on FAIL or ERROR.
check: test model core
	$(SIGNOFF) run signoff/vco_core.toml
	$(SIGNOFF) run signoff/ilft_core.toml
	$(SIGNOFF) run $(CONFIG)

# ldo_start, the macro (each corner's own trimmed code and VTUNE) and the band-code step at every corner, then
# the LDO over 20 seeded mismatch samples at tt, in one table (build/corners/table.md). Runs side by side
# under make -j. signoff sim's status is not the target's, since a row may be open (signoff/pending): the
# table's script fails on any run that printed no figure.
CORNERS := tt ss_hot ss_cold ff_hot ff_cold
CORNER_RUNS := $(foreach b,ldo_start ldo_open macro relock,$(foreach c,$(CORNERS),build/corners/$(b)/$(c)/done))

corners: $(CORNER_RUNS) build/corners/ldo_dc/tt/done
	$(PYTHON) benches/corners.py build/corners > build/corners/table.md
	cat build/corners/table.md

build/corners/ldo_dc/tt/done:
	rm -rf $(@D) && mkdir -p $(@D)
	-$(SIGNOFF) sim $(CONFIG) ldo_dc --corner tt --samples 20 --out $(@D)/run > $(@D)/sim.log 2>&1
	touch $@

build/corners/%/done:
	rm -rf $(@D) && mkdir -p $(@D)
	-$(SIGNOFF) sim $(CONFIG) $(word 1,$(subst /, ,$*)) --corner $(word 2,$(subst /, ,$*)) --out $(@D)/run > $(@D)/sim.log 2>&1
	touch $@

# The control logic's bench alone: tb/tb_lo_ctrl.sv holds rtl/lo_ctrl.sv and the real-number model
# (model/lo24_model.sv) under Icarus Verilog, one simulation for each corner's parameter file; it prints the
# failed checks and fails when a compilation or a run fails or prints no count. The row logic_failures judges
# its figure failures in `make check`.
logic:
	rm -rf build/logic
	$(PYTHON) benches/logic.py build/logic

# The control logic's OpenROAD flow alone (ORFS on ihp-sg13g2, flow/config.mk) in build/flow: slack at the slow
# and fast corners, the router's and KLayout's DRC. `make datasheet` renders the sign-off run's final layout.
flow:
	rm -rf build/flow
	$(PYTHON) benches/flow.py build/flow

# docs/datasheet.md and its plots (docs/plots/) from one sign-off run: RUN is its folder (what `make check`
# leaves), RUN_NAME says in words which run it was (e.g. "CI run of commit abc1234, 2026-12-22"); the
# datasheet and each plot name it. DATASHEET_ARGS may take one bench's run folders from another run
# (--from BENCH=FOLDER --from-name BENCH=WORDS; tools/datasheet.py). It fails on any missing file, section
# or figure, and needs matplotlib (python3 -m pip install matplotlib) and $PYTHON_EXE with klayout's module.
RUN ?= build/signoff/lo24
RUN_NAME ?=
DATASHEET_ARGS ?=

datasheet:
	@test -n "$(RUN_NAME)" || { echo "make datasheet: set RUN_NAME, e.g. RUN_NAME='CI run of commit abc1234, 2026-12-22'" >&2; exit 1; }
	@$(PYTHON) -c "import matplotlib, numpy" 2>/dev/null || { echo "make datasheet: matplotlib is missing: python3 -m pip install matplotlib" >&2; exit 1; }
	$(PYTHON) tools/datasheet.py --run $(RUN) --run-name "$(RUN_NAME)" $(DATASHEET_ARGS)

clean:
	rm -rf build
