// Loss-of-reference detector
`timescale 1ps/1ps

module lor_detect (
    input  logic ref_clk,
    input  logic div_clk,
    input  logic rst_n,
    input  logic enable,
    output logic lor
);

    // A judgement spans as many divider periods as it takes to cover one
    // reference period with margin. The span comes from the reference edges
    // counted over eight earlier divider periods.
    localparam int HISTORY = 10;

    logic [4:0] ref_count, ref_gray;
    logic [4:0] seen [HISTORY];
    logic [4:0] edges_per_eight;
    logic [4:0] window_start;
    logic [1:0] span;
    logic [3:0] fill;
    logic       filled;
    logic       enable_meta, enable_sync;
    logic       armed, quiet, moving;
    logic       lor_held;

    function automatic logic [4:0] to_binary(input logic [4:0] gray);
        for (int i = 4; i >= 0; i--)
            to_binary[i] = ^(gray >> i);
    endfunction

    // count reference edges in Gray code
    // Every rising reference edge advances the count by one Gray step, so a
    // divider-domain sample taken during an edge reads either neighbour and
    // never a false value. No edge can be lost between samples, which is the
    // sticky flag of the architecture in a form that needs no clear.
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            ref_count <= '0;
            ref_gray  <= '0;
        end else begin
            ref_count <= ref_count + 5'd1;
            ref_gray  <= (ref_count + 5'd1) ^ ((ref_count + 5'd1) >> 1);
        end

    // sample the count on every divider edge
    // seen[0] is the only flop that samples the count asynchronously. Its
    // output is used no earlier than the next divider edge, which gives it a
    // full divider period (2 ns or more) to resolve.
    always_ff @(posedge div_clk or negedge rst_n)
        if (!rst_n) begin
            for (int i = 0; i < HISTORY; i++)
                seen[i] <= '0;
        end else begin
            seen[0] <= ref_gray;
            for (int i = 1; i < HISTORY; i++)
                seen[i] <= seen[i-1];
        end

    // wait for a full history after reset
    always_ff @(posedge div_clk or negedge rst_n)
        if (!rst_n)
            fill <= '0;
        else if (!filled)
            fill <= fill + 4'd1;

    assign filled = fill == HISTORY;

    // synchronise enable
    always_ff @(posedge div_clk or negedge rst_n)
        if (!rst_n) begin
            enable_meta <= 1'b0;
            enable_sync <= 1'b0;
        end else begin
            enable_meta <= enable;
            enable_sync <= enable_meta;
        end

    assign armed = enable_sync && filled;

    // choose the judgement span
    // With E reference edges counted over eight divider periods P, 8P lies
    // between (E - 1) and (E + 1) reference periods. One period is judged when
    // E >= 10 (P >= 4.5 ns), two when E >= 6 (P >= 2.5 ns), else three, so
    // every span exceeds a reference period by at least 0.5 ns and the
    // decision comes within 16 ns down to P = 8 ns.
    assign edges_per_eight = to_binary(seen[1]) - to_binary(seen[HISTORY-1]);

    always_ff @(posedge div_clk or negedge rst_n)
        if (!rst_n)
            span <= 2'd3;
        else if (!filled || edges_per_eight <= 5'd5)
            span <= 2'd3;
        else if (edges_per_eight <= 5'd9)
            span <= 2'd2;
        else
            span <= 2'd1;

    assign window_start = seen[span - 2'd1];

    // judge the reference
    // quiet compares the live count with the sample that opened the span, so
    // lor rises on the edge that closes the first empty span. While the
    // reference runs, the span holds an edge at least 0.5 ns before it
    // closes. That edge's Gray bit differs from window_start and is stable,
    // so the equality stays low while a second edge coincides with the
    // divider edge, as it does in lock. lor falls on sampled values only.
    assign quiet  = ref_gray == window_start;
    assign moving = seen[0] != seen[1];

    always_ff @(posedge div_clk or negedge rst_n)
        if (!rst_n)
            lor_held <= 1'b0;
        else if (!armed)
            lor_held <= 1'b0;
        else if (lor_held)
            lor_held <= !moving;
        else
            lor_held <= quiet;

    assign lor = lor_held && enable;

endmodule
