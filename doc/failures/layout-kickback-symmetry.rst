Drawn first stage decided the wrong way at 1 mV
===============================================

The first drawn dt_comparator passed DRC and LVS, but in the integration bench at typical it let din fall
first at +1 mV as well as at -1 mV. With 1 Ohm sources in place of the bench's 1 kOhm it decided both
inputs correctly, so the error came from kickback into inp and inn through the source resistance.

Both rows were the same cell, so din's Metal2 track lay next to an inp track in every unit, and the dip
trunk ran beside the inp trunk. When dip and din fall together during integration, inp picked up
0.25 fF more of that common-mode swing than inn (3.66 fF against 3.41 fF), which acts like an offset of
about 1.4 mV. The total load on dip and din differed by 1.5 fF as well.

Exchanging dip and din, and inp and inn, in the bottom row balanced the dip and din totals, but left
0.12 fF, because the two rows see different neighbours (the tail and its clkc line below, the precharge
above).

Fix: each row is now mirrored left to right with dip and din, inp and inn, and a and ab exchanged in the
right half, and each pair of tracks crosses over at the array centre. One net of a pair hops over the
other on Metal3 there, and the two rows hop opposite nets, so the layout is symmetric under that exchange.
The dip track was also moved below the drain switches, a micron from the din track, which cut the
coupling between them from 4.3 fF to 1.9 fF. The extraction now gives 10.74 fF on both dip and din,
1.61 fF from dip into inn and from din into inp, and 0.73 fF from dip into inp and from din into inn.
The integration bench decides both polarities correctly at 1 mV (135 ps at typical, 207 ps at slow_cold,
extracted).
