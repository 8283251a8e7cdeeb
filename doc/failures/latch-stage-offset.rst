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

Tail capacitor
--------------

The delay bench's gain_commit reads dip - din once the latch pair has split, which is after the first
stage's differential has peaked and begun to collapse as dip and din both run to ground. So the cores
above were judged late, and the gain here is judged by the sensitivity instead: the shift of the 50 %
point per mV of threshold on one latch input, whose inverse is the gain where the latch decides.

We tried a first-stage tail that ends the integration, as dynamic-bias comparators do. The tail switch
now ends on a capacitor instead of vss, and the integration charges it. As its voltage rises the units'
current falls, so dip and din stop part way down with their differential held. An NMOS on a local
inverter of clkc empties the capacitor while clkc is low. The benches that hold the first stage at a
DC operating point (unit Monte Carlo and the noise fixture) found no unit current with the capacitor
alone, so a resistor of about 0.45 kOhm to vss sits beside it. It sets the DC current near the one at
mid-integration (about 250 uA for all units at typical), and with 1.3 pF its time constant is about the
integration time. The delay bench moved by less than 10 ps with it.

Delay, gain and power are from the delay bench (``signoff sim signoff/dapple_trip.toml delay --schematic
-j 3``), every row on the schematic, with the latch stage of the present core unless the row says
otherwise. An ideal capacitor stood in for the MIM capacitor while sizing.

.. list-table::
   :header-rows: 1

   * - Tail
     - Delay typ, slow, slow_cold
     - gain_commit typ, slow
     - gain_peak typ
     - peak_lag_ps typ, slow
     - core_power_uw typ
   * - To vss (present core)
     - 526, 827, 844 ps
     - 2.6, 0.13
     - 6.8
     - 148, 286
     - 208
   * - 150 fF
     - 1369, 1305, 1988 ps
     - 12.3, 10.4
     - 25.0
     - -190, -135
     - 841
   * - 300 fF
     - 739, 952, 1062 ps
     - 12.8, 6.8
     - 14.5
     - -119, 97
     - 428
   * - 450 fF
     - 634, 874, 896 ps
     - 7.7, 5.6
     - 8.7
     - 70, 109
     - 291
   * - 600 fF
     - 592, 845, 842 ps
     - 6.9, 5.2
     - 8.0
     - 85, 168
     - 251
   * - 800 fF
     - 565, 831, 818 ps
     - 6.3, 4.9
     - 7.7
     - 90, 191
     - 233
   * - 600 fF, latch inputs 8 um, dummies 4 um
     - 662, 899, 946 ps
     - 7.3, 5.8
     - 8.7
     - 73, 121
     - 316
   * - 1 pF, latch inputs 8 um, dummies 4 um
     - 595, 858, 858 ps
     - 6.6, 5.2
     - 7.6
     - 111, 181
     - 263
   * - Same with a latch tail of 32 um
     - 581, 841, 833 ps
     - 6.7, 5.3
     - 7.7
     - 101, 164
     - 271
   * - 1.3 pF with that latch stage, without the resistor
     - 565, 834, 818 ps
     - 6.5, 4.7
     - 7.5
     - 99, 181
     - 261
   * - Same with the resistor, MIM capacitor (tail-capacitor core)
     - 557, 828, 815 ps
     - 6.5, 3.4
     - 7.4
     - 94, 200
     - 264

A smaller capacitor holds dip and din higher, where the latch inputs still conduct and fight the
cross-coupled PMOS, so the latch stage decides late and draws current until the next precharge. A
negative lag means that the latch pair split before the differential had stopped growing.

Sensitivities
~~~~~~~~~~~~~

The sensitivities were read with plain ngspice on the kit's corner libraries, nominal models, in a copy
of the probe's core: one reference copy and one copy for each term, word 00001111 only, the 50 % point
found to about 0.03 mV in two passes. A threshold term is a 10 mV source in series with the gate (5 mV
on the cross-coupled PMOS except in the first run, to stay on the ramp), a length term adds 2 nm, and
the input resistor term makes its length 1 % longer in the first run (present core, typ) and 10 % in
the others. The share of
sigma_L is the sensitivity times the device's sigma from the kit's mismatch section, times √2 for a
pair, and times √8 for the gate switches that conduct in one word. The sigmas taken are 3.56 mV for a 6
um by 0.2 um input, 3.08 mV at 8 um, 0.88 mV for a cross-coupled PMOS, 2 nm of length, 5.4 mV for a gate
switch NMOS, 2.8 mV for a gate switch PMOS and 2.5 % for an input resistor (sheet, width and length
terms of the kit's rppd).

.. list-table::
   :header-rows: 1

   * - Term
     - Present core, typ
     - Present core, slow
     - Adopted, typ
     - Adopted, slow
   * - Latch input threshold
     - 0.212 mV/mV (1.07 mV)
     - 0.247 mV/mV (1.25 mV)
     - 0.192 mV/mV (0.84 mV)
     - 0.240 mV/mV (1.04 mV)
   * - Latch input length
     - 0.110 mV/nm (0.31 mV)
     - 0.133 mV/nm (0.38 mV)
     - 0.120 mV/nm (0.34 mV)
     - 0.120 mV/nm (0.34 mV)
   * - Cross-coupled PMOS threshold
     - 0.418 mV/mV (0.52 mV)
     - 0.542 mV/mV (0.67 mV)
     - 0.295 mV/mV (0.37 mV)
     - 0.405 mV/mV (0.50 mV)
   * - Cross-coupled PMOS length
     - 0.340 mV/nm (0.96 mV)
     - 0.409 mV/nm (1.16 mV)
     - 0.224 mV/nm (0.63 mV)
     - 0.292 mV/nm (0.83 mV)
   * - Cross-coupled NMOS threshold
     - 0.034 mV/mV (0.21 mV)
     - 0.061 mV/mV (0.38 mV)
     - 0.011 mV/mV (0.07 mV)
     - 0.021 mV/mV (0.13 mV)
   * - Neutralising dummy threshold
     - 0.002 mV/mV (0.01 mV)
     - 0.003 mV/mV (0.02 mV)
     - 0.003 mV/mV (0.02 mV)
     - 0.003 mV/mV (0.02 mV)
   * - Gate switch NMOS threshold
     - 0.012 mV/mV (0.18 mV)
     - 0.018 mV/mV (0.28 mV)
     - 0.008 mV/mV (0.12 mV)
     - 0.016 mV/mV (0.24 mV)
   * - Gate switch PMOS threshold
     - 0.006 mV/mV (0.05 mV)
     - 0.016 mV/mV (0.12 mV)
     - 0.003 mV/mV (0.02 mV)
     - 0.013 mV/mV (0.10 mV)
   * - Input resistor
     - 0.02 mV/% at the resolution (0.07 mV)
     - 0.010 mV/% (0.04 mV)
     - 0.034 mV/% (0.12 mV)
     - 0.003 mV/% (0.01 mV)
   * - Estimate of sigma_L, root sum of squares
     - 1.59 mV
     - 1.93 mV
     - 1.18 mV
     - 1.49 mV
   * - Gain where the latch decides, the inverse of the input term
     - 4.7
     - 4.0
     - 5.2
     - 4.2

The figure in parentheses is the term's share of sigma_L. The 1 % change on the resistor in the first
run is at the resolution, and the 10 % one resolves it. The estimates leave out the mobility and width
terms, and the probe read about 1.1 to 1.2 times them on earlier cores and on the adopted one.

The capacitor alone, at 600 fF with the present latch stage, lowered the input term at typical from 0.21
to 0.19 mV per mV (a gain of 4.7 to 5.4) and the PMOS length term from 0.34 to 0.25 mV per nm, and at
slow from 0.25 to 0.23 and from 0.41 to 0.30. With 8 um inputs at 600 fF the typical terms fell further,
to 0.17 mV per mV on the inputs and 0.24 mV per mV and 0.18 mV per nm on the PMOS, because the wider
inputs hold lp and ln low for longer and the PMOS current counts for less of the decision. That core was
946 ps at slow_cold, and the 32 um latch tail and the 1.3 pF that pay the delay back gave part of it up.
So the gain where the latch decides rose only from 4.7 to 5.2 at typical and from 4.0 to 4.2 at slow,
and most of the gain in sigma_L came from the input area and the PMOS weights. The gate switches and the
input resistors stay at 0.25 mV of sigma_L or less.

Figures of the tail-capacitor core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tail-capacitor core has 8 um by 0.2 um latch inputs, dummies of 4 um, a latch tail of 32 um in four
fingers, and a tail capacitor of 1.3 pF (MIM, 29.4 um square) with a 0.45 kOhm rppd beside it. Its model
bench figures are on the schematic, from ``signoff sim signoff/dapple_trip.toml model --corner typ
--schematic -j 3`` and the same at slow (and at fast with -j 2), 16 copies a sample in the probe. The
mismatch draws differ from those of the cores above, because the new devices change the fixed-seed
sequence.

.. list-table::
   :header-rows: 1

   * - Corner, sample
     - sigma_L
     - Mean V_L
     - sigma_unit
     - Noise
     - Residual sigma
     - Unresolved
   * - typ, nominal
     - 
     - 0.00 mV
     - 
     - 0.25 mV
     - 
     - 0
   * - typ, 1
     - 1.15 mV
     - 0.23 mV
     - 4.31 mV
     - 0.26 mV
     - 0.19 mV
     - 1
   * - typ, 2
     - 1.67 mV
     - 0.05 mV
     - 3.91 mV
     - 0.28 mV
     - 0.40 mV
     - 2
   * - slow, 1
     - 1.48 mV
     - 0.43 mV
     - 4.31 mV
     - 0.32 mV
     - 0.20 mV
     - 1
   * - slow, 2
     - 1.96 mV
     - 0.05 mV
     - 3.91 mV
     - 0.34 mV
     - 0.48 mV
     - 2
   * - fast, 1
     - 1.06 mV
     - 0.18 mV
     - 4.32 mV
     - 0.22 mV
     - 0.19 mV
     - 1
   * - fast, 2
     - 1.60 mV
     - 0.00 mV
     - 3.91 mV
     - 0.23 mV
     - 0.64 mV
     - 3

Pooled over the two samples, sigma_L reads 1.43 mV at typ, 1.74 mV at slow and 1.36 mV at fast, against
2.1, 2.7 and 1.9 mV on the extracted present core, whose schematic read 1.83 and 2.01 mV at typ with
eight copies. The noise bench (``signoff sim signoff/dapple_trip.toml noise --corner fast,slow_cold
--schematic -j 1``) reads 0.216 mV at fast and 0.296 mV at slow_cold, against 0.194 and 0.276 mV for the
present core's schematic, so no dither was traded away. The delay bench's fast crossing at 125 C and
1.08 V is 569 ps.

Why the tail capacitor was not adopted
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This core was sized on the schematic of the 4 um units, while the first stage moved to 1.6 um by 0.25 um
units with a resistor on each gate (failure note "Unit gate dither against the slow_cold delay"). We did
not carry it over, for four reasons:

- The 1.3 pF MIM plate is about 860 um², more than the whole drawn core (1127 um²), and it was sized for
  units that carry 2.5 times the new units' current.
- The 0.45 kOhm resistor beside it is there for the benches that hold the first stage at a DC point, not
  for the circuit. Those benches would then read sigma_unit and the noise at one chosen current.
- The core draws 264 uW at typ in the delay bench, and the power row (300 uW) holds the whole channel.
- The latch stage of this core does not help without the capacitor. In the extracted netlist of the new
  first stage (clkc driver doubled, 16 um tail), plain ngspice at slow_cold with the delay bench's deck,
  the 8 um inputs, 4 um dummies and 32 um latch tail took the delay from 978 to 1032 ps and the core's
  power from 245 to 303 uW.

The latch stage therefore stays as it was, and its offset is judged on the new first stage. The
sensitivities above show what is left: the latch inputs' threshold and the cross-coupled PMOS's length,
and a gain where the latch decides of 4 to 5. On the new first stage the delay bench's gain_commit reads
about 6 at typ and fast and 3.2 at slow (extracted core), and the model bench's figures in the datasheet
give sigma_L by corner. The row stays open while it misses.

On the new first stage, drawn
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first model bench run of the drawn new first stage (1.6 um by 0.25 um units, rhigh gate resistors)
read sigma_L of 3.1 and 3.3 mV at typ, against 1.75 and 1.96 mV on its schematic. The sensitivities
explain it. They were read as above, at typ on nominal models, with the extracted first stage in place of
the schematic one (plain ngspice, the sensitivity deck's own copy of the probe's core):

.. list-table::
   :header-rows: 1

   * - Core at typ
     - Latch input threshold (mV/mV)
     - Cross-coupled PMOS length (mV/nm)
     - Cross-coupled PMOS threshold (mV/mV)
     - Delay slow_cold (ps)
   * - Schematic
     - 0.258
     - 0.393
     - not run
     - 893
   * - Extracted, first routing
     - 0.361
     - 0.529
     - 0.716
     - 974 to 978
   * - Extracted, without dip and din wiring
     - 0.253
     - 0.370
     - 0.516
     - not run
   * - Extracted, dip and din re-routed
     - 0.287
     - 0.422
     - 0.573
     - 951
   * - Same, clkl last stage 1 um and 2 um
     - 0.277
     - 0.383
     - 0.542
     - 953
   * - Same, clkl last stage 0.7 um and 1.4 um
     - 0.264
     - 0.344
     - 0.500
     - 959
   * - Same, clkl last stage 0.5 um and 1 um (adopted)
     - 0.240
     - 0.292
     - 0.452
     - 984
   * - First routing, latch inputs 8 um and dummies 4 um
     - 0.301
     - 0.331
     - 0.483
     - 1061

The delays are from the delay bench's deck on the same netlists with the 3.8 um and 4 um rhigh of that time;
the adopted 4.2 um reads 986 ps. The small units carry 40 % of the old units' current, so the drawn dip
and din wiring slowed the first stage against the latch stage, and the latch then decided on its own PMOS more than on the first stage's
differential. The coupling between dip and din, which counts twice for the differential, was 3.4 fF. The
re-routed core has 0.7 fF there and 1.1 fF to the tail (failure note on the layout with gate resistors).
A weak last stage of the clkl chain opens the latch tail after the first stage has integrated, which
lowers every term and the core's power (245 to 186 uW at slow_cold) for 33 ps at slow_cold. Wider latch
inputs lowered the PMOS terms too but took the delay over 1 ns. The sixteen-copy figures of the adopted
core are in the datasheet.
