# ==============================================================================
# Makefile : build, simulate and sign off Sugtar
# ==============================================================================

PYTHON  ?= python3
CORNER  ?= tt_1v80_27c
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BUILD   := build
HD_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
DRAWN   := sampler tcc_stage tcc_latch

.PHONY: all build rtl generated layout plots converter test pytest signoff flow crossings datasheet cal_drift clean

# ---- Default: the whole converter at typical ----------------------------------
all: converter

# The codes and calibrated thresholds are notes of the post script, which
# signoff keeps in the run's post.log rather than printing.
converter: build
	signoff sim signoff/sugtar.toml adc_dc --corner $(CORNER) --samples 0 --out $(BUILD)/converter
	@echo "---- adc_dc at $(CORNER): calibration and codes ----"
	@cat $(BUILD)/converter/spec/adc_dc/$(CORNER)/post.log

# ---- Build from source -----------------------------------------------------------
build: rtl generated layout

rtl: $(BUILD)/rtl/sugtar_ctrl_cal1.vvp $(BUILD)/rtl/sugtar_ctrl.json

# Benches run the controller with CAL_AVG = 1; the product default is 8.
$(BUILD)/rtl/sugtar_ctrl_cal1.vvp: rtl/sugtar_ctrl.sv
	mkdir -p $(@D)
	iverilog -g2012 -Psugtar_ctrl.CAL_AVG=1 -o $@ $<

# Synthesis check of the product build on sky130_fd_sc_hd
$(BUILD)/rtl/sugtar_ctrl.json: rtl/sugtar_ctrl.sv
	mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l $(BUILD)/rtl/synth.log -p "read_liberty -lib $(HD_LIB); \
	  read_slang $< --top sugtar_ctrl; \
	  synth -top sugtar_ctrl -flatten; \
	  dfflibmap -liberty $(HD_LIB); \
	  abc -liberty $(HD_LIB); \
	  opt_clean; check -assert; stat; write_json $@"

# The DAC and TCC stage netlists are typed out by their generators; a stale
# copy fails the build.
generated:
	mkdir -p $(BUILD)/analog
	for block in cdac tcc_stage; do \
	  $(PYTHON) analog/$${block}_gen.py > $(BUILD)/analog/$$block.sp || exit 1; \
	  cmp $(BUILD)/analog/$$block.sp analog/$$block.sp || exit 1; \
	done

# Drawn blocks: the GDS stays in build/ and the sign-off extracts it.
layout: $(DRAWN:%=$(BUILD)/gds/%.gds)

$(BUILD)/gds/%.gds: layout/%.py layout/sky130.py analog/%.sp
	mkdir -p $(@D)
	$(KLAYOUT_PYTHON) $< $@

# Layout pictures, committed in doc/plots
plots: layout
	for block in $(DRAWN); do \
	  $(KLAYOUT_PYTHON) layout/png.py $(BUILD)/gds/$$block.gds doc/plots/layout_$$block.png || exit 1; \
	done

# ---- Tests and sign-off --------------------------------------------------------
test: build pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# The converter's configuration runs beside the three small block configurations,
# which take two cores between them; each log is printed once its run ends.
MAIN_CONFIG := signoff/sugtar.toml
BLOCK_CONFIGS := $(filter-out $(MAIN_CONFIG),$(CONFIGS))

signoff: build
	@echo "---- signoff/pending ----"
	@cat signoff/pending
	@mkdir -p $(BUILD)/logs
	@signoff run $(MAIN_CONFIG) > $(BUILD)/logs/sugtar.log 2>&1 & main=$$!; \
	status=0; \
	for config in $(BLOCK_CONFIGS); do \
	  echo "---- signoff run $$config ----"; \
	  signoff run -j 2 $$config || status=1; \
	done; \
	wait $$main || status=1; \
	echo "---- signoff run $(MAIN_CONFIG) ----"; \
	cat $(BUILD)/logs/sugtar.log; \
	exit $$status

# ---- Controller through the OpenROAD flow ------------------------------------
flow:
	bash flow/run.sh

# ---- Crossings of the ranges, outside CI -------------------------------------------
crossings: build
	$(PYTHON) scripts/crossings.py --jobs 4

# ---- Datasheet ---------------------------------------------------------------------
# Tables and curves of doc/datasheet.rst from a finished sign-off run. The run
# folder does not record its commit, so COMMIT must name the one that was run.
# NOT_RUN lists benches that the run did not have (model_enob model_agree flow).
RUN     ?= $(BUILD)/signoff
COMMIT  ?=
NOT_RUN ?=
LABEL   ?=

datasheet:
	$(PYTHON) scripts/datasheet_tables.py --run $(RUN) --commit "$(COMMIT)" --label "$(LABEL)" \
	  $(foreach bench,$(NOT_RUN),--not-run $(bench)) --out doc/datasheet_tables.rst
	$(PYTHON) scripts/datasheet_plots.py --run $(RUN) --commit "$(COMMIT)" --out doc/plots

# Kept-threshold drift with temperature and supply at tt, nominal devices, for
# the calibration rule of the datasheet (outside CI, about 4 CPU minutes).
DRIFT_TEMPS := -40,-25,-10,5,27,45,65,85
DRIFT_VDDS  := 1.62,1.71,1.8,1.89,1.98

cal_drift: build
	signoff sim signoff/sugtar.toml tcc_threshold --corner tt_1v80_27c --samples 0 -j 1 \
	  --at temp=$(DRIFT_TEMPS) --out $(BUILD)/cal_drift/temp
	signoff sim signoff/sugtar.toml tcc_threshold --corner tt_1v80_27c --samples 0 -j 1 \
	  --at vdd=$(DRIFT_VDDS) --out $(BUILD)/cal_drift/vdd
	$(PYTHON) scripts/cal_drift.py --run $(BUILD)/cal_drift \
	  --commit "$$(git describe --always --dirty)" --out doc/datasheet_drift.rst

clean:
	rm -rf $(BUILD)
