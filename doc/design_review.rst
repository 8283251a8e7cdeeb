Design review
=============

The plan was reviewed once before design work, by reviewers who had only the
specification and the plan. Findings R1 to R12 come from that review. S1 and S2
come from a second reading of the plan. W1 and W2 were found while the first
channel was simulated and are kept here because they change the architecture.
C1 to C6 come from the review of the first channel, which read its netlists,
benches and pending list and the logs of one clean-clone CI run.
A case marked open is listed in ``signoff/pending``.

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
     - ``tests/test_trip_wiring.py`` (deck wiring equals ``dt_channel`` but for the source). The run with the source off and the P(outp) check on one held word are open.
   * - R2
     - vdiv and vref see different source impedance, so kickback residue differs between inputs and modes.
     - serious
     - ``dt_divider`` gives vdiv, vcalp and vrefn the same 2 Ru and 1 pF. Every select path is two equal gates in series.
     - ``paths`` bench, row ``path_difference`` at every corner. Open: up to 5.4 mV at the rail (fast).
   * - R3
     - Budget mixed input and rail terms, 5.2 mV against 4.5 mV.
     - serious
     - Every term is referred to the rail. rppd units of 2 um by 88 um.
     - ``divider_mc`` bench, row ``divider_ratio_sigma``.
   * - R4
     - Saturated counts kept the first word silently; the step rule used the wrong noise; the unit was too small.
     - serious
     - Unit 2 um by 0.5 um, ``resolved`` output, model to report unresolved instances.
     - ``tests/test_rtl.py`` (every word saturates, resolved low; a silent comparator, resolved low). The latch-stage offset sigma is over its 0.75 mV budget and is open.
   * - R5
     - Unknown SR latch state or mid-cycle reset release poisons word 0.
     - serious
     - Reset release synchronised, two samples discarded, only (1, 0) and (0, 1) count, a resets to 8'b00001111.
     - ``tests/test_rtl.py`` reset cases at seven release phases, with X on outp and outn.
   * - R6
     - CI did not fit in 30 minutes.
     - serious
     - The trip run ends at the first high outp on the ramp, and its solver tolerance is 1e-3. CI prints every bench's wall time.
     - ``benches/wall_times.py`` in ``.ci/run``.
   * - R7
     - A staircase offset measurement had no resolution for a 0.3 mV agreement.
     - serious
     - Coarse then fine ramp read at the 50 % point.
     - ``tests/test_measure.py`` (shifted step, both orders, truncated and garbled raw files).
   * - R8
     - Delay budget at slow missed the stretch row by construction.
     - serious
     - Delay bench at every corner on the schematic.
     - ``delay`` bench. Integration at slow_cold is above its 250 ps line and is open.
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
     - The model command must fail at any corner and seed where an instance is unresolved.
     - Open: the model bench is not built yet.
   * - W1
     - Every word change moves gate-switch charge from one input to the other, and the 23 kOhm sources hold it as several mV of differential during calibration only.
     - serious
     - ``dt_input_select`` shorts inp and inn while cal is high.
     - ``trip`` bench at typical. The short also hides the normal-mode kickback residue from the calibration, which the ``paths`` bench shows (open).
   * - W2
     - The gate switches' mismatch, under the kickback of each decision, added about 3 mV to the fixed offset.
     - serious
     - Gate switches doubled to 1 um and 2 um.
     - Open with the latch-stage offset sigma.
