Design failures
===============

Each failure met during design, with its cause and the fix. Figures come from
the schematic runs named in each entry.

Channel
-------

Shorted first section
   The boundary node after the first ladder section was named like the near
   end port, which shorted that section. The generator now names boundaries
   ``pb<k>`` and ``nb<k>``. It was seen in the generated netlist before any
   run.

S21 check missed with one cell a section
   With one LC cell in each 25 ps section the ladder's S21 fell about 3 dB
   below the per-unit-length line at 5 GHz, because a lumped cell loses more
   than the line as the frequency nears its cut-off. Two cells gave 0.27 dB,
   too close to the 0.3 dB bound. Four symmetric cells of 6.25 ps, with the
   skin ladder in the middle of the section, give 0.022 dB
   (tests/test_channel.py).

Timing run saved every node
   The first 100 ns transient of the ladder grew past 2.2 GB because every
   node was saved. Decks now save only the vectors they read.

Pulse peak time wandered
   Taking the peak time from the largest sample moved it by 10 to 16 ps on
   the flat top of the dispersed pulse. The peak time is now the middle of
   the span above 90% of the peak.
