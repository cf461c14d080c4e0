// Loop logic top
`timescale 1ps/1ps

module loop_logic (
    input  logic        ref_clk,
    input  logic        div_clk,
    input  logic        rst_n,
    input  logic        clip,
    input  logic        near,
    input  logic [4:0]  ni,
    input  logic [15:0] frac,
    input  logic        dither_en,
    input  logic [3:0]  lock_preload,
    output logic [4:0]  ratio,
    output logic        acq_en,
    output logic        trk_en,
    output logic        lock,
    output logic        clk_en
);

    logic [1:0] ref_reset;
    logic [1:0] div_reset;
    logic       ref_rst_n, div_rst_n;
    logic       fractional;
    logic signed [3:0] y;

    // synchronise reset release
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n)
            ref_reset <= '0;
        else
            ref_reset <= {ref_reset[0], 1'b1};

    always_ff @(posedge div_clk or negedge rst_n)
        if (!rst_n)
            div_reset <= '0;
        else
            div_reset <= {div_reset[0], 1'b1};

    assign ref_rst_n  = ref_reset[1];
    assign div_rst_n  = div_reset[1];
    assign fractional = frac != 16'd0;

    // run the modulator in the divider domain
    // F and the dither bit come straight from the pins and must be static
    // while the loop is enabled, because they cross into div_clk unsynchronised.
    mash111 modulator (
        .clk       (div_clk),
        .rst_n     (div_rst_n),
        .enable    (fractional),
        .dither_en (dither_en),
        .frac      (frac),
        .ni        (ni),
        .y         (y),
        .ratio     (ratio)
    );

    // judge lock and switch the pumps
    lock_detect detector (
        .clk        (ref_clk),
        .rst_n      (ref_rst_n),
        .fractional (fractional),
        .near       (near),
        .clip       (clip),
        .preload    (lock_preload),
        .lock       (lock)
    );

    acq_switch pumps (
        .clk    (ref_clk),
        .rst_n  (ref_rst_n),
        .lock   (lock),
        .acq_en (acq_en),
        .trk_en (trk_en),
        .clk_en (clk_en)
    );

endmodule
