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
     - ``pattern_full`` writes a distinct, address-coded word to every row, in four decks
       of four words, and for every address bit one deck holds two words that differ in
       that bit alone. ``pattern`` writes word 0 and then words 1, 2, 4, 8 and 15 with
       opposite data.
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
     - The bench makes 20 write and read pairs and counts each read once, so 20 is the most.
     - ``cycles`` (row ``write_read_cycles``).

Review of the first cut
-----------------------

The landed first cut was run with mismatch and read by a reviewer with no part in it.
Each case below was shown by a simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The macro does not read with mismatch: four of six samples of the read bench at tt
       read 1 to 6 bits wrong, and one stops on its time step.
     - high
     - The sense amplifier is sized from an offset budget at the read's common mode
       (case 2), and the benches start from set states with a held reset (case 7).
     - Row ``read_mismatch`` (3 samples at tt and ss, whole macro, words of both data),
       and ``same_data_read_mismatch`` on the same runs.
   * - 2
     - The NAND3 stage is not steered by its inputs at high common mode: at 1.2 V the
       clock and cross-coupled devices set the current and their mismatch decides.
     - high
     - The NAND3 inner nodes are no longer held at VDD, and both NAND3 gates share one
       clock device, so the inputs steer one tail current (note on the sense amplifier
       offset, with its budget and four attempts).
     - Row ``sense_offset`` at 0.3, 0.45, 0.6, 0.9 and 1.2 V over 30 samples at tt, and
       ``make offset-budget``.
   * - 3
     - The offset bench drives the bitlines from ideal sources, so the kickback that moves
       the common mode while the amplifier decides never appears.
     - high
     - The bench loads the amplifier with the precharge, the write driver and the cells'
       and wire's capacitance, sets the bitlines through 100 ohm and a kit switch, and
       releases them 0.2 ns before SAE.
     - Row ``sense_offset`` on that bench; its tests in ``tests/test_offset_ngspice.py``.
   * - 4
     - The bitlines sit above VDD at SAE (1.238 and 1.256 V at tt, code 0), and SAE_N
       moves while the row is still open.
     - medium
     - SAE and SAE_N wait in ``sae_gen`` until the dummy wordline has fallen. The offset
       row's 1.2 V point leaves the bitlines at about 1.26 V as SAE starts.
     - Row ``sense_after_close`` (wordline bench, every corner). The read bench prints the
       common mode at SAE at every corner.
   * - 5
     - D reaches the bitlines at the start of a read through the write driver's data
       devices, and every bench drives D with the expected word.
     - high
     - The write driver's enable devices sit on the bitline side. Every bench drives D
       with the complement of the word being read.
     - Row ``read_after_write`` (a word read in the cycle after its write, D at its
       complement), and the pattern and read rows.
   * - 6
     - SAE_WL cuts the selected wordline while it is still rising (peak 0.686 V at ff,
       1.32 V, 0 C, code 0).
     - medium
     - The dummy wordline starts from the rows' own enable path, with a fixed lead.
     - Rows ``wordline_peak`` and ``wordline_settled`` at the five corners, and one run at
       ff, 1.32 V, 0 C outside CI (note on the wordline settle).
   * - 7
     - A macro bench stops on "timestep too small" after the reset, because every node
       starts at zero with ``uic``.
     - medium
     - The macro benches start in reset from the cells' and latches' ``.ic`` states,
       with the time step held to 25 ps through the reset release (note on the
       operating point start, which compares this start with an operating point).
     - Row ``read_mismatch`` (3 samples at tt and ss), and the read bench on six mismatch
       samples at tt, which all complete and read 64 of 64 bits (note on the six-sample
       read at tt).

Review of the sense amplifier change
------------------------------------

The shared clock device and the removal of the NAND3 inner precharge (attempt 3 in the
note on the sense amplifier offset) were reviewed by a reviewer with no part in the
change, who ran each case below on that netlist.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - At ff (1.32 V, 0 C) and a source level of 1.32 V, ten samples gave an offset sigma
       of 16.7 mV, 1.2 to 1.45 times each sample's figure at tt.
     - medium
     - None in the input devices. After the output-stage resize, ten samples at ff,
       1.32 V and 0 C gave 5.5 to 13.2 mV over the five common modes.
     - ``signoff sim signoff/crossings/sram16x16.toml offset --corner ff_cold
       --samples 10`` (note on the sense amplifier offset).
   * - 2
     - At tt and 1.2 V, 30 samples gave 13.0 mV: the 15 mV row is met with little margin,
       and the 10 mV budget target is not.
     - medium
     - None in this attempt. The stretch row (8 mV) is printed.
     - Row ``sense_offset``.
   * - 3
     - The amplifiers drew 2.87 pJ a word at tt, against 2.04 pJ for the first cut, which
       puts the 6 pJ read energy at risk.
     - medium
     - Attempt 4 halved the NOR3 clock and cross-coupled PMOS, and attempt 5 keeps them
       with the NAND3 cross-coupled NMOS at 4/0.4 um. The energy of a read by block is in
       the note on the read energy.
     - Row ``read_energy``.
   * - 4
     - SAE to Q is 0.69 to 0.83 ns at ss at the read's common mode, and up to 1.2 ns at
       0.45 V, close to the end of the SAE pulse.
     - low
     - None needed for the 4 ns strobe.
     - Rows ``read_access`` at every corner and ``low_common_mode_read`` at ss.
   * - 5
     - With the small output precharge, the last winner's output is still at 0.39 V 1 ns
       after SAE falls at ss, and the outputs differ by 8 mV after 3 ns, so a shorter gap
       between reads biases the next one toward the last data.
     - low
     - The datasheet's least clock-low time must leave 3 ns after SAE.
     - The least clock-low run at ss and sf (pending, ``clock_low_time``).
   * - 6
     - Kickback on floating bitlines at 0.4 to 1.26 V with 30 and 75 mV inputs.
     - none shown
     -
     - Row ``sense_offset`` on the floating-bitline bench.
   * - 7
     - A late stage flipping the latch where both stages fire (0.45 to 0.6 V, tt and ff).
     - none shown
     -
     - Rows ``low_common_mode_read`` and ``same_data_read``.

Review of the drawn macro
-------------------------

The landed macro with its drawn and extracted slice was read as netlists and notes, run at
held-out mismatch seeds, and read by one more reviewer who had no part in it. The macro
read with 0 wrong bits on those draws. The cases below concern the cost of its timing and
two analyses that the project's own figures contradicted.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 20
     - Code 0 gave 287 to 333 mV of split at the five corners against an offset sigma of
       11 to 13 mV, so the trim stopped at code 0 and returned code 2 on every die. The
       rows followed the dummy wordline by a fixed lead of plain inverters, set at ff, and
       stayed open about 190 ps longer at ss.
     - high
     - The dummy row is a row of the array in every part that sets its rise (the rows'
       own enable, a select gate like the row NAND2, the row driver and a row's load), so
       the replica starts as the far wordline arrives, with no lead. A skewed detector
       chain and a pull-down on each wordline shorten the close (note on the sense
       timing). Code 0 still gives more than 200 mV at tt (pending).
     - Rows ``code0_split`` at tt, ``code2_split``, ``wordline_peak``,
       ``wordline_settled`` and ``sense_after_close`` at every corner, ``trim_step_min``
       and ``trim_step_max`` at tt, ``read_access_stretch`` at every corner, and ``make
       trim-table trim-dies`` (the trim on 30 model dies at tt).
   * - 21
     - The read energy note blamed the SAE load on the shared NAND3 clock device, which
       the offset budget gives 0.00 mV at every common mode, and the budget table came from
       an older amplifier.
     - high
     - The budget is regenerated on the amplifier as it is. The shared tail is 4/0.13 um
       and the SAE chain is sized for its load. The latch and output stage, halved at
       first, are back at their former sizes, since the extracted amplifier then missed
       the offset row at 0.3 V (notes on the read energy and the sense amplifier offset).
       The row is still missed (pending).
     - Row ``read_energy``; ``make offset-budget``.
   * - 22
     - The bitline floor note blamed a lead that could not grow; at ss the floor came from
       the split of the guard steps, and the mismatch figures at tt were left out.
     - medium
     - The timing of case 20. The note on the bitline floor is rewritten from the new
       figures.
     - Row ``bitline_floor`` at every corner, and ``read_mismatch`` with its samples.
   * - 23
     - The offset was not measured at the top of its range at ff, where VDD is 1.32 V:
       16.26 mV at vcm 1.32 V.
     - high
     - The NAND3 stage's cross-coupled NMOS and PMOS are larger (note on the sense
       amplifier offset budget).
     - Row ``offset_at_vdd``: 30 samples at ss and ff with vcm at the corner's VDD.
   * - 24
     - The offset row said extracted and was measured on the amplifier's schematic with
       the slice's loads as capacitors.
     - high
     - The amplifier is a cell of its own in the slice's layout, and the offset bench
       simulates its extraction on the column's loads.
     - Rows ``sense_offset`` and ``offset_at_vdd`` on the extracted amplifier.
   * - 25
     - The sign-off took 209 CPU-minutes, too many for a 2-core machine within CI's 120
       minutes.
     - high
     - The read bench reads from the start checkerboard in three reads, the pattern
       bench writes the two words its row needs, and the sense-enable generator lost its
       dummy amplifier and its unused replica cells (note on bench CPU time). The
       clean-clone run of 8462123 still took 210 CPU-minutes, since the new offset rows
       took the saving back (pending).
     - ``doc/cpu_time.rst`` from the clean-clone run, with the estimate for 2 cores.
   * - 26
     - The drawn slice gave the amplifier a systematic offset of up to 64 mV: BL and BLB
       had unequal wire and coupled mostly to one side's inner nets.
     - high
     - The slice is redrawn so that each bitline sees its own side as the other does
       (note on the symmetric slice). The latch state's hysteresis at low common mode
       still leaves 7.6 mV at tt (pending).
     - Row ``offset_nominal``: the trip point of the drawn slice without mismatch at the
       five common modes, at tt and ff.
