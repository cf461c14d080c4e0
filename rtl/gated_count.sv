// Gated divider count
`timescale 1ps/1ps

module gated_count (
    input  logic        ref_clk,
    input  logic        ref_rst_n,
    input  logic        div_clk,
    input  logic        div_rst_n,
    input  logic        gate,
    output logic        ack,
    output logic [10:0] count
);

    logic gate_sync, gate_ack;

    // bring the gate into the divider domain
    synchroniser gate_synchroniser (
        .clk   (div_clk),
        .rst_n (div_rst_n),
        .d     (gate),
        .q     (gate_sync)
    );

    // count div_clk while the gate is open
    // Both ends of the window see the same two-edge latency, so the count is
    // the number of divider edges inside the W-cycle gate and lies within one
    // of W f_div / f_ref whatever the clock ratio. The count is frozen from the
    // edge before gate_ack falls until the next window opens, so the reference
    // side may read all bits at once after seeing ack low.
    always_ff @(posedge div_clk or negedge div_rst_n)
        if (!div_rst_n) begin
            gate_ack <= 1'b0;
            count    <= '0;
        end else begin
            gate_ack <= gate_sync;
            if (gate_sync)
                count <= !gate_ack ? 11'd1 : count == 11'h7FF ? count : count + 11'd1;
        end

    // return the acknowledge
    synchroniser ack_synchroniser (
        .clk   (ref_clk),
        .rst_n (ref_rst_n),
        .d     (gate_ack),
        .q     (ack)
    );

endmodule
