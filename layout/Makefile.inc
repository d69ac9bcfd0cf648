# Column slice layout and its own rule checks

KLAYOUT ?= klayout
KIT_KLAYOUT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout rules layout-plot

layout: build/layout/colslice.gds

# Draw the slice with the kit's PCells
build/layout/colslice.gds: layout/colslice.py layout/kit_layers.py
	@test -n "$(PDK_ROOT)" || { echo "layout: PDK_ROOT is not set"; exit 1; }
	@mkdir -p build/layout
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -r layout/colslice.py

# Latch-up tie distance and wide-metal spacing, in KLayout's own Python
rules: build/layout/colslice.gds
	$(KLAYOUT) -b -r layout/rules.py -rd gds=build/layout/colslice.gds

# Picture of the slice for the documents
layout-plot: build/layout/colslice.gds
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -r layout/plot_layout.py
