Symmetric drawing of the column slice
=====================================

The column slice is drawn so that its two halves are mirror images about the middle of the
BL and BLB spines, in the wiring as well as in the devices. Each bitline then carries the
same wire as the other, and couples to its own side's inner nets as the other does to its
own. The trip point of the extracted slice without mismatch is held by the row
``offset_nominal`` (bench ``slice_offset``).

The sixth floorplan (note on the wire load and symmetry of the slice floorplan) placed the
devices as mirror images, but its tracks were packed one by one. Both bitlines crossed side
1's inner nets, the bitline spines ran past the VDD spine on one side only, and the slice
without mismatch tripped at up to 64 mV (design review of the drawn macro, item 26).

How the halves are matched
--------------------------

Array and periphery
   * The bitcell is its own mirror image: a substrate tie at each end, the access and
     pull-down devices joined at Q and QB, and the pull-ups on either side of the middle
     well tie. The precharge and write driver rows are mirrored the same way.
   * Every track of these rows runs as far on one side of the middle as on the other, so
     both bitline spines cross the same tracks. The VDD and VSS spines have a mirror image on
     the right, joined to the same tracks.
   * Where the write driver's BL and BLB tracks overlap, they run the same length between two
     VSS tracks.
   * A via that joins two devices of unequal width sits midway between their strips.

Sense amplifier
   * The input pairs (XQA, XMA, XPA, XA) and XB1 and XB2 are mirror images of each other,
     each between dummies of its own size. The tail is drawn as two halves.
   * The bitlines take the lowest level of their channel, with a supply track over both
     (driven from the lower row's dummy gates). The gates of the flipped row are reached
     from the spine on Metal5, with no stub through the channel.
   * Every track runs as far as its mirror image. Mirrored nets share a level where their
     spans leave room, or else take two levels.
   * The first-stage nodes (P1 and P2, N1 and N2) cross the middle. One net of each pair
     runs right over the bitline shield, and the other runs above every other track. They
     swap levels at the middle, so each spends half its length on either level. Each vertical
     of the crossover is drawn on Metal2 and Metal4 alike.
   * A dummy's gate joins both its strips.

Every size of the amplifier is read from ``xschem/sense_amp.sch`` (``make layout`` redraws
when it changes). A row of short devices rises one pitch at a time until the crossings over
it fit. Two well rows on one rail both take the deep well when either needs it.

The slice is 35.67 um by 155.71 um, against 33.35 um by 152.11 um before.

Bitline loads
-------------

The figures are the sum of the capacitors of the netlist that ``signoff extract
signoff/colslice.toml colslice`` writes, listed by ``python3 scripts/column_load.py
build/extracted/colslice.spice --couplings BL BLB``. The drawing before is main at c33b3d4
and the drawing after is f41fa2b.

.. list-table::
   :header-rows: 1

   * - Coupling
     - BL before
     - BLB before
     - BL after
     - BLB after
   * - Total
     - 26.00 fF
     - 23.88 fF
     - 26.10 fF
     - 26.18 fF
   * - VDD
     - 6.11 fF
     - 1.88 fF
     - 5.34 fF
     - 5.41 fF
   * - VSS
     - 10.80 fF
     - 13.05 fF
     - 12.67 fF
     - 12.74 fF
   * - The other bitline
     - 1.31 fF
     - 1.31 fF
     - 2.09 fF
     - 2.09 fF
   * - P1 / P2
     - 0.72 / 0.07 fF
     - 0.55 / 0.31 fF
     - 0.17 / 0.13 fF
     - 0.13 / 0.17 fF
   * - N1 / N2
     - 0.56 / 0.13 fF
     - 0.49 / 0.19 fF
     - 0.12 / 0.15 fF
     - 0.15 / 0.12 fF
   * - E1 / E2
     - 0.24 / 0.00 fF
     - 0.00 / 0.20 fF
     - 0.22 / 0.00 fF
     - 0.00 / 0.22 fF
   * - N1T / N2T
     - 0.20 / 0.04 fF
     - 0.18 / 0.04 fF
     - 0.17 / 0.04 fF
     - 0.14 / 0.05 fF
   * - WENB
     - 0.26 fF
     - 0.90 fF
     - 0.25 fF
     - 0.23 fF
   * - PL / PR
     - 0.57 / 0.01 fF
     - 0.69 / 0.11 fF
     - 0.11 / 0.01 fF
     - 0.01 / 0.11 fF

Each bitline's couplings to its own side's nets now equal the other's within 0.01 fF,
except N1T and N2T (0.03 fF), whose crossings over the NAND3 stage's lower row take two
levels. The inner nets of the two halves, from the same netlists:

.. list-table::
   :header-rows: 1

   * - Nets
     - Before
     - After
   * - N1 / N2
     - 7.19 / 6.94 fF
     - 8.68 / 8.63 fF
   * - P1 / P2
     - 7.59 / 7.03 fF
     - 8.92 / 8.87 fF
   * - E1 / E2
     - 2.52 / 2.97 fF
     - 2.97 / 2.97 fF
   * - N1B / N2B
     - 6.09 / 5.62 fF
     - 7.13 / 7.28 fF
   * - P1B / P2B
     - 5.51 / 4.98 fF
     - 6.37 / 6.45 fF
   * - P1T / P2T
     - 6.04 / 5.70 fF
     - 6.94 / 6.62 fF
   * - QB / QL
     - 5.72 / 5.37 fF
     - 6.52 / 5.65 fF

QB carries the Q inverter's gates, so it stays the heavier.

Trip point of the drawn slice
-----------------------------

The bench (``python3 -m simtrimsram.slice_offset``) simulates the extracted slice with its
wordlines low, the precharge and write driver off, and the cells holding 0 and 1 in turn. BL
and BLB are driven to the common mode plus and minus half the trial input through kit
transmission gates, which open 0.2 ns before SAE, so the column's own load floats and the
kickback acts on it. SAE and SAE_N come from kit drivers with the other 15 columns' load
(407 and 193 fF). The latch starts at the opposite answer, and a bisection of 10 steps over
+-100 mV, with its polarity checks, finds the input at which Q changes. Where Q depends on
the state the latch held, each state is searched, and the trip point farther from zero is
kept. One ngspice process runs each common mode, two at a time.

Figures are in mV at the bitlines as SAE starts, from ``signoff sim
signoff/sram16x16.toml slice_offset --corner C -j 1`` (with ``--schematic`` for the
schematic).

.. list-table::
   :header-rows: 1

   * - Common mode
     - tt before
     - ff before
     - tt schematic
     - tt after
     - ff after
   * - 0.3 V
     - +47.9
     - +34.6
     - +3.0
     - -7.6
     - -4.8
   * - 0.45 V
     - -3.0
     - -11.1
     - +2.5
     - +3.7
     - +1.3
   * - 0.6 V
     - -12.3
     - -13.5
     - +0.1
     - +0.5
     - +0.5
   * - 0.9 V
     - -30.2
     - -30.1
     - +0.1
     - +1.0
     - +1.2
   * - 1.2 V
     - -60.9
     - -54.3
     - +0.3
     - +1.8
     - +1.8

The runs before are on c33b3d4 with the bench added (the drawing of main), the schematic
run and the runs after on f41fa2b.

Low common mode
---------------

Near 0.3 V the trip point depends on the state the latch held: on the schematic it is
+3.0 mV from Q at 0 and -2.8 mV from Q at 1, and on the drawing +5.8 and -7.5 mV at tt
(+1.7 and -4.8 mV at ff). The middle of that band is within 0.9 mV of zero, so it is not an imbalance of the two halves.
The NAND3 stage does not decide there, and the latch holds its state against the NOR3
stage's split until that split grows past the band. Its width grows with the wire on P1
and P2, about 0.9 mV a femtofarad to ground and 2 mV a femtofarad between them, which is why
P1 and P2 never run side by side. P1 and P2 carry 8.9 fF each, against 7.6 and 7.0 fF
before, and most of the rise is the longer tracks that the mirrored spans and the crossover
need. The band does not fit in 5 mV at tt, so ``offset_nominal`` is not met at 0.3 V.

The amplifier as its own cell
-----------------------------

``make layout`` also writes ``build/layout/sense_amp.gds``, top cell ``sense_amp``, drawn
exactly as placed in the slice, with the bitline spines over it up to its top edge, where
BL and BLB meet the Metal4 spines of the periphery. Its ports are labelled on their own
metal (BL, BLB and the supplies on Metal5, SAE, SAE_N and Q on Metal3), and the LVS names
its inner nets from the schematic, so ``ql`` stays findable for the offset bench. Listed with

.. code-block:: toml

   [[cell]]
   name = "sense_amp"
   layout = "build/layout/sense_amp.gds"
   schematic = "build/xschem/sense_amp.spice"
   parasitics = "c"

the offset bench simulates the extraction (its ``netlists/sense_amp.spice`` starts with
"extracted by Magic"). On a copy of ``signoff/sram16x16.toml`` with that entry, ``signoff sim
COPY offset --corner tt --at vcm=1.2 -j 2`` on f41fa2b gives a sigma of 9.67 mV over the
row's 30 samples. In the same copy the slice benches still get colslice's own flat
extraction, which holds its own drawing of the amplifier: ``slice_offset`` gives the same
trip points there as in ``signoff/sram16x16.toml``.

Amplifier sizes
---------------

The committed drawing takes its sizes from ``xschem/sense_amp.sch`` as it stands on this
branch, the sizes of main. Branch ``amp`` at 64b31e7 doubles XB1 and XB2 (8/0.4) and
widens XPB1 and XPB2 (4/0.2), halves the output gates, the latch and the output inverter,
and draws the tail as 4/0.13. Drawn with that schematic (``make layout
SENSE_AMP_SCH=...``, checked in a scratch copy of both configurations), the slice passes the
kit's DRC and the LVS against that schematic, reads 4 of 4 at tt, ss and ff, and trips as
below (``signoff sim COPY slice_offset --corner C -j 1``, the drawing at e876846).

.. list-table::
   :header-rows: 1

   * - Common mode
     - tt schematic
     - tt drawn
     - ff drawn
   * - 0.3 V
     - +3.2
     - -9.8
     - -5.6
   * - 0.45 V
     - +7.2
     - +10.4
     - -5.2
   * - 0.6 V
     - +1.6
     - +1.8
     - +0.7
   * - 0.9 V
     - +0.3
     - +0.8
     - +0.8
   * - 1.2 V
     - +0.5
     - +1.2
     - +1.4

With those sizes the band at low common mode is wider: +10.1 and -9.7 mV at 0.45 V on the
drawing at tt, and +6.9 and -6.2 mV on the schematic alone.
