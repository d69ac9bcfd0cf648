Real-number model
=================

The model (``model/sram16x16_model.sv``) has the macro's pins and runs in Icarus. It
contains the sequencer's RTL with the kit's Verilog cell models, which have no delays, and
a real-number core (``model/sram_core.sv``) in place of the row decoder, sae_gen and the 16
column slices. The core stores the 16 words, writes the addressed row while WL_EN and WEN
are both high, and computes each read when RD rises. Every time in the core counts from the
clock edge, so the sequencer's own clock to WL_EN delay is a parameter of the core and the
sequencer itself adds none.

Read equations
--------------

A read at trim code ``code`` goes through the following steps, one block each in the core.
Times are taken from the rising clock edge.

1. The replica fires SAE at ``t_sae = t_clk_wl_en + t_replica[code]``, and SAE stays high
   for ``t_sae_width``.
2. The bitline slope is ``S = i_cell / C_bl``.
3. The split at SAE is ``split = S x (t_replica[code] - t_wordline - t_wordline_rise)``.
   This is the plan's split equation with the replica's swing, detector and SAE driver
   measured together as ``t_replica``, and the wordline's delay and rise in place of the
   lead.
4. Each column has an offset drawn once from a normal distribution with sigma
   ``sigma_offset``. The column's input is ``+split`` for a stored 1 and ``-split`` for a
   stored 0, less its offset.
5. The amplifier decides an input ``v`` after
   ``t_sense + tau_sense x ln(v_sense / |v|)``, and Q follows ``t_q`` later.
6. The smallest input that is resolved in time is the one whose decision lands at the
   deadline, which is the 4.0 ns strobe less ``t_q`` or the fall of SAE, whichever comes
   first. A column whose input is smaller keeps its old Q. A column whose offset exceeds
   the split resolves to the wrong value.

At the strobe the core prints one line for each read::

   read address=15 q=5555 access_ns=1.964 split_mv=427.7

Here ``access_ns`` is the time from the clock edge to the last Q bit that changes, and
``split_mv`` is the split of step 3.

Parameters
----------

You pass the parameters to the model in a text file, one name and value per line in SI
units (``+params=PATH``), and the seed of the offsets with ``+seed=N`` (1 if omitted). A
missing or unknown name stops the run with a fatal error. ``python3 -m simtrimsram.model``
fits every parameter at one corner from two block runs. Nothing is typed in by hand.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Block run
   * - t_clk_wl_en
     - CLK to WL_EN, both at 50%
     - reads, mean of 8 reads
   * - t_wordline
     - WL_EN to the far wordline (row 15) at 50%
     - reads, mean of 8 reads
   * - t_wordline_rise
     - far wordline at 50% to the start of the split
     - reads, zero crossing of the straight line of split against window
   * - i_cell
     - read current of one bitcell, wordline and bitlines at VDD
     - reads, a bitcell of its own beside the circuit
   * - c_bl
     - bitline capacitance, ``i_cell / S``
     - reads, slope of the straight line of split against window
   * - t_replica_0 to t_replica_7
     - WL_EN to SAE at 50%, one for each code
     - reads, one read at each code
   * - t_sae_width
     - SAE pulse width
     - reads, mean of 8 reads
   * - t_sense, v_sense, tau_sense
     - amplifier delay, SAE to QB, against input
     - sense, six inputs from 20 to 640 mV
   * - t_q
     - QB to Q, into a kit buffer and 10 fF
     - sense, at the largest input
   * - sigma_offset
     - column offset sigma at the read's common mode (VDD)
     - sense, the sensitivity to each device times the kit's mismatch coefficients

The runs are the following:

- The reads run is the reduced circuit of the transistor benches (the critical row and
  column, the others as loads) with the extracted slice. It reads row 15 at codes 0 to 7 in
  one deck, which takes about 4 minutes on one core.
- The sense run is the schematic amplifier in the offset bench's circuit (column load,
  SAE drivers and the other columns' SAE load), one ngspice session. The higher bitline
  stays at VDD, as in a read. The delay is fitted from 20 mV up, because below about 10 mV
  the NAND3 stage leaves the decision to the slower path and the delay jumps by more than
  300 ps. Below 20 mV the law gives too short a delay, so a small input is in effect judged by
  its sign alone.
- The offset sigma takes 23 bisections in the same session, besides the one without
  mismatch. Each threshold in the offset budget's device list, and the current factor of
  the six devices that the budget lists for it, is moved by three of its own sigmas, and the trip point's shift over three is that device's share (times
  the square root of two for a mirrored pair). The sigma is the root-sum-square of the shares.
  The sense run takes about 4 minutes.

The bench writes the fitted file as ``model_params.txt`` into its run folder.

Agreement
---------

The ``model`` bench runs the fit, then one transistor read of the reduced circuit at the
table's code (row 15 over a Q that holds the complement), and the same read on the model.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Model access
     - Transistor access
     - Error
     - Model split
     - Transistor split
   * - tt
     - 2
     - 1.964 ns
     - 2.094 ns
     - 6.2%
     - 427.7 mV
     - 426.8 mV
   * - ss
     - 2
     - 3.198 ns
     - 3.412 ns
     - 6.3%
     - 425.4 mV
     - 425.1 mV
   * - ff
     - 2
     - 1.375 ns
     - 1.496 ns
     - 8.1%
     - 386.8 mV
     - 380.7 mV

The fit at tt gave a far wordline 780 ps after WL_EN, a wordline rise of 307 ps, a cell
current of 82.6 uA on 49.0 fF of bitline, SAE 1.281 to 1.494 ns after WL_EN at codes 0 to
7, an amplifier tau of 26.7 ps, a Q buffer delay of 49 ps and an offset sigma of 10.3 mV.
These figures come from ``signoff sim signoff/sram16x16.toml model --corner tt``, and the
ss and ff rows from the same command at those corners, all run before the model was merged
at 6b35df8. The clean-clone sign-off run of 56b6e45 gave the same 6.2% at tt. The
specification allows 15% at tt.

The model is early at every corner, and the whole gap lies after SAE. The reads run and
the transistor read are the same circuit at the same code, so SAE comes 1.676 ns after the
clock edge in both at tt. From there the macro takes 418 ps to Q, and the schematic
amplifier's run takes 288 ps at the same input. The two figures are 691 and 477 ps at ss,
and 319 and 198 ps at ff. The drawn amplifier inside the extracted slice and the SAE_N
driver of sae_gen are the likely causes, and neither was run on its own. An earlier fit of
the amplifier over 2 to 410 mV gave a tau of 119 ps in place of 26.7 ps and put the model
11.1% early at tt, so the fit range matters.

The core takes the precharge as released for the whole read, because the sequencer
releases it with RD, so PRE_N does not enter the equations. The amplifier's delay and
offset sigma come from its schematic. The drawn amplifier exists only inside the extracted
slice, and its own delay is part of the transistor read alone.

Trim on the model
-----------------

The ``trim`` bench fits the model at the corner's process with 1.2 V and 27 C, runs the
production trim on ``simtrimsram.model.ModelMacro``, and prints ``trim.code`` and
``trim.codes_differing`` (1 when the code differs from the table's row for that process).
``make trim-table`` runs it at every process and writes ``trim/codes.spice`` from the
picked codes with ``python3 -m simtrimsram.model table``.

In one run of ``make trim-table``, every process read both patterns clean at code 0, so
the trim returned code 2 everywhere and the table kept its codes. The split at code 0 lies
at least 25 offset sigmas above zero at every process, far from the region where the trim
has work to do.

.. list-table::
   :header-rows: 1

   * - Process (1.2 V, 27 C)
     - Model split at code 0
     - Offset sigma
     - Amplifier tau
     - Trimmed code
   * - tt
     - 326.8 mV
     - 10.3 mV
     - 26.7 ps
     - 2
   * - ss
     - 367.1 mV
     - 9.6 mV
     - 41.8 ps
     - 2
   * - ff
     - 283.8 mV
     - 11.1 mV
     - 25.4 ps
     - 2
   * - sf
     - 317.3 mV
     - 10.3 mV
     - 26.0 ps
     - 2
   * - fs
     - 325.1 mV
     - 10.2 mV
     - 28.2 ps
     - 2

Each trim run takes about 4 minutes of wall time on two cores, about 8 CPU-minutes.
