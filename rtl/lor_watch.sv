// Loss-of-reference watch on a fast ring clock
`timescale 1ps/1ps

module lor_watch (
    input  logic ref_clk,
    input  logic watch_clk,
    input  logic rst_n,
    input  logic enable,
    output logic lor
);

    localparam int DEPTH = 12;

    logic [5:0] ref_gray;
    logic [5:0] seen [DEPTH];
    logic [5:0] changed;
    logic [1:0] steps;
    logic [4:0] edges;
    logic [6:0] periods, periods_per_sixteen;
    logic [10:0] span_scaled;
    logic [3:0] span;
    logic       measured, enable_sync, armed, quiet, moving, judged;

    reference_gray counter (
        .ref_clk (ref_clk),
        .rst_n   (rst_n),
        .gray    (ref_gray)
    );

    // sample the count on every watch edge
    // seen[0] is the only register that samples the count, and it is read a
    // full watch period later.
    always_ff @(posedge watch_clk or negedge rst_n)
        if (!rst_n) begin
            for (int i = 0; i < DEPTH; i++)
                seen[i] <= '0;
        end else begin
            seen[0] <= ref_gray;
            for (int i = 1; i < DEPTH; i++)
                seen[i] <= seen[i-1];
        end

    // count reference edges between samples
    // A watch period holds at most two reference edges, and two Gray steps in
    // a row never flip the same bit, so the changed bits count the edges.
    assign changed = seen[0] ^ seen[1];
    assign steps   = 2'(changed[0]) + 2'(changed[1]) + 2'(changed[2]) + 2'(changed[3])
                   + 2'(changed[4]) + 2'(changed[5]);
    assign moving  = changed != '0;

    // time sixteen reference periods in watch periods
    // The timing restarts while lor is high, so that a gap never enters it.
    always_ff @(posedge watch_clk or negedge rst_n)
        if (!rst_n) begin
            edges               <= '0;
            periods             <= '0;
            periods_per_sixteen <= '1;
            measured            <= 1'b0;
        end else if (judged) begin
            edges   <= '0;
            periods <= '0;
        end else if (edges + 5'(steps) >= 5'd16 && periods != '0) begin
            edges               <= edges + 5'(steps) - 5'd16;
            periods             <= 7'd1;
            periods_per_sixteen <= periods;
            measured            <= 1'b1;
        end else begin
            edges   <= edges + 5'(steps);
            periods <= periods == '1 ? periods : periods + 7'd1;
        end

    // choose the span
    // The span is 11 (N + 1) / 128 watch periods rounded up, N being the watch
    // periods in sixteen reference periods, so it lasts at least 1.37
    // reference periods. A band step in search makes the ring at most 1.27
    // times faster, and a span learned before the step still holds a
    // reference edge after it.
    assign span_scaled = (11'(periods_per_sixteen) + 11'd1) * 11'd11 + 11'd127;
    assign span        = span_scaled[10:7];

    // synchronise enable
    synchroniser enable_synchroniser (
        .clk   (watch_clk),
        .rst_n (rst_n),
        .d     (enable),
        .q     (enable_sync)
    );

    assign armed = enable_sync && measured;

    // judge the reference
    // quiet compares the live count with the sample that opened the span, so
    // lor rises on the edge that closes the first empty span, and falls once
    // a sampled edge is seen again.
    assign quiet = ref_gray == seen[span - 4'd1];

    always_ff @(posedge watch_clk or negedge rst_n)
        if (!rst_n)
            judged <= 1'b0;
        else if (!armed)
            judged <= 1'b0;
        else if (judged)
            judged <= !moving;
        else
            judged <= quiet;

    assign lor = judged && enable;

endmodule
