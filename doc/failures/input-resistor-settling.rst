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

At the crossings of ``make crossings`` the residue was 0.25 mV with fast devices and slow passives and
0.12 mV the other way round, over the 0.1 mV line. A smaller resistor traded it against the dither.

Fixed by removing the input resistors. The dither now comes from a resistor on each unit's own gate,
whose node is a few fF, so its time constant is far shorter than the 2 ns before the next edge (failure
note "Unit gate dither against the slow_cold delay"). The crossings are now rows of their own
configuration, ``signoff/dt_crossings.toml``, and read 0.001 and 0.031 mV on the extracted core
(``signoff run signoff/dt_crossings.toml`` at commit 798719b).
