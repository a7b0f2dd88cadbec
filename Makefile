# RUBEC builds, tests and sign-off
PYTHON ?= python3
CONFIG := signoff/rubec.toml
BENCH ?= top
CORNER ?= tt
JOBS ?= $(shell nproc)
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all rtl layout stimulus test budget main bench signoff crossings mismatch drift-logic rtl-bench flow pending clean

all: rtl

rtl: build/rtl/rubec_trim_cosim.vvp

build/rtl/rubec_trim_cosim.vvp: rtl/rubec_trim.sv rtl/rubec_trim_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s rubec_trim_cosim -o $@ rtl/rubec_trim.sv rtl/rubec_trim_cosim.sv

# GDS and PNG of each drawn cell, in build/layout, one script a cell, one at a time
LAYOUT_CELLS := rubec_ccii rubec_dac rubec_bias rubec_ls_up rubec_ls_dn rubec_integ rubec_comp
layout:
	for cell in $(LAYOUT_CELLS); do $(KLAYOUT_PYTHON) layout/$$cell.py || exit 1; done

stimulus:
	$(PYTHON) -m rubec.windows > benches/inl_stimulus.sp

test:
	$(PYTHON) -m pytest -q tests

budget:
	$(PYTHON) -m rubec.budget

# the whole circuit at tt: power-up, trim, offset and three windows
main: rtl layout
	signoff sim $(CONFIG) top --corner tt --samples 0 --out build/main -j $(JOBS)

bench: rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/bench-$(BENCH)-$(CORNER) -j $(JOBS)

signoff: rtl
	signoff run $(CONFIG) -j $(JOBS)

# every short bench once at the crossings of the ranges, outside CI (a few minutes on 8 cores)
crossings: rtl
	signoff run sweeps/crossings.toml -j $(JOBS) --out build/crossings

# the model and the inl deck over twenty mismatch samples at slow_hot and slow_cold and ten at tt and fast_cold, outside CI
mismatch:
	signoff run sweeps/model_mismatch.toml -j $(JOBS) --out build/mismatch

# the drift bench's DC code search against the logic's own trim, ten samples at tt, outside CI
drift-logic: rtl layout
	signoff sim $(CONFIG) top --corner tt --samples 10 --out build/drift-logic/top -j $(JOBS)
	signoff sim $(CONFIG) drift --corner tt --samples 10 --out build/drift-logic/drift -j $(JOBS)
	$(PYTHON) -m rubec.drift_logic build/drift-logic/top/spec/top build/drift-logic/drift/spec/drift

# the trim logic's Icarus bench and reset test
rtl-bench:
	$(PYTHON) -m rubec.rtl_bench

# rubec_trim through the stock ORFS flow, in build/flow
flow:
	$(PYTHON) flow/flow.py

pending:
	@cat signoff/pending

clean:
	rm -rf build
