Unit gate dither against the slow_cold delay (open)
===================================================

The calibration counts need at least 0.35 mV of noise at fast and slow_cold and 0.45 mV at typ and
slow (design review of the drawn core, D2 and D3). The comparator's own noise gave 0.19 mV at fast,
0.22 mV at typ and 0.28 mV at slow_cold on the schematic, because the shared 1.6 kOhm input resistors
see a gate node of 100 to 200 fF and cannot add much.

We now place an rppd on each unit's own gate, between its gate switches (node gs_i) and the gate
(g_i). The unit gate holds only a few fF, so its kT/C is large, and the eight units' noise is
independent. The unit is smaller too, 1.6 um by 0.25 um (0.4 um2, about 6 mV of sigma_unit), which
widens the words' span about the latch-stage offset and lowers the gate capacitance. The shared input
resistors are gone, because they caused the word-change residue at the crossings and the per-unit
resistors dither the counts better.

What failed
-----------

The typ floor is missed with every size that holds the slow_cold delay near its 850 ps line. The gate
behind its resistor follows the tail's fall at the clkc edge and the drain's fall through Cgd, so the
unit integrates more slowly and the latch stage decides later. A longer resistor raises the dither and
the delay together, and so does a smaller unit. Narrow gate switches made it worse (50 ps at slow_cold
between 1 um and 2 um), because the gs node then holds the gate more loosely. A unit at 0.15 um length
drew more current at typ but integrated far slower at slow_cold (983 to 1022 ps), so the short length
does not help here.

Attempts
--------

Each attempt changes ``dt_comparator`` alone, with no shared input resistors, every rppd 0.5 um wide,
gate switch PMOS 1.2 times the NMOS, and the tail, precharge and word-line inverters as before.
Figures are from the schematic, ``signoff sim signoff/dapple_trip.toml delay --corner
typ,slow_cold,fast --schematic -j 3`` and ``signoff sim signoff/dapple_trip.toml noise --corner
typ,slow,slow_cold,fast --schematic -j 3``. Both also run the crossing of fast devices at 125 C and
1.08 V (fast hot in the table). The first row is the core before this change, with its shared input
resistors, 4 um by 0.25 um units, 4 um and 4.8 um gate switches and 2 um drain switches.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Unit W/L (um)
     - Gate switch NMOS (um)
     - Drain switch (um)
     - Gate rppd L (um)
     - Delay typ, slow_cold, fast, fast hot (ps)
     - Power typ (uW)
     - Noise typ, slow, slow_cold, fast, fast hot (mV)
   * - before
     - 4 / 0.25
     - 4
     - 2
     - none
     - 526, 844, 362, -
     - 208.3
     - 0.22, -, 0.28, 0.19, -
   * - a1
     - 2.4 / 0.15
     - 1
     - 1.2
     - 37
     - 624, 983, 473, 572
     - 261.7
     - 0.42, 0.53, 0.47, 0.35, 0.46
   * - b1
     - 2.4 / 0.15
     - 1
     - 1.2
     - 5
     - 578, 995, 417, 551
     - 233.9
     - 0.36, 0.50, 0.49, 0.27, 0.38
   * - c1
     - 2.4 / 0.15
     - 1
     - 2
     - 5
     - 595, 1022, 432, 560
     - 250.9
     - 0.36, 0.49, 0.49, 0.27, 0.37
   * - c2
     - 1.6 / 0.25
     - 1
     - 1.2
     - 5
     - 577, 893, 407, 570
     - 226.1
     - 0.38, 0.52, 0.52, 0.29, 0.41
   * - c3
     - 4 / 0.25
     - 1
     - 2
     - 5
     - 561, 888, 392, 564
     - 230.1
     - 0.30, 0.41, 0.38, 0.23, 0.34
   * - c4
     - 1.2 / 0.35
     - 1
     - 1.2
     - 5
     - 611, 920, 433, 602
     - 244.3
     - 0.38, 0.53, 0.53, 0.29, 0.43
   * - c5
     - 2 / 0.2
     - 1
     - 1.2
     - 5
     - 568, 902, 402, 558
     - 223.3
     - 0.37, 0.51, 0.50, 0.28, 0.40
   * - c6
     - 1.6 / 0.25
     - 1
     - 2
     - 5
     - 595, 917, 424, 582
     - 244.9
     - 0.37, 0.51, 0.52, 0.28, 0.40
   * - c7
     - 1.6 / 0.25
     - 2
     - 1.2
     - 5
     - 562, 845, 399, 564
     - 218.5
     - 0.32, 0.42, 0.44, 0.26, 0.36
   * - d1
     - 1.6 / 0.25
     - 2
     - 0.8
     - 5
     - 555, 839, 393, 562
     - 210.8
     - 0.32, 0.43, 0.44, 0.26, 0.39
   * - d2
     - 1.6 / 0.25
     - 2
     - 1.2
     - 20
     - 587, 869, 426, 579
     - 233.4
     - 0.39, 0.48, 0.45, 0.34, 0.44
   * - d3
     - 1.6 / 0.25
     - 2
     - 1.2
     - 40
     - 608, 891, 451, 590
     - 246.8
     - 0.43, 0.52, 0.45, 0.38, 0.49
   * - d4
     - 1.6 / 0.25
     - 3
     - 1.2
     - 20
     - 583, 862, 423, 578
     - 231.3
     - 0.38, 0.45, 0.42, 0.34, 0.43
   * - e1
     - 1.6 / 0.2
     - 2
     - 0.8
     - 30
     - 595, 888, 440, 572
     - 236.6
     - 0.43, 0.52, 0.46, 0.37, 0.48
   * - f1
     - 2 / 0.25
     - 2
     - 0.8
     - 30
     - 583, 872, 427, 576
     - 229.0
     - 0.40, 0.49, 0.43, 0.34, 0.46
   * - f2
     - 1.6 / 0.25
     - 2
     - 0.6
     - 30
     - 589, 874, 432, 580
     - 230.4
     - 0.42, 0.51, 0.45, 0.36, 0.50
   * - f3
     - 1.6 / 0.25
     - 2
     - 0.8
     - 24
     - 585, 868, 425, 578
     - 229.3
     - 0.41, 0.50, 0.45, 0.35, 0.47
   * - e2, adopted
     - 1.6 / 0.25
     - 2
     - 0.8
     - 30
     - 592, 875, 434, 581
     - 233.6
     - 0.42, 0.51, 0.45, 0.36, 0.48

Adopted core
------------

Attempt e2 was adopted on the schematic, and the drawn core later took rhigh for its rppd (section
"Drawn and extracted"). On the schematic it meets the fast and slow_cold floors, the slow floor and the 1.2 mV row at
every corner, and it stays within 1000 ps everywhere. It misses the typ floor (0.42 against 0.45 mV)
and the 850 ps line at slow_cold (875 ps). Attempt d1 is the other end of the trade. It holds 839 ps
but gives only 0.26 mV at fast and 0.32 mV at typ. Attempts f1 to f3, run after e2, lie on the same
line and do not improve on it.

The word change settles well inside its row, since the gate RC is far shorter than 2 ns and the shared
resistors are gone. From ``signoff sim signoff/dapple_trip.toml word_change --corner slow_cold
--schematic`` the residue is 0.054 mV, and from ``signoff sim build/crossings.toml word_change --corner
fast_passives_slow,slow_passives_fast --schematic`` it is 0.008 and 0.003 mV (0.25 and 0.12 mV before).
The input select still meets its rows at slow_cold (``signoff sim signoff/dapple_trip.toml switch
--corner slow_cold --schematic``): 1.45 kOhm on its worst path and a leakage shift of 0.0 mV. The
divider bench at slow_cold meets its three rows too (8.0 uA, 4.46 % and -0.008 mV).

Each gate rppd is about 15 kOhm at typ (260 Ohm a square, 234 to 286 across the corners).
On the delay bench at every corner (``signoff sim signoff/dapple_trip.toml delay --corner
typ,slow,slow_cold,fast --schematic -j 3``) the gate coupling does not lower the gain. The gain at
commit, the peak gain and the lag from peak to split read as follows, against the core before.

.. list-table::
   :header-rows: 1

   * - Corner
     - Delay (ps)
     - gain_commit
     - gain_peak
     - peak_lag_ps
     - Before: gain_commit, gain_peak, peak_lag_ps
   * - typ
     - 591.8
     - 6.60
     - 7.57
     - 86
     - 2.58, 6.84, 148
   * - slow
     - 860.0
     - 2.23
     - 6.65
     - 174
     - not run
   * - slow_cold
     - 875.1
     - 11.31
     - 13.27
     - -55
     - 6.37, 9.97, 138
   * - fast
     - 433.6
     - 7.48
     - 7.77
     - 41
     - 6.38, 7.32, 91
   * - fast, 125 C, 1.08 V
     - 580.7
     - 0.66
     - 4.71
     - 145
     - 0.08, 4.49, 216

A negative lag at slow_cold means that the latch pair splits before the first stage's differential
peaks. The core draws 233.6 uW at typ against 208.3 uW before.

The model bench on the schematic (``signoff sim signoff/dapple_trip.toml model --corner typ
--schematic -j 3`` and the same at fast) gives these figures, samples 1 and 2 in each cell. The
resistors and the new units change the fixed-seed mismatch draws, so these are other devices than
those of the earlier notes.

.. list-table::
   :header-rows: 1

   * - Corner
     - sigma_unit (mV)
     - sigma_L (mV)
     - sigma_n (mV)
     - Residual (mV)
     - Residual max (mV)
     - Unresolved
   * - typ
     - 6.02, 5.81
     - 1.96, 1.75
     - 0.46, 0.45
     - 0.22, 0.19
     - 1.92, 1.12
     - 1, 0
   * - fast
     - 6.02, 5.81
     - 2.01, 1.66
     - 0.39, 0.38
     - 0.22, 0.27
     - 1.99, 2.98
     - 1, 1

The residual row holds with margin at both corners and samples, and sigma_unit sits in its 5.5 to
7 mV range. The latch-stage row (1.5 mV) is missed by both samples, as it was before this change, and
one instance is left unresolved in three of the four runs. The uncalibrated offset sigma is 4.9 to
5.2 mV.

Drawn and extracted
-------------------

Drawn as attempt e2, with two rows of 30 um rppd bands, the core grew from 41 um to 92 um tall. The
extraction then put 56 fF of wiring on the tail, 56 fF on clkc and 24 fF on each of dip and din (21,
24 and 12.5 fF on the core before), and the delay bench read 1091 ps at slow_cold and 733 ps at typ, with
the core drawing 330 uW at typ (``signoff sim signoff/dapple_trip.toml delay noise --corner
typ,slow,slow_cold,fast -j 3``, extracted).

The gate resistors are now rhigh (about 1360 Ohm a square), whose band is a few um tall, and the core is
back to about 40 um. To find what the rest of the extraction's slowdown came from, we removed the
wiring capacitors of one group of nets at a time from the extracted netlist of the first rhigh core
(0.5 um by 4.2 um) and ran the delay bench's deck at slow_cold with plain ngspice. The changes in the
last three rows were made in the same netlist before they went into the schematic and the layout.

.. list-table::
   :header-rows: 1

   * - Extracted netlist at slow_cold
     - Delay (ps)
     - Core power (uW)
   * - as extracted
     - 1027
     - 253
   * - without the wiring on dip and din
     - 929
     - 212
   * - without the wiring on clkc
     - 962
     - 221
   * - without the wiring on the tail
     - 972
     - 230
   * - without the wiring on inp and inn, or on the gates
     - 1018, 1024
     - 249, 252
   * - without any wiring
     - 876
     - 189
   * - clkc driver twice as wide
     - 988
     - 247
   * - and a 16 um tail switch
     - 978
     - 245
   * - and units of 2 um by 0.2 um
     - 993
     - 255
   * - 16 um tail with the rhigh 3.4 um long
     - 966
     - 241

The small units carry 40 % of the old units' current, so the same wiring on dip and din costs them
2.5 times the time. The adopted core has the clkc driver doubled in ``dt_clock_buffer``, a 16 um tail in
eight fingers, and rhigh gate resistors whose length sets the trade between the fast corner's dither and
the slow_cold delay on the extraction. rhigh's negative temperature coefficient lengthens the gate's time
constant at slow_cold (20 kOhm against 14 kOhm at typ for 4.2 um). The first two rows below are on the
first routing, the others after dip and din were re-routed and the latch tail's clock was given a weak
last stage (failure note "Latch-stage offset above its budget"):

.. list-table::
   :header-rows: 1

   * - rhigh length
     - Delay slow_cold (ps)
     - Noise fast (mV)
     - Noise slow_cold (mV)
     - Noise typ (mV)
   * - 3.8 um, first routing
     - 974
     - 0.348
     - 0.452
     - 0.399
   * - 4.0 um, first routing
     - 978
     - 0.352
     - 0.453
     - not run
   * - 4.0 um, re-routed, weak clkl stage
     - 984
     - 0.349
     - 0.446
     - 0.397
   * - 4.2 um, re-routed, weak clkl stage (adopted)
     - 986
     - 0.353
     - 0.447
     - 0.401
   * - 4.6 um, re-routed, weak clkl stage
     - 991
     - 0.359
     - 0.449
     - not run

All are from ``signoff sim signoff/dapple_trip.toml delay noise`` on the extracted core, the adopted row
from the sign-off run at commit 798719b. The weak clkl stage lets the first stage integrate longer, which
averages more of the gate noise, so it cost a little dither that the 4.2 um resistor gives back. The
adopted core meets the fast floor (0.35 mV) by 0.003 mV and misses the typ floor (0.45 mV) and the 950 ps
line at slow_cold.

Still open
----------

- The typ floor (0.45 mV) is missed at 0.401 mV on the extracted core, and the 950 ps line at slow_cold
  at 986 ps. Every change that adds dither slows the slow_cold integration, because the gate behind its
  resistor follows the tail's fall at the clkc edge and the drain's fall through Cgd.
- The integration line at slow_cold (250 ps) is missed by the extracted core at 325.7 ps, for the same
  reason.
- The figures of the adopted core at every corner and sample are in the datasheet, from the run that it
  names.
