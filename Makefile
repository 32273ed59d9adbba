SIGNOFF ?= signoff
PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MIXER_RUN := build/signoff/sirmix.sim.mixer

.PHONY: all mixer test pytest signoff convergence netlists plots layout layout-png crossings

all: mixer

# MAIN JOB
mixer: build/layout/core.gds
	$(SIGNOFF) sim signoff/sirmix.toml mixer --corner tt

# TESTS AND SIGN-OFF
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build/layout/core.gds
	@set -e; for config in $(CONFIGS); do echo "== signoff run $$config"; $(SIGNOFF) run $$config; done

# LAYOUT
layout: build/layout/core.gds

build/layout/core.gds: layout/core.py layout/rules.py
	$(LAYOUT_PYTHON) layout/core.py $@

layout-png: build/layout/core.gds
	$(PYTHON) tools/layout_png.py build/layout/core.gds doc/img/core_layout.png

# CROSSINGS
# The shortest bench of each block once at the crossings of bench/crossings.toml, outside CI.
crossings: build/layout/core.gds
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
.PHONY: trim-drift trim-curve ft-sweep iip3-check noise

STAMP = { date -u '+%Y-%m-%d %H:%M UTC'; git rev-parse --short HEAD; git status --short circuit bench layout tools; } > $(1)/stamp.txt

trim-drift: build/layout/core.gds
	rm -rf $(CHARACTERISE)/trim-drift && mkdir -p $(CHARACTERISE)/trim-drift
	$(call STAMP,$(CHARACTERISE)/trim-drift)
	$(SIGNOFF) sim $(CHARACTERISATION) trim_drift --corner tt --samples 0 --out $(CHARACTERISE)/trim-drift/nominal -j 1
	$(SIGNOFF) sim $(CHARACTERISATION) trim_drift --corner tt --samples 3 --out $(CHARACTERISE)/trim-drift/mismatch -j 3
	$(PYTHON) tools/characterise.py trim-drift $(CHARACTERISE)/trim-drift --samples 3

trim-curve: build/layout/core.gds
	rm -rf $(CHARACTERISE)/trim-curve && mkdir -p $(CHARACTERISE)/trim-curve
	$(call STAMP,$(CHARACTERISE)/trim-curve)
	$(SIGNOFF) sim $(CHARACTERISATION) trim_curve --corner tt,ss_cold,ff_cold --samples 0 --out $(CHARACTERISE)/trim-curve/run -j 3
	$(PYTHON) tools/characterise.py trim-curve $(CHARACTERISE)/trim-curve --corners tt,ss_cold,ff_cold

ft-sweep: build/layout/core.gds
	rm -rf $(CHARACTERISE)/ft-sweep && mkdir -p $(CHARACTERISE)/ft-sweep
	$(call STAMP,$(CHARACTERISE)/ft-sweep)
	$(SIGNOFF) sim $(CHARACTERISATION) ft_sweep --corner tt --samples 0 --at code=$(FT_CODES) --out $(CHARACTERISE)/ft-sweep/run -j 3
	$(PYTHON) tools/characterise.py ft-sweep $(CHARACTERISE)/ft-sweep --codes $(FT_CODES)

# The halved step runs at the lower level alone, where the third-order lines lie deepest.
iip3-check: build/layout/core.gds
	rm -rf $(CHARACTERISE)/iip3 && mkdir -p $(CHARACTERISE)/iip3
	$(call STAMP,$(CHARACTERISE)/iip3)
	$(SIGNOFF) sim $(CHARACTERISATION) iip3 --corner tt --samples 0 --at level_dbm=$(IIP3_LEVELS) --at step_ps=5 --out $(CHARACTERISE)/iip3/run -j 2
	$(SIGNOFF) sim $(CHARACTERISATION) iip3 --corner tt --samples 0 --at level_dbm=$(IIP3_FINE_LEVEL) --at step_ps=2.5 --out $(CHARACTERISE)/iip3/fine -j 1
	$(PYTHON) tools/characterise.py iip3 $(CHARACTERISE)/iip3 --levels=$(IIP3_LEVELS) --step 5 --fine-step 2.5

noise: build/layout/core.gds
	rm -rf $(CHARACTERISE)/noise && mkdir -p $(CHARACTERISE)/noise
	$(call STAMP,$(CHARACTERISE)/noise)
	$(SIGNOFF) sim $(CHARACTERISATION) noise_check --corner tt --samples 0 --out $(CHARACTERISE)/noise/check -j 1
	$(SIGNOFF) sim $(CHARACTERISATION) noise --corner tt --samples 0 --out $(CHARACTERISE)/noise/mixer -j 1
	$(PYTHON) tools/characterise.py noise $(CHARACTERISE)/noise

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
