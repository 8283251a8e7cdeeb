Calibration logic misses setup at the slow corner (open)
========================================================

The calibration logic at COUNT = 64, routed by the kit's OpenROAD flow and timed on the routed database
with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty and a 5 % derate, meets hold and routes
clean, but misses setup at the slow corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - setup slack (ns)
     - hold slack (ns)
   * - slow
     - -0.151
     - 0.284
   * - fast
     - 0.602
     - 0.121

Cause: two paths are longer than the flow's sizing and buffering can repair at the slow corner.

* a takes next_word on the falling edge, so the path from word through the next-permutation logic and
  the last-sample enable to a has half a period. It ends up to 0.114 ns late.
* outp and outn go into the counts, the magnitude and the comparison with best_magnitude in the cycle
  they are sampled. With 1 ns allowed for the comparator's decision, the path from outp to best_word
  takes about 3.3 ns at slow and ends 0.151 ns late.

The committed settings let the repair change a cell's footprint. With the platform's footprint matching
the worst slack was -0.235 ns, on the path to a. Note that the platform's configuration sets
MATCH_CELL_FOOTPRINT after the design's, so the design's setting holds only as a make override. Denser
placement (-0.24 ns), a larger setup margin (-0.42 ns) and operator swapping (-0.67 ns) were worse.

Not fixed, and the RTL has not been changed or rerun for this. Two changes should close it. next_word can
be registered on the rising edge, because word holds for more than COUNT - 1 cycles before a takes
next_word. outp and outn can be registered at the sampling edge before they are counted, which moves every
decision one cycle later, so the discard states and the word each count belongs to must move with it.
