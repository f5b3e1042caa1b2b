# Islora: build the integrator's views from source and sign them off.

PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
ISLORA = $(PYTHON) -m islora.cli
JOBS ?= 2
CORNERS = tt ss ff sf fs
TABLES = $(CORNERS:%=build/tables/%.npz) build/tables/mismatch_tt.npz build/tables/mismatch_ss.npz

.PHONY: all tables size views schematic nodesets layout signoff check-benches test clean

all: views nodesets signoff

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

build/design/csdn.toml: $(TABLES) islora/sizing/csdn.py islora/devices/passives.py design/passives.toml design/ladder.toml
	$(ISLORA) size csdn --tables build/tables --out $@

views: schematic layout

schematic:
	$(ISLORA) schematic

# a nominal solve of isl_integrator's schematic netlist at each corner, the start of every operating point of the benches
nodesets: schematic
	$(ISLORA) nodeset --jobs $(JOBS)

layout: schematic
	$(ISLORA) layout --out build/layout

signoff: size
	signoff run signoff/integrator.toml

# the carry benches and the startup bench once at tt on the schematic netlist, which signoff is not given yet; a run
# that breaks a solving rule or exceeds the budget's counts fails
check-benches:
	test -f build/nodeset/tt.spice || $(MAKE) nodesets
	$(PYTHON) -m islora.measure.run carry --corners tt --jobs 1 --out build/check --budget & carry=$$!; \
	$(PYTHON) -m islora.measure.run carry_high --corners tt --jobs 1 --out build/check --budget & high=$$!; \
	$(PYTHON) -m islora.measure.run startup --corners tt --jobs 1 --out build/check --budget; \
	startup=$$?; wait $$carry; carry=$$?; wait $$high; high=$$?; [ $$carry -eq 0 ] && [ $$high -eq 0 ] && [ $$startup -eq 0 ]

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
