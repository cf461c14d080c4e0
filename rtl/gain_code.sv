// Pump code from the two calibration counts
`timescale 1ps/1ps

module gain_code #(
    parameter int BASE     = 6,
    parameter int GAIN_Q16 = 15
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [10:0] count_low,
    input  logic [10:0] count_high,
    output logic [3:0]  code,
    output logic        done
);

    logic        running;
    logic [23:0] total;
    logic [23:0] goal;
    logic [23:0] stride;
    logic signed [11:0] rise;

    assign rise = $signed({1'b0, count_high}) - $signed({1'b0, count_low});

    // The code is the one whose pump scale (BASE + code) lies nearest
    // GAIN_Q16 / 16 x count_low / (count_high - count_low). Codes are tried one
    // a cycle from 0 up, so no divider is needed. A count that did not rise
    // gives the largest code.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            running <= 1'b0;
            done    <= 1'b0;
            code    <= '0;
            total   <= '0;
            goal    <= '0;
            stride  <= '0;
        end else begin
            done <= 1'b0;
            if (start) begin
                code    <= '0;
                total   <= 24'(rise) * 24'(16 * (2 * BASE + 1));
                stride  <= 24'(rise) * 24'd32;
                goal    <= 24'(count_low) * 24'(2 * GAIN_Q16);
                running <= rise > 0;
                done    <= rise <= 0;
                if (rise <= 0)
                    code <= 4'd15;
            end else if (running) begin
                if (code == 4'd15 || total >= goal) begin
                    running <= 1'b0;
                    done    <= 1'b1;
                end else begin
                    code  <= code + 4'd1;
                    total <= total + stride;
                end
            end
        end

endmodule
