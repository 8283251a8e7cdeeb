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
right half, and each pair of tracks crosses over at the array centre. The layout is then symmetric about
its vertical axis under that exchange, apart from the crossovers. The extraction gives 12.09 fF on dip
against 12.10 fF on din, and 2.35 fF from dip and din into inp against 2.31 fF into inn. The integration
bench decides both polarities correctly at 1 mV (133 ps at typical, 204 ps at slow_cold, extracted).
