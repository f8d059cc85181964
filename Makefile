# -----------------------------------------------------------------------------
# Makefile   Views from source, and the whole check
# -----------------------------------------------------------------------------

PYTHON      ?= python3
BUILD       ?= build
SIGNOFF     ?= signoff
PRIMITIVES  := guard_ring translinear_quad
EXTRA_CELLS := guard_ring_wide
SOURCES     := $(wildcard ensemble_loops/*.py)
VIEWS       := $(foreach cell,$(PRIMITIVES) $(EXTRA_CELLS),$(BUILD)/gds/$(cell).gds $(BUILD)/spice/$(cell).spice)

.PHONY: all views pictures sizing test unit signoff pending clean

all: views pictures sizing

# -----------------------------------------------------------------------------
# Layout and netlist of each primitive
# -----------------------------------------------------------------------------

views: $(VIEWS)

$(BUILD)/gds/%.gds $(BUILD)/spice/%.spice: params/%.toml $(SOURCES)
	$(PYTHON) -m ensemble_loops $* params/$*.toml --out $(BUILD)

# A ring of another size than the block's, signed off beside it
$(BUILD)/gds/guard_ring_wide.gds $(BUILD)/spice/guard_ring_wide.spice &: tests/cases/ring_wide.toml $(SOURCES)
	$(PYTHON) -m ensemble_loops guard_ring $< --name guard_ring_wide --out $(BUILD)

# -----------------------------------------------------------------------------
# Datasheet pictures
# -----------------------------------------------------------------------------

pictures: doc/translinear_quad.png

doc/%.png: $(BUILD)/gds/%.gds ensemble_loops/render.py
	$(PYTHON) -m ensemble_loops.render $< $@

# -----------------------------------------------------------------------------
# Hand sizing datasheet, from the kit's curves
# -----------------------------------------------------------------------------

sizing: doc/sizing.md

doc/sizing.md: $(SOURCES) signoff/muldiv.limits.toml
	$(PYTHON) -m ensemble_loops.sizing --doc $@

# -----------------------------------------------------------------------------
# Whole check: unit tests, build, sign-off, pending list
# -----------------------------------------------------------------------------

test: unit views signoff

unit:
	$(PYTHON) -m pytest -q tests

# The pending list is printed whatever the verdict, and the verdict's exit
# status is kept.
signoff: views
	$(SIGNOFF) run signoff/muldiv.toml; status=$$?; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

pending:
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
