// Real-number model of the DAPPLE-TRIP comparator, first stage, latch stage and SR latch

`timescale 1ns / 1ps

module dt_comparator_model (
    input  logic       clk,
    input  logic [7:0] a,
    output logic       outp,
    output logic       outn
);

    // |v| is floored at 1 uV in the delay, so a zero input decides in finite time
    localparam real FLOOR_MV = 1.0e-3;

    real    delta_mv [8];
    real    latch_mv = 0.0;
    real    sigma_noise_mv = 0.0;
    real    t0_ps;
    real    tau_ps;
    real    vsat_mv;
    integer noise_seed;
    bit     configured = 1'b0;

    // differential input, inp - inn
    real    input_mv = 0.0;

    // offset of the word on a, kept up to date so that an edge need not sum the units again
    real    word_offset_mv = 0.0;

    realtime last_arrival = 0.0;

    initial begin
        outp = 1'bx;
        outn = 1'bx;
        for (int i = 0; i < 8; i++)
            delta_mv[i] = 0.0;
    end

    task set_unit(input int unit, input real offset);
        delta_mv[unit] = offset;
        word_offset_mv = offset_mv(a);
    endtask

    task set_latch(input real offset);
        latch_mv = offset;
        word_offset_mv = offset_mv(a);
    endtask

    task set_decision(input real sigma_mv, input real t0, input real tau, input real vsat,
                      input integer seed);
        if (sigma_mv < 0.0 || t0 < 0.0 || tau < 0.0 || vsat <= 0.0)
            $fatal(1, "%m: sigma_noise %g mV, t0 %g ps, tau %g ps, vsat %g mV out of range",
                   sigma_mv, t0, tau, vsat);
        sigma_noise_mv = sigma_mv;
        t0_ps = t0;
        tau_ps = tau;
        vsat_mv = vsat;
        noise_seed = seed;
        configured = 1'b1;
    endtask

    // V(s) without noise, s_i = +1 for a unit on the inp side
    function automatic real offset_mv(input logic [7:0] word);
        real sum = 0.0;
        for (int i = 0; i < 8; i++)
            sum += word[i] ? delta_mv[i] : -delta_mv[i];
        return sum / 4.0 + latch_mv;
    endfunction

    always @(a)
        word_offset_mv = offset_mv(a);

    function automatic real delay_ps(input real v_mv);
        real magnitude = (v_mv < 0.0) ? -v_mv : v_mv;
        if (magnitude >= vsat_mv)
            return t0_ps;
        if (magnitude < FLOOR_MV)
            magnitude = FLOOR_MV;
        return t0_ps + tau_ps * $ln(vsat_mv / magnitude);
    endfunction

    // Decision on the rising edge. Noise is drawn by $dist_normal in whole microvolts. A slow
    // decision may not arrive after a later one, because the SR latch keeps the order of the edges.
    always @(posedge clk) begin
        real     noise;
        real     v;
        realtime arrival;
        logic    p;

        if (!configured)
            $fatal(1, "%m: clock edge before set_decision");
        noise = $dist_normal(noise_seed, 0, $rtoi(sigma_noise_mv * 1.0e3 + 0.5)) / 1.0e3;
        v = input_mv + word_offset_mv + noise;
        p = (^a === 1'bx) ? 1'bx : (v > 0.0);

        arrival = $realtime + delay_ps(v) * 1ps;
        if (arrival < last_arrival)
            arrival = last_arrival;
        last_arrival = arrival;
        {outp, outn} <= #(arrival - $realtime) {p, ~p};
    end

endmodule
