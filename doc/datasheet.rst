DAPPLE-TRIP datasheet
=====================

DAPPLE-TRIP is a clocked comparator that tells a digital LDO whether its 0.9 V output is above or below
its trip point, on IHP SG13G2. A divider takes 2/3 of the rail to the comparator's inp, the 0.6 V
reference goes to inn, and a decision is taken on every rising edge of the 250 MHz clock. After reset the
channel calibrates its own offset once: the eight unit input devices are assigned four to a side in each
of the 70 possible ways, the comparator's decisions are counted for each assignment with both inputs on
the reference, and the first assignment with the most balanced count is kept. There is no preamplifier
and no offset DAC. The counts are dithered by noise, mostly the kT/C of each unit's gate behind its own
resistor.

The comparator core (dt_comparator: the eight units with their gate resistors and switches, the tail and
the precharge) is drawn by ``layout/dt_comparator.py``, passes the kit's DRC and LVS, and every bench
simulates its extracted netlist, capacitance only. The divider, input select, latch stage and clock buffer
are schematics with estimated wire loads, and the calibration logic runs as RTL in d_cosim on the trip
bench. The residual offset comes from the real-number model of the comparator, whose parameters the model
bench measures on transistors at each corner and seed. Unless a figure names another run, it is from
the sign-off run at commit 798719b, ``signoff run signoff/dapple_trip.toml`` at the four corners of the specification, with
two mismatch samples where a row draws mismatch. The electrical table, the trip, power, agreement and drift
figures and the run-time table are from the clean-clone CI run at commit ad4a5ab, whose benches take less
CPU time (failure note "CI time on two cores"). Between the two runs the model's figures moved by at most
0.005 mV (residual) and 0.02 mV (uncalibrated offset), and the delay and noise figures did not move.

.. code-block:: text

   vrail ─► dt_divider ─ vdiv ──► dt_input_select ─ inp ─► dt_comparator ─ dip ─► dt_latch ─ outp ─► sg13g2 buffers ─► dt_calibration
   vref  ─►  three equal   ─ vcalp ─►  cal=0  inp=vdiv    ─ inn ─► 8 unit NMOS,  ─ din ─►  latch stage  ─ outn ─►                    │ a[7:0] cal done resolved
             RC sources    ─ vrefn ─►  cal=1  inp=vcalp,        ▲   gate rhigh,      ▲       and SR latch                            │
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
     - 250 MHz clock, decision on the rising edge. The delay figures hold for a 50 ps edge through 200 Ohm, and a slower edge adds delay (see "Delay")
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

The stretch rows of 0.5 mV residual and 600 ps at slow are missed, and the core draws 325 uW at fast in the
delay bench, above the 300 uW that the specification sets at typical only. Open rows are listed in ``signoff/pending`` with their reasons, and
the failure notes in ``doc/failures/`` say what was tried.

Offset and calibration
----------------------

A word's offset is V(s) = (1/4) Σ s_i δ_i + V_L + n, with s_i = +1 for a unit on the inp side. Because every
word has four units a side, only the centred δ_i can be seen. The model bench measures each term at the
corner and seed under test and then runs 200 instances of ``model/dt_comparator_model.sv`` with
``rtl/dt_calibration.sv`` at COUNT = 64 in Icarus:

- sigma_unit from 200 units, each with its drain switch, at the integration operating point (a DC run of
  25 extracted cores);
- sigma_L and the mean V_L from sixteen core copies in one deck, each the mean of word 00001111's and its
  complement's 50 % points, read by a staircase of 4 mV and then 0.8 mV steps;
- sigma_n from the noise fixture, a .noise estimate of the first stage held at mid-integration and integrated
  up to 1/(2 T_int);
- t0, τ and V_sat of the delay law t0 + τ ln(V_sat/``|V|``) from the delay at 0.1 mV to 100 mV of overdrive.

.. list-table::
   :header-rows: 1

   * - Corner, sample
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
     - batches over 1 mV
   * - typ, 1
     - 6.50
     - 2.15
     - -0.25
     - 0.429
     - 472
     - 50.2
     - 32.0
     - 5.59
     - 0.21
     - 0
     - 2.0 %
   * - typ, 2
     - 6.91
     - 1.73
     - -0.53
     - 0.423
     - 466
     - 50.6
     - 31.1
     - 5.66
     - 0.82
     - 1
     - 1.5 %
   * - slow, 1
     - 6.57
     - 2.55
     - -0.28
     - 0.503
     - 687
     - 84.8
     - 31.8
     - 5.87
     - 0.27
     - 1
     - 3.5 %
   * - slow, 2
     - 6.96
     - 1.86
     - -0.70
     - 0.483
     - 673
     - 84.1
     - 32.5
     - 5.76
     - 0.21
     - 0
     - 1.5 %
   * - slow_cold, 1
     - 6.46
     - 1.71
     - -0.28
     - 0.458
     - 715
     - 117.8
     - 10.5
     - 5.33
     - 0.20
     - 0
     - 0.5 %
   * - slow_cold, 2
     - 6.87
     - 1.18
     - -0.68
     - 0.427
     - 702
     - 119.9
     - 10.1
     - 5.38
     - 0.18
     - 1
     - 1.0 %
   * - fast, 1
     - 6.49
     - 2.28
     - -0.23
     - 0.369
     - 356
     - 29.1
     - 42.9
     - 5.66
     - 0.88
     - 2
     - 2.5 %
   * - fast, 2
     - 6.92
     - 1.73
     - -0.50
     - 0.373
     - 351
     - 28.8
     - 43.7
     - 5.66
     - 1.03
     - 2
     - 2.0 %

The figures are from the model bench's runs in the run named above. The mean V_L is the mean of the
probe's sixteen 50 % points, and the model gives every instance that offset, with the opposite sign, on top
of its own draw. The last column is the share of 200 batches of 200 instances of the offset equation,
searched as the logic searches, at that sample's measured sigmas. Seven of the eight runs meet the
specification's 1 mV, and fast with sample 2 misses it at 1.03 mV, with two instances unresolved. At its
sigmas 2 % of such populations lie over 1 mV, so this one is among the unlucky draws that the batch
share counts. The row stays open (failure note "Residual offset sigma above 1 mV").

.. image:: plots/model_population_typ.png

The plot shows the 200 instances at typical, seed 1, before and after calibration. Instances that end with
resolved low keep the first word, 00001111, and their offset stays where it was. They set the residual
sigma: the resolved instances alone sit within a few tenths of a millivolt. An instance ends unresolved when
its latch-stage offset lies beyond the span of the words' offsets (about ±10 mV at a unit sigma of 6.7 mV) or
between two words further apart than the counts' window of about ±2 sigma_n.

Gate resistors
~~~~~~~~~~~~~~

Each unit's gate sits behind its own rhigh resistor of 0.5 um by 4.2 um (14 kOhm at typ, 12 kOhm at fast
and 20 kOhm at slow_cold), between the unit's gate switches and its gate. The gate is a node of a few fF,
so the resistor's thermal noise there is near kT/C and large, the eight units' noise is independent,
and kT/C hardly moves with the corner. This noise dithers the calibration counts. The node's time
constant, under 0.1 ns, is short against the 4 ns period, so successive decisions see independent
noise, and a word change settles well within the 2 ns before the next edge (word_change bench, 0.03 mV
at slow_cold and at most 0.031 mV at the crossings of passives and transistors).

The resistor holds the gate loosely while the tail falls at the clkc edge, so the units integrate more
slowly. Its length trades the fast corner's dither against the slow_cold delay, and the 4.2 um resistor
meets the dither floors at the cold corners and slow, and misses the typ floor (failure note "Unit gate
dither against the slow_cold delay"). rhigh rather than rppd keeps the gate band a few um tall. A 30 um rppd
doubled the core's height, and its tail, clock and dip and din wiring slowed the drawn core by 150 ps at
slow_cold.

The noise fixture refers the first stage's noise to the unit gates: it multiplies ngspice's
input-referred spectrum by the gates' response to the input, so noise that a pole at the input filters is
not restored (failure note "Noise fixture overstated noise behind a pole at the input").

Unit count and step
~~~~~~~~~~~~~~~~~~~

We keep eight units, which give 70 words, so that a search at COUNT = 4 fits in 300 cycles (ten units
would need 252 words). The unit is 1.6 um by 0.25 um, 0.4 um² for a sigma near 6.7 mV (6.46 to 6.97 mV
measured). Its own mismatch is calibrated away, so the small area costs only the uncalibrated offset
(5.3 to 5.9 mV). The words' offsets about V_L then span about ±10 mV, which covers three sigma of a
latch-stage offset up to about 3 mV. Near zero, neighbouring words lie a few tenths of a millivolt apart,
inside the counts' window of about ±2 sigma_n.

One fixed population is one draw of the residual, so the model bench also runs the search on the offset
equation at each sample's measured sigmas over 200 batches of 200 instances. The table shows how the
residual spreads around the measured point, from ``python3 benches/coverage.py --batches --unit 6.7
--latch 1.5 2.0 2.5 --noise 0.35 0.45 --count 64``:

.. list-table::
   :header-rows: 1

   * - sigma_L
     - sigma_n
     - Median batch residual
     - Batches over 1 mV
     - Unresolved a batch
   * - 1.5 mV
     - 0.35 mV
     - 0.36 mV
     - 3.5 %
     - 1.1
   * - 1.5 mV
     - 0.45 mV
     - 0.20 mV
     - 1.0 %
     - 0.6
   * - 2.0 mV
     - 0.35 mV
     - 0.37 mV
     - 4.0 %
     - 1.2
   * - 2.0 mV
     - 0.45 mV
     - 0.21 mV
     - 2.5 %
     - 0.7
   * - 2.5 mV
     - 0.35 mV
     - 0.45 mV
     - 8.5 %
     - 1.5
   * - 2.5 mV
     - 0.45 mV
     - 0.29 mV
     - 4.0 %
     - 0.8

The noise is the stronger lever. At the fast corner's 0.35 mV a latch-stage sigma above about 2.2 mV takes
the share over 5 %, and at 0.45 mV the design holds up to 2.5 mV. About one instance a batch ends
unresolved at every point, so the unresolved row (zero of 200) is not expected to hold at every corner and
sample.

Model agreement
~~~~~~~~~~~~~~~

.. image:: plots/agree_typ.png

The agree bench reads the 50 % points of 20 words on the extracted core by coarse-to-fine staircases of
the differential input, to 0.01 mV steps. It fits the centred δ_i and V_L on 12 of them (two complementary
pairs among them, rank 8 checked), passes the fitted values to the SystemVerilog model, and compares the
model's offsets of the other 8 words with the transistors. The worst difference is 0.020 mV and 0.016 mV at
typical (samples 1 and 2, CI run at ad4a5ab). The same runs read back a 0.137 mV series offset within
0.007 and 0.003 mV.

Offset drift
~~~~~~~~~~~~

The word with the smallest offset at 25 C moves by up to 0.48 mV (sample 1) and 0.90 mV (sample 2, CI run at ad4a5ab) at the
input between 25 C and the ends of the temperature range, typical process and supply (agree bench).
A part that calibrates at one temperature and works at the other end of the range carries that drift on
top of its residual offset.

Delay
-----

.. image:: plots/delay_overdrive.png

The delay from the clock edge to the SR latch output follows t0 + τ ln(V_sat/``|V|``) within 19 ps at fast and
104 ps at slow_cold, where the delay still falls past 10 mV of overdrive. τ is 29 ps at fast and 118 ps at
slow_cold. At 1 mV the delay is 643 ps at typ, 970 ps at slow, 986 ps at slow_cold and 462 ps at fast
(extracted core), and 642 ps at fast, 125 C and 1.08 V. The slow corners are within 2 to 3 % of the
1 ns row, because the unit gates behind their resistors slow the integration (failure note "Unit gate
dither against the slow_cold delay"). The plot shows sample 1 at each corner with the fitted law.

Every delay figure is for clk driven from a 50 ps edge through 200 Ohm, as on every bench that drives
clk. A slower edge at clk adds delay, because the first inverter of dt_clock_buffer switches later, and the
slow corners have little margin to give. With a kit sg13g2_buf_2 driving clk, the delay at 1 mV misses
the 1 ns row at slow and slow_cold, and with a kit sg13g2_buf_4 it misses at slow_cold. No bench of the
project drives clk from a kit cell, so the clock driver must be checked in the system that uses the IP.

Calibration
-----------

Calibration starts two cycles after the synchronised release of rst_n and takes 2 + 70·COUNT cycles and a
few more: 285 cycles at COUNT = 4 (the trip bench) and 17.94 us at COUNT = 64 (the product), from the logic
bench. While cal is high the input select shorts inp to inn and connects them to the vcalp and vrefn
replicas of the reference. The word changes on the falling clock edge, half a cycle before the next
decision, and a word change leaves at most 0.036 mV on any unit gate at the next rising edge at
slow_cold (word_change bench) and 0.031 mV at the crossings of passives and transistors.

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
     - 0.054 mV (0.036 mV at the input, slow_cold)
   * - Normal mode against calibration mode
     - 0.3 mV
     - -0.14 to +0.20 mV (paths bench, both directions, every corner and the fast, hot, low-supply crossing)
   * - Residual after calibration at COUNT 4, 99.7 %
     - 3 sigma of 0.96 mV
     - 12.6 mV at a latch-stage sigma of 1.2 mV, 15.7 mV at 2.6 mV (equation Monte Carlo, times 1.5)

The systematic terms fit their lines. The residual's tail does not: at COUNT = 4 the equation Monte Carlo
of the search, with sigma_unit 6.7 mV and sigma_n 0.40 mV, leaves 2.6 % of instances unresolved at a
latch-stage sigma of 1.2 mV and 3.2 % at 2.6 mV, and an unresolved instance keeps the first word, whose
offset is wider with the smaller units. The trip row holds for the two samples of the sign-off (all eight
runs within 1.3 mV, every run resolved), but not for a population at three sigma. It is the same open item as the residual offset.

Trip bench
----------

The rail is held at 0 V while the channel calibrates at COUNT = 4, then set to 6.5 mV below 0.9 V, past the
6 mV limit, and after 750 ns (ten time constants of the loaded vdiv node at slow, 73 ns) it ramps at 10 mV/us until the first high
outp. A run whose outp is already high at the ramp's start fails. A bench noise source of the noise fixture's
sigma sits between the input select and the comparator while cal is high and is exactly zero after.

.. image:: plots/trip_typ.png

The upper plot shows the counts of each word during calibration at typical, seed 1, and the lower one the
rail ramp up to the first high outp.

Power
-----

At typical the channel draws 219.1 and 222.8 uW at 250 MHz after calibration (samples 1 and 2, CI run at
ad4a5ab), with the
logic's clock stopped by the clock gate. This includes the divider's 8.8 uW from the rail. The core takes
most of it, because its switches and latch stage were bought with power against the offset and the
delay. The clkl chain's weak last stage opens the latch tail after the first stage, which saves the current
that the latch drew while dip and din still held lp and ln. The logic's own leakage is not in the figure,
because the logic runs in d_cosim.

Layout
------

.. image:: plots/dt_comparator_layout.png

The core is 28.20 um by 42.78 um. The units sit in two rows of four, u0 u4 u1 u5 above and u6 u2 u7 u3
below, so that each unit's image through the centre lies on the same side and the reset word 00001111 and
its complement share a centroid. Each row's right half mirrors its left half with dip and din, inp and inn
and the switch phases exchanged, and the tracks of dip and din cross at the centre, with the two rows
hopping opposite nets. In each half one net of the pair runs on Metal2 and the other on Metal4, with a vss
shield between the tail track and the lower dip and din track. Dummy units close each row, the tail sits
below and the precharge above. The eight gate resistors stand upright in a band between the centre tie
and the units, one a column, with a dummy resistor at each row end. The extracted wiring is 10.6 fF on
each of dip and din, 0.68 fF of it between them and 1.1 fF to the tail, and 1.1 fF on each unit gate.
DRC finds no error and LVS matches 99 devices (``signoff run signoff/dt_comparator.toml``, SIGNOFF OPEN
at commit 798719b, whose only open row is the integration line at slow_cold). ``layout/kit_rules.py``
measures the latch-up tie distance (worst 6.1 um against 20 um) and the wide-line spacing (0.26 um on
Metal1 against 0.22 um).

Run time
--------

CPU minutes of each bench's runs in the clean-clone CI run of ``.ci/run`` at ad4a5ab, as CI prints them
(``benches/cpu_times.py``, which samples ``/proc`` every 0.5 s and files each process by its run folder).
The whole run took 377.1 CPU-minutes and 3282 s on 8 cores, against the 200 CPU-minutes that let a
2-core machine finish within CI's 120 minutes. That is open in ``signoff/pending``. The samples miss 2.5
CPU-minutes of the shell's own total (processes shorter than a sample and the last interval of each).
The longest run is a wall time and includes the time it waited for a core.

The machine of this run is slower than the one of the earlier runs: the earlier trip deck took 1079
CPU-seconds here at typical, where the CI run at d2fee5f gave about 526 s a run. Measured on the same
machine, the trip runs take about 0.8 of their earlier CPU time, the model bench about 0.55, and the
agree and paths benches about 0.64 (failure note "CI time on two cores").

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU (min)
     - Longest run (s)
   * - trip
     - 8
     - 137.5
     - 1168
   * - model (the ninth run on nominal models, for latch_offset_nominal)
     - 9
     - 88.5
     - 700
   * - paths
     - 5
     - 75.2
     - 1057
   * - agree
     - 2
     - 46.0
     - 1111
   * - dither
     - 1
     - 11.4
     - 545
   * - fault latch_dummy_width (model bench on nominal models)
     - 2
     - 3.4
     - 207
   * - flow
     - 1
     - 2.6
     - 282
   * - word_change, at slow_cold and at the two crossings
     - 3
     - 4.1
     - 175
   * - noise, divider, delay, divider_mc, logic, switch, integration, the other two faults
     - 28
     - 3.5
     - 23
   * - DRC, LVS and extraction, signoff itself, project tests
     -
     - 2.3
     -
