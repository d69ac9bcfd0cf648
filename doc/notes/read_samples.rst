Read bench with mismatch at tt
==============================

The read bench was run on six fixed-seed mismatch samples at tt, on the whole macro with
the extracted slice in place, to show that it starts and completes on every sample
(``signoff sim signoff/sram16x16.toml read --corner tt --samples 6`` on 9e5a302). Every
run completed without a time-step failure.

.. list-table::
   :header-rows: 1

   * - Run
     - Bits read right
     - Access (ns)
     - Lowest bitline (V)
     - Read energy (pJ)
   * - no mismatch
     - 64 of 64
     - 2.082
     - 0.616
     - 8.75
   * - sample 1
     - 64 of 64
     - 2.090
     - 0.587
     - 8.69
   * - sample 2
     - 64 of 64
     - 2.094
     - 0.591
     - 8.75
   * - sample 3
     - 64 of 64
     - 2.094
     - 0.622
     - 8.81
   * - sample 4
     - 64 of 64
     - 2.092
     - 0.631
     - 8.73
   * - sample 5
     - 64 of 64
     - 2.087
     - 0.616
     - 8.76
   * - sample 6
     - 64 of 64
     - 2.082
     - 0.624
     - 8.75

The lowest bitline falls below 0.6 V in samples 1 and 2. It is set by the split at SAE
and the amplifier's kickback (note on the bitline floor), and the bitline_floor row is
judged without mismatch.
