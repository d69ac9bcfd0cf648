Low common mode at the extreme corners
======================================

The low common-mode bench reads six slices at 0.3, 0.45 and 0.6 V with a 75 mV split of
either sign. With the sense amplifier of the third stack order (see the note on the NAND3
stack order), the slice at 0.6 V with BL below BLB still held the preset Q at the 4 ns
strobe at ss (1.08 V, 85 C) and changed only after the precharge returned, so the row read
5 of 6 there.

Cause: at 1.08 V, 0.6 V lies where the NAND3 and NOR3 stages hand over, and neither stage
resolved 75 mV within the strobe.

The present stack order reads 6 of 6 at tt and ss. A run at ff (1.32 V, 85 C) outside CI
on an earlier amplifier read 4 of 6. With the resized amplifier, ``signoff sim
signoff/sram16x16.toml lowcm --corner ff`` on b5fe783 reads 6 of 6, and the crossing
corners read 6 of 6 as well (note on the crossing corners).

Mismatch samples
----------------

``make lowcm-samples`` runs the bench on 30 fixed-seed mismatch samples at tt
(``signoff/sweeps/sram16x16.toml``, row ``lowcm_samples``). On b5fe783 every sample read 6
of 6, in 13.8 CPU-minutes (0.7 minutes for the longest run). The run at ss and 0 C without
mismatch is in the crossing corners.
