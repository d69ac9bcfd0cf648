Time step in reads
==================

With a 100 ps or 30 ps largest step, the macro read word 5 wrong at tt with a 180 mV split,
while a 10 ps or 5 ps step read it right with the same circuit.

Cause: the sense amplifier of that time (clock device on top) held both NAND3 outputs near
0.56 V for about 200 ps before it decided, and a coarse step let the integration error
pick the side.

Fix: the sense amplifier was changed so that it decides early (see the note on the NAND3
stack order), and every deck that reads holds the step to 30 ps (``READ_STEP_NS`` in the
deck generator). The offset bisection holds it to 5 ps, since its result moved by 3 mV
between 20 ps and 5 ps.
