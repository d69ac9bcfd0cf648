Uneven trim steps
=================

The trim_step bench at tt gave splits of 46, 61, 120, 171, 237, 279, 333 and 372 mV at
codes 0 to 7, so the step from code 0 to 1 was 15.4 mV and the step from 3 to 4 was
65.6 mV, against 40 to 60 mV.

Cause: at codes 0 and 1 SAE_WL closed the row while it was still rising (see the note on
the wordline cut while rising), so the first step was set by the wordline edge and not by
the trim load. The bench also drove D with the stored word, which helped the split at
the low codes. Four replica cells discharged
the replica bitline so fast that a 7 fF unit moved SAE by only about 15 ps, and the
PMOS switch's fixed capacitance made the one-unit bit weaker than half the two-unit bit.

Fix: the row is open at full swing before SAE_WL at every code, one replica cell
discharges the replica bitline, the trim unit is a 1.4 um square MIM behind its PMOS
switch, and the trim_step bench drives D with the complement of the stored word during
its reads. The run ``signoff sim signoff/sram16x16.toml trim_step --corner tt`` on the
extracted slice gave steps of 44.8 to 52.8 mV.

The split at code 0 is now set by the margin that the far wordline needs to reach 90% of
VDD at every corner, about 370 mV at tt, so every die reads clean at code 0 and the
production trim returns code 2. The committed code table holds code 2 until the trim
procedure writes it.

These figures were taken with the estimated bitline of 10 fF. With the drawn slice's
loads the replica was retuned (see Replica retuned for the drawn slice, section Fix),
and three replica cells now discharge the replica bitline against a 2.8 um square MIM
unit. The same run then gives splits of 254, 297, 354, 408, 465, 516, 570 and 617 mV at
codes 0 to 7, and steps of 42.8 to 57.0 mV. The smallest step is the one from code 0 to
code 1.

With sixteen cells on the replica bitline in place of eighteen, the same run gave steps of
47.3 to 62.6 mV, with the large steps where the two-unit bit turns on. The redrawn slice
then took 7 fF off each bitline, so each step grew by about a sixth. The trim unit is now
a 2.45 um square MIM behind the same switch, and ``signoff sim signoff/sram16x16.toml
trim_step --corner tt`` on 8c21a12 gives splits of 327, 373, 428, 479, 536, 585, 637 and
683 mV at codes 0 to 7, steps of 46.1 to 57.3 mV.

With the dummy row and sixteen replica cells (see Sense timing from the dummy row), a
unit must be about six times larger. One, two and four units of a 6.3 um square MIM
behind a 6 um switch gave steps of 45.2 to 66.7 mV (``signoff sim
signoff/sram16x16.toml trim_step --corner tt`` on 5ae1343), the large one from code 3
to 4. Each unit slows the replica bitline's edge and so the detector as well, so the
four-unit bit weighed about 4.5 units. The trim load is now in quarter units (a 3.15 um
square MIM behind a 1.5 um switch), four for bit 0, eight for bit 1 and fifteen for bit
2. The same run on 1bc05df gives steps of 45.2 to 58.1 mV. On 61a4e73, whose SAE chain is
sized for the amplifier of the amp branch while the bench still carries main's, it gives
40.5 to 59.6 mV (see Sense timing from the dummy row, section Results).
