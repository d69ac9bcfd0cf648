CPU time of single benches
==========================

The sign-off must fit 150 CPU-minutes and 30 minutes of wall time on 8 cores, with no
ngspice run longer than 12 minutes. The CPU table of the sign-off run gives each bench's
share. This note keeps the single runs that chose the solver and the time step of the
macro decks.

Solver and time step
--------------------

The testbed is the read deck at tt without mismatch, as ``signoff sim
signoff/sram16x16.toml read --corner tt --schematic`` wrote it, run again with plain
ngspice after one change at a time. Every run is one thread on the same machine, and the
time is the wall time of the run. The figures only compare the variants, since the
sense-enable generator was between revisions in this testbed.

.. list-table::
   :header-rows: 1

   * - Variant
     - Time (min)
     - Access (ns)
     - SAE to far wordline (ps)
     - Common mode at SAE (V)
   * - KLU, operating-point start, 25 ps guide (committed)
     - 6.84
     - 2.42805
     - 111.40
     - 0.69221
   * - Sparse, operating-point start, 25 ps guide
     - 8.68
     - 2.42804
     - 111.39
     - 0.69221
   * - KLU, start from rest (``uic``), 25 ps guide
     - 6.41
     - 2.42807
     - 111.43
     - 0.69220
   * - KLU, operating-point start, no guide
     - 5.20
     - 2.48169
     - 113.33
     - 0.66942

KLU and Sparse agree to 0.4 mV on every voltage and 0.01 ps on every time the bench
prints, so the decks select KLU. The first row includes about 10 s of ``signoff sim``
overhead.

Without the time-step guide the run is a quarter shorter, but the access time moves by
54 ps and the common mode at SAE by 23 mV, although every bit still reads right at tt.
The guide therefore stays, because the step still sets the figures to within 2%. The
reason given in the note on the time step (a wrong decision with steps above 30 ps) was
seen on an earlier sense amplifier, and was not seen again here.

Newton iterations
-----------------

Almost all of a macro run is spent evaluating the transistors. In a ``perf`` profile of the
cycles deck described below, cut at 35 ns, the PSP model's evaluation with its maths
library took 62% of the time and its Jacobian load another 6%, and ngspice's own accounting
(``rusage``) puts 80 to 86% of every run in the matrix load. ngspice evaluates every device
in every Newton iteration, so a run takes its iterations times a cost per iteration that
the device count sets. That cost is about 9 ms for the reduced circuit (1833 devices, 6467
equations) and 25 to 33 ms for the whole macro (4638 devices, 15962 equations). Sparse and
KLU need the same iterations, and in a 30 ns cut of the read deck KLU's shorter
factorisation (3.4 s against 9.0 s) did not shorten the run.

A write and read pair of the cycles deck takes about 3300 iterations, 41% of them inside
the read's guided window, where each 25 ps corner costs about 4.5 time points at 3.2
iterations each. In the whole macro a read cycle takes about 2200 iterations, 65% of them
in the window, and a write cycle about 1000. The 40 cycles of the cycles deck came to about
66,000 iterations, which is why the deck ran for 11 to 14 minutes.

The testbed for the table is the cycles deck at tt as ``signoff sim signoff/sram16x16.toml
cycles --corner tt`` wrote it on 64a9e3d, stopped at 91 ns (two write and read pairs) and
run with plain ngspice after one change at a time. The figures are those of the first read:
the split of the critical column at SAE, and SAE and Q (half supply) after the clock edge.

.. list-table::
   :header-rows: 1

   * - Variant
     - Iterations
     - Split (mV)
     - SAE (ps)
     - Q (ps)
   * - as committed on 64a9e3d
     - 7859
     - -380.10
     - 1903.45
     - 2474.34
   * - largest step 1 ns
     - 7487
     - -380.33
     - 1903.39
     - 2474.29
   * - ``vntol=1e-4 abstol=1e-9``
     - 7300
     - -380.29
     - 1903.24
     - 2473.68
   * - both (6014414)
     - 6961
     - -380.37
     - 1903.25
     - 2473.71
   * - both, other 15 data flip-flops cut to their clock inputs (af8cdc0)
     - 6916
     - -380.25
     - 1903.41
     - 2473.86
   * - ``vntol=1e-3 abstol=1e-6``
     - 5965
     - -380.54
     - 1906.34
     - 2476.16
   * - ``trtol=14``
     - 7218
     - -379.49
     - 1905.53
     - 2476.39
   * - ``chgtol=1e-13``
     - 7239
     - -377.78
     - 1908.73
     - 2479.68
   * - ``method=trap``
     - 6948
     - -383.71
     - 1904.85
     - 2475.74
   * - guide corners every 10 ps
     - 12343
     - -383.84
     - 1899.36
     - 2470.17
   * - guide corners every 50 ps
     - 6556
     - -361.99
     - 1911.57
     - 2483.21
   * - ``method=trap``, corners every 50 ps
     - 5437
     - -374.13
     - 1909.00
     - 2481.41
   * - no guide
     - 5612
     - -340.18
     - 1948.55
     - 2520.44

The guide sets the accuracy of the read, and it is already cheap for what it gives. Even
steps of 10 ps everywhere (``tmax``, no corners, 35 ns cut of the same deck) moved the
split by 6.7 mV and SAE by 10.6 ps, while 5 ps steps matched the guide to 1.8 mV at four
times its iterations. The early part of the window matters as well: with the corners
starting 1.0 ns after the edge instead of 0.2 ns, the read deck gave 152.0 ps from the far
wordline to SAE_WL instead of 167.2 ps, and an access time 36 ps longer. The guide is
therefore left as it was. An ``itl4`` of 20 changed nothing, so every rejected step was
rejected for its truncation error and none for a Newton failure.

The decks now take ``vntol=1e-4 abstol=1e-9``, steps of up to 1 ns outside the guide, and
a stop 0.5 ns after the last strobe in the decks whose last check is that strobe (cycles,
pattern, pattern_full, read_mismatch and trim_step). The reduced decks other than the
energy deck keep only the critical column's data flip-flop. The other 15 drive nothing in
the reduced circuit, and each is cut down to the two kit inverters at its clock pin, which
load data_clock as the flip-flop did. That leaves 1413 devices and takes a third off each
iteration. The looser tolerances (1 mV, 1 uA), ``trtol``, ``chgtol`` and trapezoidal
integration were not taken, since they move the SAE time by 2 to 5 ps. ``gear`` also stays
because it is what cured this kit's 'timestep too small' stops, and ``trap`` was not tried
at the other corners or with mismatch.

Full benches at tt
------------------

Each bench was run with ``signoff sim signoff/sram16x16.toml BENCH --corner tt`` on 64a9e3d
and again on the commit named. The read_mismatch runs after the change are plain ngspice
runs of the three sample decks that ``signoff sim ... --samples 3`` wrote, with the option
and ``.tran`` lines of 6014414. The minutes are wall time on a machine shared with 1 to 9
other ngspice runs, so the accepted time points (ngspice's count of data rows) are the
steadier measure.

.. list-table::
   :header-rows: 1

   * - Bench
     - Commit
     - Minutes before
     - Minutes after
     - Time points before
     - Time points after
     - Largest change in a printed figure
   * - cycles
     - af8cdc0
     - 11.5
     - 7.3
     - 16919
     - 14741
     - 0.02 mV on Q at a strobe, 20 reads right
   * - pattern_full
     - 6014414
     - 27.9
     - 23.5
     - 13260
     - 11500
     - 0.02 mV on Q at a strobe, 256 bits right
   * - read
     - 6014414
     - 6.9
     - 5.8
     - 3200
     - 2887
     - access +0.5 ps, min_bitline_v -0.2 mV, split +0.35 mV
   * - pattern
     - 6014414
     - 7.1
     - 6.4
     - 3825
     - 3093
     - precharge_gap_ps +0.03 ps, every bit count unchanged
   * - read_mismatch, 3 samples
     - 6014414
     - 4.4 each
     - 3.3 to 3.5 each
     - 2190 to 2201
     - 1920 to 1949
     - 0.25 mV on Q, no wrong bit or glitch
   * - wordline
     - af8cdc0
     - 1.4
     - 1.0
     - 2064
     - 1832
     - code2_split_mv +0.86 mV, wl_margin_ps -0.18 ps
   * - trim_step
     - af8cdc0
     - 3.4
     - 2.4
     - 5701
     - 5103
     - min_step_mv +0.93 mV, max_step_mv -0.98 mV
   * - energy
     - 6014414
     - 1.3
     - 1.4
     - 2062
     - 1838
     - columns_pj +0.36%

pattern_full stays over the 12 minutes allowed for one run. Its 16 guided read windows of
about 1400 iterations each take 9 to 12 minutes alone at 25 to 33 ms an iteration, and its
16 writes about 900 iterations each on top. The corners other than tt, the mismatch
samples at ss, the offset bench and the column slice's own benches were not rerun.

Guide window at ss
------------------

The window of 25 ps corners ended 2.6 ns after the clock edge, while SAE rises about
2.8 ns after it at ss, so the slow corner's sensing ran on ngspice's own steps. The
testbed is the cycles deck at ss as ``signoff sim signoff/sram16x16.toml cycles --corner
ss`` wrote it on 797a3d1, stopped at 91 ns and run with plain ngspice after one change at
a time. The figures are those of the first read (30 ns edge), and the reference takes a
corner every 5 ps to 3.4 ns.

.. list-table::
   :header-rows: 1

   * - Window
     - Iterations
     - Split (mV)
     - SAE (ps)
     - Q (ps)
   * - 5 ps corners, 0.2 to 3.4 ns (reference)
     - 19230
     - 460.8
     - 2840.4
     - 3345.5
   * - 25 ps corners, 0.2 to 2.6 ns (before)
     - 7079
     - 451.3
     - 2846.0
     - 3357.9
   * - 25 ps corners, 0.2 to 3.0 ns
     - 7284
     - 458.2
     - 2842.8
     - 3354.2
   * - 25 ps corners, 0.2 to 3.4 ns (taken)
     - 7592
     - 458.2
     - 2842.8
     - 3349.3
   * - 50 ps corners to 1.0 ns, then 25 ps to 3.4 ns
     - 7223
     - 453.2
     - 2843.7
     - 3350.1
   * - no guide, ``trtol=1``
     - 9314
     - 453.5
     - 2860.0
     - 3368.1
   * - no guide, ``reltol=1e-4``
     - 4931
     - 420.8
     - 2917.4
     - 3430.6

The decks now take 25 ps corners from 0.2 to 3.4 ns after every read's edge, which
covers Q at ss and costs 7% more iterations in this deck. Coarser corners early in the
window lose 5 mV of split, since the wordline's rise sets how long the cells discharge,
and ngspice's own error control, even tightened, puts SAE 20 to 77 ps late.

Full pattern in four parts
--------------------------

One deck of the full pattern (16 writes, then 16 guided reads) cannot run under 12
minutes, because each read of the whole macro takes about a minute at 25 to 33 ms an
iteration. The pattern is therefore split into four decks of four words each, and
``simtrimsram.parts`` runs them side by side as one command bench, each ngspice run on its
own thread, and prints the sum of their ``bits_correct``. Each part writes its four words
and then reads them, with the other twelve rows holding their start states. For every
address bit one part holds two words that differ in that bit alone (words 0 and 1, 0 and
2, 0 and 4, 3 and 11), so a decoder that aliases two rows still loses a word. The first
split took words k, k+4, k+8 and k+12 into part k. Its parts differ only in A3 and A2, so
a stuck A0 or A1 would have sent each part's writes and reads to the same aliased rows
and every part would have read back clean. The words were regrouped before any sign-off
run, and a test of the deck writer now checks both properties. The parts
take the sign-off's netlist of the column slice (extracted, or the schematic with
``--schematic``) in place of the deck's own include, as signoff does for a deck.

``signoff sim signoff/sram16x16.toml pattern_full --corner tt`` with the 3.4 ns guide
window ran each of the four parts in 6.2 minutes, with 64 bits right in each and 256 in
all. The cycles deck at ss, with the same window and the 15 unused data input buffers of
the reduced circuit left out (its data pins tied low), ran in 7.6 minutes with 20 reads
right.

Offset bench
------------

The offset bench (``simtrimsram.offset``) bisects each sample in one ngspice session, with
12 to 20 transients of 2.6 ns, and the sign-off runs it 150 times. Every trial used to
reset the circuit, which parses the deck and the kit's libraries again (about 0.13 s), and
then ran the whole 2.6 ns at the 5 ps largest step, which is 554 time points. As in the
macro decks, the transistors' evaluation takes about 90% of a transient, so the time points
set the run time.

The bench now loads the deck twice, once for each start state of the latch, and a trial
only alters the two bitline sources of the circuit it needs. The step is held to 5 ps from
0.15 ns, just before the release, through the pulse and on until SAE is low and Q and QL
have sat within 10% of a rail for 100 ps. Before and after that window ngspice takes steps
of up to a fiftieth of the run (52 ps). ngspice keeps its largest step for a whole run but
reads ``nostepsizelimit`` again on each resume, so the bench pauses the run where the limit
changes. A trial at vcm 1.2 V now takes 423 time points.

The window ends when the latch has settled rather than at a fixed time. At vcm 0.3 V a
trial near the trip point leaves the NOR3 outputs less than 0.3 V apart when SAE falls, and
the latch then resolves on its own as late as 2.45 ns, just before Q is read at 2.5 ns.

The table gives the bench's own CPU time a run ("N transients in X s of CPU time") and the
offsets of samples 1 to 6, from ``signoff sim signoff/sram16x16.toml offset --corner tt
--samples 6 --at vcm=V -j 3`` on 797a3d1 (before) and on 6f145ea (after). At 0.3, 0.9 and
1.2 V the two were run three times each, one after the other, and the CPU time is the mean.
The offsets were the same in every run.

.. list-table::
   :header-rows: 1

   * - Variant
     - vcm (V)
     - CPU a run (s)
     - Offsets of samples 1 to 6 (mV)
   * - before
     - 0.3
     - 15.9
     - 5.137, 4.341, -20.142, -4.440, 1.977, 16.151
   * - after
     - 0.3
     - 11.9
     - 5.137, 4.341, -20.142, -4.440, 1.977, 16.151
   * - before
     - 0.9
     - 12.2
     - 2.954, -4.656, -1.251, 13.294, 1.270, -8.831
   * - after
     - 0.9
     - 8.7
     - 2.954, -4.656, -1.251, 13.294, 1.270, -8.831
   * - before
     - 1.2
     - 13.7
     - 1.147, -7.702, 5.333, 20.951, 6.933, -19.821
   * - after
     - 1.2
     - 9.9
     - 1.147, -7.702, 5.333, 20.951, 6.933, -19.821

The whole row (``--samples 30`` at all five common modes, 150 runs) took 35.2 CPU-minutes
by the bench's own count before and 25.9 after. One of the 150 offsets moved, by 0.002 mV
(sample 17 at 0.6 V, through the straight-line fit of the bitlines, with the same bracket),
and the sigma at every common mode printed the same.

The variants below were measured on the same samples with a copy of the bench and were not
taken. All but the last load one circuit for each start state, and the CPU share is against
the bench before the change on the same cases. Where the result names a trip point, it was
bisected to 0.2 uV from each start state on samples 2 and 6 at 1.2 V, 3 and 6 at 0.3 V, and
3 and 4 at 0.9 V.

.. list-table::
   :header-rows: 1

   * - Variant
     - CPU against before
     - Result
   * - window ending at 2.0 ns
     - 0.67
     - trip points within 0.6 uV, but steps of 52 ps while the latch resolves at 0.3 V
   * - window ending while SAE is high, once both stages and the latch sit at a rail
     - 0.69
     - the 30 offsets of the six-sample runs unchanged, but the bench would need the
       amplifier's internal node names
   * - 10 ps throughout
     - 0.67
     - trip points moved by up to 0.07 mV
   * - 20 ps throughout
     - 0.54
     - trip points moved by up to 0.14 mV
   * - KLU, or saving only Q and the bitlines
     - 1.0
     - no gain

The search repeats no trial, since its cache already answers every second request for an
input and start state. With either larger step, a trial lying within that distance of the
trip point would read the other way and move the printed offset by a bisection step, so the
5 ps step stays. The row still takes more than 20 CPU-minutes, because the window from the
release to the fall of SAE alone holds about 340 steps of 5 ps.

Sign-off run of 56b6e45
-----------------------

The clean-clone run of 56b6e45 took 32.1 minutes of wall time and 209 CPU-minutes of user
time for the whole of ``.ci/run``. The sign-off started its benches in the order of the
rows, not of the ``[[bench]]`` entries: the five pattern runs, the full pattern's four
parts and two read runs together at the start (eleven ngspice runs on eight cores, which
stretched the pattern at ss to 11.4 minutes), and the five cycles runs of 7 to 9 minutes
only 17 minutes in, behind the reads and the 150 offset runs. The last runs to end were
the mismatch reads at ss, 28 minutes after the first simulations started, and the two
planted faults took about two minutes more. The table of the run is ``doc/cpu_time.rst``.

Fewer cycles in the read and pattern benches
--------------------------------------------

At 209 CPU-minutes the sign-off did not fit a 2-core machine within CI's two hours
(design review of the drawn macro, item 25). Two benches simulated more macro cycles than
their rows need, so they were cut down.

* The read bench wrote words 15 and 0, read word 0 to set Q, and then read word 15, word 15
  again and word 0. It now starts from the checkerboard that the ``.ic`` states already hold
  and from Q latches opposite to word 15, as the mismatch read does, so the three reads that
  its figures need are all it simulates. The read right after a write stays in the pattern
  benches. On ``signoff sim signoff/sram16x16.toml read --corner tt`` (6cb1958, before the
  sense-timing change) it ran 4.9 minutes against about 8 to 10 before, and gave an access
  of 2.083 ns, a split of 431 mV and 7.84 pJ against 2.03 ns, 424 mV and 7.82 pJ.
* The pattern bench wrote word 0, then words 1, 2, 4, 8 and 15 with opposite data. Its row
  needs two words of opposite data written and read back, and the full pattern at tt covers
  every pair of words that differ in one address bit. It now writes words 0 and 15, reads
  word 0, writes word 1 (Q must hold through it), reads word 15, rewrites word 15 and reads
  it in the next cycle. The run at tt took 6.3 minutes (same commit) and met every row.

The time-step guide was checked again on the wordline deck at tt (plain ngspice on the deck
that ``signoff sim`` wrote on c33b3d4), since it is most of a read's time points:

.. list-table::
   :header-rows: 1

   * - Variant
     - Time (s)
     - Split at code 0 (mV)
     - Split at code 2 (mV)
     - SAE_WL after the 90% point (ps)
   * - corners every 25 ps (as committed)
     - 59.6
     - 326.6
     - 424.4
     - 67.5
   * - corners every 10 ps
     - 109.5
     - 329.5
     - 429.6
     - 69.2
   * - no guide, ``reltol=1e-5``
     - 186.6
     - 329.4
     - 429.9
     - 69.0
   * - corners every 50 ps
     - 50.8
     - 298.1
     - 418.1
     - 56.2
   * - no guide
     - 41.9
     - 276.1
     - 390.4
     - 46.5
   * - smooth guide (a sine of 200 ps period on a capacitor, no corners)
     - 57.5
     - 298.8
     - 394.9
     - 55.3

The solver's own step control is not enough here: without corners the split at code 0 is
50 mV low, and only the 25 ps corners or a ten times tighter tolerance reach the figures of
the 10 ps guide. The 25 ps guide stays, and the cut comes from the cycles above.

The clean-clone sign-off run of 8462123 took 30.0 minutes of wall time on 8 cores and 210
CPU-minutes of user time for the whole of ``.ci/run``, about as many as before. The read
and pattern benches took 31.1 and 46.1 minutes of run-folder time against 39.1 and 56.2,
while the rows added with them took the saving back: the offset at each corner's VDD (60
bisections, 9.9 minutes), the drawn slice's trip point (2.1 minutes), and the offset bench
on the extracted amplifier (28.7 minutes against 26.1 on its schematic). The table of the
run is ``doc/cpu_time.rst``.
