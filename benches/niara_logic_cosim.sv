// Loop bench wrapper for niara_logic
`timescale 1ps/1ps

module niara_logic_cosim #(
    parameter int NI           = 24,
    parameter int F            = 0,
    parameter int DITHER       = 0,
    parameter int MANUAL_BAND  = 8,
    parameter int LOCK_PRELOAD = 0,
    parameter int ENABLE       = 1,
    parameter int MODEL_DIVIDER = 0,
    parameter int DIVIDER_DELAY = 0,
    parameter int PUMP_CODE    = -1
) (
    // ngspice ties the first node of a vector to its most significant bit
    input  logic [3:0]  pins_in,
    output logic [22:0] pins_out
);

    localparam int BOOT_HALF   = 2;
    localparam int BOOT_CYCLES = 48;

    logic ref_pin, edge_pin, clip, near;
    logic boot_clk, booting, rst_n;
    logic ref_clk, div_clk, model_div;
    logic [7:0]  paddr;
    logic        psel, penable, pwrite;
    logic [31:0] pwdata, prdata;
    logic        pready, pslverr;
    logic [3:0]  band;
    logic [4:0]  ratio;
    logic preset_en, acq_en, trk_en, clk_en, bias_pd, lock, lor, cal_fail;
    logic [3:0]  pump_code;
    logic        preset_high;
    logic write_refused;

    assign {ref_pin, edge_pin, clip, near} = pins_in;
    assign pins_out = {ratio, band, preset_en, acq_en, trk_en, clk_en, bias_pd, lock, lor, cal_fail, model_div,
                       pump_code, preset_high};

    // Run the register writes on a private boot clock that stands in for pclk, so the logic
    // is in acquire before the first reference edge. The divider domain needs the same clock
    // to leave its reset.
    assign ref_clk = booting ? boot_clk : ref_pin;
    assign div_clk = booting ? boot_clk : (MODEL_DIVIDER ? model_div : edge_pin);

    niara_logic logic_top (
        .ref_clk, .div_clk, .rst_n, .clip, .near,
        .paddr, .psel, .penable, .pwrite, .pwdata, .prdata, .pready, .pslverr,
        .band, .ratio, .preset_en, .acq_en, .trk_en, .clk_en, .bias_pd, .lock, .lor, .cal_fail,
        .pump_code, .preset_high
    );

    // write one register over APB
    task automatic apb_write(input logic [7:0] address, input logic [31:0] data);
        @(negedge boot_clk);
        paddr = address;
        pwdata = data;
        pwrite = 1'b1;
        psel = 1'b1;
        penable = 1'b0;
        @(negedge boot_clk);
        penable = 1'b1;
        @(posedge boot_clk);
        if (pslverr)
            write_refused = 1'b1;
        @(negedge boot_clk);
        psel = 1'b0;
        penable = 1'b0;
        pwrite = 1'b0;
    endtask

    // boot clock, reset and the user's register writes
    initial begin
        boot_clk = 1'b0;
        booting = 1'b1;
        rst_n = 1'b0;
        psel = 1'b0;
        penable = 1'b0;
        pwrite = 1'b0;
        paddr = '0;
        pwdata = '0;
        write_refused = 1'b0;
        fork
            repeat (2 * BOOT_CYCLES) #BOOT_HALF boot_clk = ~boot_clk;
        join_none

        #(3 * BOOT_HALF) rst_n = 1'b1;
        repeat (3) @(posedge boot_clk);
        apb_write(8'h04, {F[15:0], 11'd0, NI[4:0]});
        apb_write(8'h10, {23'd0, 1'b1, 4'd0, LOCK_PRELOAD[3:0]});
        if (PUMP_CODE >= 0)
            apb_write(8'h14, {23'd0, 1'b1, 4'd0, PUMP_CODE[3:0]});
        if (ENABLE)
            apb_write(8'h00, {24'd0, MANUAL_BAND[3:0], 1'b0, 1'b1, DITHER[0], 1'b1});

        // Stop the boot clock as soon as the pumps turn on. Every further boot cycle would
        // sample near and move the preloaded lock count.
        if (ENABLE)
            wait (acq_en === 1'b1);
        @(negedge boot_clk);
        booting = 1'b0;
        if (write_refused)
            $display("niara_logic_cosim: a register write was refused");
        $display("niara_logic_cosim: boot done at %0t ps, acq_en %b trk_en %b band %0d ratio %0d pump_code %0d",
                 $time, acq_en, trk_en, band, ratio, pump_code);
    end

    // behavioural divider, settling run only
    // It loads the ratio on its output edge, as the transistor divider's retiming does.
    int count;
    initial begin
        count = NI;
        model_div = 1'b0;
    end
    always @(posedge edge_pin)
        if (MODEL_DIVIDER) begin
            if (count <= 1) begin
                count <= ratio;
                model_div <= #(DIVIDER_DELAY) 1'b1;
            end else begin
                count <= count - 1;
                if (count == ratio / 2)
                    model_div <= #(DIVIDER_DELAY) 1'b0;
            end
        end

endmodule
