Low common mode at ss
=====================

The low common-mode bench reads six slices at 0.3, 0.45 and 0.6 V with a 75 mV split of
either sign. At tt all six read right at the strobe and after the precharge returns. At ss
(1.08 V, 85 C) the slice at 0.6 V with BL below BLB still held the preset Q at the 4 ns
strobe and changed only later, so the row reads 5 of 6.

Cause: at 1.08 V, 0.6 V lies where the NAND3 and NOR3 stages hand over, and neither stage
resolves 75 mV within the strobe. This is open and stands on the pending list with its
figure. The stage sizing near the handover is the place to work.
