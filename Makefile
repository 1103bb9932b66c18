PYTHON ?= python3
SIGNOFF ?= signoff
export TMPDIR ?= /tmp
.DEFAULT_GOAL := all

include rtl/encoder.mk
include sweeps/crossings.mk
include flow/flow.mk
include sweeps/curves.mk
include sweeps/reduce.mk

.PHONY: all setup build layout pictures tables cases test ramp signoff sim-% clean

all: build

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

build: encoder layout slice

# the quantizer benches simulate the drawn slice from this lighter copy of Magic's extraction
REDUCED_SLICE := build/reduced/lace_slice.spice
.PHONY: slice
slice: $(REDUCED_SLICE)

$(REDUCED_SLICE): build/gds/lace_slice.gds $(wildcard cells/*.spice) lace/reduce.py
	$(SIGNOFF) extract signoff/lace.toml lace_slice -D slice_netlist=
	$(PYTHON) -m lace.reduce build/extracted/lace_slice.spice $@

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_SCRIPTS := $(wildcard layout/*.tcl)
LAYOUT_CELLS := $(filter-out write shapes loads,$(basename $(notdir $(LAYOUT_SCRIPTS))))

layout: $(LAYOUT_CELLS:%=build/gds/%.gds)

# each cell is drawn in a fresh folder, because magic would load a stale .mag of the same name
build/gds/%.gds: $(LAYOUT_SCRIPTS)
	@rm -rf build/gds/$*.work && mkdir -p build/gds/$*.work
	cd build/gds/$*.work && LAYOUT_CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/write.tcl > magic.log 2>&1 \
		|| { tail -20 magic.log; exit 1; }
	test -s build/gds/$*.work/$*.gds
	mv build/gds/$*.work/$*.gds $@

tables:
	$(PYTHON) -m lace.sizing

cases:
	$(PYTHON) tests/cases/make_cases.py
	$(PYTHON) tests/cases/make_thresholds.py

test: setup build
	$(PYTHON) -m pytest -q tests
	bash benches/encoder/run.sh

ramp: setup build
	$(SIGNOFF) sim signoff/lace.toml ramp --corner tt
	@cat build/signoff/lace.sim.ramp/spec/ramp/tt/post.log

sim-%: setup build
	$(SIGNOFF) sim signoff/lace.toml $* --corner $(or $(CORNER),tt)

signoff: setup build
	$(SIGNOFF) run signoff/lace.toml
	$(SIGNOFF) run signoff/lace_core.toml

# pictures of the drawn cells for the documents, from the built gds
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
pictures: build/gds/lace_slice.gds build/gds/lace_core.gds
	$(KLAYOUT_PYTHON) layout/picture.py build/gds/lace_slice.gds doc/lace_slice.png 360
	$(KLAYOUT_PYTHON) layout/picture.py build/gds/lace_core.gds doc/lace_core.png 900

clean:
	rm -rf build
