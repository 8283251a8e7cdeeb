First DRC findings on the drawn first stage
===========================================

The first run of the kit's deck on layout/dt_comparator.py found three kinds of error, all fixed in the
script.

* pSD.j: the substrate tie below the tail had its pSD 0.27 um from the tail gates, against 0.30 um. The
  tie now sits 0.6 um below the tail's active.
* M2.c1 and M3.c1: the Metal2 lines from the precharge strips, and the Metal3 of the track crossovers,
  ended at their via's centre or edge. They now run 0.05 um past the via.
* M1.b: the via stack on each unit's gate bar had its Metal1 pad upright, 0.145 um from the unit's
  middle strip. The pad now lies along the bar.

Widening the supply rails to 0.4 um later put the bottom row's well-tie rail 0.16 um from the tail's gate
bar over its whole length. The kit's M1.e and our own rule script (layout/kit_rules.py) both reported it,
and the tail moved down 0.1 um.
