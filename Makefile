# Soard make targets

SIGNOFF ?= signoff
PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
JOBS ?= $(shell n=$$(nproc); [ $$n -gt 6 ] && n=6; echo $$n)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
COSIM := build/rtl/soard_cosim.so
CELLS := build/rtl/decoder_cells.spice
ROUTED := build/rtl/decoder_routed.spice
SEEDS ?= 20
TABLES ?= build/signoff
TABLES_RUN ?=

.PHONY: all rtl stimulus sequence typical corners pex mismatch model fullramp gradient crossings datasheet check test signoff logic flow python layout clean

all: rtl

# build the decoder for ngspice's d_cosim, and as kit cells mapped and routed for the power bench
rtl: $(COSIM) $(CELLS) $(ROUTED)

$(COSIM): $(wildcard rtl/*.sv rtl/*.svh rtl/*.v) rtl/Makefile
	$(MAKE) -C rtl cosim

$(CELLS): rtl/soard_decoder.sv rtl/soard_sequence.svh rtl/synth_spice.tcl rtl/kit_spice.tcl rtl/Makefile
	$(MAKE) -C rtl cells

$(ROUTED): rtl/soard_decoder.sv rtl/soard_sequence.svh rtl/routed_spice.tcl rtl/kit_spice.tcl rtl/Makefile \
		$(wildcard flow/*.mk flow/*.sdc flow/*.tcl flow/*.sh)
	$(MAKE) -C rtl routed

# draw the current-source array and its snapshot
layout:
	@mkdir -p build/layout
	$(LAYOUT_PYTHON) layout/cs_array.py build/layout/cs_array.gds
	$(LAYOUT_PYTHON) layout/snapshot.py build/layout/cs_array.gds doc/cs_array_layout.png

# rewrite the generated bench sources
stimulus:
	$(PYTHON) -m soard.stimulus
	$(PYTHON) -m soard.nodesets

# rewrite the unary cells' order for SEQ high from the layout's placement
sequence:
	$(PYTHON) -m soard.sequence

# whole DAC at tt: coarse ramp and the 511-to-512 step
typical: rtl python layout
	$(SIGNOFF) sim signoff/soard.toml ramp --corner tt
	$(SIGNOFF) sim signoff/soard.toml step --corner tt

# whole DAC at the extreme corners, recorded in doc/corners.rst
corners: rtl python layout
	$(PYTHON) -m soard.sweeps corners --jobs $(JOBS)

# whole DAC at tt on the extracted and the schematic array, recorded in doc/pex.rst
pex: rtl python layout
	$(PYTHON) -m soard.sweeps pex --jobs $(JOBS)

# whole DAC at tt over SEEDS fixed seeds, recorded in doc/mismatch.rst
mismatch: rtl python layout
	$(PYTHON) -m soard.sweeps mismatch --seeds $(SEEDS) --jobs $(JOBS)

# model at the three corners, nominal and on SEEDS fixed seeds, recorded in doc/model.rst
model: rtl python layout
	$(PYTHON) -m soard.model sweep --seeds $(SEEDS) --jobs $(JOBS)

# every code of the whole DAC at tt, in 16 segments of 64 codes, recorded in doc/fullramp.rst
fullramp: rtl python layout
	$(PYTHON) -m soard.fullramp run --jobs $(JOBS)

# coarse ramp in both orders under a threshold gradient, against the model
gradient: rtl python layout
	$(PYTHON) -m soard.gradient run --jobs $(JOBS)

# decoder benches in Icarus, then the decoder's flow
logic:
	$(MAKE) -C tb
	$(MAKE) flow

# place and route the decoder with ORFS, then time it at the slow and fast corners
flow:
	flow/run_flow.sh

# install the Python packages that the measurements and tests import
python:
	@$(PYTHON) -c "import numpy, pytest, matplotlib" 2>/dev/null || $(PYTHON) -m pip install --no-cache-dir -q numpy pytest matplotlib
	@$(LAYOUT_PYTHON) -c "import klayout.db, klayout.lay" 2>/dev/null || $(LAYOUT_PYTHON) -m pip install --no-cache-dir -q klayout

test: python
	$(PYTHON) -m pytest -v tests

signoff: rtl python layout
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run -j $(JOBS) $$config || exit 1; \
	done

check: test signoff

# each block's shortest bench at the crossing corners, outside sign-off
crossings: rtl python layout
	$(PYTHON) -m soard.crossings

# datasheet from the signoff tables in TABLES, with the bias wake-up run at the three corners
datasheet: python layout
	$(PYTHON) -m soard.datasheet --tables $(TABLES) $(if $(TABLES_RUN),--run "$(TABLES_RUN)")

clean:
	rm -rf build
