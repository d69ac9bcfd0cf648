Wordline cut while rising
=========================

At code 0 SAE_WL closed the selected row before it had risen. The far wordline peaked at
0.711 V at tt and at 0.686 V at ff, 1.32 V and 0 C, where SAE_WL crossed mid-rail 2.3 ps
after the peak. Below code 7 the split came from the rising wordline, a logic delay, while
the replica discharged under a full dummy wordline, so replica and array did not track.

Cause: the dummy wordline started from RD and the precharge release, and the rows from
WL_EN through 17 inverters. The two paths shared no stage, and the rows' path was about
400 ps longer, which was more than the replica, detector and SAE driver took at code 0.

Fix: the rows and the dummy wordline now start from one enable path in the row decoder.
A NAND2 holds both until PRE_N is high, and the dummy wordline takes its enable
(DWL_EN_N) one inverter after the NAND2, the rows twelve inverters and a NAND2 later. The
lead is set so that the far wordline is above 90% of VDD before SAE_WL at code 0 at every
corner. The wordline driver became a small NOR3 followed by two inverters, so the
wordline rises in about 30 ps and falls about 90 ps after SAE_WL at tt, which keeps the
split at code 0 small.

The lead was first built from a long-channel inverter and a MIM load. The wordline bench
(``signoff sim signoff/sram16x16.toml wordline --corner ff --schematic``) then showed the
far wordline at 0.72 VDD at code 0, because that stage speeds up less than the replica
cell at ff. With plain inverters the margin from the far wordline's 90% point to SAE_WL
on the schematic slice is 136 ps at tt, 79 ps at ff and 167 ps at fs.

Outside CI, the same bench at ff, 1.32 V and 0 C
(``signoff sim signoff/sram16x16.toml wordline --corner ff --at temp=0 --schematic``)
gave a far wordline peak of 1.054 VDD at code 0, SAE_WL 72.6 ps after its 90% point, and
a split of 973 mV at code 2. The same run on the extracted slice stopped at its operating
point with 'timestep too small' at the clock input buffer of the bench.

The lead described here is gone. The dummy row now shares EN_N with the rows, and the
far wordline reaches 90% of VDD before SAE_WL at every corner by construction, 84 ps
before it at ff, 1.32 V and 0 C (61a4e73), the closest case (see Sense timing from the dummy row,
section Results).
