# sram16x16 build

PYTHON ?= python3
SIGNOFF ?= signoff
export PDK := ihp-sg13g2

LEAF_CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(LEAF_CELLS)))
DECKS := pattern_full_1 pattern_full_2 pattern_full_3 pattern_full_4 pattern read read_mismatch cycles trim_step wordline standby lowcm energy pattern_short_high pattern_short_low

.PHONY: all netlists check-decks test signoff check typical offset-budget energy crossings clock-times offset-sweep lowcm-samples trim-splits plots input-timing clean

all: netlists check-sequencer check-decks layout rules

include rtl/Makefile.inc
include layout/Makefile.inc
include flow/Makefile.inc
include model/Makefile.inc
include trim/Makefile.inc

# Netlist the leaf schematics
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc xschem/netlist.sh
	xschem/netlist.sh $*

# Compare the committed decks with fresh ones
check-decks:
	@mkdir -p build/decks
	$(PYTHON) benches/make_decks.py --out build/decks $(DECKS)
	@for deck in $(DECKS); do \
		diff -q benches/$$deck.sp build/decks/$$deck.sp >/dev/null \
		|| { echo "check-decks: benches/$$deck.sp is stale, run benches/make_decks.py"; exit 1; }; \
	done
	@echo "check-decks: committed decks match benches/make_decks.py"

# Python tests
test:
	$(PYTHON) -m pytest

# Sign-off of every configuration, then the open items
signoff: all
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		echo "signoff run $$config"; $(SIGNOFF) run $$config || status=1; \
	done; echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# Everything CI runs
check: all test signoff

# Typical write and read of the whole macro
typical: all
	$(SIGNOFF) sim signoff/sram16x16.toml pattern --corner tt

# Read energy by block at tt, for its design note
energy: all
	$(SIGNOFF) sim signoff/sram16x16.toml energy --corner tt

# Offset budget of the sense amplifier, for its design note
offset-budget: netlists
	$(PYTHON) scripts/offset_budget.py --out build/offset_budget.rst

# Pattern at the least clock-high and clock-low times, at ss and sf, outside CI
clock-times: all
	@for corner in ss sf; do \
		for bench in pattern_short_high pattern_short_low; do \
			$(SIGNOFF) sim signoff/sram16x16.toml $$bench --corner $$corner \
				--out build/clock-times/$$bench-$$corner || exit 1; \
		done; \
	done

# Shortest bench of each block at the crossing corners, outside CI
CROSSINGS := ss_cold ff_low ff_cold ff_wcs ss_bcs
crossings: all
	@for corner in $(CROSSINGS); do \
		for bench in wordline lowcm; do \
			$(SIGNOFF) sim signoff/crossings/sram16x16.toml $$bench --corner $$corner \
				--out build/crossings/sram16x16-$$bench-$$corner || exit 1; \
		done; \
		$(SIGNOFF) sim signoff/crossings/colslice.toml write_read --corner $$corner \
			--out build/crossings/colslice-write_read-$$corner || exit 1; \
	done

# Offset sigma over a fine common-mode grid, 30 samples at tt, outside CI
offset-sweep: all
	$(SIGNOFF) sim signoff/sweeps/sram16x16.toml offset --corner tt --samples 30 -j 2 --out build/sweeps/offset

# Low common-mode slice reads on 30 mismatch samples at tt, outside CI
lowcm-samples: all
	$(SIGNOFF) sim signoff/sweeps/sram16x16.toml lowcm --corner tt --samples 30 -j 2 --out build/sweeps/lowcm

# Split at SAE for every trim code at the five corners, outside CI
trim-splits: all
	$(SIGNOFF) sim signoff/sram16x16.toml trim_step --corner tt,ss,ff,sf,fs -j 1 --out build/sweeps/trim_step

# Setup and hold of A, D, WE and EN at the five corners, outside CI
input-timing: all
	$(SIGNOFF) sim signoff/sram16x16.toml input_timing --corner tt,ss,ff,sf,fs -j 3 --out build/input-timing

# Datasheet plots from the last sign-off run and the sweeps above
plots:
	$(PYTHON) -m pip install -q -r requirements-plots.txt
	$(PYTHON) scripts/plots.py --signoff build/signoff/sram16x16/spec/values.csv \
		--sweep build/sweeps/offset/spec/values.csv --trim build/sweeps/trim_step/spec/trim_step \
		--run "$(RUN)"

clean:
	rm -rf build
