Tie sizes and via pads in the first drawn slice
===============================================

The first run of the kit's DRC on the drawn column slice (``signoff run
signoff/colslice.toml --only drc,lvs``) gave four rules with errors. Every device and tie
came from the kit's PCells, so the errors came from the sizes asked of them and from the
Metal1 drawn around them.

.. list-table::
   :header-rows: 1

   * - Rule
     - Errors
     - Cause
     - Fix
   * - NBL.a
     - 25
     - An ntap1 of 1 um by 0.3 um draws its nBuLay only 0.78 um long, under the 1 um
       minimum width.
     - Every ntap1 is 1 um by 0.6 um, so its nBuLay is 1.08 um long.
   * - Act.d
     - 24
     - A ptap1 of 0.3 um by 0.3 um has 0.09 um² of active, under the 0.122 um² minimum.
     - Every ptap1 is 0.4 um by 0.6 um (0.24 um²).
   * - pSD.k
     - 24
     - The same ptap1 has 0.13 um² of pSD, under the 0.25 um² minimum.
     - The larger ptap1 has 0.30 um² of pSD.
   * - M1.b
     - 374
     - The Metal1 pad under each source and drain Via1 was 0.32 um tall and the jog that
       carries it 0.30 um, which left a 10 nm step and a 0.11 um notch beside the
       device's own Metal1.
     - The jog is as tall as the pad.

After these changes the kit's deck found no error and the LVS matched. The tie sizes sit
in one table in ``layout/colslice.py``, with the rules that set them.

Wide wells and the ntap's nBuLay
--------------------------------

When the sense amplifier's PMOS grew to 2.8 um and 4 um, two of its rows got wells more
than 3 um tall. The kit's deck then generates nBuLay under such a well, 1 um inside its
edge, and joins it with the nBuLay that the ntap1 PCell draws 0.24 um around its active.
The two overlapped in a strip 0.48 um by 0.15 um, and the joint shape failed NBL.a (8
errors). A well of that height now reaches 1.3 um past its ntaps, down and to the sides,
so each ntap's own nBuLay lies wholly inside the generated one.

Crossover and bitline jog enclosures
------------------------------------

The first run of the kit's deck on the symmetric drawing (note on the symmetric drawing of
the slice) gave three rules with errors: V2.c1 (2), M4.c1 (2) and M5.c1 (4). The verticals
of each twisted pair's crossover and the Metal5 jogs that reach the bitline gates of the
flipped rows ended 0.1 um past their via centres, which leaves 5 nm of endcap enclosure. Every
such end now reaches 0.15 um past its via, as the tracks do.

Wells on a shared rail
----------------------

With the amplifier sizes of branch ``amp`` (its XT, XU, XS and XR devices at half their
width), the output gates' PMOS row no longer needed the deep well, while the NAND3 row on the
other side of their shared VDD rail still did. The deep well reaches 1.3 um past its row's
edge and the plain one 0.31 um, so the two stopped 0.39 um apart across the rail: NW.b (12)
and NBL.b (4). Two well rows on one rail now both take the deep well when either needs it.
