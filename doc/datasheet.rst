DAPPLE-TRIP datasheet
=====================

DAPPLE-TRIP is a clocked comparator that tells a digital LDO whether its 0.9 V output is above or below
its trip point, on IHP SG13G2. A divider takes 2/3 of the rail to the comparator's inp, the 0.6 V
reference goes to inn, and a decision is taken on every rising edge of the 250 MHz clock. After reset the
channel calibrates its own offset once: the eight unit input devices are assigned four to a side in each
of the 70 possible ways, the comparator's decisions are counted for each assignment with both inputs on
the reference, and the first assignment with the most balanced count is kept. There is no preamplifier
and no offset DAC. The comparator's own noise dithers the counts, and two resistors at its inputs add
to that noise on purpose.

The comparator core (dt_comparator, the input resistors, the eight units with their switches, the tail and
the precharge) is drawn by ``layout/dt_comparator.py``, passes the kit's DRC and LVS, and every bench
simulates its extracted netlist, capacitance only. The divider, input select, latch stage and clock buffer
are schematics with estimated wire loads, and the calibration logic runs as RTL in d_cosim on the trip
bench. The residual offset comes from the real-number model of the comparator, whose parameters the model
bench measures on transistors at each corner and seed. Unless a figure names another run, it is from
the clean-clone CI run of ``.ci/run`` at commit 20a691c, which ran ``signoff run signoff/dapple_trip.toml`` at the four corners of the specification, with
two mismatch seeds where a row draws mismatch.

.. code-block:: text

   vrail ─► dt_divider ─ vdiv ──► dt_input_select ─ inp ─► dt_comparator ─ dip ─► dt_latch ─ outp ─► sg13g2 buffers ─► dt_calibration
   vref  ─►  three equal   ─ vcalp ─►  cal=0  inp=vdiv    ─ inn ─► rppd inputs,  ─ din ─►  latch stage  ─ outn ─►                    │ a[7:0] cal done resolved
             RC sources    ─ vrefn ─►  cal=1  inp=vcalp,        ▲   8 unit NMOS,     ▲       and SR latch                            │
                                       inn=vrefn, inp=inn      │   gate and drain   │                                                │
                                                               │   switches         │                                                │
   clk ───► dt_clock_buffer ─ clkc (first stage) ──────────────┘                    │       sg13g2_lgcp_1 (enable = !done) ─ gclk ─────┘
                            └ clkl (latch stage) ───────────────────────────────────┘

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
     - calibration finished, and some word with at least one valid decision had ``|CNT_P - CNT_N|`` below COUNT
   * - vdd, vss
     - supply
     - 1.08 V to 1.32 V

Operating conditions are -40 C to 125 C at 1.08 V to 1.32 V. The corners are typ (tt, 1.2 V, 25 C),
slow (ss, 1.08 V, 125 C), slow_cold (ss, 1.08 V, -40 C) and fast (ff, 1.32 V, -40 C), with the kit's
worst-case passive corners at slow and best-case at fast.

Using the IP
------------

Hold rst_n low while the supply and the clock come up, for at least four clock cycles. The calibration
logic releases its reset on a rising clock edge, discards the first two decisions, and then runs through
the 70 words. While cal is high the input select shorts inp to inn on the reference, so outp and outn say
nothing about the rail. They are valid from the first rising edge after done rises. Calibration takes
285 cycles at COUNT = 4 and 17.94 us at COUNT = 64 (250 MHz), the product's setting.
After done the clock gate stops the logic's clock, so the word holds without edges and the logic only leaks.

Calibrate at the temperature where the comparator will work. The chosen word cancels the offset at the
temperature of the calibration, and the offset of that word drifts with temperature as reported under
"Offset drift" below. A system that starts cold and runs hot can pulse rst_n again once it is warm; the
calibration then takes another 17.94 us, with outp and outn invalid while cal is high.

resolved low after done means that no word got a count within the counters' window, so the search had
nothing to choose from and kept the first word, 00001111. The comparator then works with its uncalibrated
offset, several millivolts at the input and 1.5 times that at the rail. This happens when the latch
stage's offset lies beyond the span of the words' offsets, or between two words further apart than the
counts' window. Both are properties of the part, so calibrating again mostly gives the same result, and the
system should widen its regulation band by the uncalibrated offset or flag the part. A run that ends with
resolved high keeps a residual offset within about two noise sigmas, a few tenths of a millivolt at the
input (see the plot under "Offset and calibration").

Electrical characteristics
--------------------------

.. include:: electrical.rst

The stretch row of 600 ps at slow is missed, and the power at fast is close to the 300 uW that the
specification sets at typical only. Open rows are listed in ``signoff/pending`` with their reasons, and
the failure notes in ``doc/failures/`` say what was tried.

Offset and calibration
----------------------

A word's offset is V(s) = (1/4) Σ s_i δ_i + V_L + n, with s_i = +1 for a unit on the inp side. Because every
word has four units a side, only the centred δ_i can be seen. The model bench measures each term at the
corner and seed under test and then runs 200 instances of ``model/dt_comparator_model.sv`` with
``rtl/dt_calibration.sv`` at COUNT = 64 in Icarus:

- sigma_unit from 200 units, each with its drain switch, at the integration operating point (a DC run of
  25 extracted cores);
- sigma_L and the mean V_L from eight core copies in one deck, each the mean of word 00001111's and its
  complement's 50 % points, read by a staircase of 4 mV and then 0.8 mV steps;
- sigma_n from the noise fixture, a .noise estimate of the first stage held at mid-integration and integrated
  up to 1/(2 T_int);
- t0, τ and V_sat of the delay law t0 + τ ln(V_sat/``|V|``) from the delay at 0.1 mV to 100 mV of overdrive.

.. list-table::
   :header-rows: 1

   * - Corner, seed
     - sigma_unit (mV)
     - sigma_L (mV)
     - mean V_L (mV)
     - sigma_n (mV)
     - t0 (ps)
     - τ (ps)
     - V_sat (mV)
     - before (mV)
     - residual (mV)
     - unresolved
   * - typ, 1
     - 3.54
     - 1.21
     - -0.20
     - 0.239
     - 388
     - 50.9
     - 31.2
     - 3.06
     - 0.48
     - 1
   * - typ, 2
     - 3.84
     - 2.71
     - +0.45
     - 0.241
     - 382
     - 48.5
     - 31.1
     - 4.30
     - 1.65
     - 12
   * - slow, 1
     - 3.57
     - 1.51
     - +0.00
     - 0.289
     - 573
     - 85.8
     - 31.0
     - 3.27
     - 0.37
     - 2
   * - slow, 2
     - 3.88
     - 3.50
     - +0.55
     - 0.306
     - 561
     - 81.0
     - 31.6
     - 4.97
     - 2.55
     - 23
   * - slow_cold, 1
     - 3.53
     - 0.72
     - -0.35
     - 0.291
     - 562
     - 126.4
     - 12.8
     - 2.82
     - 0.09
     - 0
   * - slow_cold, 2
     - 3.82
     - 2.17
     - +1.05
     - 0.285
     - 552
     - 124.3
     - 11.9
     - 3.88
     - 1.08
     - 8
   * - fast, 1
     - 3.53
     - 1.15
     - -0.20
     - 0.202
     - 283
     - 29.5
     - 38.3
     - 3.03
     - 0.48
     - 1
   * - fast, 2
     - 3.83
     - 2.37
     - +0.45
     - 0.204
     - 278
     - 27.9
     - 40.2
     - 4.03
     - 1.50
     - 13

The figures are from the model bench's runs in the run named above. The mean V_L is the mean of the
probe's eight 50 % points, and the model gives every instance that offset, with the opposite sign, on top
of its own draw. Seed 1 meets the specification's 1 mV at every corner and seed 2 misses it at every corner. Seed 2's latch-stage sigma reads
2.2 to 3.5 mV, against 0.7 to 1.5 mV for seed 1, and the instances that end unresolved set its residual.
The row stays open (failure note "Residual offset sigma above 1 mV").

.. image:: plots/model_population_typ.png

The plot shows the 200 instances at typical, seed 1, before and after calibration. Instances that end with
resolved low keep the first word, 00001111, and their offset stays where it was. They set the residual
sigma: the resolved instances alone sit within a few tenths of a millivolt. An instance ends unresolved when
its latch-stage offset lies beyond the span of the words' offsets (about ±6 mV at a unit sigma of 4 mV) or
between two words further apart than the counts' window of about ±2 sigma_n.

Input resistors
~~~~~~~~~~~~~~~

Each input passes through an rppd of 0.5 um by 3 um (1.6 kOhm at typ) before the gate switches. Its
thermal noise on the unit gates, a node of about 0.2 pF, is near kT/C and independent from one decision to
the next, because the node's time constant (about 0.3 ns) is short against the 4 ns period. It raises
the noise that dithers the counts from 0.14 to 0.20 mV at fast and from 0.18 to 0.23 mV at typ (noise
bench, extracted core, without the resistors in ``signoff sim`` runs of commit 78c663e). A larger
resistor adds little more noise, since the node is near its kT/C, but slows the gates' settling after a
word change, which must stay within 0.1 mV at the next edge (word_change bench, slow_cold).

The noise fixture refers the first stage's noise to the input through the first stage alone: it
multiplies ngspice's input-referred spectrum by the unit gates' response to the input. Dividing by the
whole gain would restore the noise that the resistors' pole filters before the first stage, and overstated
the estimate by a factor of about two with the resistors (failure note on the residual offset sigma).

Unit count and step
~~~~~~~~~~~~~~~~~~~

We keep eight units, which give 70 words, so that a search at COUNT = 4 fits in 300 cycles (ten units
would need 252 words). The unit is 4 um by 0.25 um, 1 um² for a sigma near 4 mV (3.5 to 3.9 mV
measured). The words' offsets about V_L then span about ±6 mV, which covers three sigma of a latch-stage
offset up to 2 mV, the 1.5 mV budget with margin, and the unit part of the uncalibrated offset by
construction. Near zero, neighbouring words lie about 0.2 mV apart, below twice the noise at every corner. ``benches/coverage.py`` runs the same search on the offset
equation over 20 000 instances and reproduces the model bench's picture: at a latch-stage sigma of 1.5 mV
and a noise of 0.25 mV the residual sigma is about 0.4 mV with under 1 % unresolved, and at 2.5 mV it is
about 1.1 mV with 4 % unresolved. The latch-stage offset is therefore the term that decides the residual
row.

Model agreement
~~~~~~~~~~~~~~~

.. image:: plots/agree_typ.png

The agree bench reads the 50 % points of 20 words on the extracted core by coarse-to-fine staircases of
the differential input, to 0.01 mV steps. It fits the centred δ_i and V_L on 12 of them (two complementary
pairs among them, rank 8 checked), passes the fitted values to the SystemVerilog model, and compares the
model's offsets of the other 8 words with the transistors. The worst difference is 0.018 mV and 0.033 mV at
typical (seeds 1 and 2). The same runs read back a 0.137 mV series offset as 0.140 mV and within 0.007 mV.

Offset drift
~~~~~~~~~~~~

The word with the smallest offset at 25 C moves by up to 1.16 mV (seed 1: -0.19 mV at 25 C, +0.39 mV at
-40 C and -1.35 mV at 125 C) and 0.34 mV (seed 2) at the input, typical process and supply (agree bench).
A part that calibrates at one temperature and works at the other end of the range carries that drift on
top of its residual offset.

Delay
-----

.. image:: plots/delay_overdrive.png

The delay from the clock edge to the SR latch output follows t0 + τ ln(V_sat/``|V|``) within 16 ps at fast and
75 ps at slow_cold, where the delay still falls past 30 mV of overdrive. τ is 28 ps at fast and 126 ps at
slow_cold. At 1 mV the delay is 561 ps at typ, 864 ps at slow, 883 ps at slow_cold and 389 ps at fast
(extracted core), and 576 ps at fast, 125 C and 1.08 V. The plot shows seed 1 at each corner with the
fitted law.

Calibration
-----------

Calibration starts two cycles after the synchronised release of rst_n and takes 2 + 70·COUNT cycles and a
few more: 285 cycles at COUNT = 4 (the trip bench) and 17.94 us at COUNT = 64 (the product), from the logic
bench. While cal is high the input select shorts inp to inn and connects them to the vcalp and vrefn
replicas of the reference. The word changes on the falling clock edge, half a cycle before the next
decision, and a word change leaves at most 0.049 mV on any unit gate at the next rising edge at
slow_cold (word_change bench).

The logic counts one signed difference D = CNT_P - CNT_N for each word and compares ``|D|`` with the best so far
one edge after the word's last sample. A word whose samples held no valid pair (outp and outn equal or
unknown every time) is no candidate, so a comparator that never decides leaves resolved low. The
self-checking logic bench runs the logic around the comparator model at COUNT = 64 and COUNT = 4 with eleven
model settings, and checks the chosen word against its own count of the decisions, resolved, cal and done,
and that no register moves after done. Its reset test releases rst_n at several phases with outp and outn
unknown.

Calibration logic
~~~~~~~~~~~~~~~~~

``flow/run_flow.py`` takes dt_calibration at COUNT = 64 through the kit's stock OpenROAD flow to detailed
route and times the routed block with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty and a 5 %
derate. The 4 ns clock allows 1 ns for the comparator's decision on outp and outn.

.. list-table::
   :header-rows: 1

   * - Corner
     - Setup slack (ns)
     - Hold slack (ns)
   * - slow
     - +0.083
     - +0.281
   * - fast
     - +0.607
     - +0.121

The run of ``flow/run_flow.py`` on commit c0da850 gave these slacks. The run named above printed the same
worst figures, +0.083 ns setup and +0.121 ns hold, with no detailed-route violation. The block has 66
flip-flops and 481 cells on a die of about 172 um square. The worst paths are the falling-edge outputs cal
and a (failure note "Calibration logic misses setup at the slow corner").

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
     - 0.24 and 0.27 mV (divider_mc, two seeds)
   * - Ramp lag of the divider
     - 0.3 mV
     - 0.008 to 0.032 mV (divider bench, over the corners)
   * - Leakage with the rail at 0 V in calibration
     - 0.1 mV
     - below 1e-7 mV (switch bench)
   * - Word-change residue at the next edge
     - 0.3 mV with kickback
     - 0.07 mV (0.049 mV at the input, slow_cold)
   * - Normal mode against calibration mode
     - 0.3 mV
     - -0.27 to +0.08 mV (paths bench, both directions, every corner)
   * - Residual after calibration at COUNT 4, 99.7 %
     - 3 sigma of 0.96 mV
     - 7.3 mV at a latch-stage sigma of 1.2 mV, 15.4 mV at 2.7 mV (equation Monte Carlo, times 1.5)

The systematic terms fit their lines. The residual's tail does not: at COUNT = 4 the equation Monte Carlo
of the search, with sigma_unit 3.7 mV and sigma_n 0.24 mV, leaves 2.2 % of instances unresolved at a
latch-stage sigma of 1.2 mV and 11 % at 2.7 mV, and an unresolved instance keeps the first word. The trip
row holds for the two seeds of the sign-off (all eight runs within 1.3 mV, every run resolved), but not for
a population at three sigma. It is the same open item as the residual offset.

Trip bench
----------

The rail is held at 0 V while the channel calibrates at COUNT = 4, then set to 10 mV below 0.9 V, and after
750 ns (ten time constants of the loaded vdiv node at slow, 73 ns) it ramps at 10 mV/us until the first high
outp. A run whose outp is already high at the ramp's start fails. A bench noise source of the noise fixture's
sigma sits between the input select and the comparator while cal is high and is exactly zero after.

.. image:: plots/trip_typ.png

The upper plot shows the counts of each word during calibration at typical, seed 1, and the lower one the
rail ramp up to the first high outp.

Power
-----

At typical the channel draws 231.3 and 228.8 uW at 250 MHz after calibration (seeds 1 and 2), with the
logic's clock stopped by the clock gate. This includes the divider's 8.8 uW from the rail. The core takes
most of it, because its wider switches and latch stage were bought with power against the offset and the
delay. The logic's own leakage is not in the figure, because the logic runs in d_cosim.

Layout
------

.. image:: plots/dt_comparator_layout.png

The core is 26.76 um by 41.02 um. The units sit in two rows of four, u0 u4 u1 u5 above and u6 u2 u7 u3
below, so that each unit's image through the centre lies on the same side and the reset word 00001111 and
its complement share a centroid. Each row's right half mirrors its left half with dip and din, inpr and innr
and the switch phases exchanged, and the Metal2 tracks of dip and din cross at the centre, with the two rows
hopping opposite nets. Dummy units close each row, the tail sits below and the precharge above. The two
input resistors stand in their own columns beside the inpr and innr trunks, mirror images of each other,
with the vdd trunk between them and the clock. The extracted wiring is 12.5 fF on each of dip and din and
30.0 fF on each of inpr and innr. DRC finds no error and LVS matches 93 devices (``signoff run
signoff/dt_comparator.toml``, SIGNOFF PASS in the run named above). ``layout/kit_rules.py`` measures the
latch-up tie distance (worst 9.5 um against 20 um) and the wide-line spacing (0.26 um on Metal1 against
0.22 um).

Run time
--------

Wall time of each bench's runs in the run named above, which shared 8 cores, from ``benches/wall_times.py``
as CI prints it. A run's wall time counts the time it waited for a core. The whole of ``.ci/run`` took
1817 s against an aim of 30 minutes: the project's tests, the channel's sign-off (spec 1532 s, the three
planted faults 241 s) and the drawn block's own run. The longest single run, agree at 791 s, is over the
12-minute line. A run with three agree workers was slower (failure note "Sign-off run time doubled by
nested ngspice workers").

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Longest (s)
     - Total (s)
   * - trip
     - 8
     - 502
     - 3695
   * - paths (three workers a run)
     - 5
     - 553
     - 2629
   * - model
     - 9
     - 290
     - 2356
   * - agree (two workers a run)
     - 2
     - 791
     - 1572
   * - dither
     - 1
     - 326
     - 326
   * - word_change
     - 1
     - 212
     - 212
   * - flow
     - 1
     - 129
     - 129
   * - divider, divider_mc, delay, noise, switch, logic
     - 21
     - 13
     - 115
