Nominal offset from unequal word-line drivers
=============================================

With every device at its nominal value the first core was not balanced. At typical the delay bench gave
468 ps for outp and 520 ps for outn at 1 mV, and the latch-offset probe read a nominal offset of about
-1.2 mV once the units were 4 um by 0.25 um. Both say that inp is favoured.

Cause: each unit's switches took their true phase from the logic's sg13g2_buf_1 on a_i and their
complement from a 0.5 um and 1 um inverter on a_ib. When dip and din fall by a volt, their drain switches
couple that step into their gate lines, and the weak a_ib line moved further than the buffered a_i line.
The units on the inn side, whose drain switches hang on a_ib, then lost more drive than those on the inp
side.

Fix: a second local inverter of the same size makes the true phase a_it from a_ib, so the gate and drain
switches of both sides see drivers of one strength. The two polarities of the delay bench now differ by
less than 1 ps at typical, and nominal runs of the probe's staircases read +0.1 to +0.2 mV on every core
since.
