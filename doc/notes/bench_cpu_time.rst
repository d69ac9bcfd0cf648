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
prints, so the decks then selected KLU. They have since moved to Sparse, because KLU
found no operating point with the extracted slice (note on the operating point start). The first row includes about 10 s of ``signoff sim``
overhead.

Without the time-step guide the run is a quarter shorter, but the access time moves by
54 ps and the common mode at SAE by 23 mV, although every bit still reads right at tt.
The guide therefore stays, because the step still sets the figures to within 2%. The
reason given in the note on the time step (a wrong decision with steps above 30 ps) was
seen on an earlier sense amplifier, and was not seen again here.

Where a macro run spends its time
---------------------------------

A profile of the decks at tt on 64a9e3d put 62% of a run in the PSP model's evaluation
and 6% in its Jacobian load. Every device is evaluated in every Newton iteration, so a run
costs its iterations times about 9 ms on the reduced circuit and 25 to 33 ms on the whole
macro. In the whole macro a read cycle takes about 2200 iterations, 65% of them in the
25 ps guide window, and a write about 1000. The 16 guided reads of pattern_full alone
take 9 to 12 minutes, so no deck setting brings that run under 12 minutes while the guide
stays.

These settings were measured on a branch from 64a9e3d (``signoff sim
signoff/sram16x16.toml BENCH --corner tt``, one run at a time on a shared machine) and
are not in the decks on main.

.. list-table::
   :header-rows: 1

   * - Change
     - Effect
   * - vntol 100 uV and abstol 1 nA, steps up to 1 ns outside the guide, stop 0.5 ns
       after the last strobe
     - pattern_full 27.9 to 23.5 min, read 6.9 to 5.8, pattern 7.1 to 6.4; every printed
       figure within 0.5 mV and 0.1 ps
   * - in the reduced decks, the 15 data flip-flops of the columns left out cut down to
       their clock-input inverters
     - cycles 11.5 to 7.3 min, wordline 1.42 to 1.00, trim_step 3.38 to 2.42; trim steps
       within 1 mV
   * - method trap, trtol 14, chgtol 1e-13, or vntol 1 mV and abstol 1 uA
     - 8 to 24% fewer iterations, but SAE moves by 1.4 to 5.3 ps or the split by up to
       3.6 mV, so none was kept
   * - guide corners every 50 ps, a guide window from 1.0 ns, or no guide
     - the split moves by 6 to 40 mV, or SAE by up to 45 ps
   * - KLU
     - the same iterations and no shorter run

The same measurements found that the guide window ends 2.6 ns after the clock edge, while
SAE rises about 2.8 ns after it at ss, so the slow corner's sensing is not guided. That
gap is on the pending list.
