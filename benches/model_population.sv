// Population and offset benches of the comparator model with dt_calibration

`timescale 1ns / 1ps

package model_bench;

    function automatic real required_real(input string name);
        string text;
        real   value;
        if (!$value$plusargs({name, "=%s"}, text))
            $fatal(1, "+%s= is missing", name);
        if ($sscanf(text, "%f", value) != 1)
            $fatal(1, "+%s=%s is not a number", name, text);
        return value;
    endfunction

    function automatic integer optional_integer(input string name, input integer fallback);
        string  text;
        integer value;
        if (!$value$plusargs({name, "=%s"}, text))
            return fallback;
        if ($sscanf(text, "%d", value) != 1)
            $fatal(1, "+%s=%s is not an integer", name, text);
        return value;
    endfunction

    // Seeds of neighbouring instances are hashed apart, because $dist_normal's generator
    // starts out close for close seeds
    function automatic integer stream_seed(input integer base, input integer stream);
        logic [31:0] x;
        x = base * 32'h9e37_79b9 + stream;
        x ^= x >> 16;
        x *= 32'h7feb_352d;
        x ^= x >> 15;
        x *= 32'h846c_a68b;
        x ^= x >> 16;
        return x;
    endfunction

endpackage


module tb_model_population;

    import model_bench::*;

    parameter int COUNT = 64;

    // Instances compiled. +instances= clocks the first N of them and leaves the rest without a clock.
    parameter int CAPACITY = 200;

    localparam real PERIOD = 4.0;
    localparam logic [7:0] FIRST_WORD = 8'b0000_1111;
    localparam int CYCLE_LIMIT = 70 * COUNT + 40;

    logic clk = 1'b0;
    logic rst_n;

    integer instances;
    integer seed;
    real    sigma_unit_mv;
    real    sigma_latch_mv;
    real    latch_mean_mv;
    real    sigma_noise_mv;
    real    t0_ps;
    real    tau_ps;
    real    vsat_mv;

    real     uncalibrated_mv [CAPACITY];
    real     residual_mv [CAPACITY];
    bit      unresolved [CAPACITY];
    realtime done_time [CAPACITY];
    integer  finished = 0;
    realtime release_time;
    bit      ready = 1'b0;
    bit      active [CAPACITY];
    bit      collecting = 1'b0;

    always #(PERIOD / 2.0) clk = ~clk;

    for (genvar k = 0; k < CAPACITY; k++) begin : channel
        logic       model_clk;
        logic       enable;
        logic       gated_clk;
        logic       outp;
        logic       outn;
        logic [7:0] a;
        logic       cal;
        logic       done;
        logic       resolved;

        // An idle instance's clock stays low, so its logic sees no events. A continuous assignment
        // costs less than a process woken on every clock edge in each of the 200 instances.
        assign model_clk = clk & active[k];

        // sg13g2_lgcp_1: enable latched while the clock is low
        always @(model_clk or done)
            if (!model_clk)
                enable = !done;

        assign gated_clk = model_clk & enable;

        dt_comparator_model model (
            .clk(model_clk),
            .a(a),
            .outp(outp),
            .outn(outn)
        );

        dt_calibration #(.COUNT(COUNT)) logic_block (
            .clk(gated_clk),
            .rst_n(rst_n),
            .outp(outp),
            .outn(outn),
            .a(a),
            .cal(cal),
            .done(done),
            .resolved(resolved)
        );

        // Mismatch draws in whole microvolts
        initial begin
            integer offset_seed;
            wait (ready);
            offset_seed = stream_seed(seed, 2 * k);
            for (int i = 0; i < 8; i++)
                model.set_unit(i, $dist_normal(offset_seed, 0, $rtoi(sigma_unit_mv * 1.0e3 + 0.5)) / 1.0e3);
            model.set_latch(latch_mean_mv
                            + $dist_normal(offset_seed, 0, $rtoi(sigma_latch_mv * 1.0e3 + 0.5)) / 1.0e3);
            model.set_decision(sigma_noise_mv, t0_ps, tau_ps, vsat_mv, stream_seed(seed, 2 * k + 1));
        end

        always @(posedge done) begin
            done_time[k] = $realtime;
            finished++;
        end

        initial begin
            wait (collecting);
            uncalibrated_mv[k] = model.offset_mv(FIRST_WORD);
            residual_mv[k] = model.offset_mv(a);
            unresolved[k] = (resolved !== 1'b1);
        end
    end

    // Standard deviation over the instances, about their mean
    function automatic real sigma(input bit calibrated);
        real mean = 0.0;
        real sum = 0.0;
        for (int k = 0; k < instances; k++)
            mean += calibrated ? residual_mv[k] : uncalibrated_mv[k];
        mean /= instances;
        for (int k = 0; k < instances; k++)
            sum += ((calibrated ? residual_mv[k] : uncalibrated_mv[k]) - mean) ** 2;
        return $sqrt(sum / instances);
    endfunction

    initial begin
        real    largest;
        real    longest;
        integer unresolved_count;

        instances = optional_integer("instances", 200);
        seed = optional_integer("seed", 1);
        sigma_unit_mv = required_real("sigma_unit_mv");
        sigma_latch_mv = required_real("sigma_latch_mv");
        latch_mean_mv = required_real("latch_mean_mv");
        sigma_noise_mv = required_real("sigma_noise_mv");
        t0_ps = required_real("t0_ps");
        tau_ps = required_real("tau_ps");
        vsat_mv = required_real("vsat_mv");
        if (instances < 1 || instances > CAPACITY)
            $fatal(1, "+instances=%0d is outside 1 to %0d (CAPACITY)", instances, CAPACITY);
        if (sigma_unit_mv < 0.0 || sigma_latch_mv < 0.0)
            $fatal(1, "mismatch sigmas must not be negative");
        for (int k = 0; k < CAPACITY; k++)
            active[k] = (k < instances);
        ready = 1'b1;

        // rst_n goes from unknown to low, which the asynchronous reset must see
        #1ps rst_n = 1'b0;
        repeat (5) @(posedge clk);
        #(0.3 * PERIOD) rst_n = 1'b1;
        release_time = $realtime;

        for (int cycle = 0; cycle < CYCLE_LIMIT && finished < instances; cycle++)
            @(posedge clk);
        if (finished < instances)
            $fatal(1, "%0d of %0d instances did not raise done within %0d cycles",
                   instances - finished, instances, CYCLE_LIMIT);

        collecting = 1'b1;
        #1ps;
        largest = 0.0;
        longest = 0.0;
        unresolved_count = 0;
        for (int k = 0; k < instances; k++) begin
            if ((residual_mv[k] < 0.0 ? -residual_mv[k] : residual_mv[k]) > largest)
                largest = residual_mv[k] < 0.0 ? -residual_mv[k] : residual_mv[k];
            if (done_time[k] - release_time > longest)
                longest = done_time[k] - release_time;
            unresolved_count += unresolved[k];
            $display("* instance %0d: %.4f mV before, %.4f mV after, %0s", k, uncalibrated_mv[k], residual_mv[k],
                     unresolved[k] ? "unresolved" : "resolved");
        end
        $display("uncal_sigma_mv = %.4f", sigma(1'b0));
        $display("residual_sigma_mv = %.4f", sigma(1'b1));
        $display("residual_max_mv = %.4f", largest);
        $display("unresolved = %0d", unresolved_count);
        $display("cal_time_us = %.4f", longest / 1.0e3);
        $finish;
    end

endmodule


module tb_model_offsets;

    import model_bench::*;

    logic [7:0] word;

    dt_comparator_model model (
        .clk(1'b0),
        .a(8'b0000_1111),
        .outp(),
        .outn()
    );

    function automatic logic [8:0] parse_word(input string text);
        logic [31:0] value;
        string       digits = text;
        if (digits.len() > 2 && (digits.substr(0, 1) == "0x" || digits.substr(0, 1) == "0X"))
            digits = digits.substr(2, digits.len() - 1);
        if (digits.len() < 1 || digits.len() > 2)
            return 9'h100;
        for (int i = 0; i < digits.len(); i++)
            if (!((digits[i] >= "0" && digits[i] <= "9") || (digits[i] >= "a" && digits[i] <= "f")
                  || (digits[i] >= "A" && digits[i] <= "F")))
                return 9'h100;
        void'($sscanf(digits, "%h", value));
        return {1'b0, value[7:0]};
    endfunction

    initial begin
        string      list;
        string      token;
        int         start;
        int         printed;
        logic [8:0] value;

        #0;
        for (int i = 0; i < 8; i++)
            model.set_unit(i, required_real($sformatf("delta%0d_mv", i)));
        model.set_latch(required_real("latch_mv"));
        if (!$value$plusargs("words=%s", list))
            $fatal(1, "+words= is missing");

        // comma- or space-separated hex words
        start = 0;
        printed = 0;
        for (int i = 0; i <= list.len(); i++)
            if (i == list.len() || list[i] == "," || list[i] == " ") begin
                if (i > start) begin
                    token = list.substr(start, i - 1);
                    value = parse_word(token);
                    if (value[8])
                        $fatal(1, "+words= holds %s, which is no 8-bit hex word", token);
                    word = value[7:0];
                    $display("offset_%02h_mv = %.6f", word, model.offset_mv(word));
                    printed++;
                end
                start = i + 1;
            end
        if (printed == 0)
            $fatal(1, "+words= holds no word");
        $finish;
    end

endmodule
