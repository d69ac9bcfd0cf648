Sense enable while the row is open
==================================

SAE_N switched one inversion after SAE_WL, while the selected wordline was still at
1.06 V, and coupled BLB up by about 30 mV through the sense amplifier's NOR3 stage. With
the 38 mV that PRE_N couples into both bitlines at tt, both inputs sat above VDD at SAE.

Cause: SAE and SAE_N were taken from fixed taps of the SAE_WL driver chain, so their
order against the falling wordline rested on gate delays alone.

Fix: SAE and SAE_N now start from a NAND2 of SAE_WL and the inverted dummy wordline. The
dummy wordline has a real row's driver and load, so it falls with the far wordline, and
neither enable moves until it is low. The wordline bench prints the time from the far
wordline falling below 10% of VDD to the first movement of SAE (10%) or SAE_N (90%),
at codes 0 and 2. With the schematic slice it is 160 ps at tt and 114 ps at ff
(``signoff sim signoff/sram16x16.toml wordline --corner tt --schematic``).

SAE and SAE_N now start from a NAND of the SAE pulse and the inverted dummy wordline, and
the dummy row is a copy of a row driven by the rows' own enable. The sense gate is four
dec_nand2 side by side. ``signoff sim signoff/sram16x16.toml wordline --corner C`` on
61a4e73 gives 161.6 ps at tt, 255.9 ps at ss and 111.9 ps at ff from the far wordline
below 10% to the first movement of SAE or SAE_N (196.5 ps at tt and 311.0 ps at ss on
c33b3d4).
