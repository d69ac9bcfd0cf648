Wire load and symmetry of the slice floorplan
=============================================

The drawn column slice went through several floorplans before the macro read correctly
with it, and four of them are compared below. Each passed the kit's DRC and the LVS. The
figures come from ``signoff sim signoff/colslice.toml write_read`` (at tt, and at every
corner in ``signoff run signoff/colslice.toml``) and from the pattern bench of the macro
at tt, with the extracted slice in place. For the latter, the bench's initial conditions
named the flat nets of the extracted slice (``xcell0_q`` in place of ``xcell0.q``).

.. list-table::
   :header-rows: 1

   * - Floorplan
     - BL / BLB
     - N1 / N2
     - P1 / P2
     - Slice reads right
     - Macro bits right
   * - One row per block
     - 117 / 152 fF
     - 51 / 67 fF
     - 45 / 64 fF
     - 2 of 4 at tt
     - 16 of 32
   * - Rows with shared tracks
     - 40 / 38 fF
     - 22 / 31 fF
     - 18 / 30 fF
     - 4 of 4 at tt
     - 16 of 32
   * - Mirrored rows
     - 40 / 38 fF
     - 31 / 29 fF
     - 26 / 22 fF
     - 3 of 4 at ss
     - 32 of 32
   * - Mirrored rows, 0.2 um wires
     - 34 / 32 fF
     - 24 / 22 fF
     - 20 / 18 fF
     - 4 of 4 at every corner
     - 32 of 32

In the first floorplan every device of a block sat in one row, with one Metal3 track per
net above it. The sense amplifier came out 158 um wide, every net ran the full width, and
every Metal2 stub crossed a channel of 40 tracks. The inverters after the first stage took
about 1 ns to swing, and the output latch had not changed state when Q was sampled, so Q
kept the previous read's value.

In the second, the sense amplifier is drawn in six rows and the write driver in two.
Tracks whose spans do not overlap share a level, nets shared between rows meet on Metal4
risers, and the bitlines run on Metal4 spines right over the bitcells' access devices.
The slice alone then read correctly, but in the macro, where the bitline split at SAE is
small, every bit of the first read came out high. The two halves of the sense amplifier
were loaded unequally (9 fF more on N2 than on N1, 12 fF more on P2 than on P1), because
the tracks and risers of each net were placed on their own, without regard to its twin.

In the third, every periphery row is centred on the middle of the two bitline spines, the
right half of each sense amplifier row is the mirror image of the left half (those
devices list their source first), mirrored nets get risers at mirrored places, and they
share a track level where their spans allow it. The input pairs keep one orientation
between their dummies. The imbalance dropped to 2.6 fF on N1 and N2 and 3.5 fF on P1 and
P2, and the macro's pattern bench read 32 of 32 bits at tt. At ss the slice alone read
3 of 4, since Q was still at 0.55 V when it was sampled 1.8 ns after SAE, and it settled
0.3 ns later.

In the fourth, the Metal2 stubs, Metal3 tracks and Metal4 risers are 0.2 um wide, the
kit's minimum, on the same 0.6 um pitch. The wider space cut the coupling between
neighbouring wires, the wiring of the slice went from 684 fF to 557 fF, and the slice read
4 of 4 at tt, ss and ff.

The sense amplifier's sizes changed after these runs (its input devices are now 1 to
1.2 um long), and the table in ``layout/colslice.py`` follows them in the same
floorplan. With those sizes the macro's pattern bench still reads 32 of 32 bits at tt, and
the slice alone reads 4 of 4 at tt and ff but 2 of 4 at ss, where Q has not yet fallen
1.8 ns after SAE (the schematic slice reads 4 of 4 at ss).

The bitline is still about four times the 10 fF that the schematic slice carried as an
estimate. The bitcell is drawn under logic rules and is 5.7 um tall, so the bitline spines
run 170 um over the array and the periphery.
