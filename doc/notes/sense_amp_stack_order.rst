NAND3 stack order
=================

The first sense amplifier had the NAND3 input device next to the output, the
cross-coupled device below it and the clock device at ground, with nothing else on the
internal nodes. In a standalone run at tt with 20 mV of input, it read the wrong value at
1.1 and 1.2 V common mode and the right one from 0.3 to 0.9 V.

Cause: while SAE is low, the node under the input device charges to BL less a threshold,
so the side with the higher bitline holds more charge and discharges later.

The clock device was then moved to the top of the stack and the input to the bottom. That
cell read correctly alone, but in the macro its input devices sat in triode under the
other two, the outputs dipped together to 0.56 V and the decision was weak. With time
steps of 30 ps or more, ngspice settled it on the wrong side (see the note on the time
step).

Fix: the input device is back next to the output, and a small PMOS holds the node under it
at VDD while SAE is low (``XPR1``, ``XPR2``). The NOR3 stage got the dual change
(``XNR1``, ``XNR2``). The stored charge no longer depends on the bitlines, and the macro
reads correctly with a 30 ps step. The offset at 0.9 and 1.2 V common mode is still far
above the specification's limit, so the stage sizing stays open on the pending list.
