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
by an amount that was not measured. Most of the rest is the sense amplifier and Q. Each of its inner nets carries 10 to 15 fF of extracted
wire (note on the slice's wire load), against 2 to 5 fF of gate, and a read swings the
NAND3 output, two stage-output inverters and the latch on one side at least.

In the sense-enable generator, SAE and SAE_N drive 32.2 and 17.2 fF in each column
(``scripts/column_load.py``), most of it the shared NAND3 clock device (8/0.24 um) and the
wire, which is about 1.1 pJ a read by that charge. The replica's dummy wordline and
bitline hold about 90 fF and 50 fF, about 0.15 pJ a read.

What was cut
------------

Retuning the replica for the drawn slice cut the split at SAE at tt from 756 mV to about
350 mV, and the read energy from 10.39 pJ (read bench at tt on 3de437d, before the retune) to 9.04 pJ (local
sign-off run of 8500003). Halving the
NOR3 clock and cross-coupled PMOS (attempt 4 of the sense amplifier) saved 0.55 pJ on the
schematic. The next cuts are the amplifier's inner wire, where the layout still runs each
net through two rows, and the clock device's width, which sets the NAND3 stage's speed at
ss.
