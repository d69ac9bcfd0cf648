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
