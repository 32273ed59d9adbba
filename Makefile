SIGNOFF ?= signoff
comma := ,
space := $(subst ,, )
PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MIXER_RUN := build/signoff/sirmix.sim.mixer
COSIM := build/cosim/cal_cosim.vvp

.PHONY: all mixer test pytest signoff convergence netlists plots layout layout-png reduced-core crossings cosim

all: mixer

# MAIN JOB
mixer: build/layout/core.gds build/reduced/core.spice
	$(SIGNOFF) sim signoff/sirmix.toml mixer --corner tt

# TESTS AND SIGN-OFF
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build/layout/core.gds build/reduced/core.spice $(COSIM)
	@set -e; for config in $(CONFIGS); do echo "== signoff run $$config"; $(SIGNOFF) run $$config; done

# CO-SIMULATION
# The calibration benches run the logic inside ngspice from this image.
cosim: $(COSIM)

$(COSIM): bench/cal_cosim.sv rtl/cal_sar.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ bench/cal_cosim.sv rtl/cal_sar.sv

# LAYOUT
layout: build/layout/core.gds build/reduced/core.spice

build/layout/core.gds: layout/core.py layout/rules.py
	$(LAYOUT_PYTHON) layout/core.py $@

# The benches of the whole circuit take the extracted core with each device's parallel fingers as one instance.
reduced-core: build/reduced/core.spice

build/reduced/core.spice: build/layout/core.gds tools/reduce_fingers.py
	$(SIGNOFF) extract signoff/core.toml core
	mkdir -p $(@D)
	$(PYTHON) tools/reduce_fingers.py build/extracted/core.spice $@

layout-png: build/layout/core.gds
	$(PYTHON) tools/layout_png.py build/layout/core.gds doc/img/core_layout.png

# CROSSINGS
# The shortest bench of each block once at the crossings of bench/crossings.toml, outside CI.
crossings: build/layout/core.gds build/reduced/core.spice
	SIGNOFF=$(SIGNOFF) bash tools/crossings.sh

# GENERATED NETLISTS
netlists: circuit/trim_dac.sp

circuit/trim_dac.sp: circuit/trim_dac.py
	$(PYTHON) circuit/trim_dac.py

# TIME STEP
# Reruns the tt mixer deck with half the maximum step and prints both sets of figures.
convergence: mixer
	rm -rf build/convergence && mkdir -p build/convergence
	cp $(MIXER_RUN)/spec/mixer/tt/run.sp $(MIXER_RUN)/spec/mixer/tt/cells.spice build/convergence/
	sed -i 's/^tran 0.5p 130n 0 5p$$/tran 0.25p 130n 0 2.5p/' build/convergence/run.sp
	test $$(grep -c '^tran 0.25p 130n 0 2.5p$$' build/convergence/run.sp) -eq 2
	cd build/convergence && SPICE_USERINIT_DIR=$(CURDIR)/$(MIXER_RUN)/spice PDK=ihp-sg13g2 ngspice -b run.sp > run.log 2>&1
	@echo "== 5 ps"; $(PYTHON) tools/mixer_figures.py $(MIXER_RUN)/spec/mixer/tt
	@echo "== 2.5 ps"; $(PYTHON) tools/mixer_figures.py build/convergence

# PLOTS
# Needs matplotlib and a sign-off run of the mixer at tt.
plots: mixer
	$(PYTHON) tools/plots.py $(MIXER_RUN)/spec/mixer/tt doc/img "tt, extracted core"

# MODEL
# The model's testbench, then the same testbench with a NaN and a negative A1, which the model must refuse.
MODEL_CHECK := build/model/check
MODEL_TB := model/sirmix_model.sv model/sirmix_model_tb.sv

.PHONY: model-check
model-check:
	rm -rf $(MODEL_CHECK) && mkdir -p $(MODEL_CHECK)
	iverilog -g2012 -o $(MODEL_CHECK)/tb.vvp $(MODEL_TB)
	vvp -n $(MODEL_CHECK)/tb.vvp
	@for value in 0.0/0.0 -4.0; do \
	  iverilog -g2012 -DSTOP_A1=$$value -o $(MODEL_CHECK)/stop.vvp $(MODEL_TB) || exit 1; \
	  if vvp -n $(MODEL_CHECK)/stop.vvp > $(MODEL_CHECK)/stop.log 2>&1; then \
	    echo "FAIL d stop: the model ran to the end with A1 = $$value"; exit 1; fi; \
	  if ! grep -q 'sirmix_model: A1 = ' $(MODEL_CHECK)/stop.log; then \
	    cat $(MODEL_CHECK)/stop.log; echo "FAIL d stop: A1 = $$value ended the run without the model's message"; exit 1; fi; \
	  echo "PASS d stop: A1 = $$value stops the model"; \
	done

# CHARACTERISATION
# Datasheet runs on the extracted core, outside CI. Each leaves its table and a stamp in build/characterise/NAME.
CHARACTERISATION := bench/characterisation.toml
CHARACTERISE := build/characterise
FT_CODES := 56,60,62,63,64,65,66,68,72
IIP3_LEVELS := -28,-20
IIP3_FINE_LEVEL := -28
OFFSET_SAMPLES := 30
.PHONY: trim-drift trim-curve ft-sweep ft-if-level iip3-check noise offset-spread

STAMP = { date -u '+%Y-%m-%d %H:%M UTC'; git rev-parse --short HEAD; git status --short circuit bench layout tools; } > $(1)/stamp.txt

trim-drift: build/layout/core.gds build/reduced/core.spice
	rm -rf $(CHARACTERISE)/trim-drift && mkdir -p $(CHARACTERISE)/trim-drift
	$(call STAMP,$(CHARACTERISE)/trim-drift)
	$(SIGNOFF) sim $(CHARACTERISATION) trim_drift --corner tt --samples 0 --out $(CHARACTERISE)/trim-drift/nominal -j 1
	$(SIGNOFF) sim $(CHARACTERISATION) trim_drift --corner tt --samples 3 --out $(CHARACTERISE)/trim-drift/mismatch -j 3
	$(PYTHON) tools/characterise.py trim-drift $(CHARACTERISE)/trim-drift --samples 3

trim-curve: build/layout/core.gds build/reduced/core.spice
	rm -rf $(CHARACTERISE)/trim-curve && mkdir -p $(CHARACTERISE)/trim-curve
	$(call STAMP,$(CHARACTERISE)/trim-curve)
	$(SIGNOFF) sim $(CHARACTERISATION) trim_curve --corner tt,ss_cold,ff_cold --samples 0 --out $(CHARACTERISE)/trim-curve/run -j 3
	$(PYTHON) tools/characterise.py trim-curve $(CHARACTERISE)/trim-curve --corners tt,ss_cold,ff_cold

ft-sweep: build/layout/core.gds build/reduced/core.spice
	rm -rf $(CHARACTERISE)/ft-sweep && mkdir -p $(CHARACTERISE)/ft-sweep
	$(call STAMP,$(CHARACTERISE)/ft-sweep)
	$(SIGNOFF) sim $(CHARACTERISATION) ft_sweep --corner tt --samples 0 --at code=$(FT_CODES) --out $(CHARACTERISE)/ft-sweep/run -j 3
	$(PYTHON) tools/characterise.py ft-sweep $(CHARACTERISE)/ft-sweep --codes $(FT_CODES)

# Samples 1 and 2 at ss_cold, two codes below to one above each operating-point code, with the IF at rest, at -26 dBm
# and at -20 dBm. The sign-off takes no fewer than two samples.
FT_IF_CORNER := ss_cold
FT_IF_CODE_OFFSETS := -2,-1,0,1
FT_IF_SCALES := 0,0.501,1
FT_IF_JOBS ?= 6

ft-if-level: build/layout/core.gds build/reduced/core.spice
	rm -rf $(CHARACTERISE)/ft-if-level && mkdir -p $(CHARACTERISE)/ft-if-level
	$(call STAMP,$(CHARACTERISE)/ft-if-level)
	$(SIGNOFF) sim $(CHARACTERISATION) ft_if_level --corner $(FT_IF_CORNER) --samples 2 --at code_offset=$(FT_IF_CODE_OFFSETS) \
		--at if_scale=$(FT_IF_SCALES) --out $(CHARACTERISE)/ft-if-level/run -j $(FT_IF_JOBS)
	for sample in 1 2; do \
	  $(PYTHON) tools/characterise.py ft-if-level $(CHARACTERISE)/ft-if-level --corner $(FT_IF_CORNER) --sample $$sample \
	    --code-offsets=$(FT_IF_CODE_OFFSETS) --if-scales $(FT_IF_SCALES) > $(CHARACTERISE)/ft-if-level/sample_$$sample.txt || exit 1; \
	  cat $(CHARACTERISE)/ft-if-level/sample_$$sample.txt; \
	done

# The halved step runs at the lower level alone, where the third-order lines lie deepest.
iip3-check: build/layout/core.gds build/reduced/core.spice
	rm -rf $(CHARACTERISE)/iip3 && mkdir -p $(CHARACTERISE)/iip3
	$(call STAMP,$(CHARACTERISE)/iip3)
	$(SIGNOFF) sim $(CHARACTERISATION) iip3 --corner tt --samples 0 --at level_dbm=$(IIP3_LEVELS) --at step_ps=5 --out $(CHARACTERISE)/iip3/run -j 2
	$(SIGNOFF) sim $(CHARACTERISATION) iip3 --corner tt --samples 0 --at level_dbm=$(IIP3_FINE_LEVEL) --at step_ps=2.5 --out $(CHARACTERISE)/iip3/fine -j 1
	$(PYTHON) tools/characterise.py iip3 $(CHARACTERISE)/iip3 --levels=$(IIP3_LEVELS) --step 5 --fine-step 2.5

noise: build/layout/core.gds build/reduced/core.spice
	rm -rf $(CHARACTERISE)/noise && mkdir -p $(CHARACTERISE)/noise
	$(call STAMP,$(CHARACTERISE)/noise)
	$(SIGNOFF) sim $(CHARACTERISATION) noise_check --corner tt --samples 0 --out $(CHARACTERISE)/noise/check -j 1
	$(SIGNOFF) sim $(CHARACTERISATION) noise --corner tt --samples 0 --out $(CHARACTERISE)/noise/mixer -j 1
	$(PYTHON) tools/characterise.py noise $(CHARACTERISE)/noise

# The extracted netlist draws other samples than the schematic, so the two spreads are compared by an F-test.
offset-spread: build/layout/core.gds build/reduced/core.spice
	rm -rf $(CHARACTERISE)/offset-spread && mkdir -p $(CHARACTERISE)/offset-spread
	$(call STAMP,$(CHARACTERISE)/offset-spread)
	$(SIGNOFF) sim $(CHARACTERISATION) offset --corner tt --samples $(OFFSET_SAMPLES) --out $(CHARACTERISE)/offset-spread/extracted -j 2
	$(SIGNOFF) sim $(CHARACTERISATION) offset --corner tt --samples $(OFFSET_SAMPLES) --schematic --out $(CHARACTERISE)/offset-spread/schematic -j 2
	$(PYTHON) tools/characterise.py offset-spread $(CHARACTERISE)/offset-spread --samples $(OFFSET_SAMPLES)

# CALIBRATION RECORDS
# The calibration's maximum step is checked by halving it once, and the feedthrough after calibration is recorded
# on ten samples at the four corners, which CI runs on fewer.
CALIBRATION_STEPS_PS := 500 250
CALIBRATED_FT_CORNERS := tt,ss_cold,ss_hot,ff_cold
CALIBRATED_FT_SAMPLES := 10
.PHONY: calibration-step calibrated-ft-record calibration-plot

calibration-step: build/layout/core.gds build/reduced/core.spice $(COSIM)
	rm -rf $(CHARACTERISE)/calibration-step && mkdir -p $(CHARACTERISE)/calibration-step
	$(call STAMP,$(CHARACTERISE)/calibration-step)
	for step in $(CALIBRATION_STEPS_PS); do \
	  $(SIGNOFF) sim signoff/sirmix.toml calibration --corner tt --samples 0 --at max_step_ps=$$step \
	    --out $(CHARACTERISE)/calibration-step/step_$$step -j 1 || exit 1; \
	done
	$(PYTHON) tools/characterise.py calibration-step $(CHARACTERISE)/calibration-step --steps $(subst $(space),$(comma),$(CALIBRATION_STEPS_PS))

calibrated-ft-record: build/layout/core.gds build/reduced/core.spice $(COSIM)
	rm -rf $(CHARACTERISE)/calibrated-ft && mkdir -p $(CHARACTERISE)/calibrated-ft
	$(call STAMP,$(CHARACTERISE)/calibrated-ft)
	$(SIGNOFF) sim signoff/sirmix.toml calibrated_ft --corner $(CALIBRATED_FT_CORNERS) --samples $(CALIBRATED_FT_SAMPLES) \
		--out $(CHARACTERISE)/calibrated-ft/run -j 4
	$(PYTHON) tools/characterise.py calibrated-ft $(CHARACTERISE)/calibrated-ft --corners $(CALIBRATED_FT_CORNERS) \
		--samples $(CALIBRATED_FT_SAMPLES)

# The search at tt from a sign-off run, sample 1 unless named.
CALIBRATION_RECORD ?= build/signoff/sirmix/spec/calibration/tt_sample_1/calibration.txt

calibration-plot:
	$(PYTHON) tools/datasheet_plots.py --calibration $(CALIBRATION_RECORD) --output doc/img

# DATASHEET PLOTS
# Gain and model runs at every corner come from a sign-off run (make test) unless named, the rest from the
# characterisation targets. Needs matplotlib.
DATASHEET_MIXER_RUN ?= build/signoff/sirmix
DATASHEET_MODEL_RUN ?= build/signoff/sirmix

.PHONY: datasheet-plots
datasheet-plots:
	$(PYTHON) tools/datasheet_plots.py --mixer-run $(DATASHEET_MIXER_RUN) --model-run $(DATASHEET_MODEL_RUN) \
		--ft-sweep $(CHARACTERISE)/ft-sweep/ft_sweep.csv --trim-curve $(CHARACTERISE)/trim-curve/trim_curve.csv \
		--output doc/img

# LOGIC
# The calibration logic's testbench and reset test (with the whole-circuit operating point that pins the sign), and
# its OpenROAD flow, whose outputs stay in build/flow.
.PHONY: logic-check flow

logic-check: build/layout/core.gds build/reduced/core.spice
	$(SIGNOFF) sim signoff/sirmix.toml logic --corner tt --out build/logic-check -j 1

flow:
	bash flow/run.sh
