Word-change residue grew with the source capacitance (open)
===========================================================

The word-change bench gave a unit gate residue of 0.097 mV at slow_cold with 1.02 pF on every source
node, just inside its 0.1 mV row. With the compensated divider and 2.6 pF on every node it gives
0.122 mV. Each figure below is from ``signoff sim signoff/dapple_trip.toml word_change --corner
slow_cold`` on a copy of the tree with one change, with r0 for the units that move from inp to inn and
r4 for those that move the other way.

.. list-table::
   :header-rows: 1

   * - Tree
     - r0 (mV)
     - r4 (mV)
   * - first channel, 1.02 pF on every node
     - 0.085
     - 0.097
   * - new select and divider (vcalp 2.23 pF, vrefn 1.79 pF of cap_cmim)
     - 0.079
     - 0.122
   * - vcalp at 1.02 pF
     - 0.122
     - 0.067
   * - vrefn at 1.02 pF
     - 0.042
     - 0.152
   * - word change at 800 ns in place of 400 ns
     - 0.079
     - 0.122

The new input select on the first divider gave 0.097 mV for the worse of the two groups, so the select
is not the cause.

Cause, as far as measured: the difference of r0 and r4 follows the balance of vcalp and vrefn in
calibration, about 0.08 mV per pF, and their sum stays near 0.19 to 0.20 mV. The sum grew with the
source capacitance, because stiffer sources leave the unit gates further from their pins after each
kick (the bench's kick figure rose from 1.79 to 1.91 mV). The later word change shows that the bench's
settle is not the cause. Balancing vcalp against vrefn would bring both near 0.10 mV, and it would
spread the three source time constants by more than 5 %, because the pair sees the reference's
1 kOhm twice. Not fixed yet.
