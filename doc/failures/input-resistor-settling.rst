Input resistors too slow for a word change
==========================================

The first input resistors were 0.5 um by 3.5 um (1.9 kOhm at typ). In the signoff run of that core
(commit 7fa8f1f, extracted) the word-change residue at slow_cold read 0.106 mV against its 0.1 mV row, and
the dither bench's disagreement with a noiseless comparator read 0.0234 against 0.02. Before the
resistors the residue was 0.039 mV. ``make crossings`` gave 0.47 mV with fast devices and slow passives.

Cause: after a word change each unit gate recharges to its new side through the resistor and its gate
switch, and the node's time constant with about 0.2 pF was 0.4 ns or more, against the 2 ns from the word
change to the next decision. The same slow node carries some of one decision's kick into the next, which
the dither bench sees as decisions that a noiseless comparator would not make.

Fix: 0.5 um by 3 um (1.6 kOhm). The residue at slow_cold reads 0.049 mV and the disagreement 0.0156
(``signoff sim`` of the word_change bench at slow_cold and the dither bench at typical on the drawn core).
The noise that dithers the counts falls by less than 2 %, because the gate node stays near its kT/C.

Still open: at the crossings of ``make crossings`` the residue is 0.25 mV with fast devices and slow
passives and 0.12 mV the other way round, over the 0.1 mV line. It is listed in ``signoff/pending``. A
smaller resistor trades it against the dither, and an earlier word change would need a change to the
logic's timing, which the trip bench's calibration relies on.
