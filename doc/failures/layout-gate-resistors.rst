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

Coupling on dip and din
-----------------------

The capacitance-only extraction of the drawn core showed that the dip and din wiring set much of the
latch stage's input-referred offset. The two drain switch tracks ran side by side on Metal2 across
both rows, with the tail track below them and the NMOS gate switches' inpr and innr track above them,
and the dip and din trunks ran beside the tail trunk at 0.3 um over most of their length.

The high drain switch track is now on Metal4, so in each half one of the pair is on Metal2 and the
other on Metal4. A stack of 0.3 um by 0.5 um pads takes each unit's din (or dip) strip up to it, and
the crossover at the centre climbs the Metal2 net to Metal4 and drops the Metal4 net to Metal2, on
opposite sides in the two rows. The Metal4 track stops at the outer unit, and so do the gate switch
tracks that meet no trunk. The drain switch stands 1 um higher, and a vss shield on Metal2, tied to
the dummies' top bars, runs between the tail track and the low track. The dip trunk keeps a free
track between itself and the tail trunk, and the slot of the inp column, which is empty without the
input resistors, is no longer kept, so the width
stays 28.20 um while the height grows from 40.38 um to 42.38 um. The inpr track of the NMOS gate
switches starts 0.5 um into the switch, so the script now takes NMOS gate switches down to 1.52 um.

The couplings below are the sums of the ``Cw`` lines of ``signoff extract signoff/dt_comparator.toml
dt_comparator`` (extracted, capacitance only), before and after the change. The totals are the sums
of all ``Cw`` lines on each net.

==================  ========  ========
Coupling            Before    After
==================  ========  ========
dip to din          3.41 fF   0.68 fF
dip to tail         3.86 fF   1.09 fF
dip to inn          1.94 fF   0.19 fF
dip to inp          0.70 fF   1.12 fF
dip to clkc         0.83 fF   0.83 fF
dip to vss          2.14 fF   4.04 fF
total on dip        14.99 fF  10.55 fF
==================  ========  ========

The figures of din are the mirror images (din to tail, din to inp, and so on) and agree with those
of dip to 0.01 fF. Note that dip to inp, the coupling to the same side's input, grew from 0.70 fF to
1.12 fF, and we have not yet traced which wiring carries it. The integration row of
``signoff run signoff/dt_comparator.toml`` (extracted, slow_cold) went from 331.4 ps to 323.0 ps, still
above its 250 ps line. DRC and LVS pass, ``make kit-rules`` reports no broken rule, and the fault
``tests/faults/exchanged_half_contacts.patch`` is still caught by LVS.
