# simtrimsram

simtrimsram is a 16-word by 16-bit SRAM hard macro for IHP SG13G2 at 1.2 V (1.08 to 1.32 V,
0 to 85 C), built as the data buffer of a wearable biosignal recorder. Every column senses
with a rail-to-rail dynamic comparator that merges a cross-coupled NAND3 stage and a
cross-coupled NOR3 stage into one dual-input SR latch, after *Fully Synthesizable,
Rail-to-Rail Dynamic Voltage Comparator for Operation down to 0.3V* (Aiello, Crovetto and
Alioto, ISCAS 2018, Section III). Sense enable is timed by a replica bitline with a 3-bit
trim, so a production trim can trade access time against the sense amplifier offset of
each die.

The column slice (sixteen bitcells, precharge, write driver and sense amplifier) is drawn
in KLayout Python and simulated as extracted inside the schematic macro. The macro reads at
every corner within the 4 ns strobe, with and without mismatch. A real-number
SystemVerilog model, fitted from block runs at each corner, gives the access time and the
split of a read, and the production trim in Python runs on the model and on the
transistors. The sequencer has a cocotb bench in Icarus and goes through the stock
OpenROAD flow. The read energy is over its limit, and the lowest bitline of a read falls
below its bound at the slow corners. The open items are listed in `signoff/pending`, and
the datasheet is `doc/datasheet.rst`.

## Block diagram

```
 CLK RST_N EN WE A[3:0] D[15:0]                          TRIM[2:0]
   |                                                         |
 +--------------+  PRE_N, WEN, D_Q[15:0]    +----------------------------------+
 |  sequencer   |-------------------------->| 16 x colslice                    |
 | (SystemVer., |  A_Q[3:0], WL_EN          |  16 bitcells, precharge and      |--> Q[15:0]
 |  kit cells)  |---> row_decoder ==WL=====>|  equalize, write driver,         |
 |              |          ^ SAE_WL closes  |  NAND3/NOR3 sense amplifier      |
 |              |          |   the rows     +----------------------------------+
 |              |  RD, PRE_N                          ^ SAE, SAE_N
 |              |---> sae_gen: dummy wordline, replica column, trim load, SAE pulse
 |              |<--- SAE (ends the read)
 +--------------+
```

| Pin | Direction | Function |
|---|---|---|
| CLK | input | Clock; every operation starts at its rising edge |
| RST_N | input | Asynchronous reset of the sequencer, active low |
| EN | input | Macro enable, sampled at the rising edge |
| WE | input | Write enable, sampled at the rising edge |
| A[3:0] | input | Word address |
| D[15:0] | input | Write data |
| TRIM[2:0] | input | Sense-enable delay code, static; 0 is the shortest delay |
| Q[15:0] | output | Read data, held from one read to the next |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Results

All figures below come from the sign-off run of commit 2f47f6a by `.ci/run` on a clean
clone (tt 1.2 V 27 C, ss 1.08 V 85 C, ff 1.32 V 85 C, sf 1.08 V 0 C, fs 1.08 V 85 C). The
column slice is simulated as extracted from its drawn layout inside the schematic macro;
the sense amplifier's offset comes from its schematic with the slice's loads. No figure
comes from the model yet, and the read rows use the hand-set trim code 2, not a trimmed
code.

<!-- rows from scripts/datasheet_rows.py -->
<!-- end of rows -->

The drawn column slice measures 33.35 by 152.11 um (5073 um2) with zero DRC errors and an
LVS match. The sign-off took 37.4 minutes on 8 cores and 263 CPU-minutes by the run times
of its benches, over the plan's budget of 150 (`doc/cpu_time.rst`). The crossing corners,
the least clock times and the six-sample read at tt are recorded in the design notes.

## Using it

You need the IHP SG13G2 kit in `$PDK_ROOT`, ngspice, xschem, Yosys and Python 3.11, and
`signoff`, the project's sign-off tool (`signoff help` explains it). Only a run whose last
line reads SIGNOFF PASS is signed off. Until the items in `signoff/pending` are closed, the
verdict is SIGNOFF OPEN at best.

Set up and run a typical write and read of the whole macro (the `pattern` bench at tt):

    make typical

Draw the column slice and check it with the project's own rules (`build/layout/colslice.gds`),
and make the energy of a read by block at tt:

    make layout rules
    make energy

Run the shortest bench of each block at the crossing corners, and the pattern at the least
clock-high and clock-low times at ss and sf (both outside CI, results in the design notes):

    make crossings
    make clock-times

Run the longer sweeps outside CI: the offset over a fine common-mode grid and the low
common-mode reads on 30 mismatch samples (`signoff/sweeps/sram16x16.toml`), and the split of
every trim code at the five corners. `make plots` then draws the datasheet's plots from the
last sign-off run and these sweeps, with the runs named in `RUN`:

    make offset-sweep lowcm-samples trim-splits
    make plots RUN="..."

Run the sequencer's cocotb bench in Icarus and its stock OpenROAD flow (both are also
command benches of the sign-off), and the setup and hold of the inputs at tt, ss and ff:

    make logic
    make flow
    make input-timing

Fit the real-number model and compare it with one transistor read at tt, run the trim on
the model at every process and write the trim table from it, and run the trim and the
256-bit March C- pattern on the transistors at tt (one to two hours of one core each):

    make model-agreement
    make trim-table
    make trim-transistors
    make march

Run the tests (build from source, pytest, then `signoff run` on every configuration in
`signoff/`, and print the open items). CI calls this through `.ci/run`, which first checks
the tools and installs the Python packages of `requirements.txt` in `build/venv`:

    make check

## Layout of the sources

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells as schematics, netlisted by `xschem/netlist.sh` into `build/xschem/` |
| `spice/` | Hand-written blocks (`colslice`, `row_decoder`, `sae_gen`, `sram16x16`) and the generated `sequencer.spice` |
| `rtl/` | The sequencer in SystemVerilog, its Yosys script, the converter to SPICE, scripts for its energy by cell group and its WE setup, and its cocotb bench (`rtl/tb/`) |
| `flow/` | The sequencer's flow script, configuration and constraints for the stock OpenROAD flow |
| `trim/` | The trim code table, generated by the trim on the model and read through the corner parameter `trim_row` |
| `model/` | The real-number SystemVerilog model of the macro and its testbench |
| `layout/` | The column slice in KLayout Python, the project's rule script (LU.b and wide-metal spacing) and the layout plot |
| `benches/` | ngspice decks; the macro decks are written by `benches/make_decks.py` |
| `scripts/` | The offset budget, the column loads of the extracted slice, the CPU table, the datasheet's row table and its plots |
| `simtrimsram/` | Python product code: raw-file reader, offset bisection, bitline split, read SNM, the runner of bench decks side by side, the model's fit, the trim procedure, the macro on transistors behind the trim's interface, and the input timing |
| `signoff/` | The configuration, the locked limits, the pending list, the crossing corners for `make crossings` and the sweeps |
| `tests/` | pytest cases, `tests/cases/` for inputs written here, `tests/faults/` for the planted faults |
| `doc/` | Datasheet, design review table, design notes, CPU time, plots |

The raw-file reader is the project's own (`simtrimsram/rawfile.py`, on NumPy). The PyPI
package spicelib (1.6.4, `RawRead`) was tried first. It reads ngspice's binary and ASCII
transient files correctly and stops on a truncated file, but a garbled header gave a bare
`KeyError` or `ValueError`, an empty file gave no traces and no error, and a corrupted
`Flags` line was accepted. It also brings in matplotlib, SciPy and psutil, which nothing
else here needs. The own reader checks every header line, the counts and flags, the
variable list and the length of the data, and raises `RawFileError` with the file name and
line number.
