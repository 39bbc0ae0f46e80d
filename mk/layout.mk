# drawn first integrator: kit devices from Magic's generators, placed and wired by layout/frontend.py

PYTHON     ?= python3
LAYOUT_DIR := build/layout
LAYOUT_GDS := $(LAYOUT_DIR)/arlem_frontend.gds

.PHONY: layout layout-png

# always redrawn, so that a patched copy of the script is the one drawn
layout:
	$(PYTHON) layout/frontend.py --gds $(LAYOUT_GDS) --work $(LAYOUT_DIR)

layout-png: layout
	klayout -zz -r layout/plot.py -rd gds=$(LAYOUT_GDS) -rd png=doc/layout.png
