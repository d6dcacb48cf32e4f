# Bodrin channel

SIGNOFF ?= signoff
VENV := build/venv
PYTHON ?= $(VENV)/bin/python
CONFIG := signoff/bodrin.toml
CDET ?= 20p
TPEAK ?= 90n

BLOCK_BENCHES := csa_dc csa_op bias_dc opamp_ac loop_csa loop_int shaper_dc loop_fast discriminator
CHANNEL_BENCHES := pulse noise linearity recovery baseline power startup fast_pulse fast_noise fast_leakage timing threshold fast_recovery
BENCHES := $(BLOCK_BENCHES) $(CHANNEL_BENCHES) model
CORNERS := tt ss_hot ss_cold ff_cold ff_hot
MC_BENCHES := baseline opamp_ac csa_dc recovery discriminator threshold
MC_FIGURES_baseline := baseline_mv
MC_FIGURES_opamp_ac := vos_mv buffer_vos_mv
MC_FIGURES_csa_dc := vref_in_mv
MC_FIGURES_recovery := recovery_us tail_pct vref_step_mv
MC_FIGURES_discriminator := vos_mv hysteresis_mv delay_ns
MC_FIGURES_threshold := threshold_fc fast_baseline_mv
CROSSINGS := ff_hot_low ff_cold_low ss_hot_bcs ss_cold_bcs ff_cold_wcs ff_hot_wcs
CROSSING_BENCHES := pulse noise linearity recovery loop_csa loop_int fast_pulse fast_noise timing fast_recovery loop_fast
RECORD_BENCHES := leakage supply power_split
RECORD_CORNERS := tt ff_hot
LAYOUT_CELLS := feedback csa
MERGED_CELLS := csa
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
XSCHEM ?= xschem
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCHEMATIC_CELLS := $(patsubst cells/%.sch,%,$(wildcard cells/*.sch))
MODEL_RUNS := build/signoff/bodrin.sim.model/spec/model
comma := ,
empty :=
space := $(empty) $(empty)

.PHONY: all netlists budget typ corners mc model crossings records layout layout-png extract pex test check signoff pending datasheet clean

all: typ

# private Python environment from requirements.txt
$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# leaf cells netlisted from their schematics, with a private xschem home so that an empty HOME works
netlists: $(foreach cell,$(SCHEMATIC_CELLS),build/xschem/$(cell).spice)

build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem/home/.xschem
	@rm -f $@
	HOME=$(abspath build/xschem/home) $(XSCHEM) --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $*" >&2; exit 1; }
	@if grep -n 'IS MISSING' $@ >&2; then rm -f $@; echo "$*: symbol missing" >&2; exit 1; fi

# input transistor sizing
budget: $(VENV)/installed
	$(PYTHON) -m bodrin.budget --cdet $(CDET) --tpeak $(TPEAK)

# every bench at the typical corner; a missed row is printed, and only make check gates
typ: $(addprefix typ-,$(BENCHES))

typ-%: extract
	-$(SIGNOFF) sim $(CONFIG) $* --corner tt

# every bench at every corner
corners: $(foreach bench,$(BENCHES),$(addprefix corner-$(bench)-,$(CORNERS)))

corner-%: extract
	-$(SIGNOFF) sim $(CONFIG) $(word 1,$(subst -, ,$*)) --corner $(word 2,$(subst -, ,$*)) --out build/corners/$*

# Python model against .noise at every corner, one corner at a time, then its tables
model: layout extract $(VENV)/installed
	$(SIGNOFF) sim $(CONFIG) model --corner $(subst $(space),$(comma),$(CORNERS)) -j 1
	$(PYTHON) -m bodrin.model report $(MODEL_RUNS)

# mismatch, 30 fixed-seed samples at typical
mc: $(addprefix mc-,$(MC_BENCHES))

mc-%: extract $(VENV)/installed
	-$(SIGNOFF) sim $(CONFIG) $* --corner tt --samples 30 --out build/mc/$*
	$(PYTHON) -m bodrin.mcstats build/mc/$*/spec/$* $(MC_FIGURES_$*)

# the crossing corners, outside the sign-off
crossings: $(foreach bench,$(CROSSING_BENCHES),$(addprefix crossing-$(bench)-,$(CROSSINGS)))

crossing-%: extract
	-$(SIGNOFF) sim benches/crossings.toml $(word 1,$(subst -, ,$*)) --corner $(word 2,$(subst -, ,$*)) --samples 0 --out build/crossings/$*

# records outside the sign-off: leakage, supply and power by block
records: $(foreach bench,$(RECORD_BENCHES),$(addprefix record-$(bench)-,$(RECORD_CORNERS)))

record-%: extract
	-$(SIGNOFF) sim benches/records.toml $(word 1,$(subst -, ,$*)) --corner $(word 2,$(subst -, ,$*)) --out build/records/$*

# noise at two more detector capacitances, for the datasheet
records: record-noise_cdet

record-noise_cdet: extract
	-$(SIGNOFF) sim $(CONFIG) noise --corner tt --at cdet=10p,30p --out build/records/noise_cdet

# drawn cells, one Magic run each, with the resistor markers that Magic leaves out
layout: $(foreach cell,$(LAYOUT_CELLS),build/layout/$(cell).gds)

build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/extblock.py
	@mkdir -p build/layout
	@rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl </dev/null | grep '^layout:'
	@test -s $@
	$(KLAYOUT_PYTHON) layout/extblock.py $@

# pictures and sizes of the drawn cells
layout-png: layout
	$(KLAYOUT_PYTHON) doc/layout_png.py

# Magic's extraction, one transistor a finger, then one device for each set of parallel fingers
extract: layout netlists $(foreach cell,$(MERGED_CELLS),build/merged/$(cell).spice)

# Keep Magic's netlist beside the merged one for reading
.PRECIOUS: build/magic/%.spice

build/magic/%.spice: build/layout/%.gds build/xschem/%.spice layout/extract.toml
	$(SIGNOFF) extract layout/extract.toml $* --to build/magic

build/merged/%.spice: build/magic/%.spice build/xschem/%.spice bodrin/merge.py $(VENV)/installed
	$(PYTHON) -m bodrin.merge $< --schematic build/xschem/$*.spice --out $@

# extracted CSA and feedback as the sign-off checks them, then every channel bench on them at every corner
pex: layout extract
	$(SIGNOFF) extract $(CONFIG) $(LAYOUT_CELLS)
	$(MAKE) --no-print-directory $(foreach bench,$(CHANNEL_BENCHES),$(addprefix pex-$(bench)-,$(CORNERS)))

pex-%: extract
	-$(SIGNOFF) sim $(CONFIG) $(word 1,$(subst -, ,$*)) --corner $(word 2,$(subst -, ,$*)) --out build/pex/$*

test: $(VENV)/installed
	$(PYTHON) -m pytest -v tests

# sign-off of every configuration, on the layouts and netlists built first, then the open items
signoff: layout extract
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

check: test budget signoff

# datasheet from one sign-off run, the records, the crossing corners and the layout
datasheet: signoff records crossings layout-png $(VENV)/installed
	$(PYTHON) -m bodrin.datasheet

clean:
	rm -rf build
