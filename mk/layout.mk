# Drawn block targets
# Each drawn block has a layout script, layout/CELL.py, that writes build/gds/CELL.gds. Magic's
# extraction of it (signoff extract) lands in build/extracted/CELL.spice, and the netlist that
# the sign-off simulates, with the fingers of each schematic device merged, in
# build/merged/CELL.spice.

DRAWN      := faglo_core faglo_dac faglo_comparator faglo_level_up faglo_bias faglo_hold
LAYOUT_GDS := $(DRAWN:%=build/gds/%.gds)
MERGED     := $(DRAWN:%=build/merged/%.spice)
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: layout layout-png
.PRECIOUS: build/gds/%.gds build/extracted/%.spice

layout: $(MERGED)

# Draw a block with the kit's PCells
# Each build gets a temporary folder of its own, because the kit's PCell library writes and
# removes a preprocessed module of a fixed name there, and two layout faults may build at once.
build/gds/%.gds: layout/%.py layout/draw.py
	scratch=$$(mktemp -d) && TMPDIR=$$scratch $(PYTHON_EXE) layout/$*.py $@; \
	status=$$?; rm -rf $$scratch; exit $$status

# Extract it with Magic, matched to the schematic
build/extracted/%.spice: build/gds/%.gds $(wildcard spice/*.spice)
	signoff extract mk/extract.toml $*

# Merge the fingers of each schematic device
build/merged/%.spice: build/extracted/%.spice scripts/merge_fingers.py
	python3 scripts/merge_fingers.py spice/$*.spice $* $< $@

# Render each drawn block for the documentation
layout-png: $(LAYOUT_GDS) layout/render.py
	for gds in $(LAYOUT_GDS); do \
	    cell=$$(basename $$gds .gds); \
	    $(PYTHON_EXE) layout/render.py $$gds doc/$${cell}_layout.png || exit 1; \
	done
