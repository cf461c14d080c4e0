// MASH 1-1-1 modulator
`timescale 1ps/1ps

module mash111 (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              enable,
    input  logic              freeze,
    input  logic              dither_en,
    input  logic [15:0]       frac,
    input  logic [4:0]        ni,
    output logic signed [3:0] y,
    output logic [4:0]        ratio,
    output logic              \large
);

    // Excuse threshold for the lock detector, 1.0 T_vco in units of 1/65536.
    // The clip point lies between 1.3 and 1.7 T_vco, so a cycle whose own
    // error is at most 1.0 T_vco can clip only through a real phase error
    // of at least 0.3 T_vco.
    localparam int LARGE_LIMIT = 65536;

    logic [15:0] acc1, acc2, acc3;
    logic [16:0] sum1, sum2, sum3;
    logic [1:0]  carry1, carry2, carry3;
    logic [22:0] lfsr;
    logic        dither;
    logic signed [3:0] y_next;
    logic [16:0] input_now;
    logic [16:0] input_history [2];
    logic signed [19:0] phase, phase_next, phase_size;
    logic        run;
    logic        large_error;

    assign run = enable && !freeze;

    // advance the dither LFSR, x^23 + x^18 + 1
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            lfsr <= 23'h1;
        else if (run && dither_en)
            lfsr <= {lfsr[21:0], lfsr[22] ^ lfsr[17]};

    // The dither bit adds half an LSB of F on average (1.9 kHz at the output).
    // It is left uncorrected because it is half of one fraction step.
    assign dither = dither_en & lfsr[0];

    // Each stage adds the previous stage's registered residue, so no adder
    // chain spans more than one stage. The carries are delayed to match.
    assign sum1 = {1'b0, acc1} + {1'b0, frac} + {16'b0, dither};
    assign sum2 = {1'b0, acc2} + {1'b0, acc1};
    assign sum3 = {1'b0, acc3} + {1'b0, acc2};

    // combine the carries
    assign y_next = $signed({3'b0, carry1[1]})
                  + $signed({3'b0, carry2[0]}) - $signed({3'b0, carry2[1]})
                  + $signed({3'b0, sum3[16]}) - $signed({2'b0, carry3[0], 1'b0})
                  + $signed({3'b0, carry3[1]});

    // track the divider phase error
    // The input is delayed by the two cycles that y lags the cascade, so the
    // sum is the second difference of the last residue and has no offset.
    // The error stays inside +-2 T_vco, so 20 bits in units of 1/65536 hold it.
    assign input_now  = {1'b0, frac} + {16'b0, dither};
    assign phase_next = phase + $signed({y_next, 16'b0}) - $signed({3'b0, input_history[1]});
    assign phase_size = phase_next[19] ? -phase_next : phase_next;

    // update accumulators and carry history
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            acc1             <= '0;
            acc2             <= '0;
            acc3             <= '0;
            carry1           <= '0;
            carry2           <= '0;
            carry3           <= '0;
            y                <= '0;
            input_history[0] <= '0;
            input_history[1] <= '0;
            phase            <= '0;
            large_error            <= 1'b0;
        end else if (!enable) begin
            acc1             <= '0;
            acc2             <= '0;
            acc3             <= '0;
            carry1           <= '0;
            carry2           <= '0;
            carry3           <= '0;
            y                <= '0;
            input_history[0] <= '0;
            input_history[1] <= '0;
            phase            <= '0;
            large_error            <= 1'b0;
        end else if (run) begin
            acc1             <= sum1[15:0];
            acc2             <= sum2[15:0];
            acc3             <= sum3[15:0];
            carry1           <= {carry1[0], sum1[16]};
            carry2           <= {carry2[0], sum2[16]};
            carry3           <= {carry3[0], sum3[16]};
            y                <= y_next;
            input_history[0] <= input_now;
            input_history[1] <= input_history[0];
            phase            <= phase_next;
            large_error            <= phase_size > LARGE_LIMIT;
        end

    // add the integer part
    assign ratio  = ni + {y[3], y};
    assign \large = large_error;

endmodule
