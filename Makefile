PYTHON ?= python3
SIGNOFF ?= signoff
export TMPDIR ?= /tmp

include rtl/encoder.mk

.PHONY: all setup build tables cases test ramp signoff sim-% clean

all: build

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

build: encoder

tables:
	$(PYTHON) -m lace.sizing

cases:
	$(PYTHON) tests/cases/make_cases.py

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

clean:
	rm -rf build
