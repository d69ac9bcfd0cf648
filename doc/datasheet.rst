sram16x16 datasheet
===================

sram16x16 is a 16-word by 16-bit single-port SRAM hard macro for IHP SG13G2, built from
sg13_lv devices for a 1.2 V supply. A word is a whole row. Every operation starts at the
rising clock edge, a read is timed by a replica bitline with a 3-bit trim, and each column
senses with a NAND3/NOR3 dynamic comparator that resolves at bitline common modes from
0.3 V to VDD, except at 0.45 V at ss, 1.08 V and 0 C, where both reads fail (an open item).

Block diagram
-------------

::

   CLK RST_N EN WE A[3:0] D[15:0]                          TRIM[2:0]
     |                                                         |
   +--------------+  PRE_N, WEN, D_Q[15:0]    +----------------------------------+
   |  sequencer   |-------------------------->| 16 x colslice                    |
   |  (kit cells) |  A_Q[3:0], WL_EN          |  16 bitcells, precharge and      |--> Q[15:0]
   |              |---> row_decoder ==WL=====>|  equalize, write driver,         |
   |              |          ^ SAE_WL closes  |  NAND3/NOR3 sense amplifier      |
   |              |          |   the rows     +----------------------------------+
   |              |  RD, PRE_N                          ^ SAE, SAE_N
   |              |---> sae_gen: dummy wordline, replica column, trim load, SAE pulse
   |              |<--- SAE (ends the read)
   +--------------+

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - CLK
     - input
     - Clock; every operation starts at its rising edge
   * - RST_N
     - input
     - Asynchronous reset of the sequencer, active low; sets the macro idle with the
       wordlines low and the precharge on
   * - EN
     - input
     - Macro enable, sampled at the rising edge; with EN low the cycle does nothing
   * - WE
     - input
     - Write enable, sampled at the rising edge
   * - A[3:0]
     - input
     - Word address, sampled at the rising edge
   * - D[15:0]
     - input
     - Write data, sampled at the rising edge of a write
   * - TRIM[2:0]
     - input
     - Sense-enable delay code, static; 0 is the shortest delay
   * - Q[15:0]
     - output
     - Read data, held from one read to the next and through writes
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V

Operating range
---------------

The macro is specified from 1.08 to 1.32 V and from 0 to 85 C. It is signed off at five
corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Passives
   * - tt
     - tt
     - 1.20 V
     - 27 C
     - typical
   * - ss
     - ss
     - 1.08 V
     - 85 C
     - worst case
   * - ff
     - ff
     - 1.32 V
     - 85 C
     - best case
   * - sf
     - sf
     - 1.08 V
     - 0 C
     - typical
   * - fs
     - fs
     - 1.08 V
     - 85 C
     - typical

The shortest bench of each block was also run at ss and 0 C, at ff with 1.08 V and 85 C, at
ff with 1.32 V and 0 C, and with the passives against the transistors (ff with worst-case
and ss with best-case passives). The results are in the design note on the crossing corners.

Operation
---------

A read starts at the rising edge. The sequencer releases the precharge and enables the
addressed wordline and the dummy wordline together. When the replica bitline reaches the
detector's threshold, SAE_WL closes every wordline within one gate, and only then do SAE and
SAE_N fire the sense amplifiers. Q changes once per read and holds its value until the
next read. A write drives the registered data onto the bitlines before the wordline rises,
and the wordline and WEN fall with the clock. A write does not fire SAE, so Q keeps the last
read word.

Q is valid at the 4.0 ns strobe after the rising edge at every corner. A bit that is right
only after the strobe counts as an error in every bench.

Timing
------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Source
   * - Clock frequency in the benches
     - 50 MHz
     - every transistor bench
   * - Clock to Q (read access)
     - see ``read_access`` below
     - schematic macro with the extracted slice
   * - Least clock-high time
     - 4 ns
     - pattern bench at ss and sf, in the design note on the clock times
   * - Least clock-low time
     - 4 ns
     - pattern bench at ss and sf, in the design note on the clock times

The setup and hold times of A, D, WE and EN below come from ``make input-timing``, which
runs the sequencer's transistors alone (the kit cells of ``spice/sequencer.spice``) with
one sg13g2_buf_1 on each input pin and an sg13g2_buf_4 on the clock, on the kit cells'
netlists without layout wiring, so a stronger driver or the wiring of the placed sequencer
moves the figures. For each input and each direction of its move, a bisection finds the
latest move, measured from CLK at the pins, that the register still takes at this edge. A
positive setup time means the input must arrive that long before CLK, and a negative hold
time means it may change that long before CLK. A0 and D0 are judged on their registers and
stand for their buses, whose bits have the same cells and loads. WE is judged on the write
toggle and EN on the read toggle, which start the cycle.

.. include:: input_timing_rows.rst

The hold of D was measured with all sixteen D pins on one buffer. With each pin on its own
buffer, a D that changed after the listed hold was written at tt, ss and ff, and after a
cycle in which A changed late, a falling A that changed after the listed hold was
registered at ss and ff.

Trim
----

TRIM[2:0] sets how long the replica bitline takes to reach its threshold, and so the split
at sense enable. Each step adds 40 to 60 mV of split at tt. The production trim runs at
1.2 V and 27 C. It writes a checkerboard, steps the code up from 0, takes the first code at
which the checkerboard and its inverse read clean at the strobe, and adds two guard steps.
A code above 7 fails the die. The code that the trim picks on the model for each process is
the table that the transistor benches use across supply and temperature
(``trim/codes.spice``).

The table's code comes from the trim on the real-number model (``make trim-table`` on
9a21cc0), which picked code 2 at every process. On 30 fixed-seed dies of the model at tt
(``make trim-dies``) every die read clean at code 0, since the split at code 0 is about
280 mV at tt against an offset sigma of about 8 mV (design note on the sense timing). At
this timing the trim therefore returns code 2 on an ordinary die. It guards against a die
whose replica or one of whose columns lies far outside the distribution, which would read
wrong at code 0 and move the first clean code up. The trim on the transistors at tt
(``make trim-transistors``) was last run before this timing, on the lead-timed replica,
and picked code 2 there (design note on the trim and the March pattern).

.. list-table::
   :header-rows: 1

   * - Process
     - tt
     - ss
     - ff
     - sf
     - fs
   * - Trim code
     - 2
     - 2
     - 2
     - 2
     - 2

The split at sense enable grows by 40 to 57 mV a code at the five corners, from 223 to
290 mV at code 0 to 546 to 631 mV at code 7 (``make trim-splits`` on 8462123,
``doc/plots/split_trim.png``).

Model
-----

The real-number SystemVerilog model (``model/sram16x16_model.sv``) has the macro's pins and
runs in Icarus. Its parameters come from block runs at each corner, and it gives the
access time and the split of each read. At tt it reads in 1.765 ns against 1.915 ns on the
transistors (7.9%, limit 15%), with splits of 381.5 and 382.2 mV (the sign-off run of
8462123).

Area
----

The drawn column slice measures 35.67 by 160.91 um (5740 um2), from
``layout/colslice.py`` on 8462123. Its layout is in ``doc/plots/colslice_layout.png``.

Stability, start-up and noise
-----------------------------

The macro has no feedback amplifier, bias network or self-biased block, so no stability or
start-up row applies. RST_N sets the sequencer idle at power-up, and every bench starts in
reset. ngspice's devices make no noise in transient, so the noise of the clocked circuits
is not simulated. The sense amplifier's offset is simulated with the kit's mismatch models.

Plots
-----

The plots are drawn by ``scripts/plots.py`` from the sign-off run of 8462123 (access time
at the corners, and the offset sigma of the sense_offset row at its five common modes) and
from ``make trim-splits`` on 8462123 (split), and the layout by ``layout/plot_layout.py``.

.. image:: plots/access_corners.png

.. image:: plots/offset_sigma.png

.. image:: plots/split_trim.png

.. image:: plots/colslice_layout.png

Figures
-------

sense_offset is run at tt only, and offset_at_vdd at ss and ff with the common mode at VDD
only.

.. include:: datasheet_rows.rst
