# Islora: build the integrator's views from source and sign them off.

PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
ISLORA = $(PYTHON) -m islora.cli
JOBS ?= 2
CORNERS = tt ss ff sf fs
TABLES = $(CORNERS:%=build/tables/%.npz) build/tables/mismatch_tt.npz build/tables/mismatch_ss.npz

.PHONY: all tables size views schematic layout signoff check-benches test clean

all: views signoff

tables: $(TABLES)

$(TABLES) &:
	$(ISLORA) tables --out build/tables --jobs $(JOBS)

size: build/design/opamp.toml build/design/passives.toml build/design/ladder.toml build/design/decoder.toml \
	build/design/comparator.toml build/design/csdn.toml

build/design/opamp.toml: $(TABLES) islora/sizing/opamp.py
	$(ISLORA) size opamp --tables build/tables --out $@

build/design/passives.toml: islora/sizing/passives.py islora/devices/passives.py signoff/integrator.limits.toml
	$(ISLORA) size passives --out $@

build/design/ladder.toml: $(TABLES) islora/sizing/ladder.py
	$(ISLORA) size ladder --tables build/tables --out $@

build/design/decoder.toml: islora/sizing/decoder.py
	$(ISLORA) size decoder --out $@

build/design/comparator.toml: $(TABLES) islora/sizing/comparator.py
	$(ISLORA) size comparator --tables build/tables --out $@

build/design/csdn.toml: $(TABLES) islora/sizing/csdn.py design/passives.toml design/ladder.toml
	$(ISLORA) size csdn --tables build/tables --out $@

views: schematic layout

schematic:
	$(ISLORA) schematic

layout: schematic
	$(ISLORA) layout --out build/layout

signoff: size
	signoff run signoff/integrator.toml

# the carry and startup benches once at tt on the schematic netlist, which signoff is not given yet; a carry run
# that its post script voids for a non-physical root of the resistor model counts as the listed miss, and any
# other failure fails
check-benches: schematic
	$(PYTHON) -m islora.measure.run carry --corners tt --jobs 1 --out build/check \
		--listed-miss islora:miss:integrator_second_state & \
	$(PYTHON) -m islora.measure.run startup --corners tt --jobs 1 --out build/check; \
	startup=$$?; wait $$!; carry=$$?; [ $$carry -eq 0 ] && [ $$startup -eq 0 ]

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
