# Benhold stage 1

CONFIG := signoff/benhold.toml
CORNER ?= typical
SIGNOFF := signoff
PYTHON ?= python3
TRIM_DIR := build/signoff/benhold.sim.trim/spec/trim

.PHONY: all stimuli tables ramp sine bench trim test check clean

all: stimuli

# Generated sources
stimuli:
	$(PYTHON) scripts/stimuli.py

tables:
	$(PYTHON) scripts/gmid.py
	$(PYTHON) scripts/delay_table.py

trim/codes.spice: trim/codes.csv scripts/trim_codes.py
	$(PYTHON) scripts/trim_codes.py spice

# Main job: the whole stage converting the ramp
ramp: stimuli trim/codes.spice
	$(SIGNOFF) sim $(CONFIG) ramp --corner $(CORNER)

sine: stimuli trim/codes.spice
	$(SIGNOFF) sim $(CONFIG) sine --corner $(CORNER)

# One bench at one corner: make bench BENCH=ota_loop CORNER=slow
bench: stimuli trim/codes.spice
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Trim search at tt, recorded in trim/codes.csv and trim/codes.spice
trim: stimuli
	$(SIGNOFF) sim $(CONFIG) trim --corner typical
	$(PYTHON) scripts/trim_codes.py record $(TRIM_DIR)/typical
	$(PYTHON) scripts/trim_codes.py spice

test:
	$(PYTHON) -m pytest -q tests

# Everything that continuous integration runs after its installs
check:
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
