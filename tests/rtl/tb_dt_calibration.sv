// Self-checking testbench of dt_calibration with a behavioural comparator and the clock gate

`timescale 1ns / 1ps

// Comparator seen from the logic. It decides on every rising edge of the ungated clock
// with the word on a at that edge, and the SR latch holds the decision until the next one.
// Offsets and noise are in microvolts: V(s) = (1/4) sum(s_i delta_i) + V_L + n.
module tb_comparator #(
    parameter real DELAY = 0.3
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [7:0] a,
    output logic       outp,
    output logic       outn
);

    string  mode = "noise";
    integer unknown_edges = 2;
    integer offset_seed = 1;
    integer noise_seed = 2;
    integer sigma_unit = 4000;
    integer sigma_latch = 750;
    integer sigma_noise = 1000;

    integer invalid_every = 0;
    integer silent_from = 0;
    logic [1:0] invalid [8] = '{2'bx0, 2'b1x, 2'bz1, 2'b11, 2'b00, 2'bxx, 2'b0z, 2'bzz};

    integer delta [8];
    integer latch_offset;
    integer edges_after_release = 0;

    initial begin
        outp = 1'bx;
        outn = 1'bx;
        void'($value$plusargs("comparator=%s", mode));
        void'($value$plusargs("unknown_edges=%d", unknown_edges));
        void'($value$plusargs("offset_seed=%d", offset_seed));
        void'($value$plusargs("noise_seed=%d", noise_seed));
        void'($value$plusargs("sigma_noise=%d", sigma_noise));
        void'($value$plusargs("invalid_every=%d", invalid_every));
        void'($value$plusargs("silent_from=%d", silent_from));
        for (int i = 0; i < 8; i++)
            delta[i] = $dist_normal(offset_seed, 0, sigma_unit);
        latch_offset = $dist_normal(offset_seed, 0, sigma_latch);
    end

    function automatic real offset(input logic [7:0] word);
        real sum = 0.0;
        for (int i = 0; i < 8; i++)
            sum += word[i] ? delta[i] : -delta[i];
        return sum / 4.0 + latch_offset;
    endfunction

    always @(posedge clk) begin
        logic p;
        logic n;
        real  v;

        // The SR latch state is unknown at power-up and until the first edges after release
        if (rst_n === 1'b1)
            edges_after_release++;
        v = offset(a) + $dist_normal(noise_seed, 0, sigma_noise);
        if (mode == "noise")
            {p, n} = (v > 0.0) ? 2'b10 : 2'b01;
        else if (mode == "stuck_p")
            {p, n} = 2'b10;
        else if (mode == "stuck_n")
            {p, n} = 2'b01;
        else if (mode == "silent")
            {p, n} = 2'b00;
        else
            {p, n} = 2'bxx;
        if (invalid_every > 0 && edges_after_release % invalid_every == 0)
            {p, n} = invalid[(edges_after_release / invalid_every) % 8];
        if (silent_from > 0 && edges_after_release >= silent_from)
            {p, n} = 2'b00;
        if (edges_after_release <= unknown_edges)
            {p, n} = 2'bxx;
        #(DELAY) {outp, outn} = {p, n};
    end

endmodule


module tb_dt_calibration;

    parameter int COUNT = 4;

    localparam real PERIOD = 4.0;
    localparam int WORDS = 70;
    localparam logic [7:0] FIRST_WORD = 8'b0000_1111;

    logic       clk = 1'b0;
    logic       gclk;
    logic       enable;
    logic       rst_n;
    bit         reset_seen = 0;
    logic       outp;
    logic       outn;
    logic [7:0] a;
    logic       cal;
    logic       done;
    logic       resolved;

    string  vcd = "";
    real    phase = 0.3;
    integer reset_cycles = 5;
    integer rereset_cycle = 0;
    integer tail_cycles = 200;
    bit     ungated = 0;

    integer failures = 0;
    integer unknown_outputs = 0;
    real    release_time = 0.0;
    real    done_time = -1.0;
    integer edges_to_done = 0;
    logic [7:0] final_a;
    logic       final_resolved;

    // Decisions made during calibration, one per rising edge of the ungated clock
    logic [7:0] applied_word [$];
    logic [1:0] applied_decision [$];

    // Per-word results taken from the logic on the edge that compares a word's |D|
    logic [7:0] closed_word [$];
    integer     closed_difference [$];
    logic       closed_decided [$];

    // Stimulus and clock gate
    always #(PERIOD / 2.0) clk = ~clk;

    always @(clk or done)
        if (!clk)
            enable = !done;

    assign gclk = ungated ? clk : clk & enable;

    tb_comparator comparator (
        .clk(clk),
        .rst_n(rst_n),
        .a(a),
        .outp(outp),
        .outn(outn)
    );

    dt_calibration #(.COUNT(COUNT)) dut (
        .clk(gclk),
        .rst_n(rst_n),
        .outp(outp),
        .outn(outn),
        .a(a),
        .cal(cal),
        .done(done),
        .resolved(resolved)
    );

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %.3f ns: %s", $realtime, message);
    endtask

    // Unknown outputs. Icarus gives $isunknown of a concatenation as 1 even when every bit
    // is known, so the test reduces the bits with XOR instead.
    function automatic bit outputs_unknown();
        return (^{a, cal, done, resolved}) === 1'bx;
    endfunction

    always @(a or cal or done or resolved)
        if (reset_seen && outputs_unknown()) begin
            unknown_outputs++;
            fail($sformatf("unknown output a=%b cal=%b done=%b resolved=%b", a, cal, done, resolved));
        end

    always @(clk)
        if (reset_seen && outputs_unknown()) begin
            unknown_outputs++;
            fail("unknown output at a clock edge");
        end

    // The word may only change on the falling edge
    always @(a)
        if ($realtime > 0.0 && rst_n === 1'b1 && clk !== 1'b0)
            fail($sformatf("a changed to %b while the clock is high", a));

    always @(negedge done)
        if (rst_n === 1'b1)
            fail("done fell without reset");

    // Decision log and the logic's per-word counts
    always @(posedge clk)
        if (rst_n === 1'b1 && cal === 1'b1) begin
            applied_word.push_back(a);
            #(comparator.DELAY + 0.01) applied_decision.push_back({outp, outn});
        end

    always @(posedge gclk)
        if (dut.closing === 1'b1) begin
            closed_word.push_back(dut.word);
            closed_difference.push_back(dut.difference);
            closed_decided.push_back(dut.decided);
        end

    always @(posedge done)
        done_time = $realtime;

    always @(posedge clk)
        if (rst_n === 1'b1 && done !== 1'b1)
            edges_to_done++;

    task automatic clear_logs();
        applied_word.delete();
        applied_decision.delete();
        closed_word.delete();
        closed_difference.delete();
        closed_decided.delete();
        edges_to_done = 0;
    endtask

    task automatic expect_reset_outputs(input string when);
        if (a !== FIRST_WORD || cal !== 1'b1 || done !== 1'b0 || resolved !== 1'b0)
            fail($sformatf("%s: a=%b cal=%b done=%b resolved=%b, not the reset values",
                           when, a, cal, done, resolved));
    endtask

    // Release rst_n at a phase of the clock period after the rising edge
    task automatic release_reset();
        @(posedge clk);
        #(phase * PERIOD) rst_n = 1'b1;
        release_time = $realtime;
    endtask

    // Words of popcount 4 in increasing order, found without the bit trick
    function automatic logic [7:0] expected_word(input int index);
        int n = 0;
        for (int value = 0; value < 256; value++)
            if ($countones(value) == 4) begin
                if (n == index)
                    return value[7:0];
                n++;
            end
        return 8'bx;
    endfunction

    // Reference search over the logged decisions. The first word keeps the last COUNT of
    // its decisions (the ones before them fall in reset and the discarded samples), every
    // other word its first COUNT. The last word makes two more decisions, on the edge that
    // credits its last sample and on the one that compares its |D|, and those belong to nobody.
    // A word with no valid decision is no candidate.
    task automatic check_search();
        int         start = 0;
        int         best_magnitude = COUNT;
        int         best_index = 0;
        int         ties = 0;
        int         magnitude [WORDS];
        logic [7:0] word;

        if (applied_word.size() != applied_decision.size())
            fail("decision log is incomplete");

        for (int w = 0; w < WORDS; w++) begin
            int length = 0;
            int first;
            int p = 0;
            int n = 0;

            word = expected_word(w);
            while (start + length < applied_word.size() && applied_word[start + length] == word)
                length++;
            if (w == 0 && length < COUNT + 2)
                fail($sformatf("first word applied for %0d edges", length));
            if (w > 0 && w < WORDS - 1 && length != COUNT)
                fail($sformatf("word %b applied for %0d edges, not %0d", word, length, COUNT));
            if (w == WORDS - 1 && length != COUNT + 2)
                fail($sformatf("last word applied for %0d edges, not %0d", length, COUNT + 2));

            first = (w == 0) ? start + length - COUNT : start;
            for (int k = first; k < first + COUNT && k < applied_decision.size(); k++) begin
                p += (applied_decision[k] === 2'b10);
                n += (applied_decision[k] === 2'b01);
            end
            magnitude[w] = (p > n) ? p - n : n - p;
            if (p + n > 0 && magnitude[w] < best_magnitude) begin
                best_magnitude = magnitude[w];
                best_index = w;
            end

            if (w >= closed_word.size())
                fail($sformatf("no closing count for word %b", word));
            else if (closed_word[w] !== word || closed_difference[w] != p - n
                     || closed_decided[w] !== (p + n > 0))
                fail($sformatf("word %b credited D=%0d decided=%b as %b, reference P=%0d N=%0d",
                               word, closed_difference[w], closed_decided[w], closed_word[w], p, n));
            if (w == 0 && comparator.mode != "silent" && comparator.invalid_every == 0
                    && p + n != COUNT)
                fail($sformatf("first word got %0d valid decisions, not %0d", p + n, COUNT));
            start += length;
        end
        if (closed_word.size() != WORDS)
            fail($sformatf("%0d words closed, not %0d", closed_word.size(), WORDS));

        for (int w = 0; w < WORDS; w++)
            ties += (magnitude[w] == best_magnitude);
        word = expected_word(best_index);
        $display("reference_word = %0d", word);
        $display("reference_magnitude = %0d", best_magnitude);
        $display("ties = %0d", ties);
        if (a !== word)
            fail($sformatf("a=%b at the end, reference %b", a, word));
        if (resolved !== (best_magnitude < COUNT))
            fail($sformatf("resolved=%b, reference best |D| %0d of %0d", resolved,
                           best_magnitude, COUNT));
    endtask

    task automatic wait_done();
        fork
            @(posedge done);
            #(PERIOD * (80 * COUNT + 50)) fail("done never rose");
        join_any
        disable fork;
    endtask

    initial begin
        void'($value$plusargs("phase=%f", phase));
        void'($value$plusargs("rereset=%d", rereset_cycle));
        void'($value$plusargs("vcd=%s", vcd));
        ungated = $test$plusargs("ungated");
        if (vcd != "") begin
            $dumpfile(vcd);
            $dumpvars(0, dut);
        end

        // Power-up: rst_n goes from unknown to low, which the asynchronous reset must act on
        #0.001 rst_n = 1'b0;
        reset_seen = 1;
        #0.001 expect_reset_outputs("in reset");
        repeat (reset_cycles) @(posedge clk);
        release_reset();

        // Reset again in the middle of the search, then calibrate from the start
        if (rereset_cycle > 0) begin
            repeat (rereset_cycle) @(posedge clk);
            #(0.2 * PERIOD) rst_n = 1'b0;
            #0.001 expect_reset_outputs("after reset during the search");
            clear_logs();
            repeat (3) @(posedge clk);
            release_reset();
        end

        wait_done();
        #0.001;
        if (cal !== 1'b0)
            fail("cal still high with done");
        check_search();
        $display("cal_cycles = %.3f", (done_time - release_time) / PERIOD);
        $display("cal_time_us = %.4f", (done_time - release_time) / 1000.0);
        $display("edges_to_done = %0d", edges_to_done);
        if (edges_to_done != 5 + WORDS * COUNT)
            fail($sformatf("done after %0d rising edges, not %0d", edges_to_done, 5 + WORDS * COUNT));

        // Outputs hold after done while the comparator keeps deciding
        begin
            final_a = a;
            final_resolved = resolved;
            repeat (tail_cycles) @(posedge clk);
            if (a !== final_a || resolved !== final_resolved || done !== 1'b1 || cal !== 1'b0)
                fail("outputs moved after done");
        end
        $display("done_time_ns = %.3f", done_time);
        $display("final_word = %0d", a);
        $display("resolved = %0d", resolved);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
