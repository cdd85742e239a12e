SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
CONFIG := signoff/viomix.toml

.PHONY: all deps netlists test signoff pytest conversion conversion-seeds bench-% clean

all: netlists

netlists: $(NETLISTS)

# xschem wants its own folder under HOME, which an empty HOME lacks
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $*' $@ || { echo "error: $@ has no .subckt $*"; rm -f $@; exit 1; }
	@! grep -qi '\bnet[0-9]\+\b' $@ || { echo "error: $@ has an unconnected pin"; grep -i '\bnet[0-9]' $@; rm -f $@; exit 1; }

# pytest is the only package the project imports that the machine may lack
deps:
	@python3 -c 'import numpy, pytest' 2>/dev/null || python3 -m pip install -q numpy pytest

pytest: deps
	python3 -m pytest -q

signoff: netlists
	signoff run $(CONFIG)

test: deps netlists pytest signoff
	@echo "signoff/pending:"; cat signoff/pending

# main job: the conversion bench at typical, printing the gain
conversion: deps netlists
	signoff sim $(CONFIG) conversion --corner tt

# conversion over the 20 fixed seeds at the two extreme corners, one folder a sample
SEED_CORNERS := slow_cold fast_hot
conversion-seeds: deps netlists
	@for corner in $(SEED_CORNERS); do \
	  signoff sim $(CONFIG) conversion --corner $$corner --samples 20 -j 2 --out build/records/conversion_$$corner || exit 1; \
	done
	@for corner in $(SEED_CORNERS); do \
	  echo "conversion seeds at $$corner:"; \
	  PYTHONPATH=python python3 -m viomix.seeds build/records/conversion_$$corner/spec/conversion || exit 1; \
	done

# one bench at one corner, e.g. make bench-steps CORNER=slow_cold
CORNER ?= tt
bench-%: netlists
	signoff sim $(CONFIG) $* --corner $(CORNER)

clean:
	rm -rf build
