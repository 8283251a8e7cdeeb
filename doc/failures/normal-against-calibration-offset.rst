Normal-mode offset differs from calibration-mode offset
=======================================================

The paths bench measures the offset of a word through the divider and input select, once in normal mode
(inp from vdiv, inn from vrefn) and once in calibration mode (inputs shorted, on vcalp and vrefn), by the
coarse-to-fine ramp placed in the inp line after the select. In the clean-clone CI run on commit a05e544
(schematic, nominal models) the difference referred to the rail was 2.3 mV at typical, 0.89 mV at slow,
0.26 mV at slow_cold and 5.4 mV at fast, against the 0.3 mV line of the design review.

First cause, in the bench: every word change moved all eight units after one settle cycle, while the
2 Ru and 1 pF sources need about 7 cycles a time constant to shed the word-change charge, and the two
words were read in one run. The bench now gives each word, mode and ramp direction its own run that holds
the first level for 10 source time constants, read from the same deck's ac run. Normal mode is read with
the staircase rising and falling. With the first compensated divider (2 pF on every node) this gave, at
typical, +0.78 mV at the rail in both directions and no hysteresis within the 0.04 mV step, and words
00001111 and 11110000 read alike to the last digit.

Second cause, in the input select: the kick of each decision is about 15 fC on each input, and during the
first 100 ps of the integration the pins split by 2 mV, inp below inn. Feeding the comparator's inp from
the select's inn output flipped the sign, so the select made it. The gates of the vdiv and vcalp paths
sit on calb and calh, which come from 2 um and 4 um inverters and follow part of the kick through the
60 um PMOS channels, while the always-on vrefn path had its gates on the ideal rails. The vrefn path now
gets onh and onl from copies of those inverters, loaded with copies of every other gate on calb and calh.
That brought the split to 0.7 mV and the difference to +0.42 mV rising and +0.36 mV falling.

Third cause, in the divider: the compensation capacitor hangs vdiv on the rail, whose 10 Ohm in the
bench answers the kick, so vdiv still moved twice as far as vrefn in the first 100 ps. With the rail
stiff or the capacitor to ground instead, vdiv and vrefn moved alike. A 0.4 pF differential filter
between the pins (two halves, plates swapped) holds inp - inn while the sources answer, and the divider
was recomputed for the 0.88 pF that vdiv then carries.

The bench also refers the normal-mode point to the channel's own input, 2/3 of the rail pin against the
reference pin. Without that the 88 uV that the divider's 8.8 uA drops across the bench rail's 10 Ohm
read as 0.09 mV of path difference.

Result on the schematic with nominal models and the first channel's comparator (with its wire
estimates), word 00001111, from ``python3 benches/agree.py --paths`` with two workers (one at
slow_cold and at the crossing), run at each corner with signoff's model sections but outside signoff.
Path difference and hysteresis are referred to the rail, the pin differential to the input. The row
now holds at every corner and at the crossing, in both directions.

.. list-table::
   :header-rows: 1

   * - Corner
     - rising (mV)
     - falling (mV)
     - hysteresis (mV)
     - pins before the edge, normal (mV)
   * - typ
     - -0.028
     - -0.028
     - 0.00
     - -0.073
   * - slow
     - -0.091
     - -0.151
     - -0.06
     - -0.062
   * - slow_cold
     - -0.080
     - -0.140
     - -0.06
     - -0.045
   * - fast
     - +0.142
     - +0.142
     - 0.00
     - -0.094
   * - fast, 125 C, 1.08 V
     - +0.131
     - +0.131
     - 0.00
     - -0.104

The mean of inp - inn over a cycle is the DC input (the rail pin's drop) and nothing more, because the
kick is capacitive and returned at precharge. What differs between the modes is how the pins move during
the first 200 ps after the edge, which only the decision sees.
