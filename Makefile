# Benhold stage 1

CONFIG := signoff/benhold.toml
CORNERS := benches/corners.toml
CORNER ?= typical
SIGNOFF := signoff
PYTHON ?= python3
# Parallel runs of the corner targets and of the die search (make ends JOBS=3)
JOBS ?= 8
SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
PROCESSES := tt27,ss27,ff27,sf27,fs27
CROSSED := ss_high_supply_cold,ff_low_supply_hot,sf_low_supply_cold,sf_high_supply_hot,fs_low_supply_cold,fs_high_supply_hot,ss_passives_low,ff_passives_high

.PHONY: all install stimuli tables layout ramp sine bench model model-spectra model-if plots trim trim-processes trim-seeds trim-judge windows ends crossed test check clean

all: stimuli

# Python packages that the scripts import
install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Generated sources
stimuli:
	$(PYTHON) scripts/stimuli.py

tables:
	$(PYTHON) scripts/gmid.py
	$(PYTHON) scripts/delay_table.py

# Drawn cells, each extracted by Magic into build/extraction/CELL.spice with its parallel fingers merged
# (the MDAC's script extracts its own, to print the summing nodes' coupling)
DRAWN := ota bootstrap_w12 bootstrap_w6 bootstrap_w2

# Layouts in build/gds, their devices drawn by Magic in build/ota_devices and build/layout_devices
layout: install
	$(PYTHON) scripts/ota_layout.py
	$(PYTHON) scripts/layout/bootstrap.py
	$(PYTHON) scripts/layout/mdac.py
	for cell in $(DRAWN); do $(PYTHON) scripts/layout/extract.py $$cell; done

trim/codes.spice: trim/codes.csv scripts/trim_codes.py
	$(PYTHON) scripts/trim_codes.py spice

# Main job: the whole stage converting the ramp
ramp: stimuli layout trim/codes.spice
	$(SIGNOFF) sim $(CONFIG) ramp --corner $(CORNER)

sine: stimuli layout trim/codes.spice
	$(SIGNOFF) sim $(CONFIG) sine --corner $(CORNER)

# One bench at one corner: make bench BENCH=ota_loop CORNER=slow
bench: stimuli layout trim/codes.spice
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Real-number model against the transistors at one corner: make model CORNER=slow
model: stimuli layout trim/codes.spice
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --out build/model/$(CORNER)

# The model's SNDR, SFDR, DNL and INL at 12, 29.5 and 70 MHz at the three corners, each on the
# parameters that its model bench took from the block benches
model-spectra: stimuli layout trim/codes.spice
	mkdir -p build
	$(SIGNOFF) sim $(CONFIG) model --corner typical,slow,fast -j 3 --out build/model-spectra
	$(PYTHON) -m benhold.model_spectra build/model-spectra/spec/model/typical build/model-spectra/spec/model/slow \
	    build/model-spectra/spec/model/fast | tee build/model-spectra.log

# The model and the transistors on a 69.84 MHz sine at the three corners: each side's gain, delay and
# residual after the fit, and the largest per-conversion difference of their residues
MODEL_IF ?= build/model-if

model-if: stimuli layout trim/codes.spice
	mkdir -p $(MODEL_IF)
	$(SIGNOFF) sim $(CONFIG) model_if --corner typical,slow,fast -j 3 --out $(MODEL_IF)
	$(PYTHON) -m benhold.model_if $(MODEL_IF)/spec/model_if/typical $(MODEL_IF)/spec/model_if/slow \
	    $(MODEL_IF)/spec/model_if/fast | tee $(MODEL_IF).log

# Datasheet plots in doc/: the stage and the model at typical, the phase generator and the OTA loop at
# three corners
PLOTS := build/plots

# The runs go through the corners file for its tripled time-out, because the ramp and the sine passed
# the 30-minute time-out of the sign-off configuration on a loaded machine.
plots: stimuli layout trim/codes.spice
	$(SIGNOFF) sim $(CORNERS) ramp sine --corner typical --samples 0 -j $(JOBS) --out $(PLOTS)/stage
	$(SIGNOFF) sim $(CORNERS) phase_gen ota_loop --corner typical,slow,fast --samples 0 -j $(JOBS) \
	    --out $(PLOTS)/blocks
	$(SIGNOFF) sim $(CONFIG) model --corner typical --out $(PLOTS)/model
	$(PYTHON) scripts/datasheet_plots.py --out doc \
	    --ramp $(PLOTS)/stage/spec/ramp/typical \
	    --sine $(PLOTS)/stage/spec/sine/typical \
	    --phase-gen $(PLOTS)/blocks/spec/phase_gen/*/ \
	    --ota-loop $(PLOTS)/blocks/spec/ota_loop/*/ \
	    --model $(PLOTS)/model/spec/model/typical

# Trim search at the five processes (27 C, 1.8 V) and at the 40 mismatch seeds of ss,
# recorded in trim/codes.csv and trim/codes.spice
trim: trim-processes trim-seeds windows

trim-processes: stimuli layout
	$(SIGNOFF) sim $(CORNERS) trim --corner $(PROCESSES) -j 5 --out build/trim/processes
	$(PYTHON) scripts/trim_codes.py record build/trim/processes/spec/trim/*/
	$(PYTHON) scripts/trim_codes.py spice

trim-seeds: stimuli layout
	$(SIGNOFF) sim $(CORNERS) trim --corner ss27 --samples 40 -j $(JOBS) --out build/trim/seeds
	$(PYTHON) scripts/trim_codes.py record build/trim/seeds/spec/trim/*/

# Judge the stored searches again with the present rules of benhold/trim.py, without simulating,
# and record their codes
trim-judge:
	$(PYTHON) -m benhold.trim --judge build/trim/processes/spec/trim/*/ build/trim/seeds/spec/trim/*/
	$(PYTHON) scripts/trim_codes.py record build/trim/processes/spec/trim/*/ build/trim/seeds/spec/trim/*/
	$(PYTHON) scripts/trim_codes.py spice

windows:
	$(PYTHON) scripts/trim_codes.py windows

# Each process at its recorded code at the supply and temperature ends, the full ramp at the slow
# process's low-supply hot end, and the OTA crossover at the ends and at 27 C
ends: stimuli layout trim/codes.spice
	mkdir -p build
	status=0; \
	$(SIGNOFF) sim $(CORNERS) mismatch ota_loop --corner $(PROCESSES) --at vdd=1.62,1.98 --at temp=-40,85 --samples 0 \
	    -j $(JOBS) --out build/ends/extremes | tee build/ends.log || status=$$?; \
	$(SIGNOFF) sim $(CORNERS) ramp --corner ss27 --at vdd=1.62 --at temp=85 --samples 0 --out build/ends/ramp \
	    | tee -a build/ends.log || status=$$?; \
	$(SIGNOFF) sim $(CORNERS) ota_loop --corner $(PROCESSES) --samples 0 -j $(JOBS) --out build/ends/nominal \
	    | tee -a build/ends.log || status=$$?; \
	exit $$status

# Each block's shortest bench once at the crossed corners
crossed: stimuli layout trim/codes.spice
	mkdir -p build
	$(SIGNOFF) sim $(CORNERS) switches phase_gen comparator flash ota_loop mismatch --corner $(CROSSED) \
	    --samples 0 -j $(JOBS) --out build/crossed | tee build/crossed.log

test:
	$(PYTHON) -m pytest -q tests

# Everything that continuous integration runs after its installs
check: install layout
	$(PYTHON) scripts/stimuli.py
	$(PYTHON) scripts/trim_codes.py spice
	git diff --exit-code -- benches/stimuli trim/codes.spice
	$(PYTHON) -m pytest -q tests
	status=0; \
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    echo "signoff run $$config"; \
	    $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
