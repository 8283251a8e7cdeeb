DAPPLE-TRIP datasheet
=====================

DAPPLE-TRIP is a clocked comparator that tells a digital LDO whether its 0.9 V output is above or below
its trip point, on IHP SG13G2. A divider takes 2/3 of the rail to the comparator's inp, the 0.6 V
reference goes to inn, and a decision is taken on every rising edge of the 250 MHz clock. After reset the
channel calibrates its own offset once: the eight unit input devices are assigned four to a side in each
of the 70 possible ways, the comparator's decisions are counted for each assignment with both inputs on
the reference, and the first assignment with the most balanced count is kept.

The comparator core (dt_comparator, the eight units with their switches, the tail and the precharge) is
drawn by ``layout/dt_comparator.py``, passes the kit's DRC and LVS, and every bench simulates its extracted
netlist, capacitance only. The divider, input select, latch stage and clock buffer are schematics with
estimated wire loads. Unless a row says otherwise, a figure is from the clean-clone CI run of ``.ci/run`` on
commit be30256, which ran ``signoff run signoff/dapple_trip.toml`` at the four corners of the specification,
with two mismatch seeds where a row draws mismatch. In that run the trip ramp started 600 ns after the rail
was set, and the deck now waits 750 ns (see "Trip bench"). The real-number model is not built yet, so there is
no residual-sigma figure from it. The equation Monte Carlo below stands in as the coverage estimate.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vrail
     - in
     - LDO output, 0.9 V nominal, sampled through the on-chip divider
   * - vref
     - in
     - 0.6 V reference
   * - clk
     - in
     - 250 MHz clock, decision on the rising edge
   * - rst_n
     - in
     - reset of the calibration logic, active low, asynchronous assertion
   * - outp, outn
     - out
     - decision, outp high when the rail is above the trip point, held until the next decision
   * - a[7:0]
     - out
     - assignment word, a_i high puts unit i on the inp side
   * - cal
     - out
     - high while calibrating, inputs shorted to the reference
   * - done, resolved
     - out
     - calibration finished, and some word with at least one valid decision had |CNT_P - CNT_N| below COUNT
   * - vdd, vss
     - supply
     - 1.08 V to 1.32 V

Operating conditions are -40 C to 125 C at 1.08 V to 1.32 V. The corners are typ (tt, 1.2 V, 25 C),
slow (ss, 1.08 V, 125 C), slow_cold (ss, 1.08 V, -40 C) and fast (ff, 1.32 V, -40 C), with the kit's
worst-case passive corners at slow and best-case at fast.

Characteristics
---------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - typ
     - slow
     - slow_cold
     - fast
   * - Rail trip-point error after calibration, seeds 1 and 2 (mV)
     - within 4.5 (typ), 6
     - +0.09, +0.21
     - +0.11, +0.79
     - -0.60, +0.64
     - +0.19, +0.70
   * - Delay, clock edge to SR latch output at 1 mV (ps), core extracted
     - 1000
     - 558
     - 860
     - 875
     - 384
   * - Input-referred noise, .noise estimate (mV rms), core extracted
     - 1.2
     - 0.19
     - 0.28
     - 0.45
     - 0.14
   * - Power at 250 MHz after calibration, seeds 1 and 2 (uW)
     - 300
     - 225.5, 225.4
     - 172.3, 172.4
     - 187.5, 186.2
     - 294.8, 294.0
   * - Latch-stage offset sigma referred to the input, 8 copies a seed (mV), core extracted
     - 1.5 (own row, open)
     - 2.74, 1.93
     -
     -
     - 2.44, 1.72
   * - Unit offset sigma, 200 units with their drain switches (mV), core extracted
     - reported
     - 4.19, 3.86
     -
     -
     -
   * - Integration time at 1 mV, first stage alone (ps), extracted
     - 250 at slow_cold
     -
     -
     - 185
     -
   * - Bench noise source on one held word, share of outp at the 50 % point and one sigma up
     - 0.39 to 0.61, 0.76 to 0.92
     - 0.594, 0.879
     -
     -
     -
   * - Divider lag behind a 10 mV/us ramp, at the rail (mV)
     - within 0.3
     - 0.024
     - 0.012
     - 0.009
     - 0.033
   * - Spread of the vdiv, vcalp and vrefn time constants (%)
     - 5
     - 4.3
     - 4.4
     - 4.5
     - 4.2
   * - Divider rail current (uA)
     - 10
     - 8.76
     - 7.80
     - 8.04
     - 9.82
   * - Input select path resistance, 0.55 V to 0.65 V (kOhm)
     - 2
     - 0.28
     - 0.44
     - 1.45
     - 0.16
   * - Word-change residue on the unit gates at the next edge (mV), core extracted
     - 0.1 at slow_cold
     -
     -
     - 0.039
     -

At the crossing of fast devices, 125 C and 1.08 V the extracted delay is 572 ps and the noise estimate
0.27 mV. The stretch row of 600 ps at slow is missed by about 270 ps. The power at fast is close to the
300 uW that the specification sets at typical only.

The agree and paths benches timed out in that run under the full CI load, so the model agreement, the drift
of the calibrated word and the difference between normal and calibration mode have no figure on the
extracted core from it. On the schematic of the front end with the first core, the paths bench gave
-0.03 mV (typ), -0.15 mV (slow), -0.14 mV (slow_cold) and +0.14 mV (fast) at the rail, the worst of the
rising and falling staircases. These were run by ``benches/agree.py`` outside the sign-off on the front
end's working copy, and are quoted from the failure note on the normal-mode offset.
In the later CI run on commit 99bba03 the paths bench at fast, on the extracted core with the re-sized
comparator, read +0.32 mV rising and +0.26 mV falling, over the 0.3 mV line, and the other corners ran past
the bench's time-out. That row is open.

.. image:: plots/trip_typ.png

The upper plot shows the counts of each word during calibration at typical, seed 1, and the lower one the
rail ramp up to the first high outp, from the CI run named above. ``benches/plots.py`` writes it from that
run's folders.

Unit count and step
-------------------

A word's offset is V(s) = (1/4) Σ s_i δ_i + V_L + n, with s_i = +1 for a unit on the inp side. Because every
word has four units a side, only the centred δ_i can be seen. We keep eight units, which give 70 words, so
that a search at COUNT = 4 fits in 300 cycles (ten units would need 252 words). The unit is 4 um by 0.25 um,
1 um² for a sigma near 4 mV, and the unit Monte Carlo measures 4.19 and 3.86 mV at typ.

``benches/coverage.py`` runs the search of ``rtl/dt_calibration.sv`` on the offset equation over 20 000
instances. With the measured figures it gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - sigma_unit, sigma_L, sigma_n (mV)
     - COUNT 64: residual sigma, 99.7 %, unresolved
     - COUNT 4: residual sigma, 99.7 %, unresolved
   * - typ
     - 4.03, 2.37, 0.19
     - 1.09 mV, 8.75 mV, 3.9 %
     - 1.58 mV, 9.44 mV, 10.5 %
   * - slow
     - 4.03, 2.37, 0.28
     - 0.94 mV, 8.29 mV, 2.6 %
     - 1.28 mV, 9.09 mV, 5.8 %
   * - slow_cold
     - 4.03, 2.37, 0.45
     - 0.80 mV, 7.89 mV, 1.6 %
     - 1.06 mV, 8.44 mV, 3.1 %
   * - fast
     - 4.03, 2.11, 0.14
     - 0.96 mV, 7.95 mV, 4.0 %
     - 1.61 mV, 9.01 mV, 14.4 %

sigma_unit is the mean of the two typ seeds, sigma_L the rms of the two seeds of the latch-stage probe at typ
and fast (slow and slow_cold take the typ value, since the probe does not run there), and sigma_n the noise
estimate of the corner. The residual includes the unresolved instances, which keep the first word. The table
shows where the design stands. Steps between neighbouring words near zero are about 0.2 mV, below twice the
noise at every corner, but a latch-stage offset above 2 mV puts the zero crossing of some instances outside
the words' span, and the low noise at fast and typ leaves words between the counts' windows unresolved.
The residual near 1 mV at COUNT 64 sits at the specification's bar, and the model bench has to confirm it.
The two levers are a smaller latch-stage offset (failure note "Latch-stage offset above its budget") and
more noise at fast (failure note "Noise at the fast corner below the dither it should give").

Calibration
-----------

Calibration starts two cycles after the synchronised release of rst_n and takes 2 + 70·COUNT cycles and a
few more, 285 cycles at COUNT = 4 (1.14 us, the trip bench) and 17.9 us at COUNT = 64 (the product), both
from the Icarus tests. While cal is high the input select shorts inp to inn and connects them to the
vcalp and vrefn replicas of the reference. The word changes on the falling clock edge, and a word change
leaves at most 0.039 mV on any unit gate at the next rising edge at slow_cold (word_change bench, core
extracted).

A word whose COUNT samples held no valid pair (outp and outn equal or unknown every time) is no
candidate. The plan compares every word's |CNT_P - CNT_N|, so a comparator that never decides would
show |D| = 0 and report resolved; this logic keeps resolved low then (Icarus test of a silent comparator).

Trip-error budget
-----------------

Every term is referred to the rail, 1.5 times the comparator input.

.. list-table::
   :header-rows: 1

   * - Term, referred to the rail
     - Plan
     - Measured
   * - Divider ratio, one sigma
     - 0.3 mV
     - 0.27 to 0.30 mV (divider_mc, two seeds)
   * - Ramp lag of the divider
     - 0.3 mV
     - 0.009 to 0.033 mV (divider bench, over the corners)
   * - Leakage with the rail at 0 V in calibration
     - 0.1 mV
     - below 1e-6 mV (switch bench)
   * - Word-change residue at the next edge
     - 0.3 mV with kickback
     - 0.06 mV (0.039 mV at the input, slow_cold)
   * - Normal mode against calibration mode
     - 0.3 mV
     - 0.15 mV at most on the schematic with the first core (see above)
   * - Residual after calibration at COUNT 4, 99.7 %
     - 3 sigma of 0.96 mV
     - 12.7 to 14.2 mV (equation Monte Carlo above, times 1.5)

The systematic terms fit their lines. The residual's tail does not: at the measured latch-stage offset, a
few percent of instances end unresolved at COUNT 4 and keep the first word, so the trip row holds for the
two seeds of the sign-off (all eight runs resolved, errors within 0.8 mV) but not for a population at three
sigma. This is the same open item as the latch-stage offset.

Trip bench
----------

The rail is held at 0 V while the channel calibrates, then set to 10 mV below 0.9 V, and after 750 ns (ten
time constants of the loaded vdiv node at slow, 73 ns) it ramps at 10 mV/us until the first high outp. A run
whose outp is already high at the ramp's start fails. The bench prints a bound on how far the input
difference still was from its settled value at the ramp's start (inp_unsettled_mv), 0.002 mV at fast to
0.17 mV at slow with the 600 ns of the run named above.

Power
-----

At typical the channel draws 225.4 uW to 225.5 uW at 250 MHz after calibration, with the logic's clock
stopped by the clock gate. This includes the divider's 8.8 uW from the rail. The core takes most of it,
because its wider switches and latch stage were bought with power against the offset and the delay. The
logic's own leakage is not in the figure, because the logic runs in d_cosim.

Layout
------

.. image:: plots/dt_comparator_layout.png

The core is 25.76 um by 41.02 um. The units sit in two rows of four, u0 u4 u1 u5 above and u6 u2 u7 u3
below, so that each unit's image through the centre lies on the same side and the reset word 00001111 and
its complement share a centroid. Each row's right half mirrors its left half with dip and din, inp and inn
and the switch phases exchanged, and the Metal2 tracks of dip and din cross at the centre, with the two rows
hopping opposite nets. Dummy units close each row, the tail sits below and the precharge above. The
extracted wiring is 12.5 fF on each of dip and din and 32.6 fF on each of inp and inn. DRC finds no error and
LVS matches 91 devices (``signoff run signoff/dt_comparator.toml``, SIGNOFF PASS in the run named above).
``layout/kit_rules.py`` measures the latch-up tie distance (worst 9.5 um against 20 um) and the wide-line
spacing (0.26 um on Metal1 against 0.22 um).

Run time
--------

Core-seconds of each bench in the CI run named above, which shared 8 cores. The run took 3367 s in all,
against an aim of 30 minutes, and its longest trip run 1744 s against a line of 12 minutes for one run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Longest (s)
     - Total (s)
   * - trip
     - 8
     - 1744
     - 12183
   * - latch_offset
     - 4
     - 800
     - 3012
   * - paths (timed out)
     - 5
     - 420
     - 1947
   * - agree (timed out)
     - 2
     - 649
     - 1287
   * - dither
     - 1
     - 1078
     - 1078
   * - agree_planted
     - 2
     - 438
     - 868
   * - unit_mc
     - 2
     - 156
     - 300
   * - divider, divider_mc, delay, noise, switch
     - 20
     - 55
     - 370
