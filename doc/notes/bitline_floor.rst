Bitline floor
=============

The row bitline_floor asks that the lower bitline of the critical column stay at 0.6 V or
more in a read, so that a read ends near the split that it sensed. The read bench judges
the access read of word 15 at the trim table's code (code 2 at every process).

Figures
-------

Each figure comes from ``signoff sim signoff/sram16x16.toml read --corner C`` on
1bc05df. The lower bitline at SAE and its minimum are read from the bench's waveforms of
the same read.

.. list-table::
   :header-rows: 1

   * - Corner
     - Split at SAE (mV)
     - Lower bitline at SAE (V)
     - Lowest bitline (V)
   * - tt
     - 512.7
     - 0.685
     - 0.551
   * - ss
     - 455.6
     - 0.623
     - 0.517
   * - ff
     - 511.2
     - 0.786
     - 0.608
   * - sf
     - 421.4
     - 0.662
     - 0.550
   * - fs
     - 482.2
     - 0.586
     - 0.469

The clean-clone sign-off run of 56b6e45, with the lead of inverters, gave 0.619 V at tt,
0.539 V at ss, 0.707 V at ff, 0.572 V at sf and 0.540 V at fs. At code 0 the same read
bench decks, run by plain ngspice with the trim code set to 0, give 0.641 V at tt and
0.602 V at ss. On 61a4e73, whose SAE chain is sized for the amplifier of the amp branch,
the read bench gives 0.549 V at tt, 0.514 V at ss, 0.608 V at ff, 0.546 V at sf and
0.468 V at fs.

Cause
-----

The lower bitline falls to the level that the split at SAE leaves, and then about
110 to 135 mV further while SAE is high. The amplifier's input devices pull it down as
the NAND3 stage's tail falls, and when SAE_N rises at the end of the pulse the NOR3
output on that side falls and couples it down again through its input PMOS. The lowest
point comes about 95 ps after SAE falls. For 0.6 V the lower bitline must be at about
0.73 V at SAE at tt, a split of about 470 mV, and at about 0.71 V at ss, a split of
about 370 mV.

The split at code 2 is two trim steps above the split at code 0, and the split at code 0
is set by the time that the row stays open after the far wordline reaches 90% of VDD (see
Sense timing from the dummy row, section Limits). With the dummy row that rises with the
rows, the split at code 2 is 505 mV at tt and 445 mV at ss in the wordline bench, against
424 and 425 mV with the lead of inverters that it replaced (c33b3d4). The row is not met
until the row closes sooner after its 90% point.
