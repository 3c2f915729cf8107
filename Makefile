# ANCIL: views, tests and sign-off

PYTHON ?= python3
KLAYOUT ?= klayout
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export PYTHONDONTWRITEBYTECODE := 1

CONFIGS := primitives

.PHONY: all views gds check-rings check-extract unit signoff test characterise clean

all: views

# VIEWS
views:
	@mkdir -p build
	$(KLAYOUT) -zz -r ancil/build.py -rd out=build > build/build.log 2>&1 || { cat build/build.log; exit 1; }
	@cat build/build.log
	@grep -q '^built ' build/build.log && ! grep -q '^build: ' build/build.log

gds: views

# OWN CHECKS ON THE BUILT VIEWS
check-rings: views
	$(PYTHON) scripts/ring_check.py signoff/rings.toml

check-extract: views
	$(PYTHON) scripts/cap_extract.py --config signoff/primitives.toml --cell cap_array

# TESTS
unit:
	$(PYTHON) -m pytest -q tests

signoff: views
	@for config in $(CONFIGS); do signoff run signoff/$$config.toml || exit 1; done

test: views unit check-rings check-extract signoff
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending

clean:
	rm -rf build
