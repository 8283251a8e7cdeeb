Calibration logic misses setup at the slow corner
=================================================

The calibration logic at COUNT = 64, routed by the kit's OpenROAD flow and timed on the routed database
with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty and a 5 % derate, met hold and routed
clean, but missed setup at the slow corner by 0.151 ns.

Cause: two paths were longer than the flow's sizing and buffering can repair at the slow corner.

* a took next_word on the falling edge, and next_word was the next-permutation logic on word, so the
  path from word through that logic and the last-sample enable to a had half a period. It ended up to
  0.114 ns late.
* outp and outn went into the counts, the magnitude and the comparison with best_magnitude in the cycle
  they were sampled. With 1 ns allowed for the comparator's decision, the path from outp to best_word
  took about 3.3 ns at slow and ended 0.151 ns late.

The committed flow settings let the repair change a cell's footprint. With the platform's footprint
matching the worst slack was -0.235 ns, on the path to a. Note that the platform's configuration sets
MATCH_CELL_FOOTPRINT after the design's, so the design's setting holds only as a make override. Denser
placement (-0.24 ns), a larger setup margin (-0.42 ns) and operator swapping (-0.67 ns) were worse.

Fix: the RTL was changed, and the flow settings and constraints were left as they were.

* next_word is a register, loaded from word on every rising edge, so a takes a register's output on the
  falling edge. word changes on the edge after a word's last sample and next_word one edge later, and
  a reads next_word COUNT - 1 edges after that last sample. The logic therefore needs COUNT of 3 or
  more, and elaboration stops with an error below that.
* The two counters are replaced by one signed difference D = CNT_P - CNT_N and a flag that is set by
  any valid decision. The decision only selects D + 1, D - 1 or D, which are formed from the register.
  ``|D|`` is compared with best_magnitude on the edge after the word's last sample. D still holds the
  word's count at that edge, and the next word's count starts from zero there. The last word's
  comparison needs one more state, so done rises one cycle later, after 5 + 70·COUNT rising edges from
  the release (285 cycles or 1.14 us at COUNT = 4, 17.94 us at COUNT = 64).

Two earlier versions of the fix still missed. Selecting precomputed counts by the decision, with the
comparison left in the sampling cycle, missed by 0.135 ns on the path from the counts through ``|D|`` to
best_word. Moving the comparison one edge later with both counters kept, which needs the closed word
and its magnitude in 15 more flip-flops, met every internal path, but the die grew from 188 um to
210 um and the clock tree got a fourth buffer level. The outputs that leave on the falling edge
(cal and a) then missed their 1 ns output budget by up to 0.012 ns. With the signed difference the
logic has 66 flip-flops and 481 cells on a 172 um die, and three clock buffers from the clock pin to
every flip-flop.

.. list-table::
   :header-rows: 1

   * - Corner
     - setup slack (ns)
     - hold slack (ns)
   * - slow
     - 0.083
     - 0.281
   * - fast
     - 0.607
     - 0.121

The route has no violations. At slow the worst paths are now the falling-edge outputs cal (0.083 ns)
and a (0.093 ns). The path from outp to D has 1.80 ns of slack, the comparison into best_word 1.22 ns, and
the half-period path from next_word to a 0.35 ns.

The reset test now checks each word's D and valid-decision flag against the reference, in place of the
two counts. A new case, in which the comparator falls silent during the search, checks that the flag is
cleared for every word. With the changed logic the Icarus tests, the model tests and the logic bench
pass, and the trip bench at typ still calibrates in d_cosim at COUNT = 4 (two runs, trip errors of
0.07 mV and 0.19 mV, 225.5 uW). The other analog benches were not rerun, since none of them contains
the logic.
