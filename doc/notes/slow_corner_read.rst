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
first cut, case 4). That wait and the three stages into 0.5 pF of clock load took 0.69 ns
at ss. Behind the amplifier, the stage-output inverters and the dual-input latch drove
10 to 15 fF of extracted wire each in the first drawing, and took 1.2 ns from the NAND3
decision to Q. The same path took 0.64 to 0.83 ns at tt.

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
   * - dummy wordline enable four inverters shorter, SAE driver at fan-out four to ten
       (mid_inv, drv_inv and a 32/16 um sae_inv), wordline driver close stage at 10 um
     - 3.96
     - ``signoff sim signoff/sram16x16.toml read --corner ss`` on 74c78c5
   * - also the amplifier's stage-output inverters skewed (2.7 um PMOS on the NAND3 side,
       1.35 um NMOS on the NOR3 side), latch stacks at 2 and 3 um, and the amplifier
       redrawn in facing rows with half its inner wire (note on the slice's wire load)
     - 3.38
     - the same command on 7b43074

Doubling the SAE drivers alone moved SAE 24 ps later, because the first inverter then
drove twice the load. The chain that works starts from a 4/2 um inverter, so each stage
drives about four times its input. The dummy wordline's enable no longer waits for the
four inverters that the rows keep for the predecoder, so the replica, SAE and Q all come
about 0.2 ns earlier at ss, and the lead is shorter by the same four inverters so that the
rows keep their place against SAE_WL.

What a what-if on the extracted netlist showed
----------------------------------------------

Before the amplifier was resized, its devices were widened in place in the extracted
netlist (wire unchanged) and a slice bench at ss read six columns at three splits. The
skew of the stage-output inverters gave most of the gain (about 0.2 ns from SAE to Q),
because only one edge of each inverter times the read, and the latch's three-high PMOS
stack set the slower of the two Q edges. The same bench put SAE 90 ps earlier with the
new driver chain.

With all three changes the read bench at ss reads all 64 bits at the 4 ns strobe, with an
access time of 3.38 ns. The far wordline now closes 148.8 ps after SAE_WL at ss, inside
the 150 ps of the row sae_closes_wordline.
