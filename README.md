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
every corner within the 4 ns strobe, with and without mismatch. The read energy is over
its limit, and the lowest bitline of a read falls below its bound at the slow corners. The
trim procedure, the real-number model, the logic bench and the sequencer's flow are still
to come. The open items are listed in `signoff/pending`.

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

| Row | Limit | Figure | Status |
|---|---|---|---|
| Whole macro, 256 bits written and read at tt (`function_typical`) | 256 | 256 | met |
| Short pattern at every corner (`function_corners`) | 32 | 32 at each | met |
| Read access, clock to the last Q bit (`read_access`) | 4.0 ns | 1.50 (ff) to 3.37 ns (ss) | met |
| Read access, stretch | 3.0 ns | 3.37 ns (ss) | missed at ss |
| Bitline split at sense enable (`bitline_split`) | 75 mV | 384 (ff) to 433 mV | met with code 2 |
| Sense amplifier offset sigma, 30 samples at tt (`sense_offset`) | 15 mV | 9.9 (0.3 V), 6.0 (0.45 V), 6.2 (0.6 V), 8.3 (0.9 V), 12.8 mV (1.2 V) | met on the schematic |
| Offset, stretch | 8 mV | 12.8 mV (1.2 V) | missed at 0.3, 0.9 and 1.2 V |
| Read SNM (`read_snm`) | 150 mV | 183 (fs) to 257 mV (sf) | met |
| Twenty write and read cycles on the critical row and column (`write_read_cycles`) | 20 | 20 at each | met |
| Standby current at ff (`standby_current`) | 1 uA | 0.56 uA | met |
| Read energy at tt (`read_energy`) | 6 pJ | 7.86 pJ | missed, pending |
| Trim step, least and largest (`trim_step_min`, `trim_step_max`) | 40 to 60 mV | 46.6 and 58.8 mV | met |
| Model agreement, logic bench, flow | | not built | pending |

Rows of the design review (table in the design review document), every corner unless named:

| Row | Bound | Figure |
|---|---|---|
| Q kept through a write (`write_keeps_q`) | 16 bits | 16 |
| Read right after a write, D at the complement (`read_after_write`) | 16 bits | 16 |
| Precharge returns after the wordline and WEN of a write (`precharge_after_write`) | 0 ps or more | 326 (sf) to 464 ps |
| Far wordline falls after SAE_WL (`sae_closes_wordline`) | 150 ps | 65 (ff) to 149 ps (ss) |
| Lowest bitline in a read (`bitline_floor`) | 0.6 V | 0.539 (ss), 0.540 (fs) and 0.572 (sf) to 0.708 V (pending) |
| Deselected wordline peak, 0000 and 1111 alternating (`deselected_wordline`) | 0.2 V | 0.0004 to 0.0007 V |
| Q bits crossing mid-rail when one word is read twice (`same_data_read`) | 0 | 0 |
| Whole macro with mismatch, 3 samples at tt and ss (`read_mismatch`) | 0 bits | 0 |
| The same, Q crossings on a repeated read (`same_data_read_mismatch`) | 0 | 0 |
| Far wordline peak at code 0 (`wordline_peak`) | 0.9 VDD | 1.022 to 1.047 VDD |
| SAE_WL after the far wordline's 90% point (`wordline_settled`) | 0 ps | 31.5 (ff) to 164.5 ps |
| SAE and SAE_N after the row has closed (`sense_after_close`) | 0 ps | 141.2 (ff) to 310.7 ps |
| Split at code 2 (`code2_split`) | 75 mV | 386 (fs) to 424 mV |
| Slice reads at 0.3, 0.45 and 0.6 V common mode, tt and ss (`low_common_mode_read`) | 6 | 6 at each |
| Drawn slice alone, writes and reads at tt, ss and ff (`slice_write_read`) | 4 | 4 at each |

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
command benches of the sign-off):

    make logic
    make flow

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
| `trim/` | The trim code table, read through the corner parameter `trim_row` |
| `layout/` | The column slice in KLayout Python, the project's rule script (LU.b and wide-metal spacing) and the layout plot |
| `benches/` | ngspice decks; the macro decks are written by `benches/make_decks.py` |
| `scripts/` | The offset budget, the column loads of the extracted slice, the CPU table, the datasheet's row table and its plots |
| `simtrimsram/` | Python product code: raw-file reader, offset bisection, bitline split, read SNM, and the runner of bench decks side by side |
| `signoff/` | The configuration, the locked limits, the pending list, the crossing corners for `make crossings` and the sweeps |
| `tests/` | pytest cases, `tests/cases/` for inputs written here, `tests/faults/` for the planted faults |
| `doc/` | Design review table, design notes, CPU time |

The raw-file reader is the project's own (`simtrimsram/rawfile.py`, on NumPy). The PyPI
package spicelib (1.6.4, `RawRead`) was tried first. It reads ngspice's binary and ASCII
transient files correctly and stops on a truncated file, but a garbled header gave a bare
`KeyError` or `ValueError`, an empty file gave no traces and no error, and a corrupted
`Flags` line was accepted. It also brings in matplotlib, SciPy and psutil, which nothing
else here needs. The own reader checks every header line, the counts and flags, the
variable list and the length of the data, and raises `RawFileError` with the file name and
line number.
