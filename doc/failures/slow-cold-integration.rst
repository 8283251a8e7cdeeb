Integration at slow_cold above its budget line (open)
=====================================================

The noise fixture's integration time T_int, from clkc rising until the latch pair has split by 10 % of
vdd, must stay below 250 ps at slow_cold. The first core took 369 ps. A core with its cross-coupled PMOS
at 12 um by 0.13 um took 291 ps, and the present core, whose PMOS are 24 um by 0.26 um to cut their
length mismatch (failure note "Latch-stage offset above its budget"), takes 456 ps.

Unit W/L, the clock buffer and the tail were each tried on their own, on the cores of the time, and only
the fingering of the latch's wide PMOS shortened T_int at slow_cold by more than a few picoseconds:

.. list-table::
   :header-rows: 1

   * - Change from the core of the time
     - T_int at slow_cold
   * - units 4 um by 0.25 um instead of 2 um by 0.5 um
     - 372 to 340 ps
   * - units 5 um by 0.2 um, tail 12 um
     - 344 to 340 ps
   * - clkc inverters three times wider, tail 16 um
     - 344 to 341 ps
   * - gate switches 4 um and 4.8 um, or 8 um and 9.6 um
     - 344 to 345 or 367 ps
   * - latch tail and cross-coupled PMOS in fingers of 8 um or less
     - 345 to 288 ps

What was seen: during precharge the tail node floats up to about 0.3 V through the units. When clkc rises
it falls to 20 mV, and the step couples through each unit's gate-source capacitance into its gate, which
sags from 0.60 V to 0.52 V at slow_cold and recovers through the gate switch over the whole integration.
At slow_cold the units are in weak inversion, so the sag costs them most of their current. The same sag
makes the gate switches' mismatch matter (failure note "Gate switch mismatch under kickback").

Not fixed. Candidate fixes are a clkc-driven compensation capacitor on each unit gate, or moving the
clocked switch from the common source to the drains so that the sources stay at ground.

The drawn block's own row measures integration differently: from the clkc edge until the first of dip and
din reaches the level at which the latch stage commits (``benches/integration.sp``). On the extracted core
that is 185 ps at slow_cold, within the 250 ps line (``signoff run signoff/dt_comparator.toml``). T_int of
the noise fixture also counts the latch stage's own regeneration up to a split of 10 % of vdd, and it sets
the noise band only, so it stays here as a figure, not a row.
