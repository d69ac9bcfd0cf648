# Column slice layout and its own rule checks

KLAYOUT ?= klayout
KIT_KLAYOUT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
SENSE_AMP_SCH ?= xschem/sense_amp.sch

.PHONY: layout rules layout-plot

layout: build/layout/colslice.gds

# Draw the slice and its amplifier with the kit's PCells, at the amplifier schematic's sizes
build/layout/colslice.gds: layout/colslice.py layout/kit_layers.py $(SENSE_AMP_SCH)
	@test -n "$(PDK_ROOT)" || { echo "layout: PDK_ROOT is not set"; exit 1; }
	@mkdir -p build/layout
	SENSE_AMP_SCH=$(SENSE_AMP_SCH) KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -r layout/colslice.py

# Latch-up tie distance and wide-metal spacing, in KLayout's own Python
rules: build/layout/colslice.gds
	$(KLAYOUT) -b -r layout/rules.py -rd gds=build/layout/colslice.gds

# Picture of the slice for the documents
layout-plot: build/layout/colslice.gds
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -r layout/plot_layout.py
