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
# Needs matplotlib, which CI does not install.
plots: mixer
	$(PYTHON) tools/plots.py $(MIXER_RUN)/spec/mixer/tt doc/img "tt, extracted core"
