Bitline floor at the slow corner
================================

The row bitline_floor asks that the lower bitline of the critical column stay at 0.6 V or
more in a read, so that a read ends near the split that it sensed. It holds at tt (0.616
V), but not at ss.

Failure
-------

In the read bench at ss on 7b43074 (``signoff sim signoff/sram16x16.toml read --corner
ss``) BL is at 0.638 V when SAE rises and reaches 0.529 V when SAE falls, 3.9 ns later. The
amplifier's input devices pull BL down as the NAND3 stage's tail falls, and when SAE_N
rises at the end of the pulse the NOR3 output on that side falls and couples BL down again
through its input PMOS.

Cause
-----

The split at SAE is far above what the amplifier needs (436 mV at ss, 434 mV at tt). The
rows follow the dummy wordline by a lead of plain inverters, and the lead is set by ff,
where the far wordline reaches 90% of VDD only 31 ps before SAE_WL. The replica cell slows
more than the inverters from ff to ss, so at ss the row is open 190 ps longer against
SAE_WL. The redrawn slice took 7 fF off each bitline, which makes both the split and the
kickback larger.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - Change
     - Lowest bitline at ss (V)
     - Run
   * - first drawn slice
     - 0.566
     - clean-clone sign-off run of a1aa23b
   * - lead of eight inverters and the faster wordline close stage, first drawn slice
     - 0.574
     - ``signoff sim signoff/sram16x16.toml read --corner ss`` on a tree that was not
       committed, between 64a9e3d and 74c78c5
   * - redrawn slice, lead of six inverters with one at 4 um
     - 0.529
     - the same command on 7b43074

Eight inverters of lead on the redrawn slice left 2.8 ps at ff (wordline bench), so the
lead cannot grow. The row stays on the pending list. A lead that slows with the replica
cell across corners, or a smaller input pair, which the offset budget does not allow,
would be needed.
