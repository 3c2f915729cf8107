# ANCIL: views, tests and sign-off

PYTHON ?= python3
KLAYOUT ?= klayout
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export PYTHONDONTWRITEBYTECODE := 1

CONFIGS := primitives cells

.PHONY: all views gds commit-views model sizes check-rings unit signoff test clean

all: views

# VIEWS
views:
	@mkdir -p build
	$(KLAYOUT) -zz -r ancil/build.py -rd out=build > build/build.log 2>&1 || { cat build/build.log; exit 1; }
	@cat build/build.log
	@grep -q '^built ' build/build.log && ! grep -q '^build: ' build/build.log
	$(PYTHON) cells/ota/schematic.py build/cells/spice
	$(KLAYOUT) -zz -r cells/ota/layout.py -rd out=build/cells > build/cells.log 2>&1 || { cat build/cells.log; exit 1; }
	@cat build/cells.log

gds: views

# committed copies of the small views, compared by signoff's rebuilt check
commit-views: views
	mkdir -p views/lef views/spice
	cp build/lef/*.lef views/lef/
	cp build/spice/*.spice views/spice/

# MODULATOR MODEL
# regenerates sizes/modulator2.toml and the sweep plot, and prints every study table
model:
	$(PYTHON) -m model.generate
	$(PYTHON) -m model.sweep --plot doc/modulator2_sweep.png
	$(PYTHON) -m model.studies all

# OTA SIZING
# regenerates sizes/ota.toml (ngspice gm/ID tables of the kit), the OTA benches and signoff/cells.toml
sizes:
	$(PYTHON) -m sizing.ota
	$(PYTHON) cells/ota/benches.py

# OWN CHECKS ON THE BUILT VIEWS
check-rings: views
	$(PYTHON) scripts/ring_check.py signoff/rings.toml
	$(PYTHON) scripts/ring_check.py cells/rings.toml

# TESTS
# the extraction test reads the built views
unit: views
	$(PYTHON) -m pytest -q tests

signoff: views
	@for config in $(CONFIGS); do signoff run signoff/$$config.toml || exit 1; done

test: views unit check-rings signoff
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending

clean:
	rm -rf build
