SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
CONFIG := signoff/viomix.toml
PYTHON_EXE ?= /opt/eda/bin/python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PRECIOUS: build/variants/no-%/records.toml build/layout/%.gds build/layout/%_extracted.spice

.PHONY: all deps netlists layout extracted layout-png test signoff pytest conversion conversion-seeds bench-% twotone-extracted twotone-seeds model-seeds twotone-seeds-no-% conversion-seeds-no-% symmetry-sensitivity iip2-paths crossings plot-deps plots plots-model plots-noise clean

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
# Magic draws each leaf from its script, in a folder of its own, so that the leaves' subcells
# never meet before the assembly. A Tcl error would leave Magic at its prompt, so it reads
# /dev/null and its log is searched for errors.
LEAVES := $(filter-out viomix_top,$(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl)))
LEAF_GDS := $(patsubst %,build/layout/%.gds,$(LEAVES))
LEAF_EXTRACTED := $(patsubst %,build/layout/%_extracted.spice,$(LEAVES))
SCHEMATIC_mixer_core := spice/mixer_core.spice
SCHEMATIC_viomix_top := spice/viomix_top.spice
schematic_of = $(or $(SCHEMATIC_$(1)),build/xschem/$(1).spice)

layout: $(LEAF_GDS) build/layout/viomix_top.gds

build/layout/%.gds: layout/%.tcl layout/kit_npn.py layout/extblock.py
	@rm -rf build/layout/$* && mkdir -p build/layout/$*
	rm -f $@
	$(PYTHON_EXE) layout/kit_npn.py build/layout/$*/npn13G2.gds
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl \
	  < /dev/null > magic.log 2>&1
	@! grep -i -E 'error|invalid command|couldn.t|can.t|usage:|must be' build/layout/$*/magic.log || \
	  { echo "error: Magic reported the lines above, see build/layout/$*/magic.log"; exit 1; }
	@test -s build/layout/$*/$*.gds || { echo "error: Magic wrote no build/layout/$*/$*.gds"; exit 1; }
	cp build/layout/$*/$*.gds $@
	$(PYTHON_EXE) layout/extblock.py $@

# The macro reads every leaf's GDS, wires the leaves and writes its LEF abstract from the same
# drawing.
build/layout/viomix_top.gds: layout/viomix_top.tcl $(LEAF_GDS) layout/extblock.py
	@rm -rf build/layout/viomix_top && mkdir -p build/layout/viomix_top
	rm -f $@ build/layout/viomix_top.lef
	cd build/layout/viomix_top && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/viomix_top.tcl \
	  < /dev/null > magic.log 2>&1
	@! grep -i -E 'error|invalid command|couldn.t|can.t|usage:|must be' build/layout/viomix_top/magic.log || \
	  { echo "error: Magic reported the lines above, see build/layout/viomix_top/magic.log"; exit 1; }
	@for file in viomix_top.gds viomix_top.lef; do test -s build/layout/viomix_top/$$file || \
	  { echo "error: Magic wrote no build/layout/viomix_top/$$file"; exit 1; }; done
	cp build/layout/viomix_top/viomix_top.lef build/layout/viomix_top.lef
	cp build/layout/viomix_top/viomix_top.gds $@
	$(PYTHON_EXE) layout/extblock.py $@

# Magic's flat netlist of each leaf, then our own with the parallel fingers merged, on which the
# benches run
extracted: $(LEAF_EXTRACTED) build/layout/viomix_top_extracted.spice

build/layout/%_extracted.spice: build/layout/%.gds $(NETLISTS) spice/mixer_core.spice spice/viomix_top.spice
	signoff extract signoff/$*.toml $* -D merged=
	PYTHONPATH=python python3 -m viomix.fingers build/extracted/$*.spice $(call schematic_of,$*) $@ --cell $*

layout-png: build/layout/mixer_core.gds build/layout/viomix_top.gds
	$(PYTHON_EXE) layout/plot_layout.py build/layout/mixer_core.gds doc/layout.png
	$(PYTHON_EXE) layout/plot_layout.py build/layout/viomix_top.gds doc/layout_top.png 500

# every configuration in signoff/, the locked limits aside
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: netlists layout extracted
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: deps netlists layout extracted pytest signoff
	@echo "signoff/pending:"; cat signoff/pending

# main job: the conversion bench at typical, printing the gain
conversion: deps netlists layout extracted
	signoff sim $(CONFIG) conversion --corner tt

# conversion over the 20 fixed seeds at the two extreme corners and fast_hot_low, one folder a sample.
# signoff sim exits 1 at fast_hot, where it judges the supply current row that the lock holds at
# tt only, so exit 1 passes here and viomix.seeds fails on any sample that gave no figure.
# fast_hot_low is a crossing corner, so its run takes the crossing configuration.
SEED_CORNERS := slow_cold fast_hot fast_hot_low
conversion-seeds: deps netlists layout extracted
	@for corner in $(SEED_CORNERS); do \
	  config=$(CONFIG); [ $$corner = fast_hot_low ] && config=signoff/crossings.toml; \
	  signoff sim $$config conversion --corner $$corner --samples 20 -j $(JOBS) --out build/records/conversion_$$corner; \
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
TWOTONE_CORNERS := tt slow_cold fast_hot fast_hot_low slow_cold_high
CROSSING_RECORDS := benches/crossing_records.toml
records_config = $(if $(filter fast_hot_low slow_cold_high,$(1)),$(CROSSING_RECORDS),$(RECORDS))

# The two-tone bench without mismatch at each corner, at the bench's RF polarity and with both
# tones inverted, then the even and odd 5 MHz parts. Each log ends with the run's wall time.
# make -j5 twotone-extracted runs the corners side by side.
twotone-extracted: $(addprefix twotone-extracted-,$(TWOTONE_CORNERS))

twotone-extracted-%: deps netlists layout extracted
	@mkdir -p $(RECORDS_OUT)
	@for polarity in plus minus; do \
	  start=$$(date +%s); \
	  if [ $$polarity = plus ]; then folder=twotone-extracted-$*; at=""; \
	  else folder=twotone-extracted-$*-minus; at="--at rfsign=-1"; fi; \
	  signoff sim $(call records_config,$*) twotone --corner $* $$at --out $(RECORDS_OUT)/$$folder 2>&1 | \
	    tee $(RECORDS_OUT)/$$folder.log; \
	  status=$${PIPESTATUS[0]}; \
	  echo "twotone at $* $$polarity: $$(( $$(date +%s) - start )) s wall, signoff exit $$status" | \
	    tee -a $(RECORDS_OUT)/$$folder.log; \
	  [ $$status -eq 0 ] || exit $$status; \
	done
	@echo "5 MHz parts at $*:"
	@PYTHONPATH=python python3 -m viomix.polarity $(RECORDS_OUT)/twotone-extracted-$*/spec/twotone/*/twotone.txt \
	  $(RECORDS_OUT)/twotone-extracted-$*-minus/spec/twotone/*/twotone.txt $(TWOTONE_WINDOW) | \
	  tee $(RECORDS_OUT)/twotone-extracted-$*-parts.log; exit $${PIPESTATUS[0]}

# The 20 seeds at one gain code (111, 011, 001 or 000, ATT1_N first) and RF polarity (plus, or
# minus with both tones inverted), e.g. make twotone-seeds-011-minus
twotone-seeds-%: deps netlists layout extracted
	@code=$(word 1,$(subst -, ,$*)); polarity=$(word 2,$(subst -, ,$*)); \
	case "$$code" in 111|011|001|000) ;; *) echo "error: no gain code '$$code'"; exit 1;; esac; \
	case "$$polarity" in plus) sign=1;; minus) sign=-1;; *) echo "error: no RF polarity '$$polarity'"; exit 1;; esac; \
	signoff sim $(RECORDS) twotone --corner tt --samples $(SEEDS) -j $(JOBS) --at rfsign=$$sign \
	  --at att1=$${code:0:1} --at att2=$${code:1:1} --at att3=$${code:2:1} --out $(RECORDS_OUT)/twotone-$* || exit 1
	PYTHONPATH=python python3 -m viomix.twotone_seeds $(RECORDS_OUT)/twotone-$*/spec/twotone --samples $(SEEDS) \
	  $(TWOTONE_WINDOW) --deck run.sp

# both polarities at maximum gain, judged at the worse polarity of each seed
twotone-seeds: twotone-seeds-111-plus twotone-seeds-111-minus
	PYTHONPATH=python python3 -m viomix.twotone_seeds $(RECORDS_OUT)/twotone-111-plus/spec/twotone \
	  --minus $(RECORDS_OUT)/twotone-111-minus/spec/twotone --samples $(SEEDS) $(TWOTONE_WINDOW)

# the same at the lower codes, e.g. make twotone-seeds-code-011
twotone-seeds-code-%: twotone-seeds-%-plus twotone-seeds-%-minus
	PYTHONPATH=python python3 -m viomix.twotone_seeds $(RECORDS_OUT)/twotone-$*-plus/spec/twotone \
	  --minus $(RECORDS_OUT)/twotone-$*-minus/spec/twotone --samples $(SEEDS) $(TWOTONE_WINDOW)

# Both RF polarities at maximum gain, one folder each. Each folder holds the samples of one run,
# whatever --at settings signoff writes into their names.
TWOTONE_PLUS := $(RECORDS_OUT)/twotone-111-plus/spec/twotone
TWOTONE_MINUS := $(RECORDS_OUT)/twotone-111-minus/spec/twotone
MINUS_LABEL := tt

# The model's IIP2 at the same 20 seeds beside the transistors', both at the worse RF polarity
# (run twotone-seeds first), and at one seed the quad's mismatch draws of the two runs, as VBE
# at a fixed current. A coefficient calibrated on transistor runs may use the fit seeds only,
# and the check seeds are held to 1 dB. The present model calibrates none.
IDENTITY_SEED := 5
FIT_SEEDS := 1-10
CHECK_SEEDS := 11-20
model-seeds: deps netlists layout extracted
	signoff sim $(CONFIG) model_mismatch --corner tt --samples $(SEEDS) -j $(JOBS) --out $(RECORDS_OUT)/model_mismatch; \
	  [ $$? -le 1 ]
	PYTHONPATH=python python3 -m viomix.model_seeds $(RECORDS_OUT)/model_mismatch/spec/model_mismatch \
	  $(TWOTONE_PLUS) $(TWOTONE_MINUS) --minus-label $(MINUS_LABEL) --samples $(SEEDS) \
	  --fit $(FIT_SEEDS) --check $(CHECK_SEEDS) $(TWOTONE_WINDOW)
	PYTHONPATH=python python3 -m viomix.identity \
	  $(TWOTONE_PLUS)/tt*_sample_$(IDENTITY_SEED)/run.log \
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

# A variant is a copy of the netlists, the drawn leaves and their extractions, decks and
# configurations under build/variants/no-GROUPS, laid out as the project is, so every relative
# include of the copy stays inside it. Every leaf simulates from its merged extraction, which
# names its devices differently, so each group also names its leaf and a pattern for its lines
# there.
EXTRACTED := build/layout/mixer_core_extracted.spice
EXTRACTED_quad := mixer_core npn13g2
EXTRACTED_pair := mixer_core ^xgm_
EXTRACTED_loads := mixer_core ^xload_
EXTRACTED_caps := mixer_core cap_cmim
EXTRACTED_bias := bias_gen ^[xX]
EXTRACTED_cmfb := cmfb_amp ^[xX]

build/variants/no-%/records.toml: Makefile $(NETLISTS) $(CONFIG) benches/circuit.toml $(RECORDS) $(LEAF_EXTRACTED) \
  spice/mixer_core.spice spice/viomix_top.spice benches/twotone.sp benches/conversion.sp
	rm -rf $(@D) && mkdir -p $(@D)/build/layout $(@D)/spice $(@D)/benches
	cp -r build/xschem $(@D)/build/
	cp $(LEAF_GDS) $(LEAF_EXTRACTED) $(@D)/build/layout/
	cp spice/mixer_core.spice spice/viomix_top.spice $(@D)/spice/
	cp benches/twotone.sp benches/conversion.sp $(@D)/benches/
	@$(foreach group,$(subst +, ,$*),\
	  test -n "$(MISMATCH_$(group))" || { echo "error: no mismatch group '$(group)'"; exit 1; }; \
	  file=$(@D)/build/xschem/$(word 1,$(MISMATCH_$(group))).spice; \
	  sed -i '/^$(word 2,$(MISMATCH_$(group)))/ s/$$/ mm_ok=0/' $$file; \
	  echo "$(group): mm_ok=0 on $$(grep -c 'mm_ok=0' $$file) devices of $$file"; \
	  grep -q 'mm_ok=0' $$file || { echo "error: no device of $(group) changed"; exit 1; }; \
	  leaf=$(@D)/build/layout/$(word 1,$(EXTRACTED_$(group)))_extracted.spice; \
	  sed -i '/$(word 2,$(EXTRACTED_$(group)))/ s/$$/ mm_ok=0/' $$leaf; \
	  echo "$(group): mm_ok=0 on $$(grep -c '$(word 2,$(EXTRACTED_$(group))).*mm_ok=0' $$leaf) devices of $$leaf"; \
	  grep -q '$(word 2,$(EXTRACTED_$(group))).*mm_ok=0' $$leaf || { echo "error: no extracted device of $(group) changed"; exit 1; };)
	{ echo 'name = "viomix"'; echo 'include = "signoff/viomix.limits.toml"'; \
	  sed -e 's|"build/xschem/|"$(@D)/build/xschem/|' -e 's|"build/layout/|"$(@D)/build/layout/|' \
	    -e 's|"spice/|"$(@D)/spice/|' -e 's|"benches/conversion.sp"|"$(@D)/benches/conversion.sp"|' \
	    benches/circuit.toml; \
	  sed -e '/^include = /d' -e '/^name = "viomix"/d' -e 's|"benches/|"$(@D)/benches/|' $(RECORDS); } > $@
	signoff validate $@

# SYMMETRY SENSITIVITY
# 1 fF added to one side of a pair, or to one coupling, in a copy of the merged extraction, with
# the two-tone at both RF polarities, JOBS runs at a time. The table gives the change of the even
# and odd 5 MHz parts per fF against the unchanged copy.
SENSITIVITY_CASES := lobp ep outp gp xgain_step1p xgain_step3p lobp-outn en-outp lobp-ep outp-vcmfb
SENSITIVITY_OUT := $(RECORDS_OUT)/sensitivity

symmetry-sensitivity: deps netlists layout extracted
	@rm -rf $(SENSITIVITY_OUT) && mkdir -p $(SENSITIVITY_OUT)
	cp $(EXTRACTED) $(SENSITIVITY_OUT)/base.spice
	@for case in $(SENSITIVITY_CASES); do \
	  PYTHONPATH=python python3 -m viomix.sensitivity add $(EXTRACTED) $$case $(SENSITIVITY_OUT)/$$case.spice || exit 1; \
	done
	@for case in base $(SENSITIVITY_CASES); do echo "$$case plus"; echo "$$case minus"; done | \
	  xargs -P $(JOBS) -n 2 sh -c 'sign=1; [ "$$1" = minus ] && sign=-1; \
	    signoff sim $(RECORDS) twotone --corner tt --at rfsign=$$sign -D merged=$(SENSITIVITY_OUT)/$$0.spice \
	      --out $(SENSITIVITY_OUT)/$$0/$$1 > $(SENSITIVITY_OUT)/$$0-$$1.log 2>&1 || \
	    { echo "error: $$0 at $$1 failed, see $(SENSITIVITY_OUT)/$$0-$$1.log"; exit 255; }'
	PYTHONPATH=python python3 -m viomix.sensitivity table $(SENSITIVITY_OUT)/base \
	  $(foreach case,$(SENSITIVITY_CASES),$(case)=$(SENSITIVITY_OUT)/$(case)) $(TWOTONE_WINDOW)

# IIP2 PATHS
# Runs without mismatch that separate the paths of the 5 MHz output: both RF polarities at each
# gain code (even against odd, input side against output network), the LO drive 3 dB up and
# down, a 0.5% step of w on one MOS of each pair and a 0.5 K step of dtemp on one quad group,
# in a copy of the merged extraction. signoff refuses an extraction with a source in it, so the
# steps stand in for the groups' mismatch; a step of le would not reach the kit's VBIC card. A
# step run is taken at one polarity, since so small a step leaves the odd part in place.
PATH_OUT := $(RECORDS_OUT)/paths
PATH_STEPS := pair:xgm_xm1 load:xload_xm1 cmfb:xload_xm3 boost:xboost_xm1
PATH_LOAD_CODES := 001 000
QUAD_GROUP := outp,lobp,ep
QUAD_STEP_K := 0.5

iip2-paths: deps netlists layout extracted
	@rm -rf $(PATH_OUT) && mkdir -p $(PATH_OUT)
	cp $(EXTRACTED) $(PATH_OUT)/nominal.spice
	@for step in $(PATH_STEPS); do \
	  PYTHONPATH=python python3 -m viomix.sensitivity scale $(EXTRACTED) $${step#*:} w 1.005 \
	    $(PATH_OUT)/$${step%%:*}.spice || exit 1; \
	done
	PYTHONPATH=python python3 -m viomix.sensitivity scale $(EXTRACTED) $(QUAD_GROUP) dtemp 1 \
	  $(PATH_OUT)/quad.spice --default $(QUAD_STEP_K)
	@{ for code in 111 011 001 000; do echo "code_$$code plus nominal $$code 1"; echo "code_$$code minus nominal $$code 1"; done; \
	  for polarity in plus minus; do echo "lo_up $$polarity nominal 111 1.413"; echo "lo_down $$polarity nominal 111 0.708"; done; \
	  for name in $(foreach step,$(PATH_STEPS),$(firstword $(subst :, ,$(step)))) quad; do \
	    echo "$${name}_111 plus $$name 111 1"; echo "$${name}_011 plus $$name 011 1"; done; \
	  for code in $(PATH_LOAD_CODES); do echo "load_$$code plus load $$code 1"; echo "cmfb_$$code plus cmfb $$code 1"; done; \
	  echo "quad_lo_down plus quad 111 0.708"; } | \
	  xargs -P $(JOBS) -n 5 bash -c 'sign=1; [ "$$1" = minus ] && sign=-1; code=$$3; \
	    signoff sim $(RECORDS) twotone --corner tt --at rfsign=$$sign --at lo_scale=$$4 --at att1=$${code:0:1} \
	      --at att2=$${code:1:1} --at att3=$${code:2:1} -D merged=$(PATH_OUT)/$$2.spice \
	      --out $(PATH_OUT)/$$0/$$1 > $(PATH_OUT)/$$0-$$1.log 2>&1 || \
	    { echo "error: $$0 at $$1 failed, see $(PATH_OUT)/$$0-$$1.log"; exit 255; }'
	@for case in code_111 code_011 code_001 code_000 lo_up lo_down; do \
	  echo "5 MHz parts, $$case:"; \
	  PYTHONPATH=python python3 -m viomix.polarity $(PATH_OUT)/$$case/plus/spec/twotone/*/twotone.txt \
	    $(PATH_OUT)/$$case/minus/spec/twotone/*/twotone.txt $(TWOTONE_WINDOW) || exit 1; \
	done
	@for code in 111 011; do \
	  echo "w steps at code $$code:"; \
	  PYTHONPATH=python python3 -m viomix.sensitivity changes $(PATH_OUT)/code_$$code \
	    $(foreach step,$(PATH_STEPS),$(firstword $(subst :, ,$(step)))=$(PATH_OUT)/$(firstword $(subst :, ,$(step)))_$$code) \
	    --per 0.5 --unit % $(TWOTONE_WINDOW) || exit 1; \
	  echo "quad step at code $$code:"; \
	  PYTHONPATH=python python3 -m viomix.sensitivity changes $(PATH_OUT)/code_$$code quad=$(PATH_OUT)/quad_$$code \
	    --per $(QUAD_STEP_K) --unit K $(TWOTONE_WINDOW) || exit 1; \
	done
	@for code in $(PATH_LOAD_CODES); do \
	  echo "load w steps at code $$code:"; \
	  PYTHONPATH=python python3 -m viomix.sensitivity changes $(PATH_OUT)/code_$$code load=$(PATH_OUT)/load_$$code \
	    cmfb=$(PATH_OUT)/cmfb_$$code --per 0.5 --unit % $(TWOTONE_WINDOW) || exit 1; \
	done
	@echo "quad step with the LO 3 dB down:"
	@PYTHONPATH=python python3 -m viomix.sensitivity changes $(PATH_OUT)/lo_down quad=$(PATH_OUT)/quad_lo_down \
	  --per $(QUAD_STEP_K) --unit K $(TWOTONE_WINDOW)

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

# matplotlib comes from the system's packages, as pytest does in deps
plot-deps:
	@$(PLOT_PYTHON) -c 'import matplotlib' 2>/dev/null || { \
	  apt-get install -y -q python3-matplotlib && $(PLOT_PYTHON) -c 'import matplotlib'; }

plots: plot-deps layout-png plots-model plots-noise twotone-extracted-tt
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
