Read energy with the drawn slice
================================

The read energy is specified at 6 pJ for one 16-bit read at tt. The schematic first cut
drew 5.84 pJ. With the extracted slice in place it draws 9.04 pJ (read bench at tt, local
sign-off run of 8500003), so the row is on the pending list.

Energy by block
---------------

The energy bench (``make energy``, deck ``benches/energy.sp``) runs the reduced macro with
one ammeter in the supply of each block. The other 15 columns are loads of the blocks that
drive them, so their wordline, precharge and sense-enable charge is counted in those
blocks, and the column's own energy is counted 16 times, as the mean of a read of ones and
a read of zeros. The figures below come from ``signoff sim signoff/sram16x16.toml energy
--corner tt`` on 9c578ac.

.. list-table::
   :header-rows: 1

   * - Block
     - Energy of a read (pJ)
     - Share
   * - sequencer and clock buffer
     - 1.38
     - 15%
   * - row decoder and wordline
     - 0.60
     - 7%
   * - sense-enable generator (replica, trim, SAE and SAE_N into 16 columns)
     - 2.24
     - 25%
   * - 16 columns (bitlines, precharge, write driver, sense amplifier and Q)
     - 4.84
     - 53%
   * - sum
     - 9.07
     -

The read bench on the whole macro gives 9.29 pJ at tt on the same tree
(``signoff sim signoff/sram16x16.toml read --corner tt``), 2% above the sum.

Where it goes
-------------

A column draws 0.30 pJ a read. Restoring the split of about 350 mV at SAE on a bitline of
about 42 fF takes about 18 fJ, and the amplifier's kickback adds to that on both bitlines
by an amount that was not measured. Most of the rest is the sense amplifier and Q. In the
first drawing each of its inner nets carried 10 to 15 fF of extracted wire (note on the
slice's wire load), against 2 to 5 fF of gate, and a read swings the NAND3 output, two
stage-output inverters and the latch on one side at least.

In the sense-enable generator, SAE and SAE_N drive 32.2 and 17.2 fF in each column
(``scripts/column_load.py``), most of it the shared NAND3 clock device (8/0.24 um) and the
wire, which is about 1.1 pJ a read by that charge. The replica's dummy wordline and
bitline hold about 90 fF and 50 fF, about 0.15 pJ a read.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - Attempt
     - Read energy at tt (pJ)
     - Run
   * - none, the replica as set for the estimated bitline
     - 10.39
     - read bench at tt on 3de437d
   * - 1: the replica retuned for the drawn bitline, split at SAE from 756 to about 350 mV
     - 9.04
     - local sign-off run of 8500003
   * - (sense amplifier and Q buffer widened for ss, 9c578ac)
     - 9.29
     - clean-clone sign-off run of a1aa23b
   * - 2: the amplifier redrawn with about half its inner wire, SAE and SAE_N loads down
       from 32.2 and 17.1 fF to 27.1 and 12.9 fF a column (with the ss changes of the note
       on the slow-corner read, which added a larger SAE driver)
     - 8.75
     - ``signoff sim signoff/sram16x16.toml read --corner tt`` on 9e5a302
   * - 3: the sequencer's write data clocked only in a write (note on the sequencer's
       read energy)
     - 7.86
     - the same command on c4333c9

After attempt 3 the energy bench (``signoff sim signoff/sram16x16.toml energy --corner
tt`` on c4333c9) gives 0.86 pJ for the sequencer and clock buffers, 0.63 pJ for the row
decoder, 2.11 pJ for the sense-enable generator and 4.18 pJ for the 16 columns, 7.78 pJ in
all.

Analysis
--------

The row misses by 1.9 pJ. The columns draw 0.26 pJ each, most of it in the sense
amplifier's inner nets, its stage-output inverters and Q, which a read must swing, and in
restoring a split of about 430 mV. SAE and SAE_N carry 40 fF a column, 0.9 pJ a read for
the 16 columns, set by the shared NAND3 clock device that the offset budget sizes. The
split is set by the lead that ff needs (note on the bitline floor), and halving it would
save about 0.2 pJ. Reaching 6 pJ needs a smaller amplifier, which the offset row does not
allow at this size, or a sense enable that reaches only the columns being read, which a
16-bit word does not have. The row stays on the pending list with its best figure, 7.86
pJ.
