Residual offset sigma above 1 mV (open at one corner and sample)
================================================================

The residual offset after calibration must stay at or below 1 mV sigma at every corner. On the
schematic at typical and fast, the present core gives 0.86 to 1.04 mV in the model bench, with 5 to 10
of the 200 instances unresolved. Those instances set the figure. Their latch-stage offset lies beyond
the span of the words' offsets, or between two words that are further apart than the noise window, so
the search keeps a word several millivolts off (residual_max 8.5 to 9.8 mV). The equation Monte Carlo of
the search points the same way. A wider span (larger unit sigma) together with more noise to dither the
counts helps most, while 0.45 mV of noise alone leaves 0.87 mV at a unit sigma of 4.2 mV and a latch-stage
sigma of 2.5 mV.

Attempts
--------

Each attempt is a change to ``dt_comparator`` alone, run from a copy of the tree with the changed
subcircuit:

1. An rppd of 0.5 um by 3.5 um in series between each of inp and inn and the eight gate transmission
   gates on that pin (1.92 kOhm at typ, 1.73 kOhm at fast, 2.09 kOhm at slow_cold). Lengths of 2.5, 3
   and 6.5 um gave 0.39, 0.43 and 0.71 mV at fast and 842, 844 and 863 ps at slow_cold.
2. Units of 2 um by 0.25 um, gate transmission gates of 2 um (NMOS) and 2.4 um (PMOS), drain switches
   of 1 um, every other device as before.
3. Both together, with the rppd lengthened to 5 um (2.68 kOhm at typ, 2.41 kOhm at fast, 2.92 kOhm at
   slow_cold), because 3.5 um gave only 0.40 mV at fast on the smaller gate capacitance.

Model bench figures, samples 1 and 2 in each cell, from ``signoff sim signoff/dapple_trip.toml model
--corner CORNER --schematic``:

.. list-table::
   :header-rows: 1

   * - Core
     - Corner
     - sigma_unit (mV)
     - sigma_L (mV)
     - sigma_n (mV)
     - Residual (mV)
     - Unresolved
   * - Present
     - typ
     - 3.86, 4.31
     - 1.76, 1.96
     - 0.25, 0.21
     - 1.04, 0.91
     - 5, 5
   * - Present
     - fast
     - 3.87, 4.31
     - 1.69, 1.88
     - 0.18, 0.15
     - 0.86, 0.98
     - 5, 10
   * - 1, rppd
     - typ
     - 3.99, 3.64
     - 1.43, 1.33
     - 0.58, 0.58
     - 0.21, 0.13
     - 1, 0
   * - 1, rppd
     - fast
     - 3.97, 3.64
     - 1.37, 1.31
     - 0.58, 0.57
     - 0.20, 0.13
     - 1, 0
   * - 2, small units
     - typ
     - 5.45, 6.11
     - 1.73, 2.18
     - 0.36, 0.30
     - 0.21, 1.20
     - 1, 4
   * - 2, small units
     - fast
     - 5.45, 6.11
     - 1.70, 1.92
     - 0.25, 0.21
     - 0.77, 1.27
     - 3, 5
   * - 3, both
     - typ
     - 5.64, 5.13
     - 1.49, 1.28
     - 0.62, 0.64
     - 0.18, 0.18
     - 0, 0
   * - 3, both
     - fast
     - 5.61, 5.12
     - 1.43, 1.41
     - 0.57, 0.58
     - 0.19, 0.16
     - 0, 0

The delay and noise lines, nominal, from ``signoff sim signoff/dapple_trip.toml delay --corner
slow_cold --schematic`` and the same with ``noise``. The wall time is that of one model run (both
samples) with up to four ngspice runs at once on the shared 8 cores.

.. list-table::
   :header-rows: 1

   * - Core
     - Delay slow_cold (ps)
     - Noise slow_cold (mV)
     - Noise fast (mV)
     - Model bench wall time typ, fast (s)
   * - Present
     - 831.0
     - 0.46
     - 0.14
     - 386, 396
   * - 1, rppd
     - 846.1
     - 0.62
     - 0.47
     - 374, 398
   * - 2, small units
     - 827.7
     - 0.66
     - 0.20
     - 368, 375
   * - 3, both
     - 834.7
     - 0.80
     - 0.48
     - 386, 400

Attempt 3 is the best. It meets the 1 mV row at typ and fast with both samples, leaves no instance
unresolved, and holds the latch-stage row (1.5 mV), the 850 ps delay line and the 1.2 mV noise row. Its
delay at typ, slow and fast is 544, 827 and 384 ps, and 557 ps at fast, 125 C and 1.08 V, where the
noise is 0.60 mV. The core draws 208 uW at typ against 207 uW. The smaller units alone widen the span but
lower the noise, so attempt 2 leaves more instances between words. Attempt 1 meets the row too, with 4 ps
left on the delay line.

Two things limit what these figures show. Adding the resistors changes the fixed-seed mismatch draws,
so samples 1 and 2 of attempts 1 and 3 are other draws than those of the present core and attempt 2.
Attempt 1 has the present units and still gives another unit sigma, while attempt 2's is about 1.41 times
the present core's, sample for sample. With eight copies a sample, sigma_L is known only to about 25 %,
and the lower sigma_L of attempts 1 and 3 is not shown to come from the resistors.

The second is the noise estimate. The noise fixture refers every source to the input and integrates up to
1/(2 T_int). It therefore credits each resistor with its full 4kTR over that band, and it raises every
device behind the resistors above the pole that they make with the gate node (0.36 to 0.41 GHz in
attempt 1, 0.55 to 0.62 GHz in attempt 3, against a band edge of 1.4 to 2.2 GHz). On the gate node itself
(a ``.noise`` run to ``v(xcmp.inpr, xcmp.innr)`` in a copy of the fixture, integrated the same way) the
resistors give 0.17 mV at fast and 0.19 mV at typ in attempt 1, and 0.23 and 0.26 mV in attempt 3. That is
close to sqrt(2kT/C) of the node, 222 fF and 107 fF a pin, so no larger R gives much more. Added to the
fixture noise of the same core without resistors, that makes 0.22 mV at fast and 0.27 mV at typ for
attempt 1, where the fixture reads 0.47 and 0.47 mV, and 0.30 and 0.38 mV for attempt 3, where it reads
0.48 and 0.52 mV. We scaled each sample's sigma_n down by those ratios and ran the model bench's
population again on the other parameters as measured:

.. list-table::
   :header-rows: 1

   * - Core
     - Residual typ (mV)
     - Unresolved typ
     - Residual fast (mV)
     - Unresolved fast
   * - 1, rppd
     - 0.42, 0.13
     - 2, 0
     - 0.41, 0.17
     - 2, 1
   * - 3, both
     - 0.17, 0.16
     - 0, 0
     - 0.17, 0.23
     - 0, 1

So attempt 3 still meets the 1 mV row, but the unresolved row is not safe. The gate node's time constant
is 0.26 to 0.44 ns, well inside the 4 ns period, so successive decisions see independent noise as the
model assumes.

Adopted core
------------

The drawn core now has attempt 1's resistors, shortened to 0.5 um by 3 um (1.6 kOhm at typ) so that a word
change settles within its row (failure note "Input resistors too slow for a word change"). Attempt 1 kept
the units and switches, so only the resistors had to be drawn. The noise fixture now refers the noise
through the first stage alone (failure note "Noise fixture overstated noise behind a pole at the input"),
and reads 0.24 mV at typ and 0.21 mV at fast on the drawn core.

On the extracted core the figures split by seed. In the signoff run of the 1.9 kOhm core (commit 7fa8f1f)
seed 1 met the row at every corner, 0.58 mV at typ and 0.10 to 0.13 mV elsewhere, and seed 2 missed it at
every corner, 1.05 to 2.25 mV with 7 to 22 instances unresolved. Seed 2's latch-stage sigma reads 2.0 to
3.4 mV there, against 0.7 to 1.6 mV for seed 1, so the row now turns on the latch-stage offset. The
figures of the final core are in the datasheet, from the run it names.

Not fixed. The next step is the latch-stage offset itself (failure note "Latch-stage offset above its
budget"), or attempt 3's smaller units, whose wider span tolerates a larger latch-stage offset, drawn and
extracted.

Fourth attempt: dither on each unit gate
----------------------------------------

The search on the offset equation over 200 batches of 200 instances showed that the dither is the
strongest lever, then sigma_L, then the span of the words. The core now has a resistor on each unit's
own gate in place of the input resistors, and units of 1.6 um by 0.25 um (sigma_unit 6.5 to 7.0 mV on the
extracted core). The latch-stage offset was brought down on the drawn core by re-routing dip and din and
by opening the latch tail after the first stage (failure notes "Unit gate dither against the slow_cold
delay" and "Latch-stage offset above its budget").

Model bench figures on the extracted core, samples 1 and 2 in each cell, from the sign-off run at commit
798719b (``signoff run signoff/dapple_trip.toml``):

.. list-table::
   :header-rows: 1

   * - Corner
     - sigma_unit (mV)
     - sigma_L (mV)
     - sigma_n (mV)
     - Residual (mV)
     - Unresolved
     - Batches over 1 mV
   * - typ
     - 6.50, 6.91
     - 2.15, 1.73
     - 0.43, 0.42
     - 0.21, 0.82
     - 0, 1
     - 2.0 %, 1.5 %
   * - slow
     - 6.57, 6.97
     - 2.55, 1.86
     - 0.50, 0.48
     - 0.27, 0.21
     - 1, 0
     - 3.5 %, 1.5 %
   * - slow_cold
     - 6.46, 6.87
     - 1.71, 1.18
     - 0.46, 0.43
     - 0.20, 0.18
     - 0, 1
     - 0.5 %, 1.0 %
   * - fast
     - 6.49, 6.92
     - 2.28, 1.73
     - 0.37, 0.37
     - 0.88, 1.03
     - 2, 2
     - 2.5 %, 2.0 %

Seven of the eight runs meet the row, and fast with sample 2 misses it by 3 %. Its population is one of the
draws that the batch share counts: at its measured sigmas 2 % of batches of 200 lie over 1 mV, and this
one holds two unresolved instances. The row stays open with this figure. More dither at fast needs a
longer gate resistor, which takes the slow_cold delay from 986 ps toward its 1 ns row (991 ps and 0.359
mV at fast with 4.6 um, ``signoff sim`` of delay and noise on a copy of the tree), so the remaining lever
is the latch-stage offset of the drawn latch stage.
