Read energy of the sequencer
============================

The sequencer holds the write data in 16 flip-flops (``sg13g2_dfrbpq_1``) on a clock of
their own. That clock now passes through the kit's latch-based clock gate
(``sg13g2_lgcp_1``), enabled by EN and WE through an ``sg13g2_and2_1``, and the data clock
buffer (``sg13g2_buf_4``) follows the gate. The gate latches the request while CLK is low,
so in a write the data clock rises with CLK, and in a read it stays low. The data
flip-flops and D_Q then stay still in a read. The address, the cycle flip-flops and their
clock buffer are as they were.

Before this change the data flip-flops loaded D at every edge, and the benches drive D
with the complement of the expected word in every read, so the flip-flops, their clock
and D_Q switched in every read although the write drivers use D_Q only while WEN is high.

Energy by block
---------------

The figures come from ``signoff sim signoff/sram16x16.toml energy --corner tt`` on
64a9e3d (before) and 1bbeb2f (after).

.. list-table::
   :header-rows: 1

   * - Block
     - Before (pJ)
     - After (pJ)
   * - sequencer and clock buffers
     - 1.384
     - 0.849
   * - row decoder and wordline
     - 0.603
     - 0.603
   * - sense-enable generator
     - 2.117
     - 2.115
   * - 16 columns
     - 4.761
     - 4.753
   * - sum
     - 8.865
     - 8.320

The energy bench loads only D_Q15, with column 15, and leaves the other 15 D_Q outputs
open. Their wires and write-driver gates switched in every read where D moved, so the
macro saves more than the 0.53 pJ above. The read bench on the whole macro counts them,
and it was not rerun for this note. The read energy stays above its limit of 6 pJ.

Energy inside the sequencer
---------------------------

To see where the sequencer's energy goes, ``rtl/sequencer_energy.py`` takes the energy
deck that ``signoff sim`` wrote, gives each group of cells below an ammeter of its own and
runs it again. The table gives the mean of the deck's two reads at tt, from ``python3
rtl/sequencer_energy.py BEFORE/run.sp AFTER/run.sp`` on 88c310e, where BEFORE and AFTER
are the run folders of the two energy runs above.

.. list-table::
   :header-rows: 1

   * - Cells
     - Before (fJ)
     - After (fJ)
   * - 16 data flip-flops
     - 496
     - 66
   * - data clock buffer
     - 120
     - 0
   * - data clock gate and its AND
     - 0
     - 15
   * - 9 cycle and address flip-flops
     - 332
     - 332
   * - control clock buffer (``sg13g2_buf_8``)
     - 112
     - 112
   * - two falling-edge clock inverters
     - 17
     - 17
   * - address multiplexers
     - 7.5
     - 7.4
   * - cycle logic (toggle, phase, delay and precharge gates)
     - 99
     - 99
   * - PRE_N driver (``sg13g2_inv_8``)
     - 179
     - 179
   * - WL_EN gate
     - 22
     - 22
   * - sum
     - 1384
     - 849

The 66 fJ left in the data flip-flops belongs to the read in which D moves. The master
latch of ``sg13g2_dfrbpq_1`` is transparent while its clock is low, so it follows D
although the slave and D_Q hold (131 fJ in that read, 1 fJ in the read with D still). A
gate that holds the data clock high in a read would close the master, but it would need
the request before CLK falls in the previous cycle, which is half a cycle more setup on
EN and WE.

Most of what is left is the nine cycle and address flip-flops, their buffer and the PRE_N
driver, which switch in every read. Gating the write toggle's two flip-flops as well would
save about 40 fJ (a data flip-flop's clock takes about 19 fJ a cycle), but it would add
the gate's delay to WL_EN, WEN and PRE_N in a write, so it was not done.

Timing
------

Delays are taken from CLK at mid-rail with ``python3 rtl/sequencer_energy.py
BEFORE/run.sp AFTER/run.sp --fine`` on 88c310e (reltol 1e-4 and a 10 ps step), at tt and
at ss with the decks of ``signoff sim signoff/sram16x16.toml energy --corner ss``. You
need the tighter step to compare delays, because the deck's own reltol of 1e-3 moves
single edges by up to about 20 ps at ss from one netlist to the next.

.. list-table::
   :header-rows: 1

   * - Delay from CLK, first write (ps)
     - tt before
     - tt after
     - ss before
     - ss after
   * - data clock
     - 106
     - 196
     - 164
     - 308
   * - D_Q
     - 314
     - 404
     - 496
     - 640
   * - WEN rising
     - 802
     - 804
     - 1274
     - 1276
   * - D_Q ahead of WEN, least of both writes
     - 462
     - 374
     - 737
     - 595

Every other output (WL_EN, PRE_N, RD, A_Q and the falling edges of WL_EN, WEN and PRE_N)
moved by 1.8 ps or less at tt and 2.4 ps or less at ss, because the gate's input slows
the edge of CLK a little. The data clock and D_Q come 90 ps later at
tt and 144 ps later at ss, and D_Q still settles long before WEN rises. Note that the D hold
time at the pin grows by the same amount. Every bench moves D half a cycle from the edge.

The pattern bench (``signoff sim signoff/sram16x16.toml pattern --corner tt``) reads
every bit right on both commits.

.. list-table::
   :header-rows: 1

   * - Figure
     - 64a9e3d
     - 1bbeb2f
   * - ``pattern.bits_correct``
     - 32
     - 32
   * - ``pattern.q_kept_bits``
     - 16
     - 16
   * - ``pattern.rewrite_bits_correct``
     - 16
     - 16
   * - ``pattern.precharge_gap_ps``
     - 341
     - 357

The precharge gap moved by 16 ps because the pattern deck's step moved the wordline and
PRE_N edges, not because of the sequencer, whose PRE_N return moved by less than 1 ps
with the fine step.

A late WE
---------

The gate and the write toggle sample EN and WE at slightly different times, so a WE edge
close to CLK could be taken as a write by one and not by the other. A write that misses
its data would store the last written word. ``python3 rtl/sequencer_setup.py
FOLDER/run.sp`` on 88c310e drives one sequencer with WE through a ``sg13g2_buf_1`` (100
ps edge) and finds by bisection, to 2 ps, the latest WE edge that each path still takes
as a write. Times are from the CLK source at mid-rail.

.. list-table::
   :header-rows: 1

   * - Corner and WE edge
     - Write toggle (ps)
     - Data gate (ps)
   * - tt, rising (read to write)
     - -155
     - -140
   * - tt, falling (write to read)
     - -89
     - -108
   * - ss, rising
     - -271
     - -234
   * - ss, falling
     - -150
     - -169

A rising WE is a write while it comes earlier than the figure, and a falling WE while it
comes later. The gate's window contains the toggle's at both corners, so a marginal WE
can load D without a write, which is harmless, but never starts a write without loading
D. EN reaches both paths through the other input of the same gates and was not swept.

Reset
-----

RST_N still clears D_Q directly at every data flip-flop. The gate has no reset, and it
loads its first request in the first low phase of CLK. A stray data clock edge from its
state at power-up can only load D into D_Q, which no write uses before it loads D again.
