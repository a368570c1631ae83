# MUDIF build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/mudif.toml
JOBS ?= 8

.PHONY: all rtl gmid layout layout_png pytest signoff test typical trim-table crossings model-records thd plots clean

all: rtl layout

# Compile the sequencer for d_cosim
rtl: build/rtl/mudif_seq.vvp

build/rtl/mudif_seq.vvp: rtl/mudif_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# Draw the integrator core
layout:
	$(PYTHON) layout/mudif_intcore.py

# Redraw the committed picture of the core
layout_png: layout
	klayout -zz -r layout/mudif_intcore_png.py

# Rebuild the gm/ID tables
gmid:
	$(PYTHON) tools/gmid/sweep.py

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)
	$(SIGNOFF) run signoff/mudif_intcore.toml -j $(JOBS)

# Run every test and the whole sign-off
test: rtl pytest signoff

# Run the channel at the typical corner and print its main figures
typical: rtl layout
	$(SIGNOFF) sim $(CONFIG) func --corner tt
	$(SIGNOFF) sim $(CONFIG) wake --corner tt
	$(SIGNOFF) sim $(CONFIG) supply --corner tt
	$(SIGNOFF) sim $(CONFIG) cutoff --corner tt

# Record the untrimmed spread and the drift at a fixed code (doc/trim_table.rst)
trim-table: rtl layout
	$(PYTHON) tools/trim/table.py

# Run each block's shortest bench at the crossings (doc/crossings.rst)
crossings: rtl layout
	$(PYTHON) tools/crossings/run.py

# Record the model's cutoff over every code, its distortion sweep and noise spectrum (doc/model_records.rst)
model-records: rtl layout
	$(PYTHON) model/records.py

# Record the transistors' distortion at tt beside the model's (doc/model_records.rst); add
# THD_FLAGS=--schematic to simulate the integrator core from its schematic
thd: layout
	$(PYTHON) model/records.py --thd $(THD_FLAGS)

# Draw the datasheet's plots from the last sign-off run
plots:
	$(PYTHON) tools/plots/datasheet.py

clean:
	rm -rf build
