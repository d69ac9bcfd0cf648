Offset over the common mode
===========================

``make offset-sweep`` runs the offset bench on 30 fixed-seed mismatch samples at tt on a
grid of common modes from 0.3 V to 1.3 V (``signoff/sweeps/sram16x16.toml``, row
``offset_sweep``), beside the five common modes of the ``sense_offset`` row. The run on
b5fe783 gave the sigma below (the first line of each run's log states the common mode,
and every run reports the bitline common mode as SAE starts, within a few mV of the grid
point).

.. list-table::
   :header-rows: 1

   * - Common mode (V)
     - Offset sigma (mV)
   * - 0.3
     - 9.88
   * - 0.4
     - 8.89
   * - 0.5
     - 5.70
   * - 0.6
     - 6.24
   * - 0.7
     - 6.73
   * - 0.8
     - 7.45
   * - 0.9
     - 8.31
   * - 1.0
     - 9.43
   * - 1.1
     - 10.58
   * - 1.2
     - 12.83
   * - 1.25
     - 15.88
   * - 1.3
     - 19.27

The sigma is least where the NOR3 and NAND3 stages hand over (0.5 V), and it grows toward
both rails. Above 1.2 V it passes the 15 mV limit: 15.9 mV at 1.25 V and 19.3 mV at 1.3 V,
where the NAND3 input devices are driven harder than the clock and cross-coupled devices
that set the current. These points lie above VDD at tt, but not at ff, where VDD is
1.32 V and the specification's range reaches it. The read bench prints the common mode at
SAE, and its highest value over the reads of a bench was 0.99 V at tt, 0.86 V at ss and
1.11 V at ff in the clean-clone run of 2f47f6a. The offset at each corner's own VDD is now
the row ``offset_at_vdd`` (note on the sense amplifier offset at the read's common mode),
and the cross-coupled NMOS and PMOS of the NAND3 stage were resized for it on 1e8f34d. The
sweep above was run on the amplifier before that change and has not been rerun.

The 390 runs took about 45 minutes on two cores of a shared machine.
