Sense amplifier offset at the read's common mode
================================================

With mismatch, the first cut did not read. Every read senses with both bitlines near VDD,
and there the NAND3 stage was hardly steered by its inputs: the input devices sat in the
middle of the stack with more than 1 V of gate drive, and the clock and cross-coupled
devices set each side's current. The offset bench hid part of this, because it drove the
bitlines from ideal sources.

The bench
---------

The offset bench (``simtrimsram.offset``) now loads the amplifier with its column: the
precharge and the write driver (both off) and 14.2 fF on each bitline for the sixteen cells
(4.2 fF at 1.15 V, from a transient of the bitcell schematic) and the estimated wire. The
bitlines are set from the sources through 100 ohm and a kit transmission gate, and are
released 0.2 ns before SAE, so the amplifier kicks floating bitlines as it does in a read
(both drop by about 300 mV within 100 ps at 1.2 V). SAE and SAE_N come from a kit buf_16
and inv_16 into the other 15 columns' load. Each trial starts from a computed operating
point with the latch set to the start state, which is the state of a column after the
macro's precharge. The release switches inject charge that grows with the bitline level,
so every trial records BL - BLB as SAE starts, and the trip point is reported at the
bitlines through a straight-line fit over the trials. At a source level of 1.2 V the
bitlines sit about 60 mV higher as SAE starts, so the 1.2 V point of the row covers the
highest common mode that a read shows (1.26 V at tt).

The sense amplifier is simulated as its schematic in this bench. The drawn amplifier
exists only inside the drawn slice, whose sixteen cells would make the 150 bisections of
the row cost more than 100 CPU-minutes, so the extracted figure is open on the pending
list.

Offset budget
-------------

The budget multiplies each device's offset sensitivity by the kit's mismatch sigma for its
area (threshold 3.9 mV um for NMOS and 2.2 mV um for PMOS, current factor 0.5% um and
0.33% um, over the square root of the gate area). The sensitivity is the shift of the trip
point when that device alone is moved by three sigma, bisected in the bench above at tt
without mismatch. A mirrored pair counts as the square root of 2 times one device. The
table below is written by ``make offset-budget`` (``scripts/offset_budget.py``, which
writes ``build/offset_budget.rst``), and its first line names the command and the commit
it ran on. It shows the amplifier of the last section. With a bisection step of 0.23 mV at
the pair, a share of 0.24 mV or less is one step.

.. include:: sense_amp_offset_budget.rst

The budget leaves out the width and length terms and every interaction between devices.
The 30-sample row is the figure that counts.

Attempts
--------

Each attempt was run with ``signoff sim signoff/sram16x16.toml offset --corner tt
--schematic`` (30 fixed-seed samples at each common mode, sigma in mV). Attempts 1 to 4
used the bench's earlier loads (14.2 fF on each bitline, 310 and 190 fF on SAE and
SAE_N), and attempt 5 the drawn slice's (36.8 fF, 483 and 256 fF). Attempt 5 meets the
15 mV row at all five common modes. The 8 mV stretch row is missed at 0.3, 0.9 and 1.2 V.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - 0.3 V
     - 0.45 V
     - 0.6 V
     - 0.9 V
     - 1.2 V
   * - 1 (first cut)
     - inner nodes of the NAND3 held at VDD, clock device on each side, ideal sources
     - 19.5
     - 5.6 (27 of 30)
     - 8.4
     - 45
     - 1 of 30 resolved 250 mV
   * - 2
     - no inner precharge, weak long input (1/1.2 um), column load, floating bitlines
     - 8.95
     - 8.21
     - 11.3
     - 12.6
     - 25.3
   * - 3
     - one clock device shared by the two NAND3 gates, input 2/0.6 um, cross-coupled
       NMOS 4/0.4 um
     - 8.87
     - 5.98
     - 6.45
     - 8.63
     - 13.0
   * - 4
     - attempt 3 with the NOR3 clock and cross-coupled PMOS at 2 um and the NAND3
       cross-coupled NMOS at 3/0.3 um, for the read energy
     - 8.49
     - 5.84
     - 6.33
     - 9.11
     - 15.5
   * - 5
     - attempt 4 with the NAND3 cross-coupled NMOS back at 4/0.4 um, on the bench with
       the drawn slice's bitline wire and SAE loads
     - 8.53
     - 4.87
     - 5.96
     - 8.16
     - 12.4

Attempt 2 removed the PMOS devices that held the NAND3's inner nodes at VDD. They made the
clock and cross-coupled devices race the input as SAE rose (a sensitivity of 2.6 and 3.3
mV/mV at 1.2 V), and without them the inner nodes recharge through the stack. At 1.2 V
the separate clock devices still decided. In seed 3 a clock mismatch of 15 mV gave a
trip point of 42 mV, because each clock device sets its side's current while SAE rises
and the input only sets its tail voltage. Attempt 3 gives both NAND3 gates one clock
device, so its threshold is common, and the inputs steer one tail current. The input
could then be shorter and stronger, which brought SAE to Q at 75 mV from 630 to 400 ps at
tt.

Attempt 3 drew 149.5 fC a column from the amplifier's supply in one read cycle at tt
(2.87 pJ a word, against 2.04 pJ for the first cut), mostly in the NOR3's clock and
cross-coupled PMOS, whose inner nodes go from ground to VDD and back in every read, and
in the NAND3's cross-coupled gates. Attempt 4 halves the NOR3 devices and shrinks the
NAND3 cross-coupled NMOS, which gives 121 fC (2.32 pJ a word), but misses the row at
1.2 V. At that common mode the NOR3 stage is off and the NAND3's cross-coupled pair is
the largest share of the budget after the inputs, so attempt 5 takes that pair back to
1.6 um2 and keeps the smaller NOR3 devices.

Attempt 5 was first run on the earlier loads. Two of its 150 runs stopped with Q at 0.88
and 0.51 V when it was read, in a trial 3 to 6 mV from the trip point at 0.3 and 0.45 V,
where the latch was still resolving. The bench read Q against 20% and 80% of VDD. It now
reads Q against mid-rail, as a flip-flop would, and stops only within 5% of mid-rail, so a
trial that close to the trip point moves the figure by less than one bisection step.

Output stage for the slow corner
--------------------------------

For the read at ss, the stage-output inverters were skewed (2.7 um PMOS on the NAND3
outputs, 1.35 um NMOS on the NOR3 outputs) and the latch stacks widened, and the slice was
redrawn with about half the wire on the amplifier's inner nets and 7 fF less on each
bitline (notes on the slow-corner read and on the slice's wire load). The offset bench now
loads each bitline with 29.1 fF and SAE and SAE_N with 407 and 193 fF, from the new
extraction. With attempt 5's input and clock devices unchanged, ``signoff sim
signoff/sram16x16.toml offset --corner tt --samples 30`` on 8c21a12 gave 9.9, 6.0, 6.2,
8.3 and 12.8 mV at 0.3, 0.45, 0.6, 0.9 and 1.2 V, against 8.2, 4.8, 6.0, 8.1 and 12.4 mV
before. The row holds at every common mode. The larger inverter gates add about 2 fF to
each NAND3 output and the NOR3 outputs, and the low common modes lost most.

At ff, 1.32 V and 0 C (corner ff_cold of ``signoff/crossings/sram16x16.toml``), ten
samples gave 12.6, 5.6, 5.5, 8.7 and 13.2 mV at the same five common modes (``signoff sim
signoff/crossings/sram16x16.toml offset --corner ff_cold --samples 10`` on 7a303fc), where
attempt 3 had given 16.7 mV.

Review of the change
--------------------

The shared clock device and the removed inner precharge were reviewed by a reviewer with
no part in the change, on attempt 3's netlist. Its findings and their rows are in the
design review table, under "Review of the sense amplifier change".

Offset at the top of the range
------------------------------

The range of the offset row runs from 0.3 V to VDD, and VDD is 1.32 V at ff. The
``sense_offset`` row stops at 1.2 V, and 30 samples at ff with the bitlines at 1.32 V gave
16.26 mV (design review, case 23). The row ``offset_at_vdd`` closes that gap. Its bench
``offset_vdd`` is the offset bench with ``--vcm-at-vdd``, which takes the common mode from
the corner's own supply (``SIGNOFF_VDD``) instead of the row's ``vcm``, and it holds 30
samples at ss (1.08 V) and ff (1.32 V) to a 15 mV sigma. The release through the column's
load, the bisection by a count of steps and its polarity checks are those of the offset
bench. At ff the bitlines sit at 1.369 V as SAE starts.

Sizing
~~~~~~

At the top of the range the input devices are driven hard, and the NAND3 stage's
cross-coupled NMOS (XB1, XB2) and PMOS (XPB1, XPB2) share the budget with the inputs. The
candidates below were compared with ``scripts/offset_budget.py --corner ff --vcm 1.32
--devices xa1 xb1 xpb1 xin1p xin1n xa1:beta xb1:beta xpb1:beta`` on copies of the netlist
with the sizes in the table (runs on 509e957 to 8a7e3d2). The first five rows keep the
other devices as they were; the last three have the new tail and output stage. The sum is
the root-sum-square of the eight shares, in mV.

.. list-table::
   :header-rows: 1

   * - XB1 (um)
     - XPB1 (um)
     - Other change
     - XA1
     - XB1
     - XPB1
     - XA1 current factor
     - Sum
   * - 4/0.4
     - 2.8/0.2
     - none (before)
     - 5.91
     - 6.97
     - 5.63
     - 3.83
     - 12.0
   * - 4/0.4
     - 2.8/0.2
     - tail 4/0.13
     - 5.92
     - 7.27
     - 5.91
     - 3.86
     - 12.4
   * - 8/0.4
     - 2.8/0.2
     -
     - 5.91
     - 4.06
     - 5.19
     - 3.16
     - 9.8
   * - 4/0.4
     - 2.8/0.4
     -
     - 5.91
     - 9.22
     - 2.03
     - 4.05
     - 12.5
   * - 8/0.4
     - 2.8/0.4
     -
     - 5.91
     - 5.19
     - 2.03
     - 3.61
     - 9.2
   * - 6/0.4
     - 2.8/0.4
     - first sizing (7cf36e3)
     - 5.91
     - 6.31
     - 2.03
     - 3.83
     - 10.0
   * - 6/0.4
     - 4/0.3
     -
     - 5.92
     - 5.91
     - 3.18
     - 3.86
     - 10.2
   * - 8/0.4
     - 4/0.2
     - this design (1e8f34d)
     - 5.92
     - 4.09
     - 5.23
     - 3.41
     - 10.0

A wider cross-coupled NMOS lowers both its own share and the PMOS share. A longer PMOS
halves its own share but raises the NMOS share, because the NMOS pair then regenerates on
its own. The shared tail carries no offset, and at 4/0.13 it moves no share by more than
one bisection step.

The first sizing (7cf36e3) met the row at ff with 12.71 mV (``signoff sim
signoff/sram16x16.toml offset_vdd --corner ff --samples 30 --seed 1``, the draw of the
review), but at ss 11 of 30 samples stopped with Q undecided. In sample 10002 at -3.1 mV
both NAND3 outputs fell to about 0.45 V, where the cross-coupled NMOS barely conducts,
and hung there 0.3 V apart until SAE fell. Both stage-output inverters had tripped, so
neither set nor reset fired, and the latch then followed the order in which the two
outputs recovered. The slow regeneration came from the long PMOS. With the PMOS at 2.8/0.2
and the NMOS at 8/0.4, those 11 samples resolved, but 3 of the default draw's 30 at ss
still hung. With the PMOS at 4/0.2 every sample resolved. The amplifier as it was before
the change resolved the 9 of those samples that were tried with it. A PMOS of 5.6/0.28 um,
as strong as 4/0.2 um with twice the area, brings the budget at ff down to 9.0 mV, but one
of the three samples that hung at ss hung again, so it was not kept.

Result
~~~~~~

The table gives the sigma and the mean of 30 fixed-seed samples of this design (1e8f34d)
on the schematic, from ``signoff sim signoff/sram16x16.toml offset_vdd --corner ss
--samples 30`` and the same at ff (``offset_at_vdd``), and from ``signoff sim
signoff/sram16x16.toml offset --corner tt --samples 30`` (``sense_offset``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Common mode (V)
     - Sigma (mV)
     - Mean (mV)
     - Limit (mV)
   * - ss
     - 1.08 (VDD)
     - 9.97
     - +1.18
     - 15
   * - ff
     - 1.32 (VDD)
     - 14.00
     - +1.20
     - 15
   * - tt
     - 0.3
     - 10.00
     - -1.67
     - 15
   * - tt
     - 0.45
     - 9.27
     - -0.31
     - 15
   * - tt
     - 0.6
     - 6.90
     - +1.56
     - 15
   * - tt
     - 0.9
     - 7.89
     - +1.44
     - 15
   * - tt
     - 1.2
     - 10.43
     - +1.38
     - 15

At ff the row holds with 1.0 mV to spare on the schematic. The same 30 draws with the
amplifier before the change give 16.06 mV (mean +1.02 mV), and the draw of the review
(``--seed 1``) gives 14.30 mV (mean -2.90 mV) against 16.26 mV before. At tt the sigma fell at 0.9 and
1.2 V (8.3 and 12.8 mV before, on 8c21a12) and rose at 0.45 V (6.0 mV before). The
budget shows why. At 0.45 V the NAND3 input's share fell from 5.7 to 0.2 mV, because the
smaller tail and the stronger cross-coupled PMOS keep that stage from deciding there, and
the NOR3 stage's weak input and cross-coupled NMOS (XMA1, XMB1) now decide alone with 7.8
mV each. The budget's root-sum-square went from 11.8, 6.8, 6.0, 7.2 and 10.6 mV at the
five common modes (on bfec0ca, the amplifier before the change) to 11.8, 11.8, 6.9, 6.7
and 8.5 mV, and at ff with 1.32 V from 12.0 to 10.0 mV (``scripts/offset_budget.py
--corner ff --vcm 1.32`` on bfec0ca and 33dbbb8). The 8 mV stretch row is missed at 0.3,
0.45 and 1.2 V. The extracted amplifier (design review, case 24) and the slice's
systematic offset (case 26) are not in these figures.

Speed at ss
~~~~~~~~~~~

The devices that carry no offset were cut back at the same time: the shared tail to 4/0.13
um (it sets most of SAE's load, note on the read energy), the latch stacks to 1.5 and 1 um,
the true-polarity inverters to 0.45/0.3 um and the Q buffer to 1.5/0.75 um. The table
gives SAE to Q on the offset bench's setup at ss, with Q loaded by a kit buffer input and
10 fF, the higher bitline at VDD and the latch first holding the opposite answer
(``scripts/offset_budget.py --corner ss --delay-mv 75 150 300`` on 8a7e3d2 for the
amplifier before and on 33dbbb8 after). Each cell gives Q rising, then Q falling, in ps.

.. list-table::
   :header-rows: 1

   * - Split at SAE (mV)
     - SAE to Q before
     - SAE to Q after
     - QB to Q after
   * - 79
     - 560, 706
     - 615, 786
     - 107, 136
   * - 158
     - 511, 654
     - 584, 738
     - 107, 132
   * - 320
     - 475, 617
     - 558, 710
     - 107, 132

The read at ss gave an access time of 3.38 ns against the 4.0 ns strobe on 7b43074 (note
on the slow-corner read), so the 55 to 95 ps added here leave about 0.5 ns. The Q buffer
stays inside its 0.20 ns at ss. The amplifier and latch took 0.40 to 0.61 ns at ss before
the change and 0.45 to 0.65 ns after, against 0.30 ns in the architecture's budget, which
neither meets.

Latch and output stage restored for the extracted amplifier
-----------------------------------------------------------

The offset row is measured on the amplifier as drawn: the slice's layout writes the
amplifier as a cell of its own (``build/layout/sense_amp.gds``), and the offset benches
simulate its extraction on the column's loads. On the extraction the halved latch,
true-polarity inverters and Q buffer failed the row at 0.3 V. Five of the 150 bisections
at tt also stopped with Q near mid-rail at the end of a trial, each within 3 mV of its
trip point, so the bench now takes such a trial's input as the trip point, which it is to
within the band where the latch hangs. The latch state then moved each sample's trip point
by several millivolts either way at low common mode, which the slice's trip point without
mismatch shows as well (note on the symmetric slice).

The table gives the sigma of 30 fixed-seed samples at tt on the extracted amplifier
(``signoff sim signoff/sram16x16.toml offset --corner tt --at vcm=V --samples 30``, on
48014fc with the schematic of each variant; the first row on 48014fc as it is). Only the sizes named change.

.. list-table::
   :header-rows: 1

   * - Variant
     - 0.3 V (mV)
     - 0.45 V (mV)
   * - cross-coupled pair and tail of the offset at VDD, latch and output stage halved
     - 16.40
     - 14.29
   * - the amplifier before this change (cross-coupled 4/0.4 and 2.8/0.2, tail 8/0.24)
     - 14.9
     - not run
   * - halved latch and output stage with the former cross-coupled pair
     - 15.6
     - not run
   * - cross-coupled pair and tail of the offset at VDD, former latch and output stage
     - 11.6
     - 8.43

The last variant is the committed one (042ca0e): the cross-coupled NMOS 8/0.4 um and
PMOS 4/0.2 um and the tail 4/0.13 um stay, and the latch stacks (3 and 2 um), the
true-polarity inverters (0.9/0.45 um) and the Q buffer (3/1.5 um) are back at their former
sizes. On its extraction, with 30 samples each:

.. list-table::
   :header-rows: 1

   * - Corner, common mode
     - Sigma (mV)
   * - tt, 0.3 V
     - 11.6
   * - tt, 0.45 V
     - 8.43
   * - tt, 0.6 V
     - 5.62
   * - tt, 0.9 V
     - 5.60
   * - tt, 1.2 V
     - 7.26
   * - ss, 1.08 V (VDD, ``offset_vdd``)
     - 7.79
   * - ff, 1.32 V (VDD, ``offset_vdd``)
     - 8.85

The sign-off run gives the row's own figures. The stretch row (8 mV) is missed at 0.3 and
0.45 V. The restored stage costs about 0.4 pJ of read energy (note on the read energy),
and the read at ss took 3.07 ns against 3.17 ns with the halved stage.
