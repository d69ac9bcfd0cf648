Replica start
=============

At tt the sequencer raised RD about 270 ps before PRE_N, so the dummy wordline started to
discharge the replica bitline while its precharge was still on.

Fix: the dummy wordline driver takes the precharge state as its enable input, so the
replica starts only once the precharge is off.

That fix showed a second fault. Trim bit 0 seemed to do nothing in the trim_step bench,
because PRE_N rose up to 30 ps earlier or later from one read to the next. PRE_N came from
the XOR of the read toggle pair, and a kit XOR's delay depends on which way its input
moves. Fix: the precharge gate also takes ``read_q``, a plain flop that rises ahead of the
XOR in every read, so PRE_N now rises at the same time in every cycle.

The dummy wordline no longer has an enable of its own. It is a row of the array driven by
the rows' enable (EN_N), which waits for PRE_N through the row decoder's NAND2, so the
replica starts with the rows and never while the precharge is on (see Sense timing from
the dummy row).
