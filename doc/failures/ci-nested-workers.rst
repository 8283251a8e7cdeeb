Sign-off run time doubled by nested ngspice workers
===================================================

The clean-clone CI runs at be30256 and 99bba03 took 3367 s and more than an hour, and the landing of the
comparator's layout took 4120 s, against an aim of 30 minutes. Their longest trip run took 1744 s, and the
agree and paths benches ran past 30-minute time-outs.

Cause: signoff keeps the machine's cores busy with bench runs, and the agree, agree_planted and paths runs
each started four more ngspice workers of their own. With nine such runs among the eight trip runs the
machine carried up to about 30 ngspice processes on 8 cores. Every run then took several times its own
CPU time. The dither bench, for example, took 1078 s in the run at be30256 and takes 208 s at typical on a
machine with four other runs.

Fix:

- The agree bench reads the planted 0.137 mV in its own ramps, as two more sections of its first runs, so
  the agree_planted bench is gone.
- The agree bench starts two workers and the paths bench three, which keeps one agree run at about 8
  minutes (821 core-seconds at typical with one worker, plus two planted sections) and one paths corner at
  about 5 minutes (550 to 600 core-seconds).
- The model bench runs the unit Monte Carlo and the latch-stage probe at each corner and sample, so their
  own benches are gone, and it reads the probe's first two passes only.

Times of single runs on this machine with four to six other ngspice runs beside them, before the changes
above: trip at typical 512 s, trip at slow_cold with the extracted comparator 672 s (the 12-minute line is
720 s), agree at typical with one worker 973 s, paths at typical with one worker 721 s, latch-offset probe
218 s, dither 208 s, unit Monte Carlo 27 s.

The clean-clone CI run at cbf0bf5, with the changes above and the model bench, took 1962 s. Its longest run
was agree at 864 s: with two workers each pass took two waves of runs, and the bench only starts after the
model and trip runs have had their cores. With eight words a run and three workers, one wave a pass, the
clean-clone CI run at 6a58de3 was slower: agree still took 863 s, the paths bench's longest run went from
631 to 741 s and the spec check from 1626 to 1799 s, because every run waited longer for a core. The agree
bench is back at two workers and six words a run. Not fixed: the whole run stays a few minutes over 30
minutes and agree over the 12-minute line. The sign-off starts agree only once the model and trip runs are
under way, and its single-thread time is about 14 minutes, so a shorter agree run needs fewer cycles, not
more workers.

The clean-clone CI run at 20a691c, with agree at two workers and six words a run again, took 1817 s (spec
1532 s, faults 241 s), and agree's longest run 791 s. The worker count now follows the cores present,
and CI measures CPU time rather than wall time (failure note "CI time on two cores").
