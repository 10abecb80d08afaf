# Drawn core targets

LAYOUT_GDS := build/gds/faglo_core.gds
LAYOUT_PNG := doc/faglo_core_layout.png
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: layout layout-png

layout: $(LAYOUT_GDS)

# Draw the core with the kit's PCells
$(LAYOUT_GDS): layout/faglo_core.py mk/layout.mk
	$(PYTHON_EXE) layout/faglo_core.py $@

# Render the core for the documentation
layout-png: $(LAYOUT_GDS) layout/render.py
	$(PYTHON_EXE) layout/render.py $(LAYOUT_GDS) $(LAYOUT_PNG)
