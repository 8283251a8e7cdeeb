// Offset calibration of the DAPPLE-TRIP comparator by stochastic offset detection.
// After reset we apply the 70 input-pair words of popcount 4 in turn, count COUNT comparator
// decisions on each with both inputs on the reference, and keep the first word whose
// |CNT_P - CNT_N| is smallest among the words that got at least one valid decision (a silent
// comparator must not look balanced). Then a holds that word, cal falls and done rises, and the clock
// gate outside this module stops our clock, so every register here must hold without edges.

`timescale 1ns / 1ps

module dt_calibration #(
    parameter int COUNT = 64
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       outp,
    input  logic       outn,
    output logic [7:0] a,
    output logic       cal,
    output logic       done,
    output logic       resolved
);

    localparam int WIDTH = $clog2(COUNT + 1);
    localparam logic [7:0] FIRST_WORD = 8'b0000_1111;
    localparam logic [7:0] LAST_WORD = 8'b1111_0000;
    localparam logic [WIDTH-1:0] LAST_SAMPLE = WIDTH'(COUNT - 1);
    localparam logic [WIDTH-1:0] SATURATED = WIDTH'(COUNT);

    typedef enum logic [2:0] {
        DISCARD_FIRST,
        DISCARD_SECOND,
        MEASURE,
        LAST_COMPARE,
        FINISHED
    } state_t;

    state_t                state;
    logic [1:0]            reset_sync;
    logic                  reset_sync_n;
    logic [7:0]            word;
    logic [7:0]            next_word;
    logic [WIDTH-1:0]      sample_count;
    logic signed [WIDTH:0] difference;
    logic                  decided;
    logic                  closing;
    logic [7:0]            best_word;
    logic [WIDTH-1:0]      best_magnitude;

    logic                  decision_p;
    logic                  decision_n;
    logic signed [WIDTH:0] start;
    logic signed [WIDTH:0] total;
    logic [WIDTH-1:0]      magnitude;
    logic                  last_sample;

    // word changes on the edge after its last sample and next_word one edge later. a reads
    // next_word COUNT - 1 edges after that last sample, so COUNT must be 3 or more.
    if (COUNT < 3) begin : count_check
        $error("dt_calibration needs COUNT of 3 or more");
    end

    // Next larger word of the same popcount (Gosper)
    function automatic logic [7:0] next_permutation(input logic [7:0] value);
        logic [7:0] lowest;
        logic [7:0] ripple;
        logic [2:0] shift;

        lowest = value & (~value + 8'd1);
        ripple = value + lowest;
        shift = 3'd0;
        for (int i = 7; i >= 0; i--)
            if (value[i])
                shift = i[2:0];
        next_permutation = ripple | (((value ^ ripple) >> 2) >> shift);
    endfunction

    // Reset release on the sampling edge
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_sync_n = reset_sync[1];

    // Decision decode. outp and outn are sampled without a synchroniser because the SR latch
    // holds them across the sampling edge. An X or Z matches no case item, so an unknown
    // latch state counts as no decision in simulation as it does in gates.
    always_comb begin
        decision_p = 1'b0;
        decision_n = 1'b0;
        case ({outp, outn})
            2'b10: decision_p = 1'b1;
            2'b01: decision_n = 1'b1;
            default: ;
        endcase
    end

    // D = CNT_P - CNT_N with this edge's sample. A word's count holds through the edge after its
    // last sample, where the next word's starts from zero. The decision comes up to 1 ns into
    // the cycle, so it only selects between sums formed from the registers.
    assign start = closing ? '0 : difference;
    assign total = decision_p ? start + 1 : decision_n ? start - 1 : start;
    assign last_sample = (state == MEASURE) && (sample_count == LAST_SAMPLE);

    // |D| of the word closed at the edge before
    assign magnitude = WIDTH'((difference < 0) ? -difference : difference);

    // Counting on the rising edge. The sample taken at an edge is the decision of the edge
    // before, made with the word that a showed then.
    always_ff @(posedge clk or negedge reset_sync_n)
        if (!reset_sync_n) begin
            state <= DISCARD_FIRST;
            word <= FIRST_WORD;
            next_word <= next_permutation(FIRST_WORD);
            sample_count <= '0;
            difference <= '0;
            decided <= 1'b0;
            closing <= 1'b0;
            best_word <= FIRST_WORD;
            best_magnitude <= SATURATED;
        end else begin
            next_word <= next_permutation(word);
            closing <= last_sample;

            // Search one edge after a word's last sample, off the decision's path. A word with
            // no valid decision is no candidate, and only a smaller |D| replaces the best, so the
            // first of equal words is kept.
            if (closing && decided && magnitude < best_magnitude) begin
                best_word <= word;
                best_magnitude <= magnitude;
            end

            case (state)
                DISCARD_FIRST: state <= DISCARD_SECOND;
                DISCARD_SECOND: state <= MEASURE;
                MEASURE: begin
                    difference <= total;
                    decided <= (decided && !closing) || decision_p || decision_n;
                    if (closing)
                        word <= next_word;
                    if (last_sample) begin
                        sample_count <= '0;
                        if (word == LAST_WORD)
                            state <= LAST_COMPARE;
                    end else begin
                        sample_count <= sample_count + 1'b1;
                    end
                end
                LAST_COMPARE: state <= FINISHED;
                default: ;
            endcase
        end

    // Outputs on the falling edge. The next word goes out half a cycle before the edge that
    // takes the last sample of the current one, because that edge's decision is already the
    // next word's. The last word stays until the result is known.
    always_ff @(negedge clk or negedge reset_sync_n)
        if (!reset_sync_n) begin
            a <= FIRST_WORD;
            cal <= 1'b1;
            done <= 1'b0;
            resolved <= 1'b0;
        end else if (state == FINISHED) begin
            a <= best_word;
            cal <= 1'b0;
            done <= 1'b1;
            resolved <= best_magnitude < SATURATED;
        end else if (last_sample && word != LAST_WORD) begin
            a <= next_word;
        end

endmodule
