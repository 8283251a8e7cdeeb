Paths bench run time
====================

The first paths bench used 3052 core-seconds over the four corners in CI, and one agree run took 952 to
1448 s, both single ngspice runs. Each settle of 10 source time constants costs 120 to 190 cycles once the
sources carry about 2.6 pF, and a cycle of the front end and core takes about 1.5 s of one core, so four
coarse-to-fine passes of two words in two modes and two directions would have needed about an hour of one
core at every corner.

Fix: the paths bench first reads each word on the core alone from 100 Ohm, which needs no settle, and
then gives every word, mode and direction one run with a single staircase of 0.04 mV steps over 2 mV
about that point, after its settle. On nominal models every word with four units a side is the same
circuit, and 00001111 and 11110000 read the same to the last digit, so the bench reads one word.
Calibration mode is read rising only, because the short leaves no decision-dependent differential. The
runs of a pass go to parallel ngspice workers, one folder and one thread each, at most four at once, and
each bench prints its own core-seconds.

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - workers
     - wall (s)
     - core-seconds
   * - paths, typ
     - 2
     - 619
     - 895
   * - paths, slow
     - 2
     - 602
     - about 950
   * - paths, slow_cold
     - 1
     - 875
     - 874
   * - paths, fast
     - 2
     - 468
     - 693
   * - paths, fast, 125 C, 1.08 V
     - 1
     - 653
     - 653
   * - agree_planted, typ sample 1
     - 2
     - 182
     - 357
   * - agree, typ sample 1
     - 2
     - 770
     - 1471

The workers are now a quarter of the cores present, and the staircase is 0.7 mV about the core's offset
less the rail input (failure note "CI time on two cores").

With four workers, as the first CI runs had, the three front-end runs of the paths bench go in one wave, so a run takes
the core's passes and one settle and staircase, about 6 minutes at slow.

Every run of the core alone also opens with 10 cycles at its first level. With one run for each planted
section and a single lead cycle, the first decisions after the operating point dithered whatever the
level, and the planted 0.137 mV read back as 0.159 and 0.170 mV. With the lead-in it reads 0.141 and
0.140 mV.
