Design review
=============

The plan was reviewed once before design work, by reviewers who had only the
specification and the plan. Findings R1 to R12 come from that review. S1 and S2
come from a second reading of the plan. W1 and W2 were found while the first
channel was simulated and are kept here because they change the architecture.
W3 was found when the whole channel was simulated with kit buffers driving clk.
C1 to C6 come from the review of the first channel, which read its netlists,
benches and pending list and the logs of one clean-clone CI run. M1 to M4 were
found when the model bench, the logic bench and the flow first ran. D1 to D9
come from the review of the drawn core, which read one clean-clone CI run, the
netlists, the model bench and the failure notes, and ran the search on the offset
equation over 200 batches of 200 instances at each design point. E1 to E15 come
from the review of the dithered core, which read one clean-clone CI run, the
netlists, the failure notes and the delay bench's waveforms, probed the schematic
on a scratch copy, and ran the search on the offset equation at the measured
figures. A case marked open is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix or reason
     - Test or run that covers it
   * - R1
     - Bench noise on vref is common mode during calibration, so every word saturates.
     - serious
     - The trip bench injects a seeded per-decision PWL source between the input select and the comparator, sized from the noise fixture of the same run, and exactly 0 after cal falls.
     - ``tests/test_trip_wiring.py`` (deck wiring equals ``dt_channel`` but for the source). The ``dither`` bench holds one word with the same source, rows ``dither_share_at_offset``, ``dither_share_one_sigma_up`` and ``dither_disagreement``. A trip run with the source off is not run.
   * - R2
     - vdiv and vref see different source impedance, so kickback residue differs between inputs and modes.
     - serious
     - ``dt_divider`` gives vdiv, vcalp and vrefn the same 2 Ru source and one time constant, with vdiv compensated from the rail. Every select path is two equal gates in series.
     - ``paths`` bench, rows ``path_difference`` and ``path_difference_fast_hot`` (see C2).
   * - R3
     - Budget mixed input and rail terms, 5.2 mV against 4.5 mV.
     - serious
     - Every term is referred to the rail. rppd units of 2 um by 88 um.
     - ``divider_mc`` bench, row ``divider_ratio_sigma``.
   * - R4
     - Saturated counts kept the first word silently; the step rule used the wrong noise; the unit was too small.
     - serious
     - Unit 2 um by 0.5 um, ``resolved`` output, model to report unresolved instances.
     - ``tests/test_rtl.py`` (every word saturates, resolved low; a silent comparator, resolved low). The model bench's unit Monte Carlo, row ``unit_offset_sigma``. The latch-stage offset is open (see C1).
   * - R5
     - Unknown SR latch state or mid-cycle reset release poisons word 0.
     - serious
     - Reset release synchronised, two samples discarded, only (1, 0) and (0, 1) count, a resets to 8'b00001111.
     - ``tests/test_rtl.py`` reset cases at seven release phases, with X on outp and outn.
   * - R6
     - CI did not fit in 30 minutes.
     - serious
     - The trip run ends at the first high outp on the ramp, and its solver tolerance is 1e-3. CI prints every bench's wall time.
     - ``.ci/run`` prints the CPU seconds of every bench (see E3).
   * - R7
     - A staircase offset measurement had no resolution for a 0.3 mV agreement.
     - serious
     - Coarse then fine ramp read at the 50 % point.
     - ``tests/test_measure.py`` (shifted step, both orders, truncated and garbled raw files).
   * - R8
     - Delay budget at slow missed the stretch row by construction.
     - serious
     - Delay bench at every corner on the schematic.
     - ``delay`` bench on the extracted core, and row ``integration_slow_cold`` of the drawn block.
   * - R9
     - Idle logic clock power was left out of the power row.
     - serious
     - ``sg13g2_lgcp_1`` with enable !done in ``dt_channel``, on transistors in the trip bench.
     - Row ``power``. ``tests/test_rtl.py`` checks that no flop toggles after done.
   * - R10
     - The noise bench had no operating point worth analysing.
     - serious
     - Fixture holds dip and din at their mid-integration level, band 1/(2 T_int).
     - ``tests/test_noise_fixture.py`` (series resistor adds 4kTR over the band, doubled T_int lowers the estimate by the square root of two).
   * - R11
     - The agreement fit was singular.
     - serious
     - Fit of centred unit offsets and V_L on 12 words with a rank check of 8.
     - ``tests/test_measure.py`` (common shift, rank-deficient set, both orders).
   * - R12
     - Switches passing 0.6 V may lack drive at slow_cold.
     - serious
     - Select paths sized from slow_cold sweeps, PMOS wells on the path midpoint. Word changes on the falling edge.
     - Row ``select_resistance`` at every corner; row ``word_change_residue`` at slow_cold.
   * - S1
     - With the rail at 0 V during calibration, the off vdiv gate leaks into the vcalp arm.
     - serious
     - The vdiv path is a T-switch whose midpoint sits on vref while cal is high. The trip bench holds the rail at 0 V while calibrating.
     - Row ``select_leakage_shift`` at slow and fast, and the ``trip`` bench at every corner.
   * - S2
     - The residual sigma row can pass with several instances left unresolved.
     - serious
     - The model bench prints the count of unresolved instances, and row ``model_unresolved`` holds it at zero at every corner and seed, beside the residual row.
     - Row ``model_unresolved``. Open: 1 to 23 instances of 200 are unresolved at seed 2 and up to 2 at seed 1 (see M1).
   * - W1
     - Every word change moves gate-switch charge from one input to the other, and the 23 kOhm sources hold it as several mV of differential during calibration only.
     - serious
     - ``dt_input_select`` shorts inp and inn while cal is high.
     - ``trip`` bench at typical. The short also hides the normal-mode kickback residue from the calibration, which the ``paths`` bench shows (open).
   * - W2
     - The gate switches' mismatch, under the kickback of each decision, added about 3 mV to the fixed offset.
     - serious
     - Gate switches doubled to 1 um and 2 um.
     - Gate switches are now 4 um and 4.8 um with balanced channel charge. Open with the latch-stage offset sigma (see C1).
   * - W3
     - The delay at 1 mV meets 1 ns at the slow corners only with a fast clk edge.
     - moderate
     - Datasheet and README state the benches' clk edge and the kit drivers that fail.
     - No bench drives clk from a kit cell.
   * - C1
     - The latch stage's offset, about 6 mV referred to the input, lay outside the words' reach. The first stage's gain at commit was about 2.5.
     - serious
     - Latch stage re-sized in its own devices: cross-coupled PMOS 24 um by 0.26 um (their length mismatch led at 0.13 um), inputs 6 um by 0.2 um, half-width neutralising dummies, a fingered 24 um tail. Units 4 um by 0.25 um and 2 um drain switches raise gm/C at the same area. The nominal offset of -0.5 mV came from unequal drivers of the two switch phases, and each unit now has two equal local inverters.
     - Row ``latch_offset_sigma`` at typ and fast, open at 1.2 and 2.7 mV (typ) against 1.5 mV on the extracted core. The delay bench prints the gain at commit at every corner. Row ``trip_error`` met at every corner with two seeds.
   * - C2
     - Calibration and normal mode saw offsets 0.86 to 1.43 mV apart at the rail, partly from a bench that settled one cycle after a word change.
     - serious
     - The paths bench settles ten source time constants in every run and reads normal mode rising and falling. The compensated divider carries 2.6 pF on every source node, the always-on vrefn path is driven by copies of the cal inverters, and 0.4 pF between the pins filters the differential kick. The latch inputs are neutralised and the gate-switch channel charge balanced.
     - Rows ``path_difference`` at every corner and ``path_difference_fast_hot`` at the crossing, both directions. They read +0.32 mV at fast with the re-sized core (CI run at 99bba03) and are met with the input resistors of M1 (datasheet, electrical table).
   * - C3
     - The trip bench read the rail while inp still lagged its settled value by several mV.
     - serious
     - The ramp starts 750 ns after the rail is set, ten vdiv time constants at slow, and 6.5 mV below 0.9 V, past the 6 mV limit. The bench prints a bound on inp's remaining settling at the ramp's start and still fails a run whose outp is high there.
     - ``tests/test_trip_wiring.py`` (a small case with outp high at the ramp's start must fail), and ``inp_unsettled_mv`` in every trip run.
   * - C4
     - At the fast corner's low noise the counts resolve only words close to zero, and the three-sigma budget hid the residual's tail.
     - serious
     - The coverage table is redone from the measured unit, latch-stage and noise sigmas, and the trip budget takes the residual's percentile from it (datasheet, section "Unit count and step"). The fast corner's noise fell to 0.14 mV with the re-sized core and is not raised.
     - The model bench (rows ``residual_offset_sigma`` and ``model_unresolved`` at every corner and seed) and ``trip_error`` at fast with two seeds, met. The fast corner's noise is 0.35 mV with the unit gate resistors (see D2). Open: the residual row at fast, sample 2, and the unresolved row (see D1).
   * - C5
     - The schematic's delay left 10 % for the drawn core's wiring under the 1 ns row.
     - serious
     - The comparator is drawn, and the delay row judges the extracted core. The schematic met 850 ps at every corner before it was drawn.
     - Row ``delay_1mv`` on the extracted core at every corner and at the fast, hot, low-supply crossing. Row ``integration_slow_cold`` of the drawn block. The 600 ps stretch row is missed.
   * - C6
     - CI would not hold 30 minutes once the core was drawn.
     - serious
     - The agree and paths benches run their staircases as parallel ngspice runs, one folder and one thread each, and the paths bench reads both modes in one pass. The datasheet keeps a core-minute table per bench.
     - The wall times that ``.ci/run`` prints. The hour-long runs came from the agree and paths benches' own workers beside the eight bench runs (failure note "Sign-off run time doubled by nested ngspice workers"), and the datasheet's run-time table gives the present figures.
   * - M1
     - The model bench gave a residual sigma of 1.0 to 1.95 mV at typ, slow and fast on the extracted core, with 6 to 20 of 200 instances unresolved. The latch-stage offset put V_L beyond the words' span, and a noise of 0.14 to 0.2 mV left gaps between words that the counts could not see.
     - serious
     - Two 1.6 kOhm rppd resistors between the inputs and the gate switches add thermal noise near kT/C of the gate node, which dithers the counts (0.21 mV at fast, 0.24 mV at typ). Three attempts on the schematic are in the failure note on the residual offset sigma.
     - Rows ``residual_offset_sigma`` and ``model_unresolved``. The input resistors gave way to the unit gate resistors of D2, and the rows are judged again under D1.
   * - M2
     - The noise fixture divided the output noise by the whole gain at each frequency, so noise behind a pole at the input was restored. With the resistors it read about twice the noise that the gates see.
     - moderate
     - The fixture multiplies the input-referred spectrum by the unit gates' own response to the input (failure note "Noise fixture overstated noise behind a pole at the input").
     - ``tests/test_noise_fixture.py``: a 200 Ohm resistor adds its 4kTR as the gates see it, and a 20 kOhm resistor with its pole inside the band adds well under its unfiltered 4kTR.
   * - M3
     - The routed calibration logic missed setup at the slow corner by 0.151 ns: the half-period path from word through the next-permutation logic to a, and outp through both counters and the comparison to best_word in one cycle.
     - serious
     - next_word is a register, one signed difference replaces the two counters, and ``|D|`` is compared one edge after a word's last sample. Calibration takes one cycle more.
     - Rows ``flow_setup_slack`` and ``flow_hold_slack`` (flow bench), the logic bench and ``tests/test_rtl.py``. The planted fault ``last_minimum_kept`` is caught by the logic bench.
   * - M4
     - The word-change residue with 1.9 kOhm input resistors read 0.106 mV at slow_cold against its 0.1 mV row, and 0.47 mV at the crossing of fast devices and slow passives.
     - moderate
     - 1.6 kOhm (failure note "Input resistors too slow for a word change").
     - Row ``word_change_residue`` at slow_cold. The crossings are closed with the input resistors removed (see D4).
   * - D1
     - The residual row rested on an eight-copy draw of sigma_L, which knows a sigma to about 25 %: seed 1 met the row at every corner and seed 2 missed it at every corner.
     - serious
     - The latch-stage probe runs sixteen copies a sample. The model bench also runs the search on the offset equation at the sample's measured sigmas over 200 batches of 200 instances and prints the share of batches over 1 mV.
     - Rows ``residual_offset_sigma`` and ``residual_batch_share`` (at most 0.05) at every corner and sample. The batch share is met everywhere. The residual row is open at fast, sample 2 (datasheet, section "Offset and calibration").
   * - D2
     - The counts had too little dither at every corner (0.20 mV at fast, 0.29 mV at slow), and the comparator's own noise moves 3.2 to 3.5 times between fast and slow_cold.
     - serious
     - Dither from kT/C of each unit's own gate, behind a rhigh resistor of 0.5 um by 4.2 um between its gate switches and its gate. The shared input resistors are gone.
     - Rows ``noise_dither_cold`` (at least 0.35 mV at fast and slow_cold) and ``noise_dither_warm`` (at least 0.45 mV at typ and slow) on the extracted core. The cold floors and slow are met; typ is open at 0.40 mV (failure note "Unit gate dither against the slow_cold delay").
   * - D3
     - The kT/C dither had been sized at 25 C on the shared input node, which holds 60 to 70 fF and gives about 0.3 mV at -40 C.
     - serious
     - The dither is budgeted at -40 C and taken from the unit gates, a node of a few fF each. The noise bench reads it on the extraction with a .noise run.
     - ``noise`` bench at fast and slow_cold, rows ``noise_dither_cold`` and ``input_noise``.
   * - D4
     - On the shared input node, seeing the kT/C within the integration and settling a word change in 2 ns exclude each other, and the crossings missed the residue line.
     - serious
     - The per-unit gate node settles far inside 2 ns, so the word still changes on the falling edge and the logic is unchanged.
     - Row ``word_change_residue`` at slow_cold, and ``word_change_residue_crossings`` at both crossings in ``signoff/dt_crossings.toml`` (0.001 and 0.031 mV).
   * - D5
     - sigma_L had no lever at equal delay and power, and read 2.7 mV pooled at slow.
     - serious
     - Sensitivities on the extracted core showed that the drawn dip and din wiring and a latch tail that opened with the first stage set the latch-stage offset. dip and din were re-routed (dip to din 3.4 to 0.7 fF, to the tail 3.9 to 1.1 fF), and a weak last stage in the clock buffer opens the latch tail after the first stage. A tail-capacitor first stage was tried and not adopted (failure note "Latch-stage offset above its budget").
     - Row ``latch_offset_sigma`` at typ and fast (sixteen copies), open. The model bench prints sigma_L at every corner (1.2 to 2.6 mV). The design holds the batch share at every corner with these figures.
   * - D6
     - COUNT chosen at run time among 16 to 128 broke the calibration-time and trip rows, and a pin change mid-word ran a word past its last sample.
     - serious
     - Not built yet: the run-time COUNT mode is later work, with COUNT among 4, 16, 32 and 64, the pins sampled at reset release and cal_req only.
     - Open. The logic bench has no such case yet.
   * - D7
     - A recalibration request cannot pass the stopped logic clock, and outp carries calibration decisions while a recalibration runs.
     - serious
     - Not built yet: cal_req through two flops on the ungated clock into the clock gate's enable is later work.
     - Open. The logic bench has no such case yet.
   * - D8
     - ``make trip`` on a fresh clone stopped for want of the core's GDS.
     - serious
     - ``make trip`` builds the layout first.
     - ``tests/test_make_trip.py``: a dry run on a tree without ``build/`` draws the core before it simulates.
   * - D9
     - The gain-at-commit diagnostic read the first stage's differential after the latch pair had split, and hid the lever of deciding nearer the peak.
     - serious
     - The delay bench prints the first stage's peak gain and its lag to the split at every corner. The gain is judged by the sensitivity of the 50 % point to a latch input's threshold.
     - Delay bench figures ``gain_peak`` and ``peak_lag_ps`` at every corner and the crossing. The sensitivity tables are in the failure note on the latch-stage offset, at typ and slow for the core before, and at typ on the drawn new first stage.
   * - E1
     - The latch opens on an inverter chain's time while the first stage's peak moves the other way with temperature: the split comes 133 ps before the peak at slow_cold and 208 ps after it at slow, and sigma_L is largest at slow (2.55 mV), where no row judged it.
     - serious
     - Not built yet. The timing of the latch's decision is to come from the first stage itself, after the sensitivities of sigma_L at slow are measured.
     - Open. ``latch_offset_sigma`` is judged at typ and fast; the model bench prints sigma_L at every corner from its sixteen copies.
   * - E2
     - The slow corners read 970 and 986 ps against the 1 ns row while the latch stage still carries estimated wire loads.
     - serious
     - Not built yet. The budget is 900 ps at slow and slow_cold on the extracted core with estimated latch loads, so that the drawn latch stage stays within 950 ps.
     - Open, ``slow_cold_delay_budget`` in ``signoff/pending``; row ``delay_1mv`` at every corner.
   * - E3
     - CI took 269 CPU-minutes, so a 2-core machine would need at least 135 minutes against CI's 120.
     - serious
     - Shorter benches with every row, corner, sample and fault kept: see the failure note "CI time on two cores". Benches that start their own ngspice workers size them from the cores present.
     - ``.ci/run`` prints the whole run's CPU minutes and the CPU seconds of every bench, sampled from ``/proc`` (``benches/cpu_times.py``, ``tests/test_cpu_times.py``). The datasheet's run-time table is in CPU minutes. ``tests/test_agree_workers.py`` checks that two worker counts give the same figures. Open: the clean-clone CI run at ad4a5ab took 377.1 CPU-minutes on a slower machine, the first of three recorded attempts (``ci_cpu_minutes`` in ``signoff/pending``).
   * - E4
     - Every residual over 0.3 mV is one or two unresolved instances that keep their starting word.
     - moderate
     - Not built yet: the datasheet is to state what an unresolved part keeps and what ``resolved`` tells the LDO controller.
     - Open. Rows ``residual_offset_sigma`` and ``model_unresolved``.
   * - E5
     - Timing the latch's split at the first stage's peak would cost slow_cold about 90 ps.
     - serious
     - Not built yet. The split need not sit on the peak. The timing is set from slow_cold's delay first.
     - Open. The delay bench prints the peak, the gain at the split and their lag at every corner.
   * - E6
     - A latch tail opened only by a crossing of dip or din gives no decision when the inputs are out of range.
     - moderate
     - Not built yet. The clock stays as a backstop if such a tail is chosen, and the datasheet is to state that the reference is settled before reset release.
     - Open. The logic bench's stuck and silent cases cover the logic's side.
   * - E7
     - One replica unit carries its own mismatch into the timing.
     - serious, for that option
     - No replica is used today.
     - Open until a timing option is chosen.
   * - E8
     - A small MOS tail capacitor stops the integration at a level set by overdrive and drain capacitance.
     - serious, for that option
     - No tail capacitor is used today.
     - Open until a timing option is chosen.
   * - E9
     - A tail capacitor in series leaves the DC benches without current.
     - serious, for that option
     - No tail capacitor is used today.
     - Open until a timing option is chosen.
   * - E10
     - Eight units leave the 70 words too sparse where the latch-stage offset pushes the target: about one unresolved instance a batch and 0.5 to 6.5 % of batches over 1 mV.
     - serious
     - Not built yet: ten units, five a side, 252 words.
     - Open. Rows ``residual_offset_sigma``, ``model_unresolved`` and ``residual_batch_share``.
   * - E11
     - Five units a side would average the gate dither down by 0.894.
     - serious
     - Not built yet: each gate resistor is to scale with the side count and against the gate capacitance.
     - Open. The noise rows at four corners and the crossing.
   * - E12
     - A quick word set within 300 cycles leaves 2 to 5 % of parts on their starting word.
     - serious
     - Not built yet: a complement-closed quick set for the trip row, chosen by a pin at reset release.
     - Open. The trip rows at every corner and sample.
   * - E13
     - Ten units drawn narrower would put slow_cold over 1 ns.
     - serious
     - Not built yet: the unit is to shrink by length, not width.
     - Open. Row ``delay_1mv`` at every corner.
   * - E14
     - The side count is written as a literal 4 in the model, the equation search and the offset fit, and a half-done move to ten bits passes quietly. The noise fixture's response goes to zero for a word with gates 0 and 4 on one side.
     - serious
     - Not built yet: one unit count in each file, and a noise fixture that names its gates from the word and refuses a zero response.
     - Open.
   * - E15
     - Falling-edge outputs of the logic lose the flow's 83 ps once the word set and COUNT become muxes.
     - serious
     - Not built yet: ``advance`` and ``finishing`` are to be registered on the rising edge.
     - Open. The flow's slack rows.
