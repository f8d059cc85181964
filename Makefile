# -----------------------------------------------------------------------------
# Makefile   Views from source, and the whole check
# -----------------------------------------------------------------------------

PYTHON      ?= python3
BUILD       ?= build
SIGNOFF     ?= signoff
PRIMITIVES  := guard_ring translinear_quad cascode_mirror trim_dac
EXTRA_CELLS := guard_ring_wide guard_ring_ptap guard_ring_nwell guard_ring_shared \
               cascode_mirror_one_to_two trim_dac_small trim_dac_padded trim_dac_buffered
SOURCES     := $(wildcard ensemble_loops/*.py ensemble_loops/*/*.py ensemble_loops/*/*/*.py)
VIEWS       := $(foreach cell,$(PRIMITIVES) $(EXTRA_CELLS),$(BUILD)/gds/$(cell).gds $(BUILD)/spice/$(cell).spice)

XSCHEMRC    ?= $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PDK_ROOT    ?= /opt/pdk
PDK         ?= sky130A
CELLS_SCH   := translinear_quad trim_dac muldiv
BENCHES     := calibration transfer supply step wide loops

.PHONY: all views pictures sizing schematics netlists benches test unit rings hvi centroids signoff \
        agreement pending clean

all: views pictures sizing schematics netlists benches

# -----------------------------------------------------------------------------
# Layout and netlist of each primitive
# -----------------------------------------------------------------------------

views: $(VIEWS) $(BUILD)/gds/muldiv.gds

$(BUILD)/gds/%.gds $(BUILD)/spice/%.spice: params/%.toml $(SOURCES)
	$(PYTHON) -m ensemble_loops $* params/$*.toml --out $(BUILD)

# A ring of another size than the block's, signed off beside it
$(BUILD)/gds/guard_ring_wide.gds $(BUILD)/spice/guard_ring_wide.spice &: tests/cases/ring_wide.toml $(SOURCES)
	$(PYTHON) -m ensemble_loops guard_ring $< --name guard_ring_wide --out $(BUILD)

# The p+ tap and n-well ring types, each around its own occupant
$(BUILD)/gds/guard_ring_ptap.gds $(BUILD)/spice/guard_ring_ptap.spice &: tests/cases/ring_ptap.toml $(SOURCES)
	$(PYTHON) -m ensemble_loops guard_ring $< --name guard_ring_ptap --out $(BUILD)

$(BUILD)/gds/guard_ring_nwell.gds $(BUILD)/spice/guard_ring_nwell.spice &: tests/cases/ring_nwell.toml $(SOURCES)
	$(PYTHON) -m ensemble_loops guard_ring $< --name guard_ring_nwell --out $(BUILD)

# Three p-well holes of unequal sizes in one deep n-well
$(BUILD)/gds/guard_ring_shared.gds $(BUILD)/spice/guard_ring_shared.spice &: tests/cases/ring_shared.toml $(SOURCES)
	$(PYTHON) -m ensemble_loops guard_ring $< --name guard_ring_shared --out $(BUILD)

# A mirror of two legs, signed off beside the block's single leg
$(BUILD)/gds/cascode_mirror_one_to_two.gds $(BUILD)/spice/cascode_mirror_one_to_two.spice &: tests/cases/mirror_one_to_two.toml $(SOURCES)
	$(PYTHON) -m ensemble_loops cascode_mirror $< --name cascode_mirror_one_to_two --out $(BUILD)

# A 4-bit DAC of other units, signed off beside the block's
$(BUILD)/gds/trim_dac_small.gds $(BUILD)/spice/trim_dac_small.spice &: tests/cases/dac_small.toml $(SOURCES)
	$(PYTHON) -m ensemble_loops trim_dac $< --name trim_dac_small --out $(BUILD)

# The output array with a shorter base leg, whose rows end in extra dummies
$(BUILD)/gds/trim_dac_padded.gds $(BUILD)/spice/trim_dac_padded.spice &: tests/cases/dac_padded.toml $(SOURCES)
	$(PYTHON) -m ensemble_loops trim_dac $< --name trim_dac_padded --out $(BUILD)

# The block's output array with the input cascode's drain on its own port M
$(BUILD)/gds/trim_dac_buffered.gds $(BUILD)/spice/trim_dac_buffered.spice &: tests/cases/dac_buffered.toml $(SOURCES)
	$(PYTHON) -m ensemble_loops trim_dac $< --name trim_dac_buffered --out $(BUILD)

# -----------------------------------------------------------------------------
# Whole block, from the design that writes its schematic
# -----------------------------------------------------------------------------

$(BUILD)/gds/muldiv.gds: $(SOURCES)
	$(PYTHON) -m ensemble_loops.muldiv.layout.block --out $(BUILD)

# -----------------------------------------------------------------------------
# Rings of every built primitive
# -----------------------------------------------------------------------------

rings: views $(BUILD)/gds/muldiv.gds
	$(PYTHON) -m ensemble_loops.flow.ring_check $(foreach cell,$(PRIMITIVES) $(EXTRA_CELLS),$(BUILD)/gds/$(cell).gds) \
	    $(BUILD)/gds/muldiv.gds

# -----------------------------------------------------------------------------
# HVI over the diffusion and taps of every built primitive
# -----------------------------------------------------------------------------

hvi: views $(BUILD)/gds/muldiv.gds
	$(PYTHON) -m ensemble_loops.flow.hvi_check $(foreach cell,$(PRIMITIVES) $(EXTRA_CELLS),$(BUILD)/gds/$(cell).gds) \
	    $(BUILD)/gds/muldiv.gds

# -----------------------------------------------------------------------------
# Centroids of the unit arrays, from the drawing
# -----------------------------------------------------------------------------

ARRAYS := trim_dac trim_dac_small trim_dac_padded trim_dac_buffered cascode_mirror \
          cascode_mirror_one_to_two

centroids: views
	$(PYTHON) -m ensemble_loops.flow.centroid_check --net G --net Q \
	    $(foreach cell,$(ARRAYS),$(BUILD)/gds/$(cell).gds)

# -----------------------------------------------------------------------------
# Datasheet pictures
# -----------------------------------------------------------------------------

pictures: doc/muldiv.png doc/translinear_quad.png doc/guard_ring.png doc/guard_ring_ptap.png doc/guard_ring_nwell.png \
          doc/guard_ring_shared.png \
          doc/cascode_mirror.png doc/cascode_mirror_one_to_two.png doc/trim_dac.png

doc/%.png: $(BUILD)/gds/%.gds ensemble_loops/flow/render.py
	$(PYTHON) -m ensemble_loops.flow.render $< $@

# -----------------------------------------------------------------------------
# Hand sizing datasheet, from the kit's curves
# -----------------------------------------------------------------------------

sizing: doc/sizing.md

doc/sizing.md: $(SOURCES) signoff/muldiv.limits.toml
	$(PYTHON) -m ensemble_loops.muldiv.sizing --doc $@

# -----------------------------------------------------------------------------
# Schematics and quad parameters from the sizing, the block's netlist from xschem
# -----------------------------------------------------------------------------

schematics: $(foreach cell,$(CELLS_SCH),schematics/$(cell).sch)

# The sizing writes the layout parameters of the quad and the output array
# beside the schematics, so both views take one set of sizes. The schematics
# carry no lumped wiring, because they are the block's LVS reference.
$(foreach cell,$(CELLS_SCH),schematics/$(cell).sch) params/translinear_quad.toml params/trim_dac.toml &: $(SOURCES)
	$(PYTHON) -m ensemble_loops.muldiv.schematic --out schematics --params params

netlists: $(BUILD)/spice/muldiv.spice

# The LVS netlist makes the top cell a subcircuit, which the benches include.
$(BUILD)/spice/muldiv.spice: $(foreach cell,$(CELLS_SCH),schematics/$(cell).sch)
	mkdir -p $(BUILD)/spice
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --preinit "set lvs_netlist 1" \
	    --tcl "append XSCHEM_LIBRARY_PATH :$(CURDIR)/schematics" \
	    -o $(CURDIR)/$(BUILD)/spice schematics/muldiv.sch
	test -s $@ && grep -q "^.subckt muldiv " $@

# -----------------------------------------------------------------------------
# Lumped wiring of the drawn cells, from their extraction
# -----------------------------------------------------------------------------

.PHONY: wiring

# params/wiring.toml is committed and left out of all. The margin study ran
# the schematic with it (--wiring), before the block was drawn and extracted.
wiring: views
	$(PYTHON) -m ensemble_loops.muldiv.wiring --out params/wiring.toml --build $(BUILD)

# -----------------------------------------------------------------------------
# Testbench decks
# -----------------------------------------------------------------------------

benches: $(foreach bench,$(BENCHES),$(BUILD)/benches/$(bench).spice)

# split_files keeps every cell out of the deck, so the block that signoff
# supplies, schematic or extracted, is the only one.
$(BUILD)/benches/%.spice: benches/%.sch schematics/muldiv.sym
	rm -rf $(BUILD)/benches/$*.d
	mkdir -p $(BUILD)/benches/$*.d
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl "append XSCHEM_LIBRARY_PATH :$(CURDIR)/schematics; set split_files 1" \
	    -o $(CURDIR)/$(BUILD)/benches/$*.d $<
	grep -q "^xdut .* muldiv$$" $(BUILD)/benches/$*.d/$*.spice
	mv $(BUILD)/benches/$*.d/$*.spice $@
	rm -rf $(BUILD)/benches/$*.d

# -----------------------------------------------------------------------------
# Whole check: unit tests, build, ring, HVI and centroid checks, sign-off, tests of its output, pending list
# -----------------------------------------------------------------------------

# Each step waits for the one before, so the tests after the sign-off read
# this run and never an older one.
test:
	$(MAKE) unit
	$(MAKE) views netlists benches
	$(MAKE) rings
	$(MAKE) hvi
	$(MAKE) centroids
	$(MAKE) signoff
	$(MAKE) agreement
	@echo; echo "signoff/pending:"; cat signoff/pending

unit:
	$(PYTHON) -m pytest -q -m "not after_signoff" tests

# A failing verdict prints the pending list before make stops, and keeps its
# exit status.
signoff: views netlists benches
	$(SIGNOFF) run signoff/muldiv.toml || { status=$$?; \
	    echo; echo "signoff/pending:"; cat signoff/pending; exit $$status; }

# The calibration's Monte Carlo against the mismatch model, from the run above
agreement:
	$(PYTHON) -m pytest -q -s -rxX -m after_signoff tests

pending:
	@cat signoff/pending

clean:
	rm -rf $(BUILD)

