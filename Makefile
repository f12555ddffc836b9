IVERILOG ?= iverilog
OPENVAF ?= openvaf
SIGNOFF ?= signoff
PYTHON_EXE ?= python3
CONFIG := signoff/gonfalon_swing.toml
BUILD := build

.PHONY: all rtl layout model picture stage test switch noise crossings references flow logic clean

all: rtl layout model

# phase generator, compiled for d_cosim
rtl: $(BUILD)/rtl/gs_phases.vvp

$(BUILD)/rtl/gs_phases.vvp: rtl/gs_phases.sv
	mkdir -p $(BUILD)/rtl
	$(IVERILOG) -g2012 -s gs_phases_cosim -o $@ $<

# Verilog-A model of the OTA, compiled for ngspice
model: $(BUILD)/model/gs_ota.osdi

$(BUILD)/model/gs_ota.osdi: model/gs_ota.va
	mkdir -p $(BUILD)/model
	$(OPENVAF) $< -o $@

# the drawn core, from its klayout.db script (PYTHON_EXE is a Python with the klayout module)
layout: $(BUILD)/gds/gs_core.gds

$(BUILD)/gds/gs_core.gds: layout/gs_core.py
	$(PYTHON_EXE) layout/gs_core.py $@

# picture of the drawn core for the documents
picture: doc/gs_core.png

doc/gs_core.png: $(BUILD)/gds/gs_core.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

# the main job: the gain-of-2 stage, clocked by gs_phases, at the typical corner
stage: rtl
	$(SIGNOFF) sim $(CONFIG) stage --corner tt --out $(BUILD)/stage

# gs_phases through the stock OpenROAD flow into build/flow, with its slack and violations
flow:
	python3 -m logic.flow --work $(BUILD)/flow

# the phase generator's Icarus benches, reset test and model run
logic:
	$(SIGNOFF) sim $(CONFIG) logic --out $(BUILD)/logic

# the test command: product code tests, then the sign-off of every configuration
test: rtl layout model
	python3 -m pytest -q tests
	for config in signoff/*.toml; do \
	  case "$$config" in *.limits.toml) continue ;; esac; \
	  $(SIGNOFF) run "$$config" || exit 1; \
	done

# on-resistance of the bootstrapped switch at tt and at the two extremes (longer than CI runs)
switch:
	for corner in tt ss_cold ff_hot; do \
	  $(SIGNOFF) sim $(CONFIG) switch --corner $$corner --out $(BUILD)/switch_$$corner || exit 1; \
	done

# noise estimate from .noise at every corner; it has no row, so a sign-off run leaves it out
noise: rtl layout
	$(SIGNOFF) sim $(CONFIG) noise --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2 --out $(BUILD)/noise

# each block's shortest bench at the crossings of the specification's ranges, outside CI
# (writes doc/crossings.md from the runs, failures too)
crossings: rtl layout model
	python3 -m doc.crossings --jobs 4

# the stage, settle and ac benches with the reference current and vcm moved, at tt and ff_hot,
# outside CI (writes doc/references.md from the runs)
references: rtl layout model
	python3 -m doc.references --jobs 4

clean:
	rm -rf $(BUILD)/rtl $(BUILD)/gds $(BUILD)/model $(BUILD)/stage $(BUILD)/switch_* $(BUILD)/flow $(BUILD)/logic $(BUILD)/noise
