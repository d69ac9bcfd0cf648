NAND3 stack order
=================

The NAND3 stage went through four stack orders before it read correctly in the macro. The
NOR3 stage followed the first two changes in its dual form.

1. Input next to the output, cross-coupled device below it, clock device at ground, and
   nothing on the internal nodes. Alone at tt with 20 mV of input it read the wrong value
   at 1.1 and 1.2 V common mode. While SAE is low, the node under the input charges to BL
   less a threshold, so the side with the higher bitline holds more charge and
   discharges later.
2. Clock device on top, input at the bottom. It read correctly alone, but in the macro the
   input devices sat in triode under the other two, both outputs hung near 0.56 V for
   about 200 ps, and with time steps of 30 ps or more ngspice settled it on the wrong
   side (see the note on the time step).
3. Input next to the output, with a PMOS holding the node under it at VDD while SAE is
   low. The macro read correctly, but at 1.2 V common mode the input device only moved
   charge between the output and that node, the split was lost, and the trip point
   followed the previous state of the latch (-36.6 mV from one state, +33.7 mV from the
   other, without mismatch). The latch's gates on the stage outputs steered the result.
4. Cross-coupled device next to the output, the input below it and the clock device at
   ground, each NAND3 with its own tail, and PMOS devices holding the node under the
   cross-coupled device and the tail at VDD while SAE is low. Each stage output now drives
   one inverter only, and the latch takes the true polarity from a second inverter. The
   trip point no longer depends on the latch state at 0.3 to 0.9 V (within the 0.5 mV
   resolution of the bench). At 1.2 V it is +9.3 mV from one state and -12.2 mV from the
   other without mismatch.

At 1.2 V the two NAND3 outputs still stall together near 0.55 V, the trip point of the
inverters after them, and the latch gates that remain on N1B, N2B, P1B and P2B then steer
the result. With mismatch 29 of 30 samples at 1.2 V do not resolve 250 mV, so the offset
row stays open on the pending list. Two ways out were tried outside CI, five samples each
at 1.2 V. A shared tail for the two input devices gave a 34 mV sigma, but it turns the
stage into a differential pair rather than two NAND3 gates, so it was not kept. Input
devices of 1.4 um by 0.86 um (same area) removed the state dependence at tt but gave a
57 mV sigma and slowed SAE to Q at 0.6 V from 320 to 543 ps. The next attempt is to buffer
the remaining latch gates and to size the cross-coupled devices against the offset budget.
