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
  that does not fit. The column needs NMOS gate switches of at least 1.62 um, PMOS gate switches with
  room for a's contact and the s via above their two tracks, and drain switches of at least 0.6 um.

The same script with RG_L of 40 um, no input resistors and two-finger 1.5 um by 0.3 um units passed DRC
and LVS, and so did RG_L of 5 um with 1.7 um and 2.0 um gate switches and 0.6 um drain switches, each
against a schematic with those sizes (``signoff run signoff/dt_comparator.toml --only drc,lvs``).
