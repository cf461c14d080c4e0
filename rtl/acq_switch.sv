// Acquisition to tracking switch
`timescale 1ps/1ps

module acq_switch (
    input  logic clk,
    input  logic rst_n,
    input  logic lock,
    output logic acq_en,
    output logic trk_en,
    output logic clk_en
);

    // The hysteresis lives in the lock flag. Lock needs 16 consecutive near
    // cycles and loss needs 4 misses in 16, so one miss in lock never turns
    // the acquisition pump back on.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            acq_en <= 1'b0;
            trk_en <= 1'b0;
            clk_en <= 1'b0;
        end else begin
            acq_en <= !lock;
            trk_en <= 1'b1;
            clk_en <= 1'b1;
        end

endmodule
