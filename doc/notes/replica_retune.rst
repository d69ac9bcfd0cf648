Replica retuned for the drawn slice
===================================

The sense enable is timed by a replica column. The dummy wordline starts from the rows'
own enable (DWL_EN_N), and the rows follow it by a fixed lead of plain inverters in the
row decoder. The dummy wordline opens the replica cells, which pull the replica bitline
(RBL) down to the detector. The detector's pulse drives SAE_WL, which closes the rows and
the dummy wordline, and SAE and SAE_N follow once the dummy wordline has fallen. The trim
load adds binary-weighted units to RBL, and each code step adds one unit's delay to SAE_WL.

You can read the bitline split at SAE as::

    split(code) = slope * (T_replica(code) + logic - lead)

where slope is the rate at which the read bitline falls while the row is open. The step
per code is set by the trim unit against the discharging cells and RBL, and the split at
code 0 by the lead.

Failure
-------

The extracted slice carries 34 fF of bitline wire and 3.3 fF of wordline wire per column,
while the sense-enable generator had been sized for an estimated 10 fF of bitline. With
the replica's RBL and dummy wordline wire set as drawn (34 fF and 53 fF), the wordline
bench at tt gave SAE_WL 338 ps after the far wordline's 90% point and a split of 671 mV at
code 0 and 738 mV at code 2, about 33 mV a code.

Cause
-----

One replica cell took about 520 ps to pull the drawn RBL to mid-rail at tt, while the
lead of twelve inverters had been set for the old 10 fF. The row stayed open for about
480 ps, so the split at SAE was far above what the sense amplifier needs. The step per
code was small because the bitline falls more slowly once it has dropped by half a volt
(1.6 mV/ps at the start, 1.0 mV/ps near 700 mV of split).

Sensitivities
-------------

The runs below are plain ngspice runs of the wordline deck that ``signoff sim`` wrote,
with the replica cells, lead and trim unit of the first column. The margin is the
time from the far wordline's 90% point to SAE_WL at code 0.

.. list-table::
   :header-rows: 1

   * - Replica cells, lead inverters, trim unit
     - Margin tt (ps)
     - Margin ff (ps)
     - Split at code 0, tt (mV)
     - Split at code 2, tt (mV)
   * - 1, 12, 3 fF (before)
     - 338
     - 201
     - 671
     - 738
   * - 1, 20, 3 fF
     - 117
     - 42
     - 362
     - 447
   * - 2, 12, 3 fF
     - 73
     - 29
     - 290
     - 331
   * - 3, 10, 12 fF (this fix)
     - 51
     - 18
     - 254
     - 354

Each lead inverter moves the margin by 28 ps at tt and 20 ps at ff. One ps of margin is
worth 1.4 mV of split at tt. The replica and the inverters both slow by the same factor
from ff to tt (0.71), but the detector does not, since it trips later on a slow RBL edge.
With one cell the detector lagged RBL's mid-rail point by 88 ps at tt and 23 ps at ff, so
the margin at ff was 0.71 of the margin at tt less about 40 ps. With three cells the lag
is 71 ps at tt and 35 ps at ff, and the margin at ff is 0.71 of the margin at tt less
about 18 ps. This is why three cells keep the far wordline settled at ff with less
margin, and so less split, at tt.

Fix
---

Three replica cells discharge RBL, and the lead is ten inverters. Because three cells
remove a unit's charge three times as fast as one, the unit is now a 2.8 um square MIM
(about 12 fF) behind a 2 um PMOS switch. That moves the split by 43 to 57 mV a code at
tt. The replica's RBL and dummy wordline wire, its sixteen cells and the detector are
unchanged.

Results
-------

Each figure comes from one run of
``signoff sim signoff/sram16x16.toml wordline --corner C -j 1`` with the extracted slice,
where C is the corner in the first column. The last row adds ``--at temp=0``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Far wordline peak (VDD)
     - Margin (ps)
     - Sense after close (ps)
     - Split at code 0 (mV)
     - Split at code 2 (mV)
   * - tt
     - 1.036
     - 50.6
     - 167.7
     - 254
     - 354
   * - ss
     - 1.036
     - 137.6
     - 264.1
     - 264
     - 356
   * - ff
     - 1.029
     - 18.4
     - 118.5
     - 213
     - 313
   * - sf
     - 1.042
     - 105.3
     - 214.3
     - 241
     - 337
   * - fs
     - 1.032
     - 60.5
     - 214.1
     - 230
     - 317
   * - ff, 0 C
     - 1.028
     - 19.6
     - 113.8
     - 232
     - 330

The trim_step bench at tt
(``signoff sim signoff/sram16x16.toml trim_step --corner tt -j 1``) gives splits of 254,
297, 354, 408, 465, 516, 570 and 617 mV at codes 0 to 7, so the steps lie between 42.8 mV
(code 0 to 1) and 57.0 mV (code 1 to 2).

Limits
------

The split at code 2 is far above the 75 mV of the code2_split row at every corner, and it
cannot come down much while code 0 must let the far wordline settle. SAE_WL may rise no
earlier than the far wordline's 90% point, and the row then stays open for about 100 ps
while the wordline falls. At 1.6 mV/ps this leaves about 190 mV at code 0 at tt even with
no margin, and about 290 mV at code 2. SAE_WL comes 51 ps after the far wordline's 90%
point at tt so that it still comes after it at ff, and this adds about 70 mV at tt. By
the sensitivities above, two more lead inverters would bring SAE_WL about 20 ps ahead of
the far wordline's 90% point at ff. A finer lead step or a faster wordline fall would be
needed to go lower.

Later change
------------

The lead and the three-cell replica were replaced by a dummy row that rises with the
rows and sixteen replica cells on a replica bitline that carries no column load (see
Sense timing from the dummy row). The split at code 0 is now set by the detector and
SAE_WL driver delay after the far wordline settles, not by a lead tuned at ff.
