Read energy
===========

The read energy is specified at 6 pJ for one 16-bit read at tt, 1.2 V and 27 C. The
macro with the drawn slice drew 7.82 pJ before the changes below and draws 8.69 pJ after
them (Analysis), so the row is on the pending list.

Energy by block
---------------

The energy bench (``make energy``, deck ``benches/energy.sp``) runs the reduced macro with
one ammeter in the supply of each block. The other 15 columns are capacitors on the nets
that drive them (406.5 fF on SAE and 192.9 fF on SAE_N), so their wordline, precharge and
sense-enable charge is counted in the driving block, and the critical column's own energy
is counted 16 times, as the mean of a read of ones and a read of zeros. The column is the
extracted slice, whose amplifier is drawn with the sizes from before the change below.

.. list-table::
   :header-rows: 1

   * - Block
     - Drawn slice (pJ)
     - With the new SAE load (pJ)
   * - sequencer and clock buffers
     - 0.858
     - 0.858
   * - row decoder and wordline
     - 0.632
     - 0.632
   * - sense-enable generator (replica, trim, SAE and SAE_N drivers and their load)
     - 2.109
     - 1.742
   * - 16 columns (bitlines, precharge, write driver, sense amplifier and Q)
     - 4.224
     - 4.177
   * - sum
     - 7.824
     - 7.409

The first column comes from ``make energy`` (``signoff sim signoff/sram16x16.toml energy
--corner tt``) on 33dbbb8. The second is a what-if: the same deck, run with plain ngspice,
with the other 15 columns' SAE load at 157.5 fF, the new amplifier's (next section). The
critical column and the SAE driver chain are unchanged in it.

Sense-enable load
-----------------

SAE drives the shared NAND3 clock device (XC1) and the two output precharge devices
(XPC1, XPC2) of each amplifier. SAE_N drives the NOR3 clock devices (XQC1, XQC2), the NOR3
output clamps (XMC1, XMC2) and the inner-node clamps (XNR1, XNR2). The offset budget gives
XC1 no share at any common mode, as a shared device must, so its size serves the speed of
the NAND3 stage alone. At 8/0.24 um it was nearly all of SAE's load. It is now 4/0.13 um,
a quarter of the area, which adds about 25 ps from SAE to Q at tt and 50 ps at ss.

The load a column was measured from the charge that each net draws as it is pulled to
VDD during a read (``scripts/offset_budget.py --loads`` on 33dbbb8, tt, schematic
amplifier, and the same with the netlist of ee8e45e for the amplifier before).

.. list-table::
   :header-rows: 1

   * - Net
     - Schematic before (fF)
     - Schematic after (fF)
     - Extracted slice before (fF)
     - Expected with the slice's wire (fF)
   * - SAE
     - 26.3
     - 9.7
     - 27.1
     - 10.5
   * - SAE_N
     - 9.3
     - 9.3
     - 12.9
     - 12.9

The extracted figures come from ``scripts/column_load.py`` on the drawn slice, and the
last column adds their difference from the schematic (0.8 fF on SAE and 3.6 fF on SAE_N,
the wire) to the new amplifier. Sixteen columns then load SAE with about 168 fF instead of
434 fF, and the other 15 with 157.5 fF. The SAE driver chain in sae_gen was sized for the
old load, and a chain matched to the new one draws less again, which the what-if above
leaves out.

Sense amplifier
---------------

A read swings the NAND3 output of the losing side from VDD to ground and back, and pulls
the other output down by part of that. Each of those outputs carries the gates of the
other side's cross-coupled pair, which the offset budget sizes. To hold the offset at ff
with 1.32 V on the bitlines (note on the sense amplifier offset), the cross-coupled NMOS
went from 4/0.4 to 8/0.4 um and the PMOS from 2.8/0.2 to 4/0.2 um, which adds 1.84 um2
of gate to each NAND3 output. The devices that carry no offset were cut back to what the
read at ss needs: the latch stacks from 3 and 2 um to 1.5 and 1 um, the true-polarity
inverters from 0.9/0.45 to 0.45/0.3 um, and the Q buffer from 3/1.5 to 1.5/0.75 um. The
first stage-output inverters stay as they were, since the budget gives them up to 5.8 mV
at 0.3 V.

The amplifier's own supply energy in one read was measured on the offset bench's setup
with a Q load of a kit buffer input and 10 fF, the higher bitline at VDD and the latch
first holding the opposite answer (``scripts/offset_budget.py --corner tt --delay-mv 75
150 300`` on 33dbbb8, and the same with the netlist of ee8e45e). At a split of 158 mV it
is 171 and 189 fJ before, for the two answers, and 177 and 195 fJ after. Runs of the same
bench on copies of the netlist put the larger cross-coupled pair at about 35 fJ a read and
the smaller output stage at about 29 fJ less, so the new amplifier draws 6 fJ a read more
than the old one, about 0.1 pJ for 16 columns.

Analysis
--------

The integrated macro (8462123: the dummy-row sense timing with its shorter close, the
amplifier with the offset-at-VDD pair and its former latch and output stage, and the
symmetric slice) draws 8.69 pJ on the read bench at tt. The energy bench on the same tree
(``signoff sim signoff/sram16x16.toml energy --corner tt``) gives it by block:

.. list-table::
   :header-rows: 1

   * - Block
     - Before (pJ, 33dbbb8)
     - After (pJ, 8462123)
   * - sequencer and clock buffers
     - 0.858
     - 0.887
   * - row decoder and wordline
     - 0.632
     - 0.621
   * - sense-enable generator
     - 2.109
     - 2.350
   * - 16 columns
     - 4.224
     - 4.712
   * - sum
     - 7.824
     - 8.571

The levers of the row were tried in turn, each on the read bench at tt:

#. The shared tail went from 8/0.24 to 4/0.13 um. SAE's load fell from 27.1 to 12.7 fF a
   drawn column (``scripts/column_load.py`` on the redrawn slice), and the SAE chain was
   resized for it (note on the sense timing).
#. The split at the trimmed code fell from 494 mV (dummy row alone, 61a4e73) to 383 mV at
   tt with the shorter close (0d25510), which leaves less charge to restore in each of the 16 columns.
#. The latch, the true-polarity inverters and the Q buffer were halved. That read drew
   8.27 pJ against 8.69 pJ with them restored, but on the extracted amplifier it missed the
   offset row at 0.3 V (16.4 mV), so they were restored (note on the sense amplifier
   offset).

The row stays 2.7 pJ over its limit. The 16 amplifiers draw about 3 pJ, most of it on the
NAND3 outputs, which carry the cross-coupled pair that the offset at VDD needs (note on the
sense amplifier offset). The sense-enable generator draws 2.35 pJ: the replica bitline
swings against its trim load (eight quarter units at code 2), SAE_WL drives seventeen
wordline drivers with the pull-down that shortens the close, and SAE and SAE_N reach 16
columns. The trim guards a die with an outlying column, so its code cannot fall below 2,
and the split at code 0 is set by the close (note on the sense timing). A smaller
amplifier would need a smaller NAND3 pair, which the offset at VDD does not allow at this
topology.
