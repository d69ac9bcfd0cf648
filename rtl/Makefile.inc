# Sequencer gate netlist and SPICE view

PYTHON ?= python3
YOSYS ?= yosys

SEQUENCER_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
SEQUENCER_PORTS := CLK RST_N EN WE A[3:0] D[15:0] SAE PRE_N WL_EN RD WEN A_Q[3:0] D_Q[15:0]

.PHONY: sequencer check-sequencer

sequencer: build/rtl/sequencer_gates.v spice/sequencer.spice

# Synthesise to kit cells
build/rtl/sequencer_gates.v: rtl/sequencer.sv rtl/synth.tcl
	@test -n "$(PDK_ROOT)" || { echo "sequencer: PDK_ROOT is not set"; exit 1; }
	@mkdir -p build/rtl
	@echo "sequencer: synthesising rtl/sequencer.sv"
	TMPDIR=/tmp $(YOSYS) -q -l build/rtl/sequencer_synth.log -c rtl/synth.tcl

# Convert to SPICE
spice/sequencer.spice: build/rtl/sequencer_gates.v rtl/gates_to_spice.py
	$(PYTHON) rtl/gates_to_spice.py $< --cells $(SEQUENCER_CELLS) \
		--top sequencer --ports '$(SEQUENCER_PORTS)' --output $@

# Compare the committed view with a fresh one
check-sequencer: build/rtl/sequencer_gates.v
	@test -f spice/sequencer.spice || { echo "check-sequencer: spice/sequencer.spice is missing"; exit 1; }
	$(PYTHON) rtl/gates_to_spice.py $< --cells $(SEQUENCER_CELLS) \
		--top sequencer --ports '$(SEQUENCER_PORTS)' --output build/rtl/sequencer_fresh.spice
	@diff -u spice/sequencer.spice build/rtl/sequencer_fresh.spice \
		&& echo "check-sequencer: spice/sequencer.spice matches rtl/sequencer.sv" \
		|| { echo "check-sequencer: spice/sequencer.spice is stale, run 'make sequencer'"; exit 1; }
