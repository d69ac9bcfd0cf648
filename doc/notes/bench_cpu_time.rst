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
