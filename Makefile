SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
CONFIG := signoff/viomix.toml
PYTHON_EXE ?= /opt/eda/bin/python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PRECIOUS: build/variants/no-%/records.toml

.PHONY: all deps netlists layout extracted layout-png test signoff pytest conversion conversion-seeds bench-% twotone-extracted twotone-seeds model-seeds twotone-seeds-no-% conversion-seeds-no-% crossings plots plots-model plots-noise clean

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

# LAYOUT
# Magic draws the core from its script. A Tcl error would leave Magic at its prompt, so it
# reads /dev/null and its log is searched for errors.
layout: build/layout/mixer_core.gds

build/layout/mixer_core.gds: layout/mixer_core.tcl layout/kit_npn.py layout/extblock.py
	@mkdir -p build/layout
	rm -f build/layout/*.gds build/layout/*.mag
	$(PYTHON_EXE) layout/kit_npn.py build/layout/npn13G2.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/mixer_core.tcl \
	  < /dev/null > magic.log 2>&1
	@! grep -i -E 'error|invalid command|couldn.t|can.t|usage:' build/layout/magic.log || \
	  { echo "error: Magic reported the lines above, see build/layout/magic.log"; rm -f $@; exit 1; }
	@test -s $@ || { echo "error: Magic wrote no $@"; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

# Magic's flat netlist, then our own with the parallel fingers merged, on which the benches run
extracted: build/layout/mixer_core_extracted.spice

build/layout/mixer_core_extracted.spice: build/layout/mixer_core.gds $(NETLISTS) spice/mixer_core.spice
	signoff extract signoff/mixer_core.toml mixer_core -D merged=
	PYTHONPATH=python python3 -m viomix.fingers build/extracted/mixer_core.spice spice/mixer_core.spice $@

layout-png: build/layout/mixer_core.gds
	$(PYTHON_EXE) layout/plot_layout.py $< doc/layout.png

signoff: netlists layout extracted
	signoff run $(CONFIG)
	signoff run signoff/mixer_core.toml
	signoff run signoff/crossings.toml

test: deps netlists layout extracted pytest signoff
	@echo "signoff/pending:"; cat signoff/pending

# main job: the conversion bench at typical, printing the gain
conversion: deps netlists layout extracted
	signoff sim $(CONFIG) conversion --corner tt

# conversion over the 20 fixed seeds at the two extreme corners, one folder a sample.
# signoff sim exits 1 at fast_hot, where it judges the supply current row that the lock holds at
# tt only, so exit 1 passes here and viomix.seeds fails on any sample that gave no figure.
SEED_CORNERS := slow_cold fast_hot
conversion-seeds: deps netlists layout extracted
	@for corner in $(SEED_CORNERS); do \
	  signoff sim $(CONFIG) conversion --corner $$corner --samples 20 -j 2 --out build/records/conversion_$$corner; \
	  [ $$? -le 1 ] || exit 1; \
	done
	@for corner in $(SEED_CORNERS); do \
	  echo "conversion seeds at $$corner:"; \
	  PYTHONPATH=python python3 -m viomix.seeds build/records/conversion_$$corner/spec/conversion || exit 1; \
	done

# one bench at one corner, e.g. make bench-steps CORNER=slow_cold
CORNER ?= tt
bench-%: netlists layout extracted
	signoff sim $(CONFIG) $* --corner $(CORNER)

# RECORDS
# Fixed-seed runs that no row carries. Their results go in doc/, failures too.
RECORDS := benches/records.toml
RECORDS_OUT ?= build/records
JOBS ?= 3
SEEDS := 20
TWOTONE_WINDOW := --start 50n --stop 250n
TWOTONE_CORNERS := tt fast_hot

# The two-tone bench without mismatch at each corner, one folder and one log a corner. Each log
# ends with the run's wall time. make -j2 twotone-extracted runs the corners side by side.
twotone-extracted: $(addprefix twotone-extracted-,$(TWOTONE_CORNERS))

twotone-extracted-%: deps netlists layout extracted
	@mkdir -p $(RECORDS_OUT)
	@start=$$(date +%s); \
	signoff sim $(RECORDS) twotone --corner $* --out $(RECORDS_OUT)/twotone-extracted-$* 2>&1 | \
	  tee $(RECORDS_OUT)/twotone-extracted-$*.log; \
	status=$${PIPESTATUS[0]}; \
	echo "twotone at $*: $$(( $$(date +%s) - start )) s wall, signoff exit $$status" | \
	  tee -a $(RECORDS_OUT)/twotone-extracted-$*.log; \
	exit $$status

twotone-seeds: deps netlists layout extracted
	signoff sim $(RECORDS) twotone --corner tt --samples $(SEEDS) -j $(JOBS) --out $(RECORDS_OUT)/twotone
	PYTHONPATH=python python3 -m viomix.twotone_seeds $(RECORDS_OUT)/twotone/spec/twotone --samples $(SEEDS) \
	  $(TWOTONE_WINDOW) --deck run.sp

# The model's IIP2 at the same 20 seeds beside the transistors' (run twotone-seeds first), and
# at one seed the quad's mismatch draws of the two runs, as VBE at a fixed current.
IDENTITY_SEED := 5
model-seeds: deps netlists layout extracted
	signoff sim $(CONFIG) model_mismatch --corner tt --samples $(SEEDS) -j $(JOBS) --out $(RECORDS_OUT)/model_mismatch; \
	  [ $$? -le 1 ]
	PYTHONPATH=python python3 -m viomix.model_seeds $(RECORDS_OUT)/model_mismatch/spec/model_mismatch \
	  $(RECORDS_OUT)/twotone/spec/twotone --samples $(SEEDS) $(TWOTONE_WINDOW)
	PYTHONPATH=python python3 -m viomix.identity \
	  $(RECORDS_OUT)/twotone/spec/twotone/tt_sample_$(IDENTITY_SEED)/run.log \
	  $(RECORDS_OUT)/model_mismatch/spec/model_mismatch/tt_sample_$(IDENTITY_SEED)/switch_rest/model_switch.log

# The same seeds with the mismatch of some groups removed, e.g. make twotone-seeds-no-quad or
# twotone-seeds-no-bias+quad. mm_ok=0 reshuffles the draws of the other devices, so these runs
# compare with the whole run as distributions, not seed by seed.
MISMATCH_quad := switch_quad XQ
MISMATCH_pair := gm_pair XM
MISMATCH_loads := active_load XM
MISMATCH_caps := output_caps XC
MISMATCH_bias := bias_gen X
MISMATCH_cmfb := cmfb_amp X

twotone-seeds-no-%: deps build/variants/no-%/records.toml
	signoff sim build/variants/no-$*/records.toml twotone --corner tt --samples $(SEEDS) -j $(JOBS) \
	  --out $(RECORDS_OUT)/twotone-no-$*
	PYTHONPATH=python python3 -m viomix.twotone_seeds $(RECORDS_OUT)/twotone-no-$*/spec/twotone --samples $(SEEDS) \
	  $(TWOTONE_WINDOW) --deck run.sp

# The conversion bench on the same variants at one corner, e.g. make conversion-seeds-no-pair or
# make conversion-seeds-no-loads CORNER=fast_hot
conversion-seeds-no-%: CORNER = slow_cold
conversion-seeds-no-%: deps build/variants/no-%/records.toml
	signoff sim build/variants/no-$*/records.toml conversion --corner $(CORNER) --samples $(SEEDS) -j $(JOBS) \
	  --out $(RECORDS_OUT)/conversion_$(CORNER)-no-$*; [ $$? -le 1 ]
	PYTHONPATH=python python3 -m viomix.seeds $(RECORDS_OUT)/conversion_$(CORNER)-no-$*/spec/conversion

# A variant is a copy of the netlists, the extracted core, decks and configurations under
# build/variants/no-GROUPS, laid out as the project is, so every relative include of the copy
# stays inside it. The merged extraction names its devices differently, so each group also has a
# pattern for its lines there (none for the blocks outside the core).
EXTRACTED := build/layout/mixer_core_extracted.spice
EXTRACTED_quad := npn13g2
EXTRACTED_pair := ^xgm_
EXTRACTED_loads := ^xload_
EXTRACTED_caps := cap_cmim

build/variants/no-%/records.toml: Makefile $(NETLISTS) $(CONFIG) benches/circuit.toml $(RECORDS) $(EXTRACTED) \
  spice/mixer_core.spice spice/viomix_top.spice benches/twotone.sp benches/conversion.sp
	rm -rf $(@D) && mkdir -p $(@D)/build/layout $(@D)/spice $(@D)/benches
	cp -r build/xschem $(@D)/build/
	cp build/layout/mixer_core.gds $(EXTRACTED) $(@D)/build/layout/
	cp spice/mixer_core.spice spice/viomix_top.spice $(@D)/spice/
	cp benches/twotone.sp benches/conversion.sp $(@D)/benches/
	@$(foreach group,$(subst +, ,$*),\
	  test -n "$(MISMATCH_$(group))" || { echo "error: no mismatch group '$(group)'"; exit 1; }; \
	  file=$(@D)/build/xschem/$(word 1,$(MISMATCH_$(group))).spice; \
	  sed -i '/^$(word 2,$(MISMATCH_$(group)))/ s/$$/ mm_ok=0/' $$file; \
	  echo "$(group): mm_ok=0 on $$(grep -c 'mm_ok=0' $$file) devices of $$file"; \
	  grep -q 'mm_ok=0' $$file || { echo "error: no device of $(group) changed"; exit 1; }; \
	  if [ -n "$(EXTRACTED_$(group))" ]; then \
	    core=$(@D)/$(EXTRACTED); \
	    sed -i '/$(EXTRACTED_$(group))/ s/$$/ mm_ok=0/' $$core; \
	    echo "$(group): mm_ok=0 on $$(grep -c '$(EXTRACTED_$(group)).*mm_ok=0' $$core) devices of $$core"; \
	    grep -q '$(EXTRACTED_$(group)).*mm_ok=0' $$core || { echo "error: no core device of $(group) changed"; exit 1; }; \
	  fi;)
	{ echo 'name = "viomix"'; echo 'include = "signoff/viomix.limits.toml"'; \
	  sed -e 's|"build/xschem/|"$(@D)/build/xschem/|' -e 's|"build/layout/|"$(@D)/build/layout/|' \
	    -e 's|"spice/|"$(@D)/spice/|' -e 's|"benches/conversion.sp"|"$(@D)/benches/conversion.sp"|' \
	    benches/circuit.toml; \
	  sed -e '/^include = /d' -e '/^name = "viomix"/d' -e 's|"benches/|"$(@D)/benches/|' $(RECORDS); } > $@
	signoff validate $@

# CROSSINGS
# Rows of our own at the four corners where supply, temperature and process cross the locked
# pairing, judged by signoff like the locked rows
crossings: deps netlists layout extracted
	signoff run signoff/crossings.toml

# PLOTS
# The datasheet's plots in doc/ from fresh runs at tt. matplotlib is installed for the system
# interpreter only, so the plots are drawn by PLOT_PYTHON. make -j2 plots runs two benches at a time.
PLOT_PYTHON ?= /usr/bin/python3
PLOTS_OUT ?= build/plots
PLOT_MODEL := $(PLOTS_OUT)/model/spec/model/tt
PLOT_NOISE := $(PLOTS_OUT)/noise/spec/noise/tt
PLOT_TWOTONE := $(RECORDS_OUT)/twotone-extracted-tt/spec/twotone/tt/twotone.txt

plots: layout-png plots-model plots-noise twotone-extracted-tt
	@start=$$(date +%s); \
	PYTHONPATH=python $(PLOT_PYTHON) -m viomix.plots --model $(PLOT_MODEL) --noise $(PLOT_NOISE) \
	  --twotone $(PLOT_TWOTONE) --work $(PLOTS_OUT) --out doc || exit 1; \
	echo "plots: $$(( $$(date +%s) - start )) s wall"

# the old folder goes first, so that a failed run leaves nothing to plot
plots-model plots-noise: plots-%: deps netlists layout extracted
	@rm -rf $(PLOTS_OUT)/$* && mkdir -p $(PLOTS_OUT)
	@start=$$(date +%s); \
	signoff sim $(CONFIG) $* --corner tt --out $(PLOTS_OUT)/$*; \
	status=$$?; \
	echo "$* at tt: $$(( $$(date +%s) - start )) s wall, signoff exit $$status"; \
	exit $$status

clean:
	rm -rf build
