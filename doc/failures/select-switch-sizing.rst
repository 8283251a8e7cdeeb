Input select switches at slow_cold and hot
==========================================

The first sizing of each select gate, NMOS and PMOS of 80 um with the PMOS wells on vdd, gave 1.90 kOhm at
slow_cold but put about 0.8 pF on each divider node, so the ramp lag reached 0.43 to 0.50 mV. At 125 C the
n-well junction leakage lifted vdiv by 0.5 mV. A single 20 um PMOS finger gave 25 kOhm where two 10 um
fingers gave 3.4 kOhm, because the model loses drive above about 15 um a finger.

Fix: every PMOS well sits on its path midpoint, which stays within a few mV of both terminals, and fingers
stay at 10 um. Each path is NMOS 10 um and PMOS 60 um in six fingers, 1.45 kOhm at slow_cold, with less
than half the gate area.

The always-on vrefn path first had its gates on the ideal rails, while the vdiv and vcalp paths hang on
the cal inverters. During each decision's kick calb and calh move by about 3 mV, so the two pins of the
comparator split for the first 100 ps of the integration (failure note "Normal-mode offset differs from
calibration-mode offset"). The vrefn path now takes onh and onl from copies of those inverters, with
copies of every other gate that calb and calh drive, and the switch bench still gives 1.45 kOhm at
slow_cold.
