Noise at the fast corner below the dither it should give
========================================================

The calibration's counts need the comparator's own noise as dither, and about 0.5 to 0.7 mV at the fast
corner would resolve them. The first core gave 0.29 mV there. A core with a 12 um by 0.13 um cross-coupled PMOS
gave 0.18 mV at fast and 0.63 mV at slow_cold, and the present core gives 0.14 mV at fast, 0.19 mV at
typical, 0.29 mV at slow and 0.46 mV at slow_cold (noise fixture, schematic).

Cause: the estimate scales roughly as the root of kT over the capacitance on dip and din times the
first stage's gain. The wider drain switches, latch inputs and dummies that bring the latch-stage offset
down add capacitance on dip and din and raise the gain, and the slower latch lengthens T_int, which narrows
the band. The noise falls at every corner. The ratio of slow_cold to fast is 3.2 to 3.5, so even a core
that put slow_cold at the 1.2 mV limit would give only about 0.35 mV at fast.

Not fixed. The model bench should decide with the measured sigma_L, sigma_unit and sigma_n whether the
fast corner still resolves, and the smaller latch-stage offset is what this noise was traded for.

On the extracted core the estimate is 0.14 mV at fast and 0.45 mV at slow_cold (clean-clone CI run on
be30256). The coverage table of the datasheet (section "Unit count and step") puts the unresolved share at
fast at 4 % for COUNT 64 and 14 % for COUNT 4 with the measured latch-stage offset.

The core now has two 1.6 kOhm input resistors, whose thermal noise on the unit gates adds dither, and the
noise fixture refers the first stage's noise through the first stage alone (failure note "Noise fixture
overstated noise behind a pole at the input"). The estimate reads 0.20 mV at fast, 0.23 mV at typ,
0.29 mV at slow and slow_cold (clean-clone CI run at 20a691c), still below the 0.5 to 0.7 mV above. A gate
node near its kT/C caps what a resistor can add. Still open.

Fixed with a resistor on each unit's gate (rhigh, 0.5 um by 4.2 um, about 14 kOhm at typ) in place of the
input resistors. Each gate is a node of a few fF, so its kT/C is large, the eight units' noise is
independent, and kT/C hardly moves with the corner. On the extracted core the estimate reads 0.353 mV at
fast and 0.447 mV at slow_cold (``signoff sim signoff/dapple_trip.toml delay noise --corner slow_cold,fast``
at commit 798719b), which meets the floors of 0.35 mV at the cold corners. The typ floor of 0.45 mV is
still missed (failure note "Unit gate dither against the slow_cold delay").
