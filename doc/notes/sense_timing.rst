Sense timing from the dummy row
===============================

The sense enable is timed by a dummy row that rises together with the rows. The row
decoder's enable (EN_N) drives both the sixteen row drivers and the dummy row in
sae_gen, so the replica waits behind PRE_N exactly as long as the rows do, and no gate
stands between the two. The dummy row has a select gate like the row NAND2 (both inputs
on RD, so it opens only in a read), the row's wl_driver and the wordline load of sixteen
drawn columns (sixteen replica cells and 55 fF of wire). Its rise matches the far
wordline's within 8 ps at the 90% point at tt and ss.

All sixteen cells of the dummy row pull the replica bitline (RBL). RBL carries only the
cells, the trim switches, its precharge and the detector. The detector drives SAE_WL
through two inverters, and SAE_WL closes the rows and the dummy row through the NOR3 of
every wl_driver. SAE and SAE_N start from a NAND of the SAE pulse and the inverted dummy
wordline, so neither moves while the far wordline is above 10% of VDD. SAE_WL stays high
until the precharge refills RBL, and SAE ends after a timer of three long-channel stages.

.. list-table:: Sizes
   :header-rows: 1

   * - Part
     - Size
     - Reason
   * - replica cells on RBL
     - 16, as the bitcell
     - RBL trips as the far wordline reaches 90% of VDD
   * - trim unit (trim_load)
     - 3.15 um square MIM, 1.5 um PMOS switch
     - a quarter step, 4, 8 and 15 units for bits 0, 1 and 2
   * - detector (det_inv)
     - PMOS 6 um, NMOS 0.3 um
     - high threshold, DET rises 43 ps after RBL's mid-rail point at tt
   * - SAE_WL driver
     - drv_inv, then sae_inv
     - 17 wl_driver gates (about 120 um) on SAE_WL
   * - SAE input of wl_driver (NA)
     - 4 um
     - pulls the NOR3 output down at the start of the close
   * - sense gate
     - four dec_nand2 side by side
     - 140 ps from the dummy wordline's fall to SENSE_N at ss, 159 ps with one
   * - SAE driver
     - mid_inv, drv_inv, drv_inv
     - about 10.5 fF of SAE a column with the amplifier of the amp branch (168 fF)
   * - SAE_N driver
     - mid_inv, drv_inv
     - 12.9 fF of SAE_N a column (206 fF), as before
   * - pulse timer
     - three delay_inv
     - SAE high 1.2 ns at tt and 1.9 ns at ss, and low 4.1 ns after the edge at ss,
       before the precharge returns at the least clock-high time (five stages: 5.7 ns)

The SAE chain is sized for the amplifier of the amp branch (1e8f34d), whose shared tail
device is 4/0.13 um in place of 8/0.24 um. On the schematic at tt its SAE pin takes the
charge of 9.8 fF from 0 to 1.2 V, against 26.4 fF for the amplifier on main, so a drawn
column should load SAE with about 10.5 fF in place of the 27.1 fF measured on the drawn
slice. SAE_N's load does not change. The first row below comes from ``signoff sim
signoff/sram16x16.toml wordline --corner ss`` and ``trim_step --corner tt`` on 1bc05df,
its SAE time from the same wordline deck run with more nodes saved.
The others are plain ngspice runs of the decks that those commands wrote (wordline on
1bc05df, trim_step on a18ff5e), with the other fifteen columns' SAE load set to 10.5 fF
each and the SAE chain edited:

.. list-table::
   :header-rows: 1

   * - SAE chain, SAE load a column
     - SAE rises at ss (ps from the edge)
     - sae_gen energy at ss (pJ)
     - Trim steps at tt (mV)
   * - mid_inv, drv_inv, sae_inv, 27.1 fF
     - 2181
     - 2.00
     - 45.2 to 58.1
   * - mid_inv, drv_inv, sae_inv, 10.5 fF
     - 2137
     - 1.67
     - 47.0 to 58.1
   * - mid_inv, drv_inv, drv_inv, 10.5 fF
     - 2150
     - 1.60
     - 47.1 to 58.2
   * - mid_inv, mid_inv, drv_inv, 10.5 fF
     - 2146
     - 1.56
     - 44.0 to 61.2

With two mid_inv the SAE edge is slow enough that the amplifier moves the bitlines
before SAE's 50% point, and the trim steps spread past 60 mV. The chain of mid_inv and
two drv_inv is the least of these that keeps the steps. The benches still carry the
amplifier and the column loads of main, so in their runs below SAE comes later than it
will with the amplifier of the amp branch.

Choice of the replica start
---------------------------

A replica cell at the far end of each row puts one cell on RBL in a read, the one on the
selected row. One cell took about 520 ps to pull a drawn RBL to mid-rail at tt (see
Replica retuned for the drawn slice, section Cause), so SAE_WL would come several hundred
picoseconds after the far wordline settles. More cells per row would add their gates to
every row. The dummy row lets all sixteen cells of one row pull RBL at once, for the
load of one extra row. These runs of the wordline deck at tt (plain ngspice on the deck
that ``signoff sim signoff/sram16x16.toml wordline --corner tt`` wrote on c33b3d4, with
the blocks edited and more nodes saved) show the cell count:

.. list-table::
   :header-rows: 1

   * - Replica bitline
     - Path from DET to SAE_WL
     - RBL mid-rail after the far wordline's 50% point (ps)
     - SAE_WL after the far wordline's 90% point (ps)
     - Split at code 0 (mV)
   * - 3 cells, column load (as before)
     - pulse NAND2 and three inverters
     - 188
     - 421
     - 888
   * - 8 cells, column load
     - pulse NAND2 and three inverters
     - 94
     - 249
     - 625
   * - 16 cells, column load
     - drv_inv, sae_inv
     - 63
     - 153
     - 463
   * - 16 cells, cells and detector only
     - mid_inv, drv_inv
     - 39
     - 122
     - 419

The pulse NAND2 left the SAE_WL path, because the timer now ends SAE and not SAE_WL.

Results
-------

Each row comes from ``signoff sim signoff/sram16x16.toml wordline --corner C`` on
61a4e73, where C is the corner in the first column. The row ff, 0 C comes from
``signoff sim signoff/crossings/sram16x16.toml wordline --corner ff_cold``. The energy is
what sae_gen draws in the code 2 read. On 1bc05df, with the larger SAE chain, the split
at code 0 was 404.8 mV at tt and the energy 2.45 pJ.

.. list-table::
   :header-rows: 1

   * - Corner
     - Far wordline peak (VDD)
     - SAE_WL after 90% (ps)
     - Sense after close (ps)
     - Split at code 0 (mV)
     - Split at code 2 (mV)
     - sae_gen energy (pJ)
   * - tt
     - 1.039
     - 124.7
     - 161.6
     - 394.5
     - 493.8
     - 2.36
   * - ss
     - 1.042
     - 203.1
     - 255.9
     - 343.7
     - 437.6
     - 1.91
   * - ff
     - 1.034
     - 86.8
     - 111.9
     - 375.2
     - 489.3
     - 2.99
   * - sf
     - 1.056
     - 165.8
     - 200.2
     - 322.0
     - 417.6
     - 1.88
   * - fs
     - 1.037
     - 157.4
     - 209.3
     - 363.8
     - 452.0
     - 1.90
   * - ff, 0 C
     - 1.039
     - 83.5
     - 108.1
     - 415.5
     - 524.9
     - 2.88

The same bench on c33b3d4 gave 326.6 mV at code 0, 424.4 mV at code 2, SAE_WL 67.5 ps
after the 90% point, SAE 196.5 ps after the close and 2.11 pJ at tt, and 333.0 mV,
424.8 mV, 164.2 ps, 311.0 ps and 1.75 pJ at ss.

The trim_step bench at tt (``signoff sim signoff/sram16x16.toml trim_step --corner tt``
on 61a4e73) gives these splits. With the other fifteen columns' SAE load at the amp
branch's 10.5 fF (see the table of SAE chains above), the steps are 47.1 to 58.2 mV.

.. list-table::
   :header-rows: 1

   * - Code
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - Split (mV)
     - 394.6
     - 435.1
     - 494.6
     - 545.0
     - 601.4
     - 648.8
     - 701.1
     - 745.5
   * - Step (mV)
     -
     - 40.5
     - 59.6
     - 50.4
     - 56.3
     - 47.4
     - 52.3
     - 44.5

Read
----

The read bench at code 2, the trim table's code, comes from ``signoff sim
signoff/sram16x16.toml read --corner C`` on 1bc05df, which had the SAE chain sized for
the amplifier on main. The code 0 rows are plain ngspice
runs of the same decks with the trim code set to 0, and their split from the bench's own
post-processing (``simtrimsram.split``). Every read gave 64 of 64 bits right.

.. list-table::
   :header-rows: 1

   * - Corner, code
     - Access (ns)
     - Split at SAE (mV)
     - Lowest bitline (V)
     - Read energy (pJ)
     - SAE_WL to far wordline fall (ps)
   * - tt, 2
     - 1.840
     - 512.7
     - 0.551
     - 8.18
     - 79.2
   * - ss, 2
     - 2.944
     - 455.6
     - 0.517
     - 6.27
     - 124.4
   * - tt, 0
     - 1.782
     - 401.5
     - 0.641
     - 7.86
     - 79.8
   * - ss, 0
     - 2.847
     - 354.7
     - 0.602
     - 6.09
     - 124.4
   * - ff, 2
     - 1.331
     - 511.2
     - 0.608
     - 12.22
     - 56.3
   * - sf, 2
     - 2.274
     - 421.4
     - 0.550
     - 6.28
     - 99.3
   * - fs, 2
     - 2.376
     - 482.2
     - 0.469
     - 6.73
     - 99.5

With the SAE chain sized for the amplifier of the amp branch but the amplifier and loads
of main in the benches (``signoff sim signoff/sram16x16.toml read --corner C`` on
61a4e73), SAE comes later and the read takes longer. Every read gave 64 of 64 bits right,
and ``signoff sim signoff/sram16x16.toml lowcm`` on the same commit reads 6 of 6 at tt
and at ss with the shorter SAE pulse.

.. list-table::
   :header-rows: 1

   * - Corner, code
     - Access (ns)
     - Split at SAE (mV)
     - Lowest bitline (V)
     - Read energy (pJ)
   * - tt, 2
     - 1.863
     - 493.9
     - 0.549
     - 8.06
   * - ss, 2
     - 2.983
     - 451.5
     - 0.514
     - 6.23
   * - ff, 2
     - 1.345
     - 462.4
     - 0.608
     - 12.04
   * - sf, 2
     - 2.299
     - 421.0
     - 0.546
     - 6.19
   * - fs, 2
     - 2.409
     - 444.5
     - 0.468
     - 6.60

The clean-clone sign-off run of 56b6e45 gave, at code 2, an access of 3.372 ns at ss and
a read energy of 7.82 pJ at tt. The design review gives the code 0 reads of c33b3d4 as
324 mV and 2.034 ns at tt and 331 mV and 3.282 ns at ss (case 20).

Steps of a read
---------------

The steps below come from the code 0 read of the wordline deck (word 15, the reduced
circuit of the read bench), run by plain ngspice with more nodes saved. The decks are the
ones that ``signoff sim signoff/sram16x16.toml wordline --corner C`` wrote on c33b3d4
(before) and on 1bc05df (after). The wordline deck holds the critical row and column as
transistors and the other columns as loads, so its steps are close to the read bench's
but not the same. The access times are the read bench's, in the section above.

.. list-table::
   :header-rows: 1

   * - Step (ps from the clock edge, split in mV)
     - tt before
     - tt after
     - ss before
     - ss after
   * - PRE_N rises
     - 401
     - 419
     - 635
     - 662
   * - Dummy wordline 50%
     - 763
     - 868
     - 1216
     - 1373
   * - Far wordline 50%
     - 1117
     - 867
     - 1765
     - 1372
   * - Far wordline 90%
     - 1162 (40)
     - 912 (40)
     - 1838 (30)
     - 1445 (31)
   * - Replica bitline mid-rail
     - 951
     - 920
     - 1541
     - 1465
   * - DET rises
     - 1018
     - 963
     - 1670
     - 1533
   * - SAE_WL rises
     - 1229 (164)
     - 1037 (274)
     - 2002 (195)
     - 1648 (235)
   * - Far wordline falls 50%
     - 1324 (327)
     - 1117 (407)
     - 2154 (333)
     - 1775 (348)
   * - Far wordline below 10%
     - 1340
     - 1134
     - 2179
     - 1800
   * - SAE_N starts (90%)
     - 1537
     - 1295
     - 2490
     - 2056
   * - SAE rises
     - 1617 (327)
     - 1373 (405)
     - 2619 (333)
     - 2181 (348)
   * - SAE falls
     - 3678
     - 2586
     - 5738
     - 4061


Limits
------

The code0_split row (200 mV or less at tt) is not met. With the replica started by the
far wordline, SAE_WL can come no sooner than the detector and its driver allow after
RBL trips, and the row then takes three stages of wl_driver to close. At tt RBL crosses
mid-rail 8 ps after the far wordline's 90% point, DET rises 43 ps later, SAE_WL 74 ps
after DET, and the far wordline falls through 50% 80 ps after SAE_WL. The row is open
205 ps past its 90% point, at about 1.8 mV/ps. For 200 mV at tt, the time from the 90%
point to the row's fall would have to be under about 90 ps. The lead of the old design
started the replica about 350 ps ahead of the rows, which hid this delay at tt and left
190 ps too much at ss (design review, case 20).

An active-low SAE_WL that enters the second stage of wl_driver as a NAND2 would close the
row in two stages in place of three, with a NOR2 as the first stage. It was tried on the
wordline deck at tt (second stage 3 um PMOS and 5 um series NMOS on SAE_WL, SAE_WL driven
by one drv_inv from the detector). SAE_WL then fell in 94 ps (10 to 90%), the row fell
130 ps after it, and the split at code 0 grew to 476 mV, because the seventeen NAND2
inputs are a larger load on one driver than the NOR3 inputs. A replica that trips ahead
of the far wordline needs a lead, and a lead of logic does not track the replica cell
across the corners.

SAE still starts 162 ps after the far wordline falls below 10% at tt and 256 ps at ss
(61a4e73), against 197 and 311 ps before. At ss the dummy wordline's inverter and the
sense gate take 116 ps after the far wordline is below 10%, and SAE_N's two stages 140
ps more (wordline deck with more nodes saved, 1bc05df). The inverter trips near half of
VDD on the falling dummy wordline, so a lower threshold there would take out part of
the first figure.

Shorter close after the trip
----------------------------

Only the rising edge of SAE_WL is timed, so the detector and the SAE_WL driver are now
skewed toward it, and the close reaches the wordline sooner. The dummy row uses the same
wl_driver as the rows, so every change below acts on both and the replica still tracks
the far wordline. No gate leads the rows.

.. list-table::
   :header-rows: 1

   * - Device
     - Before (W in um)
     - After (W in um)
   * - det_inv pull-up
     - 6
     - 12, three fingers
   * - SAE_WL predriver (drv_inv, now trip_inv in sae_gen)
     - P 16, N 8
     - P 3, N 16
   * - sae_inv
     - P 32, N 16
     - P 56, N 4
   * - wl_driver second stage PMOS (PX)
     - 8
     - 12
   * - wl_driver output NMOS (NW)
     - 10
     - 16
   * - wl_driver pull-down on WL gated by SAE (ND)
     - none
     - 4

The pull-down on WL fights the 8 um output PMOS only until XB rises, two stages later.
It starts the fall of the row while the NOR3 and the second stage are still switching.

The figures below come from ``signoff sim signoff/sram16x16.toml wordline --corner C``
on 0d25510, and the row ff, 0 C from ``signoff sim signoff/crossings/sram16x16.toml
wordline --corner ff_cold`` on the same commit. The energy is what sae_gen draws in the
code 2 read.

.. list-table::
   :header-rows: 1

   * - Corner
     - Far wordline peak (VDD)
     - SAE_WL after 90% (ps)
     - Sense after close (ps)
     - Split at code 0 (mV)
     - Split at code 2 (mV)
     - sae_gen energy (pJ)
   * - tt
     - 1.000
     - 81.7
     - 169.9
     - 277.8
     - 383.0
     - 2.35
   * - ss
     - 1.001
     - 140.1
     - 267.5
     - 239.5
     - 338.5
     - 1.90
   * - ff
     - 0.996
     - 53.2
     - 117.9
     - 290.4
     - 396.3
     - 2.95
   * - sf
     - 1.004
     - 118.4
     - 209.5
     - 223.7
     - 321.5
     - 1.88
   * - fs
     - 0.997
     - 101.1
     - 219.8
     - 266.4
     - 362.0
     - 1.90
   * - ff, 0 C
     - 0.999
     - 53.1
     - 113.6
     - 301.6
     - 416.5
     - 2.88

On 7521b81, before the change, the same bench gave 396.0 mV at code 0, 505.0 mV at code 2
and 119.6 ps of SAE_WL margin at tt, 408.9 mV at ff, and 430.7 mV with 80.0 ps of margin
at ff, 0 C. The code0_split row (200 mV or less at tt) is still not met. The split at
code 2 at ss is 338.5 mV, under the roughly 350 mV that the bitline floor needs at ss.

At tt the far wordline now falls through 50% 146 ps after its 90% point, against 205 ps
before. RBL crosses mid-rail 4 ps after the 90% point, DET rises 29 ps later, SAE_WL 49
ps after DET, and the far wordline falls 64 ps after SAE_WL (plain ngspice on the deck
that the tt command above wrote, with RBL, DET and the dummy wordline saved).

The trim_step bench at tt (``signoff sim signoff/sram16x16.toml trim_step --corner tt``
on 0d25510) gives steps of 46.4 to 56.3 mV, against 40.5 to 59.6 mV before, so the trim
units were left as they are.

.. list-table::
   :header-rows: 1

   * - Code
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - Split (mV)
     - 277.9
     - 326.8
     - 383.1
     - 432.8
     - 487.5
     - 536.0
     - 585.4
     - 631.8
   * - Step (mV)
     -
     - 49.0
     - 56.3
     - 49.7
     - 54.7
     - 48.5
     - 49.4
     - 46.4

The read bench at tt (``signoff sim signoff/sram16x16.toml read --corner tt``) gives 48
of its 48 bits right on both commits. The pull-down costs 0.2 pJ of read energy.

.. list-table::
   :header-rows: 1

   * - Commit
     - Access (ns)
     - Split at SAE (mV)
     - Lowest bitline (V)
     - Read energy (pJ)
     - SAE_WL to far wordline fall (ps)
   * - 356c9b9, without the pull-down
     - 1.966
     - 408.6
     - 0.648
     - 8.07
     - 70.4
   * - 0d25510
     - 1.972
     - 383.1
     - 0.669
     - 8.27
     - 63.6

The attempts below are plain ngspice runs of the wordline deck at tt that ``signoff sim
signoff/sram16x16.toml wordline --corner tt`` wrote on 7521b81 (rows marked 7521b81) or
on 0d25510, with the cells edited in the deck. The row for 356c9b9 is the bench itself
on that commit, which holds every change above except the pull-down.

.. list-table::
   :header-rows: 1

   * - Circuit
     - SAE_WL after 90% (ps)
     - Split at code 0 (mV)
   * - 7521b81, as it was
     - 119.6
     - 396.0
   * - 7521b81, 4 um pull-down on WL only
     - 128.9
     - 377.5
   * - 7521b81, NOR3 SAE NMOS 2 um in place of 4 um
     - 114.5
     - 408.7
   * - 7521b81, predriver P 4 N 12, SAE_WL driver P 40 N 4
     - 88.6
     - 336.6
   * - same, with the NOR3 SAE NMOS at 6 um
     - 92.3
     - 335.4
   * - 7521b81, predriver P 2 N 16, SAE_WL driver P 56 N 3
     - 85.2
     - 326.8
   * - same, detector pull-up 9 um
     - 77.6
     - 311.7
   * - same, detector pull-up 12 um, PX 12 um, NW 16 um
     - 75.0
     - 299.2
   * - 356c9b9 (bench)
     - 76.8
     - 303.0
   * - 0d25510 (bench)
     - 81.7
     - 277.8
   * - 0d25510, pull-down 8 um
     - 85.4
     - 265.0
   * - 0d25510, one detector stage (P 40 um, N 1 um) driving SAE_WL
     - 78.6
     - 287.9

The 8 um pull-down took 13 mV more at the cost of 0.15 pJ in sae_gen and a longer fight
with the output PMOS, so it was not kept. A single detector stage that drives SAE_WL
itself puts its 40 um gate on RBL, which slows the trip more than the two stages it
saves. The row stays open 146 ps past its 90% point at
tt, against about 90 ps for 200 mV. The SAE_WL margin is 53 ps at ff and at ff, 0 C, so
a shorter chain after the trip could still take part of that, but skewing the present
stages further gives little.

Trim at this timing
-------------------

The trim table was regenerated by the trim on the model (``make trim-table`` on 9a21cc0,
the five processes at 1.2 V and 27 C). It picked code 2 at every process, as before, so
``trim/codes.spice`` is unchanged. The same fit at tt was then trimmed on 30 fixed-seed
dies of the model (``make trim-dies``): every die read both checkerboards clean at code 0,
so every die takes code 2. The model's fit at tt gives a split of about 284 mV at code 0
against an offset sigma of 8.4 mV, more than 30 sigma. At this timing the trim therefore
does not follow the ordinary die. It guards a die whose replica or one of whose columns
lies far outside the distribution, for example a replica cell that pulls less or a column
with a large systematic offset, which would read wrong at code 0 and move the first clean
code up.
