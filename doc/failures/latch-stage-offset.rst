Latch-stage offset above its budget (open)
==========================================

The latch stage's offset V_L, referred to the input, must stay below 1.5 mV sigma so that the words span
the total offset. The first cut's latch stage gave about 6 mV, because the first stage had a gain of only
about 2.5 when the latch pair committed and the latch devices' own mismatch came through almost whole.

First attempts
--------------

Each with gate switches of 2 um (NMOS) and 4 um (PMOS), on the first probe (a ramp read at the first
high outp, units mismatch-free):

.. list-table::
   :header-rows: 1

   * - Latch stage
     - V_L sigma
     - Delay typ
     - Delay slow_cold
   * - First cut (inputs 2 um by 0.13 um, pair 1 and 2 um by 0.13 um)
     - about 6 mV
     - 483 ps
     - 878 ps
   * - Inputs 4 um by 0.26 um, pair 2 and 4 um by 0.26 um
     - 2.8 mV
     - 701 ps
     - 1089 ps
   * - Same at 0.18 um, widths scaled by 0.75
     - 3.7 mV
     - 561 ps
     - 934 ps
   * - Every latch device twice as wide, tail 8 um
     - 2.1 mV
     - 712 ps
     - 1097 ps
   * - Inputs 8 um by 0.26 um
     - 2.3 mV
     - 797 ps
     - 1237 ps
   * - Latch tail halved to 2 um
     - 3.1 mV
     - 782 ps
     - 1217 ps

Sensitivities
-------------

Sizing by Monte Carlo alone was too slow and too noisy to steer by, so each later core was also run as
eight nominal copies in the latch-offset probe's deck, one of them a reference and each of the others
with one device's threshold shifted by 10 mV (a source in series with its gate) or its length by 2 nm.
The shift of the 50 % point per millivolt, times the device's sigma from the kit's mismatch section and
the root of the number of such devices, gives each device's share of sigma_L. These are linear estimates
for one word, and the gate and drain switches count for 1/√2 of them in the probe, which averages a word
and its complement.

What they showed at typical:

- The latch inputs' threshold counts 0.22 to 0.25 mV per mV, so the first stage's gain where the latch
  decides is about 4.3, whatever the neutralisation or the sizes tried.
- The cross-coupled PMOS count 0.4 to 0.57 mV per mV of threshold, twice the inputs, because their
  current charges lp and ln while the inputs release them. Wider PMOS with a wider tail carry more
  current, and their weight grows as fast as their sigma falls.
- At 0.13 um the kit's 2 nm length mismatch dominates. One sigma of it on one cross-coupled PMOS moved
  the offset by 2.3 mV at 12 um by 0.13 um, and by 0.7 mV at 24 um by 0.26 um. On the inputs it was
  0.5 mV at 0.13 um and 0.25 mV at 0.2 um. The threshold-only estimate of 1.8 mV for the core of
  12 um by 0.13 um PMOS met 4.41 and 4.48 mV in the probe's two typical samples.
- One gate switch NMOS counted 0.04 to 0.07 mV per mV, through the unit gates' sag at the clkc edge
  (failure note "Integration at slow_cold above its budget line").
- The cross-coupled NMOS, the buffers on lp and ln and the precharge devices hardly count.

Cores tried
-----------

Delay and gain at commit are from a copy of the delay bench with extra measurements, run with plain
ngspice on the kit's corner libraries at typical and slow_cold, and the power is the core's supply at
typical in the same run (schematic). Its power window ran past the end of the transient, so these
powers read about 6 % above the delay bench's core_power_uw.

.. list-table::
   :header-rows: 1

   * - Core
     - sigma_L
     - Delay typ, slow_cold
     - Gain at commit typ
     - Power typ
   * - Units 4 um by 0.25 um, balanced switch drivers, latch 2 to 8 um at 0.13 um
     - 3.9 mV (estimate, threshold only)
     - 412, 711 ps
     - 2.7
     - 108 uW
   * - Latch three times wider, switches 2 um, dummies half the input width
     - 2.4 mV (estimate, threshold only)
     - 417, 687 ps
     - 4.8
     - 181 uW
   * - Gate switches 4 um and 4.8 um, latch tail and PMOS in fingers
     - 4.41, 4.48 mV (probe, typ samples 1 and 2)
     - 382, 612 ps
     - 5.5
     - 179 uW
   * - Weak cross-coupled PMOS (1 and 2 um), inputs up to 8 um
     - not run, too slow
     - 542 to 912, 929 to 1633 ps
     - 0 to 1.3
     - 119 to 138 uW
   * - Cross-coupled PMOS at 0.5 um or 0.26 um without wider fingers
     - not run, too slow
     - 603 to 1100 ps at typ
     - 0
     - 105 to 119 uW
   * - Current-limited first-stage tail (1 or 2 um by 0.5 um)
     - not run, no gain
     - 473, 553 ps at typ
     - 0.1 to 1.0
     - 124 to 138 uW
   * - Two-phase latch tail (weak on clkl, strong on a delayed clkl)
     - not run, slower
     - 448 to 527, 811 to 964 ps
     - 0.5 to 3.7
     - 166 to 176 uW
   * - One tail per side, 16 um by 0.26 um
     - 2.1 mV from length mismatch alone (estimate)
     - 482, 823 ps
     - 3.8
     - 196 uW
   * - Cross-coupled PMOS 24 um by 0.26 um, inputs 6 um by 0.2 um (present core)
     - 1.83, 2.01 mV (probe, typ samples 1 and 2)
     - 524, 831 ps
     - 2.1
     - 225 uW
   * - Same with inputs 8 um by 0.2 um and dummies 4 um
     - 1.54, 1.72 mV (probe, typ samples 1 and 2)
     - 541, 838 ps
     - 3.1
     - 248 uW

The present core trades the 1.5 mV row against the delay row. Its estimate is about 1.75 mV. The length
terms were measured on the same core with a 32 um tail: one sigma of length on a cross-coupled PMOS moves
the offset by 0.7 mV (0.99 mV for the pair) and on an input by 0.25 mV (0.35 mV). The threshold terms take
the weights measured on the cores above, 0.23 for the inputs (1.16 mV) and about 0.5 for the PMOS
(0.6 mV), and the gate switches add 0.43 mV. Longer PMOS or larger inputs would take the slow_cold delay
over its 850 ps line, which the present core meets by 19 ps. Inputs of 8 um gained 0.3 mV but held lp and
ln against the latch tail for longer and drew about 23 uW more, beyond the 200 uW set for the core, so
the present core keeps 6 um.

Not fixed. What is left needs more gain where the latch decides than the 4.3 that every core above gave,
or cross-coupled PMOS whose current does not depend on their own mismatch while the inputs release lp and
ln.

On the extracted core the probe reads 2.74 and 1.93 mV at typ and 2.44 and 1.72 mV at fast (clean-clone CI
run on be30256), above the schematic's 1.83, 2.01, 1.62 and 1.78 mV. The drawn core adds 12.5 fF of wiring to
each of dip and din and its own extracted devices, and which of these raised the figure is not measured. The row
stays on the pending list with these figures.

With the input resistors of the failure note on the residual offset sigma, the model bench's two-pass probe
reads 1.21 and 2.71 mV at typ and 1.15 and 2.37 mV at fast on the extracted core (clean-clone CI run at
20a691c), and 1.51 and 3.50 mV at slow, 0.72 and 2.17 mV at slow_cold. The resistors change the fixed-seed
draws, so these are other devices than the figures above. Seed 2 decides the residual row, which it misses
at every corner. With eight copies a seed the sigma is known to about 25 %, and the spread between the two
seeds is larger than that, so more seeds are needed before the next sizing is judged.
