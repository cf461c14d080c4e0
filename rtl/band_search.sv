// Counting band search
`timescale 1ps/1ps

module band_search (
    input  logic        ref_clk,
    input  logic        ref_rst_n,
    input  logic        div_clk,
    input  logic        div_rst_n,
    input  logic        start,
    input  logic        pause,
    input  logic [4:0]  ni,
    input  logic [15:0] frac,
    output logic [3:0]  band,
    output logic        busy,
    output logic        done,
    output logic        end_band,
    output logic [10:0] last_count,
    output logic [10:0] band_count
);

    localparam int WINDOW   = 256;
    localparam int SETTLE   = 16;
    localparam int ACK_WAIT = 64;

    typedef enum logic [2:0] {IDLE, SETTLING, COUNTING, DRAINING, DECIDING, CHOOSING} step_t;

    step_t       step;
    logic [8:0]  timer;
    logic [3:0]  code;
    logic [1:0]  bit_index;
    logic        zero_trial;
    logic [10:0] fast_count;
    logic [10:0] slow_count;
    logic        gate;
    logic        ack_sync;
    logic        ack_seen;
    logic [10:0] measured;
    logic [10:0] count;

    // count div_clk over the window
    gated_count counter (
        .ref_clk   (ref_clk),
        .ref_rst_n (ref_rst_n),
        .div_clk   (div_clk),
        .div_rst_n (div_rst_n),
        .gate      (gate),
        .ack       (ack_sync),
        .count     (count)
    );

    // compare against the target
    // count / W is compared with (NI + F/65536) / NI after scaling both by NI * 65536
    logic [31:0] target;
    logic [31:0] scaled;
    logic [32:0] pair_scaled;
    logic [3:0]  trial;
    logic [3:0]  kept;
    logic        fast;
    logic        choose_fast;

    assign target      = {3'd0, ni, 24'd0} + {8'd0, frac, 8'd0};
    assign scaled      = {({5'd0, measured} * {11'd0, ni}), 16'd0};
    assign pair_scaled = {({5'd0, {1'b0, fast_count} + {1'b0, slow_count}} * {12'd0, ni}), 16'd0};
    assign fast        = scaled >= target;
    assign choose_fast = pair_scaled <= {target, 1'b0};
    assign trial       = zero_trial ? 4'd0 : code | (4'd1 << bit_index);
    assign kept        = fast ? trial : code;

    // step through the bands
    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            step       <= IDLE;
            timer      <= '0;
            code       <= '0;
            bit_index  <= 2'd3;
            zero_trial <= 1'b0;
            fast_count <= '0;
            slow_count <= '0;
            gate       <= 1'b0;
            ack_seen   <= 1'b0;
            measured   <= '0;
            band       <= 4'd8;
            busy       <= 1'b0;
            done       <= 1'b0;
            end_band   <= 1'b0;
            last_count <= '0;
            band_count <= '0;
        end else begin
            done <= 1'b0;

            if (start) begin
                step       <= SETTLING;
                timer      <= '0;
                code       <= '0;
                bit_index  <= 2'd3;
                zero_trial <= 1'b0;
                gate       <= 1'b0;
                band       <= 4'd8;
                busy       <= 1'b1;
                end_band   <= 1'b0;
            end else if (pause && step != IDLE) begin
                // drop the window and repeat this step once the reference is back
                step  <= SETTLING;
                timer <= '0;
                gate  <= 1'b0;
            end else
                case (step)
                    IDLE: ;

                    // let the ring settle on the new band and the last window close
                    SETTLING:
                        if (timer >= SETTLE - 1 && (!ack_sync || timer == SETTLE + ACK_WAIT - 1)) begin
                            step     <= COUNTING;
                            timer    <= '0;
                            gate     <= 1'b1;
                            ack_seen <= 1'b0;
                        end else
                            timer <= timer + 9'd1;

                    // hold the gate open for W reference cycles
                    COUNTING: begin
                        ack_seen <= ack_seen || ack_sync;
                        if (timer == WINDOW - 1) begin
                            step  <= DRAINING;
                            timer <= '0;
                            gate  <= 1'b0;
                        end else
                            timer <= timer + 9'd1;
                    end

                    // read the count once the divider side has closed the window
                    // A divider clock that never answers reads as a count of zero,
                    // which sends the search to a faster band.
                    DRAINING: begin
                        ack_seen <= ack_seen || ack_sync;
                        if (!ack_sync && ack_seen) begin
                            step     <= DECIDING;
                            measured <= count;
                        end else if (timer == ACK_WAIT - 1) begin
                            step     <= DECIDING;
                            measured <= '0;
                        end else
                            timer <= timer + 9'd1;
                    end

                    // keep or drop the trial bit
                    DECIDING: begin
                        step       <= SETTLING;
                        timer      <= '0;
                        last_count <= measured;

                        if (fast) begin
                            code       <= trial;
                            fast_count <= measured;
                        end else
                            slow_count <= measured;

                        if (zero_trial) begin
                            if (fast)
                                step <= CHOOSING;
                            else begin
                                step       <= IDLE;
                                busy       <= 1'b0;
                                done       <= 1'b1;
                                end_band   <= 1'b1;
                                band_count <= measured;
                            end
                        end else if (bit_index != 2'd0) begin
                            bit_index <= bit_index - 2'd1;
                            band      <= kept | (4'd1 << (bit_index - 2'd1));
                        end else if (kept == 4'd15) begin
                            step       <= IDLE;
                            busy       <= 1'b0;
                            done       <= 1'b1;
                            end_band   <= 1'b1;
                            band_count <= measured;
                        end else if (kept == 4'd0) begin
                            // band 1 was still too slow, so band 0 is measured as well
                            zero_trial <= 1'b1;
                            band       <= 4'd0;
                        end else
                            step <= CHOOSING;
                    end

                    // take the bracketing band whose count is nearer the target
                    // The last slow trial was always code + 1, so slow_count is its count.
                    CHOOSING: begin
                        step       <= IDLE;
                        busy       <= 1'b0;
                        done       <= 1'b1;
                        band       <= choose_fast ? code : code + 4'd1;
                        band_count <= choose_fast ? fast_count : slow_count;
                    end

                    default: step <= IDLE;
                endcase
        end

endmodule
