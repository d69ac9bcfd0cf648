Least clock-high and clock-low times
====================================

A write holds its wordline from the rising clock edge to the falling one, and the
precharge returns after the falling edge, so the clock's high and low times both bound
the macro's operation. A read ends at SAE whatever the clock does. The datasheet states
4 ns as the least clock-high time and 4 ns as the least clock-low time, at the 20 ns
period.

``make clock-times`` runs the pattern bench at ss and sf with a 4 ns high phase (decks
``pattern_short_high``) and with a 4 ns low phase (``pattern_short_low``), the rest of the
period in the other phase. Its run on 53ade47 gave these figures.

.. list-table::
   :header-rows: 1

   * - Deck
     - Corner
     - Bits read right (of 32)
     - Read right after a write (of 16)
     - Q kept through a write (of 16)
     - Precharge after the write's wordline and WEN (ps)
   * - pattern_short_high
     - ss
     - 32
     - 16
     - 16
     - 470
   * - pattern_short_high
     - sf
     - 32
     - 16
     - 16
     - 323
   * - pattern_short_low
     - ss
     - 32
     - 16
     - 16
     - 469
   * - pattern_short_low
     - sf
     - 32
     - 16
     - 16
     - 322

Shorter phases were not run.

The same four runs were made again on 8462123 (the dummy-row sense timing, the resized
amplifier and the symmetric slice), with the commands of ``make clock-times`` run side by
side. Every deck read 32 of 32 bits, read the rewritten word right (16 of 16) and kept Q
through the write (16 of 16). The precharge returned 652 ps (``pattern_short_high``, ss),
445 ps (``pattern_short_high``, sf), 650 ps (``pattern_short_low``, ss) and 445 ps
(``pattern_short_low``, sf) after the write's wordline and WEN had fallen, so the 4 ns
least clock-high and clock-low times stand.
