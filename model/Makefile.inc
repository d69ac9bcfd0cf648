# Real-number model: agreement at tt and the trim table

PYTHON ?= python3
SIGNOFF ?= signoff
TRIM_CORNERS := tt ss ff sf fs

.PHONY: model-agreement trim-table trim-dies

# Model against one transistor read at tt
model-agreement: all
	$(SIGNOFF) sim signoff/sram16x16.toml model --corner tt --out build/model-agreement

# Trim on the model at every process, then the table the transistor benches read
trim-table: all
	@rm -rf build/trim-table
	@for corner in $(TRIM_CORNERS); do \
		$(SIGNOFF) sim signoff/sram16x16.toml trim --corner $$corner --out build/trim-table/$$corner || exit 1; \
	done
	$(PYTHON) -m simtrimsram.model table build/trim-table --output trim/codes.spice

# First clean codes of 30 fixed-seed model dies at tt, from the trim table's tt run
trim-dies:
	$(PYTHON) -m simtrimsram.model dies build/trim-table/tt --count 30
