Noise fixture overstated noise behind a pole at the input
=========================================================

With resistors between the pins and the gate switches, the noise fixture read 0.47 mV at fast and typ
for a core whose unit gates saw about 0.22 and 0.27 mV (failure note on the residual offset sigma, attempt
1). Without the resistors, the slow_cold estimate was 0.45 mV.

Cause: the fixture took ngspice's input-referred spectrum, which divides the output noise by the whole gain
at each frequency. Above the pole of the input resistance with the unit gates that gain falls, so the
division credited the resistors with their full 4kTR up to 1/(2 T_int) and raised the first stage's own
noise there as well. The rail is a slow signal, and noise that the pole filters never reaches the
decision. At slow_cold the gate switches' own resistance made such a pole inside the band even without the
resistors.

Fix: the fixture also runs an ac analysis of the unit gates' response to the input (unit 0's gate less
unit 4's), and ``benches/noise.py`` multiplies the input-referred spectrum by it before integrating. That
refers the first stage's noise through the first stage alone and keeps the input network's filtering. On
the core without resistors the estimate moved from 0.19 to 0.18 mV at typ, stayed at 0.14 mV at fast and
fell from 0.45 to 0.30 mV at slow_cold (``signoff sim`` of the noise bench, extracted). The known-answer
tests now check that a 200 Ohm resistor adds its 4kTR as the gates see it, within 5 %, and that a
20 kOhm resistor, whose pole lies inside the band, adds well under its unfiltered 4kTR.
