Trip bench run time
===================

The first trip deck took 32 s for 100 ns, about 18 minutes for the whole run. The print step of 2 ps
had capped ngspice's largest time step, and a tolerance of 1e-4 doubled the steps again.

Fix: the trip bench prints every 100 ps, runs at reltol 1e-3 and stops at the first high outp on the
ramp. A run at typical now takes about 8 minutes of one core.

Longer lead-in (open against the 12-minute line)
------------------------------------------------

The ramp now starts 750 ns after the rail is set, ten time constants of the loaded vdiv node at slow, and
10 mV below the rail's nominal level, so a run simulates about 3.4 us. A timed run at slow_cold with
the drawn comparator extracted (before the re-sizing, 600 ns lead-in, on a machine shared with other
simulations) took 13.2 minutes for one sample, over the 12-minute line for a single run. Coarser print
steps (400 ps), a looser reltol (2e-3) and trap integration each gained 20 % at most in a 400 ns trial,
because the clock edges, not the step limit, set the time points. The line is not met, and the run time
of every trip run is printed by CI.

A time step too small stopped the extracted comparator at slow_cold during reset. The deck now sets
rshunt=1e12, which the same trial ran through.

The trial above missed the real cause. ngspice lowers trtol from 7 to 1 in a circuit with XSPICE
devices, which d_cosim and its bridges are, and that shortens every step. Setting it back to 7 took a run
to about 40 % of its CPU time at typical, but at slow_cold the solver then rejected steps that Icarus had
already taken (``time reversal ... in Icarus Shim VPI``), so trtol stays at 1. The deck allows a 1 ns
largest step and starts the ramp 6.5 mV below 0.9 V, which takes a run to about 0.8 of its CPU time with
the same calibrated words (failure note "CI time on two cores").
