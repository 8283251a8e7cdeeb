Gate switch mismatch under kickback
===================================

The fixed offset of the comparator (V_L) was measured with the eight units and their drain switches
mismatch-free and everything else drawn from the kit's mismatch models, on a ramp read at the first
high outp, 6 to 8 seeds at typical. With the latch stage also mismatch-free it was still 2.9 mV sigma,
and 0.45 mV once the gate switches were four times wider.

Cause: each decision kicks the unit gates through Cgs and Cgd, and the gate switch restores them. A
switch's on-resistance mismatch then gives each unit a different gate voltage during integration.

Fix, in part: the gate switches are 1 um and 2 um, a compromise with the charge that they pump on a word
change. The latch stage, which dominates V_L, is still open.

Second round
------------

The sensitivities of the latch-offset probe (failure note "Latch-stage offset above its budget") put one
gate switch NMOS at 0.055 to 0.075 mV of offset per mV of its threshold with 1 um to 2 um switches, and
doubling the switches did not lower that. The gate kick comes from the tail node, which floats up to
about 0.3 V during precharge and drops to 20 mV at the clkc edge, pulling every unit gate down through
its gate-source capacitance (failure note "Integration at slow_cold above its budget line").

The gate switches are now 4 um (NMOS) and 4.8 um (PMOS), which gives 0.04 mV per mV, or 0.43 mV of
sigma_L with every switch counted. The widths are nearly equal so that the two channel charges cancel at
0.6 V. With a 0.6 V source and a unit gate behind the switch, the charge left on the source at turn-off
crossed zero near a PMOS width of 1.0 times the NMOS at typical and fast and 1.4 times at slow_cold,
against six times more charge than that at the old ratio of two.
