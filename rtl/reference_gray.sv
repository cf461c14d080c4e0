// Reference edge count in Gray code
`timescale 1ps/1ps

module reference_gray (
    input  logic       ref_clk,
    input  logic       rst_n,
    output logic [5:0] gray
);

    logic [5:0] count;

    // count reference edges
    // Every rising reference edge advances the count by one Gray step, so a
    // sample taken in another domain during an edge reads either neighbour
    // and never a false value. The reset comes from the sampling domain, and
    // a release next to a reference edge can only delay the first step.
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            count <= '0;
            gray  <= '0;
        end else begin
            count <= count + 6'd1;
            gray  <= (count + 6'd1) ^ ((count + 6'd1) >> 1);
        end

endmodule
