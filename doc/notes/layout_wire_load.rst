Wire load and symmetry of the slice floorplan
=============================================

The drawn column slice went through several floorplans before the macro read correctly
with it. The first four are compared below, and the fifth and the sixth, which is drawn
now, follow in their own sections. Each passed the kit's DRC and the LVS. The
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
1.2 um long), and the fourth floorplan followed them. With those sizes the slice read
only 3 of 4 at ss. Its two middle rows held all 22 inverter and output devices each and
spanned the 40 um of the slice. The outputs of
every inverter pair ran from one end of these rows to the output gates of the other
half, and the first-stage nodes rose on Metal4 through four rows to reach their
inverters. The minimum inverters behind N2 took 250 ps, and Q settled 1.7 ns after SAE.

Compact sense amplifier
-----------------------

In the fifth floorplan the inverter pairs after each first-stage node sit at the two
ends of that stage's own rows (the P1 and P2 pairs beside the P stage at the bottom, the
N1 and N2 pairs beside the N stage at the top), so N1, N2, P1 and P2 stay within two
rows. The two output gates fill the middle rows, with the series devices of each gate in
one unbroken chain and the output inverter between the two gates. The script also
changes how a row is drawn, as follows:

* A source that shares its net with the drain just left of it joins that drain. Devices
  of equal width are then placed 0.7 um apart with one via, and a net that only joins
  them (F1, S1, T1 and the like) needs no Metal2 or Metal3 at all.
* Devices 1 um wide or more have their source and drain vias at the top of the device,
  so their Metal2 stubs no longer cross the device.
* Risers may share an x where the rows they join do not overlap, so they stay under the
  rows, and the slice is 33.4 um wide in place of 39.8 um.
* The VDD and VSS spines step 5.8 um to the left on Metal5 above the sense amplifier,
  whose rows reach further left than the rest of the slice. Over the rows' left ends they
  had added about 5 fF to N1B but not to N2B.
* The Metal3 tracks over the sense amplifier are on a 0.9 um pitch in place of 0.6 um,
  which cuts the coupling between neighbouring tracks more than the longer stubs add.

The cross-coupled devices XB1 and XB2 now have the same orientation, like the input
pair, which brings B1 and B2 within 6 % of each other. The figures below are the sum of
every capacitor on a net in the netlist that ``signoff run signoff/colslice.toml``
extracts (``signoff extract signoff/colslice.toml`` writes the same netlist).

.. list-table::
   :header-rows: 1

   * - Net
     - Fourth floorplan
     - Fifth floorplan
   * - N1 / N2
     - 24.3 / 22.6 fF
     - 14.9 / 15.6 fF
   * - P1 / P2
     - 20.0 / 19.1 fF
     - 11.2 / 11.3 fF
   * - N1B / N2B
     - 9.2 / 9.0 fF
     - 12.3 / 11.9 fF
   * - N1T / N2T
     - 15.1 / 15.3 fF
     - 13.0 / 12.6 fF
   * - P1B / P2B
     - 13.6 / 11.9 fF
     - 11.0 / 10.5 fF
   * - P1T / P2T
     - 14.8 / 14.3 fF
     - 14.0 / 13.4 fF
   * - QB / QL
     - 18.7 / 15.2 fF
     - 10.1 / 9.8 fF
   * - TAIL
     - 10.2 fF
     - 8.0 fF
   * - B1 / B2, E1 / E2
     - 5.2 / 4.8, 6.0 / 6.5 fF
     - 4.3 / 4.1, 5.0 / 5.4 fF
   * - T1 / U1, T2 / U2
     - 5.2 / 5.1, 5.5 / 5.5 fF
     - 3.8 / 4.3, 3.6 / 3.6 fF
   * - BL / BLB
     - 34.0 / 32.8 fF
     - 32.6 / 30.9 fF
   * - SAE / SAE_N / Q
     - 10.8 / 10.2 / 10.4 fF
     - 10.1 / 9.9 / 7.7 fF
   * - Wiring of the slice
     - 536 fF
     - 471 fF
   * - Slice
     - 39.8 x 172.1 um
     - 33.4 x 180.8 um (6028 um2)
   * - Slice reads right
     - 3 of 4 at ss
     - 4 of 4 at tt, ss and ff

Every other net of the slice is within 0.02 fF of its former value or below it. N1B and
N2B grew, because they now run from the top rows down to the output gates. Most inner
nets are still above 8 fF. The largest remaining terms are the coupling of N1 to N2
(2.7 fF) and of P1 to P2 (2.1 fF), whose tracks cross each other's half of the row, and
the risers of the inverter outputs, which pass four rows to reach the output gates.

The bitline is still about three times the 10 fF that the schematic slice carried as an
estimate. The bitcell is drawn under logic rules and is 5.7 um tall, so the bitline spines
run 180 um over the array and the periphery.

Facing pairs
------------

The sense amplifier's stage-output inverters and latch stacks were widened before the sixth
floorplan (XIN1P and XIN2P 2.7 um, XIP1N and XIP2N 1.35 um, the latch NMOS 2 um and its
PMOS 3 um), and the fifth floorplan took them as they were. Its inner nets still carried
10 to 15 fF of wire each.

In the sixth floorplan the six rows of the sense amplifier face each other in three
pairs: the NOR3 stage at the bottom, the output gates in the middle and the NAND3 stage at
the top. The upper row of each pair is flipped, so both rows turn their gates to one
channel of Metal3 tracks between them. The lower row reaches the channel on Metal2 and the
upper row on Metal4, so a net of both rows needs one track and no riser, and the stubs of
the two rows never meet. The script also changes the following:

* The supplies run on Metal1 rails along the outer edge of each row, and neighbouring pairs
  share a rail. The rails reach Metal5 spines at the left edge of the amplifier, so no
  supply track or stub is left in a channel.
* The devices of a row line up at the channel side, and every source and drain via sits at
  the top of its device, so no stub crosses a device.
* A net of one row alone (T1, T2, U1, U2, TAIL, B1 and B2) runs on a track over that row's
  devices.
* A net between two pairs rises next to its terminals in the lower pair, on one of its own
  terminals in the flipped row that it passes. Where its terminals in the upper pair lie
  elsewhere, it crosses over on a track above the devices of that pair's lower row and
  rises again under them. No riser passes a channel that its net does not use.
* The bitlines cross the amplifier on Metal5 and take the lowest track of a channel, under
  every Metal4 stub.
* Each track takes the level where its stubs are shortest, and the two tracks of a mirrored
  pair keep off neighbouring levels where they can.
* The output gates list the inputs from their own half first (XS2B, XS2A, XS1A, XS1B and
  XT2B, XT1A, XT1B, XT2A, with their mirror images), so the inputs from the far half (N1T,
  N2T, P1T and P2T) cross over the shortest way. No stack changes its series order.
* The two stage-output inverters of a node have their supply terminals next to each other,
  so the output of the first is no longer beside the output of the second.

The figures below are the sum of every capacitor on a net in the netlist that ``signoff
run signoff/colslice.toml`` extracts, at 1b84a82 for the fifth floorplan with the new
sizes and at 0c9ed7a for the sixth. Both runs ended in SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Net
     - Fifth floorplan, new sizes
     - Sixth floorplan
   * - N1 / N2
     - 14.30 / 15.06 fF
     - 7.19 / 6.94 fF
   * - P1 / P2
     - 11.86 / 11.91 fF
     - 7.59 / 7.03 fF
   * - N1B / N2B
     - 11.68 / 11.32 fF
     - 6.09 / 5.62 fF
   * - N1T / N2T
     - 12.72 / 12.30 fF
     - 5.33 / 5.22 fF
   * - P1B / P2B
     - 11.25 / 10.79 fF
     - 5.51 / 4.98 fF
   * - P1T / P2T
     - 14.38 / 13.70 fF
     - 6.04 / 5.70 fF
   * - QB / QL
     - 10.86 / 10.48 fF
     - 5.72 / 5.37 fF
   * - TAIL
     - 8.04 fF
     - 3.91 fF
   * - B1 / B2, E1 / E2
     - 4.12 / 4.03, 5.38 / 5.75 fF
     - 1.71 / 1.69, 2.52 / 2.97 fF
   * - T1 / U1, T2 / U2
     - 4.35 / 4.79, 4.05 / 4.02 fF
     - 2.30 / 2.30, 2.12 / 2.12 fF
   * - BL / BLB
     - 33.04 / 31.27 fF
     - 26.00 / 23.88 fF
   * - SAE / SAE_N / Q
     - 10.31 / 10.96 / 8.23 fF
     - 4.79 / 5.97 / 3.18 fF
   * - Wiring of the slice
     - 477 fF
     - 382 fF
   * - Slice
     - 33.35 x 183.80 um (6130 um2)
     - 33.35 x 152.11 um (5073 um2)
   * - Slice reads right
     - 4 of 4 at tt, ss and ff
     - 4 of 4 at tt, ss and ff

The fourteen nets of the two stages and the latch kept 49 % of their wire, 84.3 fF in
place of 172.6 fF. P1 and P2 kept the most, 64 and 59 %, since each has seven terminals in
both rows of its pair and a 19.5 um track across the middle, next to SAE_N. The mirrored
nets are not quite equal, because the two tracks of a crossing pair lie on different levels
with different neighbours: P1 carries 0.56 fF more than P2 and N1B 0.47 fF more than N2B.
In the fifth floorplan N1 and N2 differed by 0.76 fF. The write driver, the precharge and
the array are drawn as before.

The loads that a column puts on its drivers come from ``python3 scripts/column_load.py
build/signoff/colslice/netlists/colslice.spice`` at tt, on the netlists of the same two
runs.

.. list-table::
   :header-rows: 1

   * - Port
     - Fifth floorplan, new sizes
     - Sixth floorplan
   * - WL0
     - 4.28 fF
     - 4.29 fF
   * - PRE_N
     - 5.99 fF
     - 5.99 fF
   * - WEN
     - 15.89 fF
     - 15.89 fF
   * - SAE
     - 32.41 fF
     - 27.10 fF
   * - SAE_N
     - 18.41 fF
     - 12.86 fF

The time from SAE to Q at ss comes from the ss deck of each run
(``build/signoff/colslice/spec/write_read/ss/run.sp``), rerun by hand in ngspice with
``v(sae)`` saved and the 50 % crossings of SAE and Q measured. The second read takes Q
down and the fourth takes it up. The fifth floorplan with the old sizes (the run at
64a9e3d) is given as well.

.. list-table::
   :header-rows: 1

   * - Floorplan
     - Q falling
     - Q rising
   * - Fifth, old sizes
     - 1.11 ns
     - 0.88 ns
   * - Fifth, new sizes
     - 0.81 ns
     - 0.61 ns
   * - Sixth
     - 0.64 ns
     - 0.47 ns

The seventh floorplan, which draws the two halves of the slice as mirror images in their
wiring too, is described in the note on the symmetric drawing of the column slice.
