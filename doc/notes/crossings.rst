Crossing corners
================

The sign-off corners hold the transistors, supply, temperature and passives together at
each extreme. The crossings put them against each other. ``make crossings`` runs the
shortest bench of each block once at five crossing corners, outside CI, from the
configurations in ``signoff/crossings``, which add these corners to the sign-off
configurations.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply (V)
     - Temperature (C)
     - Resistors, capacitors, HBT
   * - ss_cold
     - ss
     - 1.08
     - 0
     - wcs
   * - ff_low
     - ff
     - 1.08
     - 85
     - bcs
   * - ff_cold
     - ff
     - 1.32
     - 0
     - bcs
   * - ff_wcs
     - ff
     - 1.32
     - 85
     - wcs
   * - ss_bcs
     - ss
     - 1.08
     - 85
     - bcs

The wordline bench covers the sequencer, the row decoder, the sense-enable generator and
one extracted column, the low common-mode bench covers six sense amplifiers in extracted
slices below their usual common mode, and the slice's own write and read bench covers the
extracted slice alone. The table gives the figures of ``make crossings`` on ff5ab1e.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold
     - ff_low
     - ff_cold
     - ff_wcs
     - ss_bcs
   * - wordline_peak (VDD)
     - at least 0.9
     - 1.047
     - 1.039
     - 1.028
     - 1.024
     - 1.042
   * - wordline_settled (ps)
     - at least 0
     - 174.3
     - 59.6
     - 28.0
     - 44.3
     - 128.6
   * - sense_after_close (ps)
     - at least 0
     - 311.9
     - 202.3
     - 135.3
     - 141.8
     - 308.5
   * - code2_split (mV)
     - at least 75
     - 428.6
     - 346.9
     - 405.4
     - 436.9
     - 369.4
   * - low_common_mode_read (reads)
     - at least 6
     - 6
     - 6
     - 6
     - 6
     - 6
   * - slice_write_read (reads)
     - at least 4
     - 4
     - 4
     - 4
     - 4
     - 4

Every row holds at every crossing. The tightest figure is the far wordline's margin
before SAE_WL at ff, 1.32 V and 0 C (28 ps), where the replica gains most on the lead, as
at the sign-off corner ff (31 ps). No block had to be changed for the crossings.

Crossings on the dummy-row timing
---------------------------------

The shortest benches were run again at the five crossings on 8462123 (the dummy-row sense
timing, the amplifier with the offset-at-VDD pair and the symmetric slice), with the same
commands as ``make crossings``, one corner's three benches after each other and the five
corners side by side.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold
     - ff_low
     - ff_cold
     - ff_wcs
     - ss_bcs
   * - wordline_peak (VDD)
     - at least 0.9
     - 1.004
     - 1.001
     - 0.999
     - 0.990
     - 1.004
   * - wordline_settled (ps)
     - at least 0
     - 146.8
     - 84.0
     - 53.1
     - 48.6
     - 146.8
   * - sense_after_close (ps)
     - at least 0
     - 271.6
     - 167.7
     - 113.7
     - 118.9
     - 266.6
   * - code2_split (mV)
     - at least 75
     - 337.9
     - 331.4
     - 416.0
     - 409.4
     - 326.1
   * - low_common_mode_read (reads)
     - at least 6
     - 4
     - 6
     - 6
     - 6
     - 6
   * - slice_write_read (reads)
     - at least 4
     - 4
     - 4
     - 4
     - 4
     - 4

At ss, 1.08 V and 0 C both reads at a common mode of 0.45 V failed: Q stayed at the state
the latch held before SAE, for either sign of the 75 mV split, while the reads at 0.3 and
0.6 V were right. The common mode of 0.45 V is where the NAND3 and NOR3 stages hand over,
and at the cold slow corner neither stage resolved the split within the pulse. The macro's
own reads sense near VDD, so the macro benches are not affected, but the low common-mode
read is part of the comparator's purpose. The case is on the pending list
(``lowcm_ss_cold``), to be mended in the amplifier and kept as a row.
