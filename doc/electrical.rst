.. Written by benches/datasheet_table.py from the values.csv of the run named below; edit that script.

Electrical characteristics
~~~~~~~~~~~~~~~~~~~~~~~~~~

Every row of the sign-off configuration, from the clean-clone CI run at commit ad4a5ab (``.ci/run``). A cell lists the figure of each
mismatch sample at that corner, and an empty cell is a corner that the row does not run. Each row says
what was simulated: the model, the extracted comparator with the other blocks as schematics
(transistors), or a block's schematic.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - typ
     - slow
     - slow_cold
     - fast
   * - Residual input offset sigma after calibration, 200 fixed-seed model instances (model)
     - at most 1 mV
     - 0.213, 0.819
     - 0.275, 0.211
     - 0.202, 0.177
     - 0.878, 1.03
   * - Residual input offset sigma after calibration, stretch (model)
     - at most 0.5 mV
     - 0.213, 0.819
     - 0.275, 0.211
     - 0.202, 0.177
     - 0.878, 1.03
   * - Input offset sigma before calibration, reported (model), stretch
     - reported
     - 5.59, 5.66
     - 5.87, 5.78
     - 5.31, 5.38
     - 5.66, 5.66
   * - Clock edge to SR latch output at 1 mV differential input (extracted core)
     - at most 1000 ps
     - 643
     - 970
     - 986
     - 462
   * - Clock edge to SR latch output at 1 mV, slow corner, stretch (extracted core)
     - at most 600 ps
     -
     - 970
     - 986
     -
   * - Rail trip-point error referred to the 0.9 V rail after calibration, typical (transistors)
     - within ±4.5 mV
     - -0.519, 1.1
     -
     -
     -
   * - Rail trip-point error referred to the 0.9 V rail after calibration, every corner (transistors)
     - within ±6 mV
     - -0.519, 1.1
     - 1.24, 1.07
     - -1.07, 0.0951
     - -0.525, 0.682
   * - Power at 250 MHz after calibration with the logic idle (transistors)
     - at most 300 uW
     - 219, 223
     -
     -
     -
   * - Input-referred noise, rms, a .noise estimate (extracted core)
     - at most 1.2 mV
     - 0.401
     - 0.463
     - 0.447
     - 0.352
   * - Worst offset difference, model against transistors, eight configurations at one seed
     - at most 0.3 mV
     - 0.0203, 0.0161
     -
     -
     -
   * - Offset drift of the calibrated configuration from 25 C to -40 C and 125 C, reported (transistors), stretch
     - reported
     - 0.48, 0.9
     -
     -
     -
   * - Calibration time at 250 MHz from the end of reset (logic bench around the model)
     - at most 25 us
     - 17.9
     -
     -
     -
   * - Failed checks of the self-checking logic bench around the model
     - at most 0
     - 0
     -
     -
     -
   * - Outputs unknown after reset in Icarus
     - at most 0
     - 0
     -
     -
     -
   * - Worst setup slack of the routed logic, slow and fast corners, 5% derate
     - at least 0 ns
     - 0.083
     -
     -
     -
   * - Worst hold slack of the routed logic, slow and fast corners, 5% derate
     - at least 0 ns
     - 0.121
     -
     -
     -
   * - On-chip variation derate applied in the flow's timing
     - at least 5 %
     - 5
     -
     -
     -
   * - Detailed-route violations of the logic
     - at most 0
     - 0
     -
     -
     -
   * - Error reading back a 0.137 mV series offset by the coarse and fine ramps (comparator extracted)
     - at most 0.02 mV
     - 0.007, 0.003
     -
     -
     -
   * - Offset through the divider in normal mode, staircase rising and falling, less the offset in calibration mode, word 00001111, referred to the rail (comparator extracted)
     - within ±0.3 mV
     - 0.06
     - -0.06
     - -0.12
     - 0.18
   * - Offset through the divider in normal mode, staircase rising and falling, less the offset in calibration mode, word 00001111, fast devices at 125 C and 1.08 V, referred to the rail (comparator extracted) (at temp=125 vdd=1.08)
     - within ±0.3 mV
     -
     -
     -
     - 0.18
   * - Divider ratio sigma over 200 instances a sample, 0.3 mV at the rail (schematic)
     - at most 0.033 %
     - 0.0269, 0.0299
     -
     -
     -
   * - Rail current of the divider (schematic)
     - at most 10 uA
     - 8.76
     - 7.81
     - 8.04
     - 9.82
   * - Spread of the source time constants of vdiv, vcalp and vrefn, each with its load in its own mode (schematic)
     - at most 5 %
     - 4.35
     - 4.45
     - 4.48
     - 4.17
   * - Lag of the divided rail behind a 10 mV/us ramp, referred to the rail (schematic)
     - within ±0.3 mV
     - 0.0111
     - -0.0022
     - -0.00475
     - 0.0212
   * - Worst on-resistance of an input-select path passing 0.55 to 0.65 V (schematic)
     - at most 2 kOhm
     - 0.278
     - 0.443
     - 1.45
     - 0.156
   * - Input shift in calibration with the rail at 0 V against 0.9 V (schematic)
     - within ±0.05 mV
     - 9.28e-11
     - -3.79e-08
     - -1.7e-09
     - -3.3e-11
   * - Unit gate residue of a word change at the next rising edge, every unit changing side (comparator extracted)
     - at most 0.1 mV
     -
     -
     - 0.0357
     -
   * - Share of outp decisions of one held word at its 50 % point with the bench noise source on, 256 decisions (comparator extracted)
     - 0.39 to 0.61
     - 0.602
     -
     -
     -
   * - Share of outp decisions one noise sigma above the 50 % point, 256 decisions (comparator extracted)
     - 0.76 to 0.92
     - 0.891
     -
     -
     -
   * - Share of the 512 decisions that differ from a noiseless comparator fed the same samples (comparator extracted)
     - at most 0.02
     - 0.002
     -
     -
     -
   * - Offset sigma of one input unit with its drain switch, 200 units at the integration operating point, reported (comparator extracted), stretch
     - reported
     - 6.5, 6.91
     -
     -
     -
   * - Clock edge to SR latch output at 1 mV, fast devices at 125 C and 1.08 V (at temp=125 vdd=1.08)
     - at most 1000 ps
     -
     -
     -
     - 642
   * - Input-referred noise, rms, a .noise estimate, fast devices at 125 C and 1.08 V (at temp=125 vdd=1.08)
     - at most 1.2 mV
     -
     -
     -
     - 0.433
   * - Share of 200 batches of 200 instances of the offset equation, at the sample's measured sigmas, whose residual sigma is over 1 mV (model)
     - at most 0.05
     - 0.02, 0.015
     - 0.035, 0.015
     - 0.005, 0.01
     - 0.02, 0.02
   * - Input-referred noise, rms, a .noise estimate, at least the dither that the calibration counts need, cold corners (extracted core)
     - at least 0.35 mV
     -
     -
     - 0.447
     - 0.352
   * - Input-referred noise, rms, a .noise estimate, at least the dither that the calibration counts need, warm corners (extracted core)
     - at least 0.45 mV
     - 0.401
     - 0.463
     -
     -
   * - Instances that end with resolved low, 200 model instances (model)
     - at most 0
     - 0, 1
     - 1, 0
     - 0, 1
     - 2, 2
   * - Latch-stage offset on nominal models, referred to the input, the mean of word 00001111's and its complement's 50 % points (comparator extracted)
     - within ±1 mV
     - 0
     -
     -
     -
   * - Latch-stage offset sigma referred to the input, sixteen copies a sample, each the mean of a word and its complement (comparator extracted)
     - at most 1.5 mV
     - 2.15, 1.73
     -
     -
     - 2.28, 1.73
