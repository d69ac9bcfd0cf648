# simtrimsram

simtrimsram is a 16-word by 16-bit SRAM hard macro for IHP SG13G2 at 1.2 V (1.08 to 1.32 V,
0 to 85 C), built as the data buffer of a wearable biosignal recorder. Every column senses
with a rail-to-rail dynamic comparator that merges a cross-coupled NAND3 stage and a
cross-coupled NOR3 stage into one dual-input SR latch, after *Fully Synthesizable,
Rail-to-Rail Dynamic Voltage Comparator for Operation down to 0.3V* (Aiello, Crovetto and
Alioto, ISCAS 2018, Section III). Sense enable is timed by a replica bitline with a 3-bit
trim, so a production trim can trade access time against the sense amplifier offset of
each die.

This is a first cut. Every block exists as transistors and the whole macro writes and
reads at typical, but no block is drawn yet, and the trim procedure, the real-number
model, the logic bench and the sequencer's flow are still to come. The open items are
listed in `signoff/pending`.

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

RESULTS_TABLE

## Using it

You need the IHP SG13G2 kit in `$PDK_ROOT`, ngspice, xschem, Yosys and Python 3.11, and
`signoff`, the project's sign-off tool (`signoff help` explains it). Only a run whose last
line reads SIGNOFF PASS is signed off. Until the items in `signoff/pending` are closed, the
verdict is SIGNOFF OPEN at best.

Set up and run a typical write and read of the whole macro (the `pattern` bench at tt):

    make typical

Run the tests, which is what CI runs (build from source, pytest, then `signoff run` on
every configuration in `signoff/`):

    .ci/run

## Layout of the sources

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells as schematics, netlisted by `xschem/netlist.sh` into `build/xschem/` |
| `spice/` | Hand-written blocks (`colslice`, `row_decoder`, `sae_gen`, `sram16x16`) and the generated `sequencer.spice` |
| `rtl/` | The sequencer in SystemVerilog, its Yosys script and the converter to SPICE |
| `trim/` | The trim code table, read through the corner parameter `trim_row` |
| `benches/` | ngspice decks; the macro decks are written by `benches/make_decks.py` |
| `simtrimsram/` | Python product code: raw-file reader, offset bisection, bitline split, read SNM |
| `signoff/` | The configuration, the locked limits and the pending list |
| `tests/` | pytest cases, `tests/cases/` for inputs written here |
| `doc/` | Design review table, design notes, CPU time |

The raw-file reader is the project's own (`simtrimsram/rawfile.py`, on NumPy). The PyPI
package spicelib (1.6.4, `RawRead`) was tried first. It reads ngspice's binary and ASCII
transient files correctly and stops on a truncated file, but a garbled header gave a bare
`KeyError` or `ValueError`, an empty file gave no traces and no error, and a corrupted
`Flags` line was accepted. It also brings in matplotlib, SciPy and psutil, which nothing
else here needs. The own reader checks every header line, the counts and flags, the
variable list and the length of the data, and raises `RawFileError` with the file name and
line number.
