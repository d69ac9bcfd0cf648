Reads at the slow corner with the drawn slice
=============================================

With the extracted slice in place of the schematic, the macro reads at tt, ff, sf and fs,
but at ss (1.08 V, 85 C) Q settles after the 4 ns strobe. The local sign-off run of
8500003 read 8 of 32 bits in the short pattern at ss, 24 of 64 in the read bench and none
of the 20 cycles, and gave an access time of 4.29 ns against the 4 ns limit.

Failure
-------

The read bench at ss (``signoff sim signoff/sram16x16.toml read --corner ss`` on
8500003, with the deck rerun by hand to save the inner nodes) gives these times after the
clock edge of the first read of word 15:

.. list-table::
   :header-rows: 1

   * - Event (mid-rail)
     - Time after the clock (ns)
   * - WL_EN rises
     - 0.54
   * - dummy wordline rises
     - 1.28
   * - far wordline rises
     - 1.89
   * - replica bitline falls
     - 1.76
   * - SAE_WL rises
     - 2.24
   * - far wordline falls
     - 2.39
   * - SAE rises
     - 2.92
   * - NAND3 output falls
     - 3.14
   * - latch output falls
     - 3.75
   * - Q falls
     - 4.31

Cause
-----

Two parts grew with the drawn wire. SAE waits for the dummy wordline to fall, so that the
amplifier's kickback and SAE_N are never written into an open row (design review of the
first cut, case 4). That wait and the three stages into 0.5 pF of clock load take 0.69 ns
at ss. Behind the amplifier, the stage-output inverters and the dual-input latch drive
10 to 15 fF of extracted wire each, and take 1.2 ns from the NAND3 decision to Q. The
same path takes 0.64 to 0.83 ns at tt.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - Change
     - Access at ss (ns)
     - Run
   * - stage-output inverters at 1.5 times minimum (8500003)
     - 4.29
     - local sign-off run of 8500003
   * - latch stacks and Q buffer at about 1.7 times (9c578ac)
     - 4.10
     - ``signoff sim signoff/sram16x16.toml read pattern --corner ss``
   * - also the last two SAE stages doubled and the inverters' NMOS at 0.6 um
     - 4.10
     - the same command, on a tree that was not committed

Doubling the SAE drivers moved SAE 24 ps later, because the first inverter then drives
twice the load, so that change was dropped. The rows that fail at ss stay on the pending
list. The next step is the wait for the dummy wordline, which has 264 ps of margin at ss
and 118 ps at ff (row ``sense_after_close``).
