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

XSCHEMRC    ?= $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PDK_ROOT    ?= /opt/pdk
PDK         ?= sky130A
CELLS_SCH   := translinear_quad cascode_mirror trim_dac muldiv

.PHONY: all views pictures sizing schematics netlists test unit signoff pending clean

all: views pictures sizing schematics netlists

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
# Schematics from the sizing, and the block's netlist from xschem
# -----------------------------------------------------------------------------

schematics: $(foreach cell,$(CELLS_SCH),schematics/$(cell).sch)

$(foreach cell,$(CELLS_SCH),schematics/$(cell).sch) &: $(SOURCES)
	$(PYTHON) -m ensemble_loops.schematic --out schematics

netlists: $(BUILD)/spice/muldiv.spice

# The LVS netlist makes the top cell a subcircuit, which the benches include.
$(BUILD)/spice/muldiv.spice: $(foreach cell,$(CELLS_SCH),schematics/$(cell).sch)
	mkdir -p $(BUILD)/spice
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --preinit "set lvs_netlist 1" \
	    --tcl "append XSCHEM_LIBRARY_PATH :$(CURDIR)/schematics" \
	    -o $(CURDIR)/$(BUILD)/spice schematics/muldiv.sch
	test -s $@ && grep -q "^.subckt muldiv " $@

# -----------------------------------------------------------------------------
# Whole check: unit tests, build, sign-off, pending list
# -----------------------------------------------------------------------------

test: unit views netlists signoff

unit:
	$(PYTHON) -m pytest -q tests

# The pending list is printed whatever the verdict, and the verdict's exit
# status is kept.
signoff: views netlists
	$(SIGNOFF) run signoff/muldiv.toml; status=$$?; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

pending:
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
