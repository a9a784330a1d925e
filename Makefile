# dasher-quartz: layouts, tests and sign-off

PYTHON ?= python3
KLAYOUT ?= klayout
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

CELLS := bias_ref xo_ccap xo_route
# Cells with diffusion, which LU.b judges
LATCHUP_CELLS := bias_ref
# Cells with matched groups declared beside their generators
CENTROID_CELLS := xo_ccap
GDS := $(CELLS:%=build/gds/%.gds)
SOURCES := $(shell find src -name '*.py') scripts/build_gds.py
CONFIG := signoff/xo32k.toml

.PHONY: all gds latchup centroid wide_metal guards checks signoff unit test versions clean

# Remove a half-written target when its recipe fails
.DELETE_ON_ERROR:

all: gds signoff

gds: $(GDS)

# Draw each block with KLayout and the SG13_dev PCells
build/gds/%.gds: $(SOURCES)
	@mkdir -p $(dir $@)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r scripts/build_gds.py -rd cell=$* -rd output=$@
	@test -s $@ || { echo "$(KLAYOUT) wrote no layout to $@" >&2; rm -f $@; exit 1; }

# Run one check module on each cell of a list, stopping at the first that fails
check_each = @for cell in $(2); do \
	PYTHONPATH=src $(PYTHON) -m dasher_quartz.checks.$(1) build/gds/$$cell.gds $$cell || exit 1; \
done

# Check substrate tie distance, which the kit deck checks only loosely
latchup: gds
	$(call check_each,latchup,$(LATCHUP_CELLS))

# Hold each declared matched group to its array's centre
centroid: gds
	$(call check_each,centroid,$(CENTROID_CELLS))

# Check the space beside wide metal lines on every block
wide_metal: gds
	$(call check_each,wide_metal,$(CELLS))

# Hold every block's guard rings and shields to what it declares
guards: gds
	$(call check_each,guards,$(CELLS))

# Run the project's own layout checks
checks: latchup centroid wide_metal guards

signoff: gds checks
	signoff run $(CONFIG)

unit:
	PYTHONPATH=src $(PYTHON) -m pytest -v tests

# Show both KLayouts, since the binary draws the GDS and the module reads it in the tests
versions:
	@$(KLAYOUT) -v
	@$(PYTHON) -c 'import klayout; print("klayout module", klayout.__version__)'

test: versions gds
	PYTHONPATH=src $(PYTHON) -m pytest -v tests
	$(MAKE) checks
	signoff run $(CONFIG)

clean:
	rm -rf build
