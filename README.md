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
OpenROAD flow. The read energy is over its limit. Of the project's own rows, the split at
trim code 0, the lowest bitline of a read at fs and the drawn slice's trip point at tt
miss their bounds. The open items are listed in `signoff/pending`, and the datasheet is
`doc/datasheet.rst`.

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

All figures below come from the sign-off run of commit 8462123 by `.ci/run` on a clean
clone (tt 1.2 V 27 C, ss 1.08 V 85 C, ff 1.32 V 85 C, sf 1.08 V 0 C, fs 1.08 V 85 C), and
the table is written by `scripts/datasheet_rows.py` from that run, as in the datasheet. The
column slice is simulated as extracted from its drawn layout inside the schematic macro,
the sense amplifier's offset comes from the extraction of the amplifier as drawn in the
slice, with the column's loads, and the read rows use the trim table's code 2, which the
trim on the model picked at every process. sense_offset is run at tt only, and
offset_at_vdd at ss and ff with the common mode at VDD only.

<!-- rows from scripts/datasheet_rows.py -->
| Row | Limit | Worst (where) | Range | Status | Source |
|---|---|---|---|---|---|
| `function_typical`: whole macro: every word written and read back, checkerboard | at least 256 bits | 256 bits (tt) |  | met | schematic macro, extracted slice |
| `function_corners`: whole macro: two words of opposite data written and read back | at least 32 bits | 32 bits (tt) | 32 to 32 bits | met | schematic macro, extracted slice |
| `read_access`: clock to data out, trimmed code, extracted column slice | at most 4 ns | 3.069 ns (ss) | 1.372 to 3.069 ns | met | schematic macro, extracted slice |
| `read_access_stretch`: clock to data out, trimmed code, extracted column slice | at most 3 ns | 3.069 ns (ss) | 1.372 to 3.069 ns | missed (stretch) | schematic macro, extracted slice |
| `sense_offset`: sense amplifier input offset, untrimmed, bitline common mode 0.3 V to VDD, extracted | at most 15 mV | 11.64 mV (tt vcm=0.3, sigma of 30 samples) | 5.602 to 11.64 mV | met | extracted sense amplifier on the slice's loads |
| `sense_offset_stretch`: sense amplifier input offset, untrimmed, bitline common mode 0.3 V to VDD, extracted | at most 8 mV | 11.64 mV (tt vcm=0.3, sigma of 30 samples) | 5.602 to 11.64 mV | missed (stretch) | extracted sense amplifier on the slice's loads |
| `bitline_split`: bitline split at sense enable, trimmed code, extracted column slice | at least 75 mV | 321.6 mV (sf) | 321.6 to 382.6 mV | met | schematic macro, extracted slice |
| `read_snm`: bitcell read static noise margin, schematic | at least 150 mV | 183.2 mV (fs) | 183.2 to 257.1 mV | met | bitcell schematic |
| `write_read_cycles`: twenty write/read cycles on the critical row and column, the rest as loads | at least 20 reads | 20 reads (tt) | 20 to 20 reads | met | critical row and column, extracted slice |
| `standby_current`: bitcells plus precharge, idle | at most 1 uA | 0.5618 uA (ff) |  | met | schematic bitcells and precharge |
| `read_energy`: one 16-bit read cycle from the supply | at most 6 pJ | 8.691 pJ (tt) |  | missed | schematic macro, extracted slice |
| `trim_step_min`: least bitline split added by one trim step | at least 40 mV | 46.3 mV (tt) |  | met | critical row and column, extracted slice |
| `trim_step_max`: largest bitline split added by one trim step | at most 60 mV | 56.24 mV (tt) |  | met | critical row and column, extracted slice |
| `model_agreement`: model access time against the transistors | at most 15 % | 7.851 % (tt) |  | met | real-number model against the critical row and column |
| `sequencer_bench`: sequencer against the model in Icarus, reset test included | at most 0 tests | 0 tests (tt) |  | met | sequencer RTL in Icarus against a cycle model |
| `sequencer_setup_slack`: worst setup slack of slow and fast corners, 5% derate | at least 0 ns | 2.761 ns (tt) |  | met | sequencer through the OpenROAD flow |
| `sequencer_hold_slack`: worst hold slack of slow and fast corners, 5% derate | at least 0 ns | 0.1169 ns (tt) |  | met | sequencer through the OpenROAD flow |
| `sequencer_route_violations`: detailed-route violations | at most 0 violations | 0 violations (tt) |  | met | sequencer through the OpenROAD flow |
| `write_keeps_q`: Q still holds the last read word at the end of the following write | at least 16 bits | 16 bits (tt) | 16 to 16 bits | met | schematic macro, extracted slice |
| `read_after_write`: a word read in the cycle right after it is written, with D held at its complement in the read | at least 16 bits | 16 bits (tt) | 16 to 16 bits | met | schematic macro, extracted slice |
| `precharge_after_write`: the precharge returns after the wordline and WEN of a write have fallen | at least 0 ps | 411.1 ps (ff) | 411.1 to 634.5 ps | met | schematic macro, extracted slice |
| `sae_closes_wordline`: SAE rising to the far wordline falling, one gate | at most 150 ps | 101.1 ps (ss) | 45.66 to 101.1 ps | met | schematic macro, extracted slice |
| `bitline_floor`: lowest bitline of the critical column in a read, so the read stops at the sensed split | at least 0.6 V | 0.5797 V (fs) | 0.5797 to 0.7306 V | missed | schematic macro, extracted slice |
| `deselected_wordline`: peak of the deselected wordline when addresses 0000 and 1111 alternate with opposite data | at most 0.2 V | 0.004468 V (ff) | 0.002437 to 0.004468 V | met | schematic macro, extracted slice |
| `same_data_read`: Q bits that cross mid-rail when the same word is read twice | at most 0 bits | 0 bits (tt) | 0 to 0 bits | met | schematic macro, extracted slice |
| `read_mismatch`: whole macro with mismatch: a word and its complement read, so every column reads a 0 and a 1 | at most 0 bits | 0 bits (tt sample 1) | 0 to 0 bits | met | schematic macro, extracted slice, mismatch |
| `same_data_read_mismatch`: Q bits that cross mid-rail when the same word is read twice, whole macro with mismatch | at most 0 bits | 0 bits (tt sample 1) | 0 to 0 bits | met | schematic macro, extracted slice, mismatch |
| `wordline_peak`: peak of the far selected wordline at code 0, as a fraction of VDD | at least 0.9 VDD | 0.9961 VDD (ff) | 0.9961 to 1.004 VDD | met | critical row and column, extracted slice |
| `wordline_settled`: SAE_WL rising after the far wordline's 90% point at code 0 | at least 0 ps | 53.18 ps (ff) | 53.18 to 140.1 ps | met | critical row and column, extracted slice |
| `sense_after_close`: SAE and SAE_N start to move after the far wordline has fallen below 10% of VDD, codes 0 and 2 | at least 0 ps | 117.9 ps (ff) | 117.9 to 267.6 ps | met | critical row and column, extracted slice |
| `code2_split`: bitline split at SAE with the trim pins at code 2, the lowest code the trim returns | at least 75 mV | 321.1 mV (sf) | 321.1 to 395.8 mV | met | critical row and column, extracted slice |
| `low_common_mode_read`: slice reads at 0.3, 0.45 and 0.6 V common mode with a 75 mV split, both signs, real PRE_N and SAE | at least 6 reads | 6 reads (tt) | 6 to 6 reads | met | extracted slice with the sense-enable generator |
| `code0_split`: bitline split at SAE with the trim pins at code 0, so that a die with little offset can trim below code 2 | at most 200 mV | 277.4 mV (tt) |  | missed | critical row and column, extracted slice |
| `offset_at_vdd`: sense amplifier input offset, untrimmed, bitline common mode at the corner's own VDD | at most 15 mV | 8.849 mV (ff, sigma of 30 samples) | 7.793 to 8.849 mV | met | extracted sense amplifier on the slice's loads |
| `offset_nominal`: worst trip point of the extracted slice without mismatch over bitline common modes 0.3, 0.45, 0.6, 0.9 and 1.2 V | at most 5 mV | 7.614 mV (tt) | 4.79 to 7.614 mV | missed | extracted slice, no mismatch |
<!-- end of rows -->

The drawn column slice measures 35.67 by 160.91 um (5740 um2) with zero DRC errors and an
LVS match (colslice SIGNOFF PASS in the same run). The sign-off of the macro ended SIGNOFF
OPEN, with only the rows of `signoff/pending` failing, and both planted faults of its
configuration were caught. The whole of `.ci/run` took 30.0 minutes on 8 cores and 210
CPU-minutes by the shell's time, over the plan's budget of 150 (`doc/cpu_time.rst`); a
2-core machine would take about 105 minutes. The design notes record the runs outside CI
with the run that made each, and name the ones last made before the current sense timing
and amplifier.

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
the model at every process and write the trim table from it, trim 30 fixed-seed dies of
the model fitted at tt (after `make trim-table`), and run the trim and the 256-bit March
C- pattern on the transistors at tt (one to two hours of one core each):

    make model-agreement
    make trim-table
    make trim-dies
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
