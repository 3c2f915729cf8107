# ANCIL: views, tests and sign-off

PYTHON ?= python3
KLAYOUT ?= klayout
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export PYTHONDONTWRITEBYTECODE := 1

CONFIGS := primitives cells

.PHONY: all views gds commit-views extracted compare step-study model sizes check-rings unit signoff test clean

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
	$(PYTHON) cells/bias/schematic.py build/cells/spice
	$(KLAYOUT) -zz -r cells/bias/layout.py -rd out=build/cells > build/cells_bias.log 2>&1 || { cat build/cells_bias.log; exit 1; }
	@cat build/cells_bias.log
	$(PYTHON) cells/cmref/schematic.py build/cells/spice
	$(KLAYOUT) -zz -r cells/cmref/layout.py -rd out=build/cells > build/cells_cmref.log 2>&1 || { cat build/cells_cmref.log; exit 1; }
	@cat build/cells_cmref.log
	$(PYTHON) cells/switches/schematic.py build/cells/spice
	$(KLAYOUT) -zz -r cells/switches/layout.py -rd out=build/cells > build/cells_switches.log 2>&1 || { cat build/cells_switches.log; exit 1; }
	@cat build/cells_switches.log
	$(KLAYOUT) -zz -r cells/switches/boot_layout.py -rd out=build/cells > build/cells_boot.log 2>&1 || { cat build/cells_boot.log; exit 1; }
	@cat build/cells_boot.log
	$(PYTHON) cells/dacsw/schematic.py build/cells/spice
	$(KLAYOUT) -zz -r cells/dacsw/layout.py -rd out=build/cells > build/cells_dacsw.log 2>&1 || { cat build/cells_dacsw.log; exit 1; }
	@cat build/cells_dacsw.log
	$(PYTHON) cells/wakeup/schematic.py build/cells/spice
	$(KLAYOUT) -zz -r cells/wakeup/layout.py -rd out=build/cells > build/cells_wakeup.log 2>&1 || { cat build/cells_wakeup.log; exit 1; }
	@cat build/cells_wakeup.log
	$(PYTHON) cells/comparator/schematic.py build/cells/spice
	$(KLAYOUT) -zz -r cells/comparator/layout.py -rd out=build/cells > build/cells_comparator.log 2>&1 || { cat build/cells_comparator.log; exit 1; }
	@cat build/cells_comparator.log
	$(PYTHON) cells/clock/schematic.py build/cells/spice
	$(KLAYOUT) -zz -r cells/clock/layout.py -rd out=build/cells > build/cells_clock.log 2>&1 || { cat build/cells_clock.log; exit 1; }
	@cat build/cells_clock.log

gds: views

# committed copies of the small views, compared by signoff's rebuilt check
commit-views: views
	mkdir -p views/lef views/spice
	cp build/lef/*.lef views/lef/
	cp build/spice/*.spice views/spice/

# POST-LAYOUT NETLISTS
# Magic's netlist of every cell with parallel fingers merged into one instance with m (signoff's extracted key)
# signoff extract gives the extracted key's netlist where there is one, so Magic's comes from a copy without it
extracted: views
	@mkdir -p build/merged
	grep -v '^extracted = ' signoff/cells.toml > build/merged/cells_magic.toml
	signoff extract build/merged/cells_magic.toml
	$(PYTHON) scripts/merge_fingers.py --config signoff/cells.toml

# every bench at tt on Magic's netlist against the merged one (doc/merge_comparison.md)
compare: extracted
	$(PYTHON) scripts/compare_netlists.py signoff/cells.toml --corner tt --jobs 6 --out doc/merge_comparison.md

# the OTA transients at larger time steps against 20 ps (doc/step_study.md)
STUDY_ARGS := signoff/cells.toml ota1_step,ota2_step,ota1_cmfb,ota2_cmfb --corners tt,slow_hot,slow_cold,fast_hot,fast_cold --steps 20,50,100,200,500 --jobs 3
step-study: extracted
	$(PYTHON) scripts/step_study.py $(STUDY_ARGS) > build/step_study.md
	mv build/step_study.md doc/step_study.md

# MODULATOR MODEL
# regenerates sizes/modulator2.toml and the sweep plot, and prints every study table
model:
	$(PYTHON) -m model.generate
	$(PYTHON) -m model.sweep --plot doc/modulator2_sweep.png
	$(PYTHON) -m model.studies all

# OTA SIZING
# regenerates sizes/ota.toml (ngspice gm/ID tables of the kit), sizes/bias.toml, sizes/cmref.toml, sizes/switches.toml, the cell benches and signoff/cells.toml
sizes:
	$(PYTHON) -m sizing.ota
	$(PYTHON) -m sizing.bias
	$(PYTHON) cells/bias/benches.py
	$(PYTHON) -m sizing.cmref
	$(PYTHON) cells/cmref/benches.py
	$(PYTHON) -m sizing.switches
	$(PYTHON) cells/switches/benches.py
	$(PYTHON) cells/dacsw/benches.py
	$(PYTHON) -m sizing.wakeup
	$(PYTHON) -m sizing.comparator
	$(PYTHON) cells/comparator/benches.py
	$(PYTHON) -m sizing.noise
	$(PYTHON) -m sizing.clock
	$(PYTHON) cells/clock/benches.py
	$(PYTHON) cells/ota/benches.py
	$(PYTHON) cells/wakeup/benches.py

# OWN CHECKS ON THE BUILT VIEWS
check-rings: views
	$(PYTHON) scripts/ring_check.py signoff/rings.toml
	$(PYTHON) scripts/ring_check.py cells/rings.toml

# TESTS
# the extraction and merge tests read the built views and netlists
unit: views extracted
	$(PYTHON) -m pytest -q tests

signoff: views extracted
	@for config in $(CONFIGS); do signoff run signoff/$$config.toml || exit 1; done

test: views unit check-rings signoff
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending

clean:
	rm -rf build
