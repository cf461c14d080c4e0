// Loop-gain calibration
`timescale 1ps/1ps

module gain_calibration #(
    parameter int WINDOW      = 256,
    parameter int RISE_CYCLES = 160,
    parameter int FALL_CYCLES = 128,
    parameter int BASE        = 6,
    parameter int REFERENCE   = 5,
    parameter int GAIN_Q16    = 15
) (
    input  logic        ref_clk,
    input  logic        ref_rst_n,
    input  logic        div_clk,
    input  logic        div_rst_n,
    input  logic        run,
    input  logic        start,
    input  logic        pause,
    input  logic [10:0] count_low,
    output logic        preset_high,
    output logic        busy,
    output logic        done,
    output logic [3:0]  code,
    output logic [10:0] count_high
);

    localparam int ACK_WAIT = 64;

    typedef enum logic [2:0] {IDLE, RISING, COUNTING, DRAINING, CHOOSING, FALLING} step_t;

    step_t       step;
    logic [9:0]  timer;
    logic        gate;
    logic        ack_sync, ack_seen;
    logic        choose, chosen;
    logic [3:0]  choice;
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

    // choose the code from the two counts
    gain_code #(.BASE(BASE), .GAIN_Q16(GAIN_Q16)) chooser (
        .clk        (ref_clk),
        .rst_n      (ref_rst_n),
        .start      (choose),
        .count_low  (count_low),
        .count_high (count_high),
        .code       (choice),
        .done       (chosen)
    );

    assign choose = step == CHOOSING && timer == 10'd0;

    // step through the calibration
    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            step        <= IDLE;
            timer       <= '0;
            gate        <= 1'b0;
            ack_seen    <= 1'b0;
            preset_high <= 1'b0;
            busy        <= 1'b0;
            done        <= 1'b0;
            code        <= 4'(REFERENCE);
            count_high  <= '0;
        end else begin
            done <= 1'b0;

            if (!run) begin
                step        <= IDLE;
                gate        <= 1'b0;
                preset_high <= 1'b0;
                busy        <= 1'b0;
            end else if (start) begin
                step        <= RISING;
                timer       <= '0;
                gate        <= 1'b0;
                preset_high <= 1'b1;
                busy        <= 1'b1;
            end else if (pause && step != IDLE) begin
                // raise the preset again and repeat the count once the reference is back
                step        <= RISING;
                timer       <= '0;
                gate        <= 1'b0;
                preset_high <= 1'b1;
            end else
                case (step)
                    IDLE: ;

                    // let the control voltage settle on the high preset level
                    RISING:
                        if (timer >= RISE_CYCLES - 1 && (!ack_sync || timer >= RISE_CYCLES + ACK_WAIT - 1)) begin
                            step     <= COUNTING;
                            timer    <= '0;
                            gate     <= 1'b1;
                            ack_seen <= 1'b0;
                        end else
                            timer <= timer + 10'd1;

                    // hold the gate open for W reference cycles
                    COUNTING: begin
                        ack_seen <= ack_seen || ack_sync;
                        if (timer == WINDOW - 1) begin
                            step  <= DRAINING;
                            timer <= '0;
                            gate  <= 1'b0;
                        end else
                            timer <= timer + 10'd1;
                    end

                    // read the count, then drop the preset back to its own level
                    // A divider that never answers reads as zero, which gives the largest code.
                    DRAINING: begin
                        ack_seen <= ack_seen || ack_sync;
                        if ((!ack_sync && ack_seen) || timer == ACK_WAIT - 1) begin
                            step        <= CHOOSING;
                            timer       <= '0;
                            preset_high <= 1'b0;
                            count_high  <= !ack_sync && ack_seen ? count : 11'd0;
                        end else
                            timer <= timer + 10'd1;
                    end

                    // take the code early, so the pump bias settles while the preset falls
                    CHOOSING: begin
                        timer <= timer + 10'd1;
                        if (chosen) begin
                            step <= FALLING;
                            code <= choice;
                        end
                    end

                    // let the control voltage return to the preset level before acquisition
                    FALLING:
                        if (timer >= FALL_CYCLES - 1) begin
                            step <= IDLE;
                            busy <= 1'b0;
                            done <= 1'b1;
                        end else
                            timer <= timer + 10'd1;

                    default: step <= IDLE;
                endcase
        end

endmodule
