Start and reset release of the macro benches
============================================

Every macro bench starts in reset with the precharge on, and ``.ic`` sets each bitcell (a
checkerboard), each sense amplifier latch and the replica bitlines. The schematic macro
started from an operating point with those nodes held. The macro with the drawn slice
starts from those states with ``uic`` (last section). The time-step guide holds the step to
25 ps for 1.5 ns from the reset release.

Failure
-------

The read bench at tt with six mismatch samples stopped on seed 3 with 'timestep too small'
at 5.62 ns, with the trouble reported at the clock buffer's inner node (``xbclk.net1``).
The design review of the first cut (item 19) records the same stop, and blames the start
from rest (``.tran ... uic``). The stop came back unchanged after the start was changed to
an operating point (``signoff sim signoff/sram16x16.toml read --corner tt --samples 6
--schematic``), so the start was not its cause.

Cause
-----

RST_N comes from a ``sg13g2_buf_1`` and reaches every flip-flop of the sequencer, so it
rises in about 0.5 ns (5.1 to 5.6 ns). ngspice stretched its step to 167 ps through that
edge while the flip-flops' inner nodes moved by up to 0.9 V in the one step. From the
point it accepted at 5.62 ns, no step down to 2.5e-22 s converged. A 6 ns cut of the same
deck with the same largest step (200 ps) stops at the same point.

Fix
---

The time-step guide, a source that is not connected to the circuit, now has corners every
25 ps from the reset release (5.0 ns) to 6.5 ns as well as in each read's sensing window.
The 6 ns cut then runs through. The same cut with ``reltol=1e-4`` in place of the guide
also runs through, but that option acts on every step of the run.

The start was changed to an operating point all the same. ``tran()`` in the deck
generator no longer passes ``uic``. Note that ``.ic`` acts differently with and without
``uic``. Without it, the listed nodes are held during the operating point and released at
time zero, and it is also the only form that reaches the pieces of an extracted net.

Operating point
---------------

Direct Newton iteration fails for the whole macro from a zero start, so ngspice falls back
to gmin stepping and then source stepping. The table gives the cost in a 0.5 ns transient
of the read bench at tt, seed 1 (a plain ngspice run of the deck that ``signoff sim``
wrote).

.. list-table::
   :header-rows: 1

   * - Solver and options
     - Method that converged
     - Run time (s)
   * - default (Sparse)
     - source stepping, after both gmin methods failed
     - 516
   * - KLU
     - dynamic gmin stepping
     - 46
   * - Sparse, ``noopiter gminsteps=0``
     - source stepping
     - 67
   * - KLU, ``noopiter gminsteps=0``
     - source stepping
     - 61

Every deck therefore selects KLU (see the note on the CPU time of single benches). The
operating point adds about half a minute to a 7 minute read run. If all these methods
fail, ngspice silently runs its transient operating point, which leaves the latches
without ``.ic`` metastable, so check a new bench's ``run.log`` for 'Transient op started'.

Drawn slice
-----------

The extracted column slice names its inner nets flat (``xcell0_q``, ``xsa_ql``), while the
schematic names them by path (``xcell0.q``, ``xsa.ql``). An ``.ic`` on a net that does not
exist stops ngspice with a syntax error. ``DRAWN_SLICE`` in the deck generator selects the
names, and is set, since the slice's layout key is in the macro's configuration.

With the extracted slice in place, KLU finds no operating point of the macro: dynamic gmin,
true gmin and source stepping all fail, with or without ``noopiter gminsteps=0`` and
``rshunt=1e12`` (wordline deck at tt). Sparse converges by source stepping, but spends
most of a 27.4 minute read run on it. The macro decks therefore start from the ``.ic``
states with ``uic``. They first did so with KLU, but KLU then took about 15 minutes over
the wordline deck at tt, where Sparse took 62 s with the same start and gave the same
figures to 0.2 mV (plain ngspice runs of the deck that ``signoff sim`` wrote on 9c578ac),
so the decks use Sparse. The slice is extracted with capacitance only, so ``.ic``
reaches each of its nets whole, and every other node settles during the 5 ns of reset,
where the time-step guide holds the step to 25 ps.

The read deck at tt, run both ways on the same extracted slice, gives the same figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - Operating point, Sparse
     - ``uic``, KLU
   * - access_ns
     - 3.03132
     - 3.03138
   * - sae_cm_v
     - 0.81104
     - 0.81111
   * - min_bitline_v
     - 0.34431
     - 0.34422
   * - energy_pj
     - 10.3935
     - 10.3940
   * - run time (min)
     - 27.4
     - 4.3

The first column is ``signoff sim signoff/sram16x16.toml read --corner tt``, the second a
plain ngspice run of the same deck after the two changes. Both ran before the replica was
retuned for the drawn slice, so the figures only compare the two starts. The low
common-mode bench, which holds a few slices without the sequencer, still starts from an
operating point, which KLU finds.
