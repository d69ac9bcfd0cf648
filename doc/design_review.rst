Design review
=============

The plan was reviewed before design work, and a second review of the plan and the
specification followed. Each finding below was worked through on the plan, fixed there
or in the circuit, and is covered by the run named in the last column. A row of the
project's own configuration (``signoff/sram16x16.toml``) is named by its row name. Parts
that are not built yet carry the rule in their description and stand on the pending list
(``signoff/pending``).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - SAE cleared the sequencer, and the register and decoder held the wordline open
       0.6 ns longer, so reads went full swing and code 0 read clean on every die.
     - high
     - SAE is an input of every wordline driver's last gate (``wl_driver``), so it closes
       the wordlines in one gate. Reads are judged at the 4.0 ns strobe.
     - ``read`` prints ``sae_to_wl_ps`` (row ``sae_closes_wordline``) and
       ``min_bitline_v`` (row ``bitline_floor``) at every corner. ``pattern_full``,
       ``pattern`` and ``cycles`` sample Q at the strobe.
   * - 2
     - The replica wordline skipped the decoder, so the split was the difference of two
       unrelated paths and drifted by 20 mV from tt to ss.
     - high
     - The replica starts from a dummy wordline driver (the same ``wl_driver`` cell) and a
       dummy wordline with a row's load. The enable path of the real rows has nine more
       inverters than the predecoder, which is the replica's lead.
     - ``read`` prints ``wl_to_sae_ps`` at every corner. The model's agreement row waits
       for the model (pending).
   * - 3
     - A 20 ps trim step adds less than 40 mV, and code 0 at 72 mV read clean on every die.
     - high
     - The step is set as split. One trim unit is a 16 fF MIM capacitor on the replica
       bitline behind a PMOS switch, in binary weights.
     - ``trim_step`` prints the split at every code (rows ``trim_step_min`` and
       ``trim_step_max``).
   * - 4
     - At 0.3 V common mode the undecided NAND3 stage stayed armed while the precharge
       returned, and could overwrite the latch.
     - medium
     - SAE is a pulse of about 1.5 ns from the timer in ``sae_gen`` and falls long before
       the precharge returns at the falling clock edge.
     - ``lowcm`` (row ``low_common_mode_read``) at tt and ss, both signs, 0.3, 0.45 and
       0.6 V. A run at ff outside CI read 4 of 6, and it stands on the pending list with
       the 30-sample run and the cold slow run.
   * - 5
     - Write recovery had no time window, and a bench that reads back the word it just
       wrote could pass a failed write.
     - high
     - WEN and WL_EN fall with the clock, and the precharge returns after two kit delay
       cells. ``cycles`` writes A, writes B with opposite data, then reads A and B.
     - ``cycles`` at every corner. ``pattern`` measures the precharge's return against
       the wordline and WEN of a write (row ``precharge_after_write``). The run at the
       least clock-low time is pending.
   * - 6
     - The drawn slice was never held to DRC and LVS.
     - high
     - A configuration of kind analog for the slice.
     - Pending: the slice is not drawn yet.
   * - 7
     - The trim at four process corners rested on an offset simulated only at tt.
     - medium
     - The model takes its offset sigma from sensitivities simulated at each corner.
     - Pending: the model and the trim are not built yet.
   * - 8
     - CI time was undercounted (160 to 330 CPU-minutes).
     - high
     - ``cycles`` and ``trim_step`` keep only the critical column as transistors. The
       offset bisection runs inside one ngspice process.
     - The CPU table in ``doc/cpu_time.rst``, from the CI run.
   * - 9
     - The offset budget left out the current factor, absolute width and length, and the
       opposing inputs near the 0.45 V handover.
     - low
     - The input and opposing devices are sized against one budget, and 0.45 V is one of
       the offset row's common modes.
     - ``offset`` at five common modes. The fine common-mode sweep is pending.
   * - 10
     - A stuck predecoder input aliased rows of equal checkerboard data.
     - medium
     - ``pattern_full`` writes a distinct, address-coded word to every row. ``pattern``
       writes word 0 and then words 1, 2, 4, 8 and 15 with opposite data.
     - Both pattern rows. The planted predecoder fault is pending.
   * - 11
     - WL_EN could beat the old predecode term and pulse the old row.
     - medium
     - WL_EN reaches the drivers through the enable path, which is longer than the
       predecoder.
     - ``read`` prints ``wl_glitch_v`` while 0000 and 1111 alternate with opposite data
       (row ``deselected_wordline``, below 0.2 V, at every corner).
   * - 12
     - Set and reset fired together on the NAND3 stage's common-mode dip.
     - medium
     - Each set or reset of the latch is qualified by the other output of its stage. The
       wordlines close on an earlier tap of SAE than the sense amplifiers see, so the
       comparator's kick on the bitlines cannot write an open row.
     - ``read`` reads one word twice and counts Q bits that cross mid-rail (row
       ``same_data_read``). The offset bisection checks the output's polarity at both
       ends of its range.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A write raised PRE_N and WL_EN as a read does, so the replica fired SAE, closed
       the wordline early and latched the write data into Q.
     - high
     - The sequencer gives ``sae_gen`` a read enable (RD), and the dummy wordline rises
       only with RD and the precharge off.
     - ``pattern`` checks that Q still holds word 0 at the end of the write after its read
       (row ``write_keeps_q``).
   * - 2
     - The trim can return code 2, whose split misses 75 mV at the corners.
     - high
     - Code 2, the lowest code the trim can return, must give 75 mV or more at every
       corner.
     - Pending with the trim: the rule is part of its description, and the split at
       code 2 becomes a row with it.
   * - 3
     - ``cycles`` made 40 reads while its row needs only 20, so a stuck output passed.
     - high
     - An iteration counts only when both of its reads are right, so 20 is the most.
     - ``cycles`` (row ``write_read_cycles``).
