# MUDIF build and checks

HOST_PYTHON ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIG := signoff/mudif.toml
JOBS ?= 8
TYPICAL_JOBS ?= 4
TYPICAL_RUN := build/signoff/typical

.PHONY: all venv rtl gmid layout layout_png pytest signoff test typical trim-table crossings model-records thd parasitics plots clean

all: rtl layout

# Make the virtual environment that every Python step and bench uses
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(HOST_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Compile the sequencer for d_cosim
rtl: build/rtl/mudif_seq.vvp

build/rtl/mudif_seq.vvp: rtl/mudif_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# Draw the integrator core
layout: venv
	$(PYTHON) layout/mudif_intcore.py

# Redraw the committed picture of the core
layout_png: layout
	klayout -zz -r layout/mudif_intcore_png.py

# Rebuild the gm/ID tables
gmid: venv
	$(PYTHON) tools/gmid/sweep.py

pytest: venv layout
	$(PYTHON) -m pytest -q tests

signoff: rtl layout venv
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)
	$(SIGNOFF) run signoff/mudif_intcore.toml -j $(JOBS)

# Run every test and the whole sign-off
test: rtl pytest signoff

# Run the channel at the typical corner and print its main figures
# The table is printed after a missed row too, and the run's status is kept.
typical: rtl layout venv
	status=0; \
	$(SIGNOFF) sim $(CONFIG) func wake supply cutoff --corner tt -j $(TYPICAL_JOBS) --out $(TYPICAL_RUN) || status=$$?; \
	echo; cat $(TYPICAL_RUN)/spec/table.md || status=1; \
	exit $$status

# Record the untrimmed spread and the drift at a fixed code (doc/trim_table.rst)
trim-table: rtl layout venv
	$(PYTHON) tools/trim/table.py

# Run each block's shortest bench at the crossings (doc/crossings.rst)
crossings: rtl layout venv
	$(PYTHON) tools/crossings/run.py

# Record the cutoff of the schematic and the extracted core at one code (doc/layout_parasitics.rst)
parasitics: rtl layout venv
	$(PYTHON) tools/parasitics/run.py

# Record the model's cutoff over every code, its distortion sweep and noise spectrum (doc/model_records.rst)
model-records: rtl layout venv
	$(PYTHON) model/records.py

# Record the transistors' distortion at tt beside the model's (doc/model_records.rst); add
# THD_FLAGS=--schematic to simulate the integrator core from its schematic
thd: layout
	$(PYTHON) model/records.py --thd $(THD_FLAGS)

# Draw the datasheet's plots from the last sign-off run
plots: venv
	$(PYTHON) tools/plots/datasheet.py

clean:
	rm -rf build
