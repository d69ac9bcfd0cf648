# Sequencer logic bench and flow

.PHONY: logic flow

# Run the cocotb bench in Icarus
logic:
	$(PYTHON) rtl/tb/run_logic.py --out build/logic

# Run the stock flow on the sequencer
flow:
	flow/run_flow.sh
