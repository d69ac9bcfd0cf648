Trim and March C- on transistors
================================

The production trim sets the sense-enable delay code of each die at 1.2 V and 27 C. For
each code from 0 upwards it writes a checkerboard into all 16 words (0x5555 in the even
words, 0xAAAA in the odd ones), reads every word, writes the inverse and reads every word
again. The first code at which all 32 reads are clean, plus two guard steps, is the
trimmed code. A die whose result would be above 7 is rejected, and so is a die that reads
clean at no code. The result is never clamped to 7.

The procedure (``simtrimsram.trim``) drives a macro through one call,
``run(code, operations)``, which takes writes and reads and returns the word of each read.
It prints one line a code with the wrong bits of each pattern.

The macro on transistors
------------------------

``simtrimsram.spice_macro`` serves the same call from the whole macro, simulated with the
extracted column slice under the sign-off netlist. Each call is one ngspice run of a deck
written by the bench deck writer, with one clock cycle an operation and:

- the code on TRIM[2:0] for the whole run,
- D at the complement of the word the row holds during each read, so the data pins can
  never help a read,
- Q strobed 4.0 ns after each read's clock edge.

A Q level above 0.8 VDD reads as 1 and one below 0.2 VDD as 0. A level in between counts
as a wrong bit, so an undecided sense amplifier can never pass a read. The rows start as
the opposite checkerboard (the deck's start states), so the first pattern written flips
every cell.

Running it
----------

The targets are in ``trim/Makefile.inc``, which the top Makefile includes (the runs below
were made before it did, with ``-f Makefile -f trim/Makefile.inc``). Both run at tt and
take one to two hours of CPU on one core each, so they are not part of CI.

.. list-table::
   :header-rows: 1

   * - Target
     - Bench
     - Figures
   * - ``make trim-transistors``
     - ``trim_transistors``
     - ``code``, ``codes_run``, ``reads``, ``cpu_minutes``
   * - ``make march``
     - ``march``
     - ``reads_right`` (of ``reads``), ``wrong_bits``, ``cpu_minutes``

Set ``TRIM_OUT`` or ``MARCH_OUT`` to choose the run folder. The trim refuses to run at any
corner other than 1.2 V and 27 C.

March C-
--------

The March bench runs March C- over all 256 bits at code 2, the code that the committed
table holds for tt. Its background in each word is the inverse of the start checkerboard,
and "1" is the background's inverse. Each word sees ten operations, so the run has 160
cycles and 80 reads.

.. list-table::
   :header-rows: 1

   * - Element
     - Order
     - Operations
   * - M0
     - up
     - w0
   * - M1
     - up
     - r0, w1
   * - M2
     - up
     - r1, w0
   * - M3
     - down
     - r0, w1
   * - M4
     - down
     - r1, w0
   * - M5
     - up
     - r0

Each wrong bit is printed with its word, its element and operation, and its level.

Results
-------

Both runs were made at tt (1.2 V, 27 C) on commit fa2a623 with one ngspice thread each.
Later commits moved one step of the macro into its own function and changed tests and
comments, not the decks. The CPU time is that of the ngspice runs.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Result
     - CPU time
   * - Trim
     - ``make -f Makefile -f trim/Makefile.inc trim-transistors``, which runs ``signoff
       sim signoff/sram16x16.toml trim_transistors --corner tt``
     - Both patterns read clean at code 0 (32 reads, 0 wrong bits), so the trimmed code
       is 2, the code that the committed table holds for tt
     - 52.0 min for one run of 64 cycles
   * - March C-
     - ``make -f Makefile -f trim/Makefile.inc march``, which runs ``signoff sim
       signoff/sram16x16.toml march --corner tt``
     - All 80 reads right, 0 wrong bits
     - 124.6 min for one run of 160 cycles

In both runs every Q bit that read 1 stood at 1.200 V at the strobe and every bit that read
0 within 5 uV of ground, so the reads are decided with the full swing of Q and not near a
threshold. The trim simulated code 0 alone, since the procedure stops at the first clean
code.
