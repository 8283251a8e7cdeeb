DRC findings on the re-sized unit column
========================================

The first drawing of the re-sized units (4 um by 0.25 um units, 4 um and 4.8 um gate switches, 2 um
drain switches and two local inverters a unit) matched the schematic in LVS at once, but the kit's deck
reported three kinds of error. All were fixed in layout/dt_comparator.py.

* M1.d: the via pads on the lone poly contacts (the two switch phases in the gap between the gate
  switches, and a on the first inverter's gate) were 0.29 x 0.21 um, under the 0.09 um² minimum area.
  These pads are now 0.40 x 0.25 um. The two phase contacts moved 0.06 um further from the devices, and
  the gap grew from 1.1 to 1.2 um so that the two Metal2 lines in it keep their spacing.
* M1.b: the dip via on each drain switch sat 0.005 um above the ends of the unit's strips, because the
  narrower 0.25 um unit puts its outer strip almost under the switch's dip strip. The dip track now runs
  0.34 um above the unit instead of 0.15 um.
* Cnt.c: the well-tie contact rows filled their active to the edge at both ends of the longer rows. The
  contact rows now start 0.07 um inside the active's ends.

Extraction then showed 4.9 fF from clkc into each of inp and inn, from the clkc trunk running beside the
inp and inn trunks. The vdd trunk now lies between them, which leaves 0.34 fF. The integration bench at
slow_cold went from 150 ps to 158 ps with this change. We read this as the clkc edge having lifted inp
and inn through the bench's 1 kOhm sources, against the unit gates' sag. A common kick on both inputs is
no way to speed the stage up, so the shield stays.
