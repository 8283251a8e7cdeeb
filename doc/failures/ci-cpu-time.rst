CI time on two cores
====================

The clean-clone CI run at d2fee5f took 2979 s on 8 cores and about 269 CPU-minutes. The project's kind
of machine may have only 2 cores, where the same run needs at least 135 minutes against CI's limit of
120, so nothing would land. Most of the time was in four benches (CPU seconds of all their runs in
that CI run): model 4903 in 9 runs, trip 4212 in 8, paths 2956 in 5 and agree 1835 in 2. The three
planted faults took 670 s, dither 322 s and the word change 241 s.

Cause: nothing had measured CPU time. CI printed wall times from file dates, which count the time a run
waited for a core, so the benches had been shortened against the 30-minute aim on 8 cores rather than
against the CPU that a smaller machine has. Several benches also spent most of their steps where
nothing happens. ngspice lowers its truncation-error factor trtol from 7 to 1 when a circuit holds
XSPICE devices, which took every step of the trip run down with it. A print step of 20 ps or 50 ps set
the largest time step in the agree, paths, dither and probe decks, through the quiet 3 ns of each
4 ns cycle.

Fix: ``.ci/run`` now prints the CPU minutes of the whole run (user plus system time of every child,
from the shell's ``times``) and a table of CPU seconds by configuration and bench. The table comes from
``benches/cpu_times.py``, which samples ``/proc`` every 0.5 s for every process that CI started and
files it by its run folder. The share it misses (processes shorter than a sample, and the last
interval of each) is printed as the difference to the shell's total. Every row, corner, sample, fault
and the sixteen latch-stage copies are kept. The levers below were measured one at a time on one bench
at one corner, on a machine shared with other simulations, so the seconds compare within a line and
not with CI's.

.. list-table::
   :header-rows: 1
   :widths: 22 34 12 12 20

   * - Bench
     - Lever
     - CPU s before
     - CPU s after
     - Figures, adopted or not
   * - trip, typ, nominal
     - largest step 1 ns (it was the 100 ps print step)
     - 1079
     - 1007
     - error_mv 0.3476 to 0.3479, adopted
   * - trip, typ, nominal
     - ``set xtrtol=7``, which undoes ngspice's lower trtol for XSPICE circuits
     - 1079
     - 629
     - error_mv 0.3476 to 0.3368, same word. At slow_cold with both samples the solver then stepped back in time behind Icarus (``time reversal ... in Icarus Shim VPI``) and the bench failed, so not adopted
   * - trip, typ, samples 1 and 2
     - KLU solver
     - 1674
     - 1551
     - error_mv the same within 0.0005 mV. Not adopted, because KLU found a singular matrix in the paths deck at 125 C, and the trip's slow corner was not run with it
   * - trip, typ, nominal
     - ramp from 6.5 mV below 0.9 V instead of 10 mV, past the 6 mV limit, at the same 10 mV/us
     - (with the two above)
     - about 10 % of the run
     - adopted
   * - trip, typ, nominal
     - rail up from the start, reset held 10 cycles instead of 80, ramp 200 ns after cal falls
     - 1079
     - 675
     - inp_unsettled_mv 11.3, because the select kicks inp by about 25 mV when cal falls. Not adopted
   * - trip, typ, nominal
     - rail up from the start and reset held 10 cycles, ramp 760 ns after cal falls
     - 1079
     - 447 (with all the adopted levers)
     - same word and figures, but the power-up case (inp from 0 V when cal rises) is no longer run. Not adopted, so the rail stays at 0 V and reset is held 80 cycles while calibrating
   * - trip, typ, samples 1 and 2
     - the adopted levers together (1 ns largest step, ramp from 6.5 mV below)
     - about 2160 (twice the nominal run)
     - 1674
     - error_mv -0.533 and +1.11 to -0.519 and +1.099 mV, power_uw 217.1 and 221.1 to 219.1 and 222.8, same words 226 and 141
   * - word_change, slow_cold
     - word change at 200 ns instead of 400 ns
     - 157
     - 84
     - residue_mv 0.0363 to 0.0357, adopted
   * - dither, typ
     - print step 100 ps instead of 20 ps
     - 761
     - 632
     - every figure the same, adopted
   * - latch-stage probe, typ, sample 1
     - KLU solver
     - 602
     - 452
     - all 32 50 % points the same, adopted
   * - latch-stage probe, typ, sample 1
     - largest step 200 ps instead of the 50 ps print step
     - 452
     - 357
     - no point moved at typ. At slow, sample 2, one of 32 points moved by one 0.8 mV fine step (sigma_L 1.862 to 1.914 mV). Adopted, since the probe's own resolution is that step
   * - latch-stage probe, typ, sample 1
     - largest step 500 ps
     - 452
     - 347
     - two points moved at typ, not adopted
   * - latch-stage probe, nominal
     - one copy on nominal models, where the sixteen copies are the same circuit
     - 16 copies
     - 1 copy
     - the same 50 % points by construction, adopted
   * - latch-stage probe
     - each run stops at its last decision instead of 1 ns after the next edge
     - 
     - about 1.3 % less
     - same points, adopted
   * - latch-stage probe
     - fewer cycles (narrower coarse span, smaller margins)
     - 
     - 
     - not tried on the simulator: a span set from the spread moves staircases as often as it saves cycles, and smaller margins change the fine grid
   * - unit Monte Carlo, typ
     - KLU solver
     - 53.3
     - 24.9
     - unit_sigma_mv the same to seven digits, adopted
   * - delay fit, typ
     - KLU solver
     - 123.3
     - 110.2
     - delays the same at both samples, up to 0.11 ps on nominal models, adopted
   * - delay fit, typ
     - largest step 100 ps
     - 110.2
     - 88.5
     - delays moved by up to 7 ps, not adopted
   * - integration point
     - KLU solver
     - 9.1
     - 8.9
     - not adopted
   * - model population
     - one continuous clock assignment for all instances
     - 48.8
     - 45.9
     - same figures, adopted
   * - paths, typ and the 125 C crossing
     - KLU solver
     - 
     - 
     - singular matrix at 125 C, 1.08 V, not adopted
   * - agree, paths
     - largest step 200 ps instead of the 20 ps print step
     - 537 (trial)
     - 393
     - 50 % points within 0.002 mV, no decision changed, adopted
   * - agree, paths
     - 5 lead-in cycles instead of 10
     - 81 (last pass)
     - 68
     - same decisions, adopted. At 4 the jittery-step test read outside its tolerance
   * - agree
     - eleven words a run instead of six, two runs a pass
     - 
     - 3 % fewer cycles
     - adopted
   * - agree
     - last-pass margin 0.02 mV instead of 0.03 mV
     - 
     - 4 % fewer cycles
     - fails the jittery-step test, not adopted
   * - paths
     - staircase window of 0.7 mV about the core's offset less the rail input, instead of 1.0 mV
     - 
     - 6 % fewer cycles
     - adopted. 0.5 mV biased the pooled read after a moved staircase
   * - agree, typ, sample 1
     - the adopted levers together
     - 1806
     - 1158
     - max_error_mv 0.013 to 0.020, planted_error_mv 0.007, drift_mv 0.49 to 0.48. Every word's offset moved 0.01 to 0.02 mV lower together, which no single lever showed on nominal models
   * - paths, typ
     - the adopted levers together
     - 1250
     - 784
     - path_difference_mv 0.092 to 0.060, within one staircase step (0.06 mV at the rail)

The agree and paths benches take their worker count from the cores present, a quarter of them and at
least one, never more than a pass has runs. That is one worker on 2 cores and two on 8, because signoff
keeps every core busy with other bench runs (see "Sign-off run time doubled by nested ngspice workers").
The figures do not depend on the count or on the order in which runs finish
(``tests/test_agree_workers.py``).

Result of the first attempt
---------------------------

The clean-clone CI run at ad4a5ab, with every adopted lever, took 377.1 CPU-minutes and 3282 s on 8 cores
(datasheet, section "Run time"), so the line of 200 CPU-minutes is missed. Its figures are those of the
sign-off run at 798719b within the changes listed above. The machine of that run is slower than the one
of the run at d2fee5f: the earlier trip deck took 1079 CPU-seconds at typical on it, where that CI run
gave about 526 s a run, and eight copies of the delay deck at once took 9.7 CPU-seconds each against 7 to
9 s for one alone, so the load itself adds little. On one machine the levers cut the trip bench to
about 0.8, the model bench to about 0.55 and the agree and paths benches to about 0.64 of their CPU time.

The trip bench is now the largest part, 8251 of 22478 sampled CPU-seconds. ngspice holds trtol at 1 in
a circuit with d_cosim, and Icarus cannot follow a rejected step, so the trip's step count is set by the
logic co-simulation rather than by the circuit. The next levers are in the trip's cycles: the rail raised
while the channel calibrates, so that only the select's 25 mV kick at the end of calibration has to
settle before the ramp (about 200 of its 730 cycles), and the reset hold at each corner's own source
time constant rather than at slow's. After them come the paths bench's settling, which is ten source
time constants for every staircase, and the latch-stage probe's share of the model bench.
