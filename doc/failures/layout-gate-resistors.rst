Gate resistors in the unit columns
==================================

Each unit gate now sits behind its own rppd, so layout/dt_comparator.py draws the eight gate resistors
upright in a band between the centre tie and the units, one in the middle of each column at a pitch of
one column, with a dummy resistor at each row end. A substrate tie row between the band and the units
keeps them within the LU.b distance however long RG_L gets. At the provisional sizes (2 um by 0.2 um
units, RG_L of 10 um) the first drawing passed DRC and LVS, so the failures below come from the other
sizes that we drew to check that the script only needs new constants.

* With one-finger units (1.5 um by 0.3 um), DRC found 8 of M1.d, 12 of Act.b and 8 of M1.b, and LVS
  failed. The column took its left edge from the unit alone, so a unit narrower than the switch stack
  let the switches come within 0.21 um of the next column's inverters. A single gate also left the gate
  bar under the Metal1 minimum area, and the tail vias go on the unit's outer strips, which in a
  one-finger unit are its source and its drain, so LVS left tail and the d nets unmatched. The column's
  edge now follows the wider of the unit and the stack, which cleared Act.b and M1.b in a second run,
  and the script refuses any unit that does not have exactly two fingers.
* With 1.5 um NMOS gate switches the script's size check stopped it, but klayout -zz takes a SystemExit
  silently and returns 0, so ``make layout`` would have gone on with the GDS of the run before. The
  check now raises a RuntimeError, which KLayout prints before it exits with 1, and names every size
  that does not fit.
* That check first asked for NMOS gate switches of at least 1.62 um, because the s via's 0.4 um Metal2
  pad had to clear both switch tracks. The s vias on both gate switches now have a flat pad (0.76 um by
  0.2 um) and the tracks run 0.2 um from the switches' edges, so the column takes NMOS gate switches
  down to 1.22 um and PMOS gate switches down to 1.255 um. Drain switches must still be 0.6 um or wider.

The same script with RG_L of 40 um, no input resistors and two-finger 1.5 um by 0.3 um units passed DRC
and LVS, and so did RG_L of 5 um with 1.7 um and 2.0 um gate switches and 0.6 um drain switches, RG_L
of 20 um with 1.25 um and 1.3 um gate switches and 0.6 um drain switches, and 1.2 um by 0.4 um units
behind 1 um by 12 um gate resistors. Each ran against a schematic with those sizes (``signoff run
signoff/dt_comparator.toml --only drc,lvs``), and ``layout/kit_rules.py`` found no broken rule on any
of them.
