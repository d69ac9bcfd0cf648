Read disturb by kickback
========================

After the NAND3 input devices were moved next to the stage outputs, the read bench at tt
read word 15 right once and then read it inverted in the next cycle. Word 0 did the same.
The single reads of the pattern benches all passed, so only the read of the same word
twice showed it.

Cause: as a NAND3 output falls, the input device's gate charge pulls its bitline down by
up to 400 mV, and the losing side is pulled up, so the bitlines swap. SAE reached the sense
amplifiers and the wordline drivers at the same time, and the wordline took about 75 ps
to close, so the open row was written with the swapped bitlines.

Fix: ``sae_gen`` drives the wordlines from an earlier tap (SAE_WL), and SAE and SAE_N reach
the sense amplifiers two stages later. The row is closed before the comparator moves, and
the same-data read of the read bench now shows no Q bit crossing mid-rail.
