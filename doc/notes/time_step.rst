Time step in reads
==================

With a 100 ps or 30 ps largest step, the macro read word 5 wrong at tt with a 180 mV split,
while a 10 ps or 5 ps step read it right with the same circuit.

Cause: the sense amplifier of that time (clock device on top) held both NAND3 outputs near
0.56 V for about 200 ps before it decided, and a coarse step let the integration error
pick the side.

Fix: the sense amplifier was changed so that it decides early (see the note on the NAND3
stack order). Every deck that reads also carries a time-step guide, a source that is not
connected to the circuit and whose corners fall every 25 ps from 0.2 to 2.6 ns after each
read's clock edge, so ngspice takes short steps while the read resolves and up to 200 ps
elsewhere (``step_guide`` in the deck generator). The offset bisection holds the step to
5 ps, since its result moved by 3 mV between 20 ps and 5 ps.
