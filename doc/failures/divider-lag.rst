Divider lag above its budget line
=================================

The lag of vdiv behind a 10 mV/us rail ramp, referred to the rail, was 0.32 mV at typical and 0.37 to
0.38 mV at slow and slow_cold with the first input select, against the 0.3 mV line of the trip-error
budget. The input short added since brought it to 0.33 mV at typical and 0.39 mV at slow. It is the ramp
rate times 2 Ru times the node capacitance, and at slow both resistance and capacitance rise about 10 %.
Units of 82 um met the line at typical but drew 10.5 uA at fast, over the 10 uA rail current.

Fix: vdiv is compensated. A 1.76 pF cap_cmim from vrail to vdiv makes R_top·C_top equal to
R_bot·C_bot, where C_bot is the 0.88 pF that the input select and the comparator put on vdiv, the
select's differential filter included, so vdiv needs no capacitor of its own to ground and follows the
rail with no first-order lag. vdiv and vrefn then carry the same 2.63 pF to AC ground (1.79 pF of it on
vrefn's own capacitor), and vcalp carries 2.23 pF, so that in calibration, where the short joins it to
vrefn, the pair keeps the same time constant through the 1 kOhm of the reference. The divider bench
loads the divider with the real select and comparator and reads each node's time constant from its
impedance.

.. list-table::
   :header-rows: 1

   * - Corner
     - lag (mV)
     - tau vdiv (ns)
     - tau spread (%)
     - rail current (uA)
   * - typ
     - 0.003
     - 60.1
     - 4.3
     - 8.76
   * - slow
     - -0.011
     - 72.7
     - 4.5
     - 7.81
   * - slow_cold
     - -0.014
     - 70.4
     - 4.5
     - 8.04
   * - fast
     - 0.014
     - 49.4
     - 4.2
     - 9.82
   * - fast, 125 C, 1.08 V
     - 0.014
     - 50.9
     - 4.1
     - 9.54

The spread is that of vdiv, vrefn and vcalp (in calibration), each with its load in its own mode. It
is not zero because vrefn and vcalp also see the 1 kOhm of the bench reference, vrefn once and the
joined pair twice. The figures are from ``signoff sim signoff/dapple_trip.toml divider --corner
CORNER`` on the schematic (``--at temp=125 --at vdd=1.08`` for the crossing). A first compensated
divider with 2.0 pF on every node met the lag just as well, and the differential filter added at the
select's pins later raised the load on vdiv.
