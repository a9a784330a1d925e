# dasher-quartz: layouts, tests and sign-off

PYTHON ?= python3
KLAYOUT ?= klayout
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

CELLS := bias_ref
GDS := $(CELLS:%=build/gds/%.gds)
SOURCES := $(shell find src -name '*.py') scripts/build_gds.py
CONFIG := signoff/xo32k.toml

.PHONY: all gds latchup signoff unit test clean

all: gds signoff

gds: $(GDS)

# Draw each block with KLayout and the SG13_dev PCells
build/gds/%.gds: $(SOURCES)
	@mkdir -p $(dir $@)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r scripts/build_gds.py -rd cell=$* -rd output=$@

# Check substrate tie distance, which the kit deck checks only loosely
latchup: gds
	@for cell in $(CELLS); do \
		PYTHONPATH=src $(PYTHON) -m dasher_quartz.checks.latchup build/gds/$$cell.gds $$cell || exit 1; \
	done

signoff: gds latchup
	signoff run $(CONFIG)

unit:
	PYTHONPATH=src $(PYTHON) -m pytest -v tests

test: gds
	PYTHONPATH=src $(PYTHON) -m pytest -v tests
	$(MAKE) latchup
	signoff run $(CONFIG)

clean:
	rm -rf build
