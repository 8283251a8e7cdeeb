Divider lag above its budget line
=================================

The lag of vdiv behind a 10 mV/us rail ramp, referred to the rail, was 0.32 mV at typical and 0.37 to
0.38 mV at slow and slow_cold with the first input select, against the 0.3 mV line of the trip-error
budget. The input short added since brought it to 0.33 mV at typical and 0.39 mV at slow. It is the ramp
rate times 2 Ru times the node capacitance, and at slow both resistance and capacitance rise about 10 %.
Units of 82 um met the line at typical but drew 10.5 uA at fast, over the 10 uA rail current.

Fix: vdiv is compensated. A 1.34 pF cap_cmim from vrail to vdiv and 0.23 pF to ground make
R_top·C_top equal to R_bot·C_bot once the 0.44 pF that the input select and the comparator put on vdiv
is counted, so vdiv follows the rail with no first-order lag. The node then carries 2.0 pF to AC ground,
as vrefn does (1.60 pF of its own), and vcalp carries 1.35 pF because the short joins it to vrefn in
calibration. The divider bench loads the divider with the real select and comparator and reads each
node's time constant from its impedance.

.. list-table::
   :header-rows: 1

   * - Corner
     - lag (mV)
     - tau vdiv (ns)
     - tau spread (%)
   * - typ
     - 0.0015
     - 45.5
     - 3.0
   * - slow
     - -0.012
     - 54.8
     - 3.2
   * - slow_cold
     - -0.015
     - 53.0
     - 3.2
   * - fast
     - 0.012
     - 37.7
     - 2.8

The spread is that of vdiv, vrefn and vcalp (in calibration), each with its load in its own mode. It
is not zero because vrefn and vcalp also see the 1 kOhm of the bench reference. The figures are from
``signoff sim signoff/dapple_trip.toml divider --corner CORNER`` on the schematic.
