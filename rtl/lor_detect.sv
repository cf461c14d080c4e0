// Loss-of-reference detector
`timescale 1ps/1ps

module lor_detect (
    input  logic ref_clk,
    input  logic div_clk,
    input  logic rst_n,
    input  logic enable,
    output logic lor
);

    localparam int HISTORY = 18;

    logic [5:0] ref_gray;
    logic [5:0] seen [HISTORY];
    logic [5:0] edges_per_sixteen;
    logic [5:0] window_start, window_start_fall;
    logic [5:0] seen_fall [3];
    logic [1:0] span_fall;
    logic [1:0] span;
    logic [4:0] fill;
    logic       filled;
    logic       enable_sync;
    logic       armed, quiet, moving;
    logic       armed_fall, quiet_fall, moving_fall;
    logic       lor_rise, lor_fall;

    function automatic logic [5:0] to_binary(input logic [5:0] gray);
        for (int i = 5; i >= 0; i--)
            to_binary[i] = ^(gray >> i);
    endfunction

    // count reference edges in Gray code
    // No edge can be lost between samples, which is the sticky flag of the
    // architecture in a form that needs no clear.
    reference_gray counter (
        .ref_clk (ref_clk),
        .rst_n   (rst_n),
        .gray    (ref_gray)
    );

    // sample the count on every rising divider edge
    // seen[0] and seen_fall[0] are the only registers that sample the count.
    // Each is read no earlier than the next edge of its kind, which gives it a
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
    // filled is a flop because armed_fall samples armed on the falling edge,
    // which leaves only the divider's high time (206 ps) for the path.
    always_ff @(posedge div_clk or negedge rst_n)
        if (!rst_n) begin
            fill   <= '0;
            filled <= 1'b0;
        end else if (!filled) begin
            fill   <= fill + 5'd1;
            filled <= fill == HISTORY - 1;
        end

    // synchronise enable
    synchroniser enable_synchroniser (
        .clk   (div_clk),
        .rst_n (rst_n),
        .d     (enable),
        .q     (enable_sync)
    );

    assign armed = enable_sync && filled;

    // choose the judgement span
    // A judgement covers 1 to 3 divider periods P, enough to hold a reference
    // period with margin. With E reference edges counted over 16 earlier
    // periods, 16 P lies within one reference period of E. E >= 21 gives one
    // period (P >= 5 ns), E >= 15 two (P >= 3.5 ns), else three. The longest
    // span that still decides within 16 ns is taken, because a span that is
    // long in periods also rides out a faster divider after a band change.
    assign edges_per_sixteen = to_binary(seen[1]) - to_binary(seen[HISTORY-1]);

    always_ff @(posedge div_clk or negedge rst_n)
        if (!rst_n)
            span <= 2'd3;
        else if (!filled || edges_per_sixteen <= 6'd14)
            span <= 2'd3;
        else if (edges_per_sixteen <= 6'd20)
            span <= 2'd2;
        else
            span <= 2'd1;

    // judge the reference on both divider edges
    // quiet compares the live count with the sample that opened the span, so
    // lor rises on the edge that closes the first empty span. While the
    // reference runs, every span holds an edge at least 0.5 ns before it
    // closes. That edge's Gray bit differs from the opening sample and is
    // stable, so the equality stays low while a second edge coincides with
    // the divider edge, as it does in lock. lor falls on sampled values only.
    //
    // The falling edge comes two or three VCO periods after the rising one.
    // Judging spans that end on it as well cuts the worst delay from 2P to
    // about 2P less that high time, which brings 120 to 125 MHz inside 16 ns.
    assign window_start = seen[span - 2'd1];
    assign quiet        = ref_gray == window_start;
    assign moving       = seen[0] != seen[1];

    always_ff @(posedge div_clk or negedge rst_n)
        if (!rst_n)
            lor_rise <= 1'b0;
        else if (!armed)
            lor_rise <= 1'b0;
        else if (lor_rise)
            lor_rise <= !moving;
        else
            lor_rise <= quiet;

    always_ff @(negedge div_clk or negedge rst_n)
        if (!rst_n) begin
            for (int i = 0; i < 3; i++)
                seen_fall[i] <= '0;
            span_fall  <= 2'd3;
            armed_fall <= 1'b0;
        end else begin
            seen_fall[0] <= ref_gray;
            seen_fall[1] <= seen_fall[0];
            seen_fall[2] <= seen_fall[1];
            span_fall    <= span;
            armed_fall   <= armed;
        end

    assign window_start_fall = seen_fall[span_fall - 2'd1];
    assign quiet_fall        = ref_gray == window_start_fall;
    assign moving_fall       = seen_fall[0] != seen_fall[1];

    always_ff @(negedge div_clk or negedge rst_n)
        if (!rst_n)
            lor_fall <= 1'b0;
        else if (!armed_fall)
            lor_fall <= 1'b0;
        else if (lor_fall)
            lor_fall <= !moving_fall;
        else
            lor_fall <= quiet_fall;

    assign lor = (lor_rise || lor_fall) && enable;

endmodule
