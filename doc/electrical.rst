.. Written by benches/datasheet_table.py from the values.csv of the run named below; edit that script.

Electrical characteristics
~~~~~~~~~~~~~~~~~~~~~~~~~~

Every row of the sign-off configuration, from the clean-clone CI run of .ci/run at 20a691c. A cell lists the figure of each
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
     - 0.481, 1.65
     - 0.365, 2.55
     - 0.0887, 1.08
     - 0.476, 1.5
   * - Residual input offset sigma after calibration, stretch (model)
     - at most 0.5 mV
     - 0.481, 1.65
     - 0.365, 2.55
     - 0.0887, 1.08
     - 0.476, 1.5
   * - Input offset sigma before calibration, reported (model), stretch
     - reported
     - 3.06, 4.3
     - 3.27, 4.97
     - 2.82, 3.88
     - 3.03, 4.03
   * - Clock edge to SR latch output at 1 mV differential input (extracted core)
     - at most 1000 ps
     - 561
     - 864
     - 883
     - 389
   * - Clock edge to SR latch output at 1 mV, slow corner, stretch (extracted core)
     - at most 600 ps
     -
     - 864
     - 883
     -
   * - Rail trip-point error referred to the 0.9 V rail after calibration, typical (transistors)
     - within ±4.5 mV
     - -0.662, 0.784
     -
     -
     -
   * - Rail trip-point error referred to the 0.9 V rail after calibration, every corner (transistors)
     - within ±6 mV
     - -0.662, 0.784
     - -1.27, -0.109
     - -0.59, 0.49
     - -0.042, 0.366
   * - Power at 250 MHz after calibration with the logic idle (transistors)
     - at most 300 uW
     - 231, 229
     -
     -
     -
   * - Input-referred noise, rms, a .noise estimate (extracted core)
     - at most 1.2 mV
     - 0.232
     - 0.288
     - 0.285
     - 0.199
   * - Worst offset difference, model against transistors, eight configurations at one seed
     - at most 0.3 mV
     - 0.0182, 0.0329
     -
     -
     -
   * - Offset drift of the calibrated configuration from 25 C to -40 C and 125 C, reported (transistors), stretch
     - reported
     - 1.16, 0.34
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
     - 0.003, 0.007
     -
     -
     -
   * - Offset through the divider in normal mode, staircase rising and falling, less the offset in calibration mode, word 00001111, referred to the rail (comparator extracted)
     - within ±0.3 mV
     - -0.208
     - -0.274
     - -0.26
     - 0.0817
   * - Offset through the divider in normal mode, staircase rising and falling, less the offset in calibration mode, word 00001111, fast devices at 125 C and 1.08 V, referred to the rail (comparator extracted) (at temp=125 vdd=1.08)
     - within ±0.3 mV
     -
     -
     -
     - -0.0529
   * - Divider ratio sigma over 200 instances a sample, 0.3 mV at the rail (schematic)
     - at most 0.033 %
     - 0.0269, 0.0299
     -
     -
     -
   * - Rail current of the divider (schematic)
     - at most 10 uA
     - 8.76
     - 7.8
     - 8.04
     - 9.82
   * - Spread of the source time constants of vdiv, vcalp and vrefn, each with its load in its own mode (schematic)
     - at most 5 %
     - 4.34
     - 4.44
     - 4.49
     - 4.21
   * - Lag of the divided rail behind a 10 mV/us ramp, referred to the rail (schematic)
     - within ±0.3 mV
     - 0.0233
     - 0.0113
     - 0.0079
     - 0.0322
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
     - 0.049
     -
   * - Share of outp decisions of one held word at its 50 % point with the bench noise source on, 256 decisions (comparator extracted)
     - 0.39 to 0.61
     - 0.598
     -
     -
     -
   * - Share of outp decisions one noise sigma above the 50 % point, 256 decisions (comparator extracted)
     - 0.76 to 0.92
     - 0.898
     -
     -
     -
   * - Share of the 512 decisions that differ from a noiseless comparator fed the same samples (comparator extracted)
     - at most 0.02
     - 0.0156
     -
     -
     -
   * - Offset sigma of one input unit with its drain switch, 200 units at the integration operating point, reported (comparator extracted), stretch
     - reported
     - 3.54, 3.84
     -
     -
     -
   * - Clock edge to SR latch output at 1 mV, fast devices at 125 C and 1.08 V (at temp=125 vdd=1.08)
     - at most 1000 ps
     -
     -
     -
     - 576
   * - Input-referred noise, rms, a .noise estimate, fast devices at 125 C and 1.08 V (at temp=125 vdd=1.08)
     - at most 1.2 mV
     -
     -
     -
     - 0.269
   * - Instances that end with resolved low, 200 model instances (model)
     - at most 0
     - 1, 12
     - 2, 23
     - 0, 8
     - 1, 13
   * - Latch-stage offset on nominal models, referred to the input, the mean of word 00001111's and its complement's 50 % points (comparator extracted)
     - within ±1 mV
     - 0
     -
     -
     -
   * - Latch-stage offset sigma referred to the input, eight copies a sample, each the mean of a word and its complement (comparator extracted)
     - at most 1.5 mV
     - 1.21, 2.71
     -
     -
     - 1.15, 2.37
