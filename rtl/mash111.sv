// MASH 1-1-1 modulator
`timescale 1ps/1ps

module mash111 (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              enable,
    input  logic              dither_en,
    input  logic [15:0]       frac,
    input  logic [4:0]        ni,
    output logic signed [3:0] y,
    output logic [4:0]        ratio
);

    logic [15:0] acc1, acc2, acc3;
    logic [16:0] sum1, sum2, sum3;
    logic [1:0]  carry1, carry2, carry3;
    logic [22:0] lfsr;
    logic        dither;
    logic signed [3:0] y_next;

    // advance the dither LFSR, x^23 + x^18 + 1
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            lfsr <= 23'h1;
        else if (enable && dither_en)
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

    // update accumulators and carry history
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            acc1   <= '0;
            acc2   <= '0;
            acc3   <= '0;
            carry1 <= '0;
            carry2 <= '0;
            carry3 <= '0;
            y      <= '0;
        end else if (!enable) begin
            acc1   <= '0;
            acc2   <= '0;
            acc3   <= '0;
            carry1 <= '0;
            carry2 <= '0;
            carry3 <= '0;
            y      <= '0;
        end else begin
            acc1   <= sum1[15:0];
            acc2   <= sum2[15:0];
            acc3   <= sum3[15:0];
            carry1 <= {carry1[0], sum1[16]};
            carry2 <= {carry2[0], sum2[16]};
            carry3 <= {carry3[0], sum3[16]};
            y      <= y_next;
        end

    // add the integer part
    assign ratio = ni + {y[3], y};

endmodule
