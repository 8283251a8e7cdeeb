// Self-checking testbench of dt_calibration around the comparator model

`timescale 1ns / 1ps

// One calibration channel with its own reference search
module logic_channel #(
    parameter int  COUNT = 64,
    parameter      NAME = "typ",
    parameter real SIGMA_UNIT_MV = 4.03,
    parameter real SIGMA_LATCH_MV = 2.37,
    parameter real LATCH_MEAN_MV = 0.0,
    parameter real SIGMA_NOISE_MV = 0.19,
    parameter real T0_PS = 300.0,
    parameter real TAU_PS = 40.0,
    parameter real VSAT_MV = 50.0,
    parameter int  OFFSET_SEED = 1,
    parameter int  NOISE_SEED = 2,
    parameter real PHASE = 0.3
) (
    input  logic clk,
    output bit   finished
);

    localparam real PERIOD = 4.0;
    localparam int WORDS = 70;
    localparam logic [7:0] FIRST_WORD = 8'b0000_1111;

    // two synchroniser stages and two discarded samples, and the last word's |D| is compared
    // one edge after its last sample
    localparam int SETTLE = 4;
    localparam int EDGES = SETTLE + WORDS * COUNT + 1;
    localparam int CYCLE_LIMIT = EDGES + 40;
    localparam int TAIL = 100;

    logic       rst_n;
    logic       enable;
    logic       gated_clk;
    logic       outp;
    logic       outn;
    logic [7:0] a;
    logic       cal;
    logic       done;
    logic       resolved;

    logic [7:0] words [WORDS];
    integer     count_p [WORDS];
    integer     count_n [WORDS];
    integer     edges = 0;
    bit         reset_seen = 0;
    bit         released = 0;
    bit         done_seen = 0;
    realtime    release_time;
    realtime    last_edge;
    realtime    done_time;

    // sg13g2_lgcp_1: enable latched while the clock is low
    always @(clk or done)
        if (!clk)
            enable = !done;

    assign gated_clk = clk & enable;

    dt_comparator_model model (
        .clk(clk),
        .a(a),
        .outp(outp),
        .outn(outn)
    );

    dt_calibration #(.COUNT(COUNT)) dut (
        .clk(gated_clk),
        .rst_n(rst_n),
        .outp(outp),
        .outn(outn),
        .a(a),
        .cal(cal),
        .done(done),
        .resolved(resolved)
    );

    task automatic fail(input string message);
        tb_dt_logic.fail($sformatf("%0s: %0s", NAME, message));
    endtask

    // Words of popcount 4 in increasing order, listed without the bit trick of the logic
    initial begin
        int index;
        index = 0;
        for (int value = 0; value < 256; value++)
            if ($countones(value) == 4) begin
                words[index] = value[7:0];
                index++;
            end
        for (int w = 0; w < WORDS; w++) begin
            count_p[w] = 0;
            count_n[w] = 0;
        end
    end

    // Mismatch draws in whole microvolts
    initial begin
        integer seed;
        seed = OFFSET_SEED;
        for (int i = 0; i < 8; i++)
            model.set_unit(i, $dist_normal(seed, 0, $rtoi(SIGMA_UNIT_MV * 1.0e3 + 0.5)) / 1.0e3);
        model.set_latch(LATCH_MEAN_MV + $dist_normal(seed, 0, $rtoi(SIGMA_LATCH_MV * 1.0e3 + 0.5)) / 1.0e3);
        model.set_decision(SIGMA_NOISE_MV, T0_PS, TAU_PS, VSAT_MV, NOISE_SEED);
    end

    // Reference. Word w is decided at rising edges SETTLE + w COUNT on, COUNT of them, and each
    // decision is sampled at the edge after. The last word stays on a until done.
    always @(posedge clk)
        if (released && !done_seen) begin
            int w;
            edges++;
            if (edges > SETTLE && edges <= SETTLE + WORDS * COUNT) begin
                w = (edges - SETTLE - 1) / COUNT;
                if ({outp, outn} === 2'b10)
                    count_p[w]++;
                else if ({outp, outn} === 2'b01)
                    count_n[w]++;
            end
            w = (edges < SETTLE) ? 0 : (edges - SETTLE) / COUNT;
            if (w > WORDS - 1)
                w = WORDS - 1;
            if (a !== words[w])
                fail($sformatf("a=%b at rising edge %0d after release, not %b", a, edges, words[w]));
            if (cal !== 1'b1 || done !== 1'b0 || resolved !== 1'b0)
                fail($sformatf("cal=%b done=%b resolved=%b during the search", cal, done, resolved));
            last_edge = $realtime;
        end

    // Outputs known from reset on. Icarus gives $isunknown of a concatenation as 1 even when
    // every bit is known, so the bits are reduced with XOR.
    always @(clk)
        if (reset_seen && (^{a, cal, done, resolved}) === 1'bx) begin
            tb_dt_logic.unknown_outputs++;
            fail($sformatf("unknown output a=%b cal=%b done=%b resolved=%b", a, cal, done, resolved));
        end

    always @(a)
        if (released && clk !== 1'b0)
            fail($sformatf("a changed to %b while the clock is high", a));

    // Every flop holds once done is up, because the gate stops the clock
    always @(dut.reset_sync or dut.state or dut.word or dut.next_word or dut.sample_count
             or dut.difference or dut.decided or dut.closing or dut.best_word or dut.best_magnitude
             or a or cal or done or resolved)
        if (done_seen && $realtime > done_time)
            fail($sformatf("state moved after done: state=%0d word=%b sample=%0d a=%b done=%b",
                           dut.state, dut.word, dut.sample_count, a, done));

    always @(gated_clk)
        if (done_seen && $realtime > done_time)
            fail("gated clock moved after done");

    always @(posedge done)
        if (released && !done_seen) begin
            done_seen = 1;
            done_time = $realtime;
        end

    task automatic check_result();
        integer     magnitude;
        integer     best_magnitude = COUNT;
        integer     best_index = -1;
        integer     ties = 0;
        logic [7:0] expected;

        for (int w = 0; w < WORDS; w++) begin
            magnitude = (count_p[w] > count_n[w]) ? count_p[w] - count_n[w] : count_n[w] - count_p[w];
            if (count_p[w] + count_n[w] > 0 && magnitude < best_magnitude) begin
                best_magnitude = magnitude;
                best_index = w;
            end
        end
        for (int w = 0; w < WORDS; w++) begin
            magnitude = (count_p[w] > count_n[w]) ? count_p[w] - count_n[w] : count_n[w] - count_p[w];
            ties += (count_p[w] + count_n[w] > 0 && magnitude == best_magnitude);
        end
        expected = (best_index < 0) ? FIRST_WORD : words[best_index];

        $display("%0s: a %b, resolved %b, smallest |D| %0d of %0d at %0d words, reference a %b",
                 NAME, a, resolved, best_magnitude, COUNT, ties, expected);
        if (a !== expected)
            fail($sformatf("a=%b after done, reference %b", a, expected));
        if (resolved !== (best_magnitude < COUNT))
            fail($sformatf("resolved=%b after done, reference smallest |D| %0d of %0d",
                           resolved, best_magnitude, COUNT));
        if (cal !== 1'b0)
            fail("cal still high after done");
        if (edges != EDGES)
            fail($sformatf("done after %0d rising edges, not %0d", edges, EDGES));
        if (done_time - last_edge != PERIOD / 2.0)
            fail($sformatf("done %.3f ns after the last rising edge", done_time - last_edge));
    endtask

    initial begin
        logic [7:0] final_a;
        logic       final_resolved;

        // rst_n goes from unknown to low, which the asynchronous reset must see
        #1ps rst_n = 1'b0;
        reset_seen = 1;
        repeat (5) @(posedge clk);
        #(PHASE * PERIOD) rst_n = 1'b1;
        release_time = $realtime;
        released = 1;

        for (int cycle = 0; cycle < CYCLE_LIMIT && !done_seen; cycle++)
            @(posedge clk);
        if (!done_seen) begin
            fail($sformatf("done did not rise within %0d cycles of the release", CYCLE_LIMIT));
        end else begin
            #1ps check_result();
            tb_dt_logic.record_time(done_time - release_time);

            final_a = a;
            final_resolved = resolved;
            repeat (TAIL) @(posedge clk);
            if (a !== final_a || resolved !== final_resolved || done !== 1'b1 || cal !== 1'b0)
                fail("outputs moved after done");
        end
        finished = 1;
    end

endmodule


module tb_dt_logic;

    parameter int COUNT = 64;

    localparam real PERIOD = 4.0;
    localparam int CHANNELS = 11;

    logic clk = 1'b0;
    bit [CHANNELS-1:0] finished;

    integer  failures = 0;
    integer  unknown_outputs = 0;
    integer  shown_failures = 0;
    realtime longest = 0.0;

    always #(PERIOD / 2.0) clk = ~clk;

    // The first 50 failures are printed, the rest only counted
    task automatic fail(input string message);
        failures++;
        if (shown_failures < 50) begin
            shown_failures++;
            $display("FAIL at %.3f ns: %s", $realtime, message);
        end
    endtask

    task automatic record_time(input realtime duration);
        if (duration > longest)
            longest = duration;
    endtask

    // Offset and noise sigmas of the design's corners
    logic_channel #(.COUNT(COUNT), .NAME("typ"), .SIGMA_NOISE_MV(0.19), .OFFSET_SEED(1),
                    .NOISE_SEED(2), .PHASE(0.3)) typ (.clk(clk), .finished(finished[0]));
    logic_channel #(.COUNT(COUNT), .NAME("slow_cold"), .SIGMA_NOISE_MV(0.45), .T0_PS(450.0),
                    .TAU_PS(60.0), .OFFSET_SEED(5003), .NOISE_SEED(7), .PHASE(0.7))
        slow_cold (.clk(clk), .finished(finished[1]));
    logic_channel #(.COUNT(COUNT), .NAME("fast"), .SIGMA_NOISE_MV(0.14), .SIGMA_LATCH_MV(2.11),
                    .T0_PS(200.0), .TAU_PS(25.0), .OFFSET_SEED(90011), .NOISE_SEED(13),
                    .PHASE(0.1)) fast (.clk(clk), .finished(finished[2]));

    // Wide noise and no mismatch: many words share the smallest |D|, and the first must win
    logic_channel #(.COUNT(COUNT), .NAME("wide_noise"), .SIGMA_NOISE_MV(3.0), .OFFSET_SEED(777),
                    .NOISE_SEED(31), .PHASE(0.5)) wide_noise (.clk(clk), .finished(finished[3]));
    logic_channel #(.COUNT(COUNT), .NAME("no_mismatch"), .SIGMA_UNIT_MV(0.0), .SIGMA_LATCH_MV(0.0),
                    .OFFSET_SEED(3), .NOISE_SEED(41), .PHASE(0.9))
        no_mismatch (.clk(clk), .finished(finished[4]));

    // Every word saturates: no noise, or a latch-stage offset outside the words' span
    logic_channel #(.COUNT(COUNT), .NAME("noiseless"), .SIGMA_NOISE_MV(0.0), .OFFSET_SEED(12345),
                    .NOISE_SEED(43), .PHASE(0.2)) noiseless (.clk(clk), .finished(finished[5]));
    logic_channel #(.COUNT(COUNT), .NAME("latch_high"), .LATCH_MEAN_MV(100.0), .OFFSET_SEED(4242),
                    .NOISE_SEED(47), .PHASE(0.4)) latch_high (.clk(clk), .finished(finished[6]));
    logic_channel #(.COUNT(COUNT), .NAME("latch_low"), .LATCH_MEAN_MV(-100.0), .OFFSET_SEED(31337),
                    .NOISE_SEED(53), .PHASE(0.6)) latch_low (.clk(clk), .finished(finished[7]));

    // A latch that never regenerates within the run leaves outp and outn unknown from power-up,
    // so no word gets a valid decision
    logic_channel #(.COUNT(COUNT), .NAME("silent"), .T0_PS(1.0e9), .OFFSET_SEED(99),
                    .NOISE_SEED(59), .PHASE(0.8)) silent (.clk(clk), .finished(finished[8]));

    // Decisions that land after the next sampling edge, always or near a balanced word
    logic_channel #(.COUNT(COUNT), .NAME("late"), .T0_PS(4500.0), .OFFSET_SEED(2718),
                    .NOISE_SEED(61), .PHASE(0.05)) late (.clk(clk), .finished(finished[9]));
    logic_channel #(.COUNT(COUNT), .NAME("slow_regeneration"), .TAU_PS(1000.0), .OFFSET_SEED(27182),
                    .NOISE_SEED(67), .PHASE(0.95))
        slow_regeneration (.clk(clk), .finished(finished[10]));

    initial begin
        wait (&finished);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $display("cal_time_us = %.4f", longest / 1.0e3);
        $finish;
    end

endmodule
