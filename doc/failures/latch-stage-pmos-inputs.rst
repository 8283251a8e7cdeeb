Latch stage with PMOS inputs
============================

One trial replaced the NMOS latch inputs by PMOS inputs with their gates on dip and din, in series with
the cross-coupled PMOS, and reset lp and ln with NMOS switches on clkl. The PMOS mismatch coefficient is
about half the NMOS one, and such a stage draws no current until dip and din fall.

It was slower and decided later: 526 ps at typical and 1042 ps at slow_cold, against 407 ps and 695 ps for
the same sizes with NMOS inputs, and the gain at commit fell from 5.2 to 1.3.

Cause: the PMOS inputs only conduct once dip and din are below vdd less the PMOS threshold, and then in
strong inversion, so lp and ln rise together with little differential current. The cross-coupled pair
regenerates only when dip and din have collapsed and the first stage has lost its gain.

Fix: none in this form. The NMOS inputs stay, and the latch stage is made wide instead.
