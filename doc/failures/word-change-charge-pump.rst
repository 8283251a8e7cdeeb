Word changes pumped a differential into the inputs
==================================================

With the gate switches widened to 2 um and 4 um, both trip runs at typical tripped at -6.8 mV. In
calibration, inp sat 4 to 7 mV below inn on average, where both should be on the reference. A bench with
the comparator on two 23 kOhm, 1 pF sources and the words stepping as in calibration gave -5.2 mV with
the wide switches and -0.45 mV with 0.5 um and 1 um switches. With the switch drives aligned (a second
inverter for the true phase) it gave +6.3 mV and +4.5 mV, so the sign follows the switching order.

Cause: each word change moves channel charge of the gate switches from one input to the other through the
unit's gate node. The 23 kOhm sources hold that as a differential for about 28 ns, and a word changes
every 16 ns, so the calibration measures the comparator against a false input.

Fix: ``dt_input_select`` shorts inp and inn while cal is high, which is what the counts should see in any
case. The gate switches went back to 1 um and 2 um. Both trip runs at typical then gave +0.08 mV and
+1.52 mV.

With the short kept, the paths bench reads the calibration-mode offset within 0.03 mV (at the rail) of
the normal-mode offset at typical, once the vrefn path's gate drive and the pins' differential filter
are in (failure note "Normal-mode offset differs from calibration-mode offset"), so the short stays.
