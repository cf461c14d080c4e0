// Logic top reset testbench
`timescale 1ps/1ps

module niara_reset_tb;

    `include "checks.svh"

    localparam int PERIOD = 4000;
    localparam int OUTPUT_BITS = 56;

    logic        ref_clk = 1'b0;
    logic        div_clk;
    logic        rst_n = 1'b0;
    logic        clip, near;
    logic [7:0]  paddr = '0;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [31:0] pwdata = '0;
    logic [31:0] prdata;
    logic        pready, pslverr;
    logic [3:0]  band;
    logic [4:0]  ratio;
    logic        preset_en, acq_en, trk_en, clk_en, bias_pd, lock, lor, cal_fail;
    logic [3:0]  pump_code;
    logic        preset_high;

    bit ref_running = 1'b1;
    bit watching = 1'b0;
    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] seen = '0;

    niara_logic dut (.*);

    loop_stub #(.PERIOD(PERIOD)) stub (
        .ref_clk, .band, .ratio, .preset_en, .preset_high, .acq_en, .trk_en, .div_clk, .clip, .near
    );

    always begin
        #(PERIOD / 2);
        if (ref_clk)
            ref_clk = 1'b0;
        else if (ref_running)
            ref_clk = 1'b1;
    end

    assign outputs = {prdata, pready, pslverr, band, ratio, preset_en, acq_en, trk_en, clk_en,
                      bias_pd, lock, lor, cal_fail, pump_code, preset_high};

    // mark every output bit seen unknown once watching starts
    task automatic look();
        for (int i = 0; i < OUTPUT_BITS; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
                if (!seen[i])
                    $display("  output bit %0d unknown at %0t", i, $time);
                seen[i] = 1'b1;
            end
    endtask

    always @(outputs)
        if (watching)
            look();

    always @(posedge ref_clk or negedge ref_clk or posedge div_clk or negedge rst_n)
        if (watching)
            #1 look();

    function automatic int unknown_count();
        int count = 0;
        for (int i = 0; i < OUTPUT_BITS; i++)
            count += seen[i];
        return count;
    endfunction

    task automatic apb(input logic [7:0] address, input logic write, input logic [31:0] data);
        @(negedge ref_clk);
        paddr = address;
        pwrite = write;
        pwdata = data;
        psel = 1'b1;
        penable = 1'b0;
        @(negedge ref_clk);
        penable = 1'b1;
        @(posedge ref_clk);
        #1;
        psel = 1'b0;
        penable = 1'b0;
        pwrite = 1'b0;
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge ref_clk);
    endtask

    // stop the reference, or the divider, for a number of periods
    task automatic stop_reference(input int periods);
        @(posedge ref_clk);
        ref_running = 1'b0;
        #(periods * PERIOD);
        ref_running = 1'b1;
        cycles(16);
    endtask

    task automatic stop_divider(input int periods);
        stub.halted = 1'b1;
        #(periods * PERIOD);
        stub.halted = 1'b0;
        cycles(16);
    endtask

    // count only the bits that turned unknown in this phase
    int reported = 0;

    task automatic phase(input string name);
        check(unknown_count() == reported, $sformatf("%s: no output unknown (%0d bits so far)",
                                                     name, unknown_count()));
        reported = unknown_count();
    endtask

    initial begin
        string bands;
        bit ok;

        $display("niara_reset_tb");
        if (!$value$plusargs("bands=%s", bands))
            bands = "tests/cases/vco_bands_tt.csv";
        stub.load(bands, ok);
        check(ok, {"band table read from ", bands});
        stub.target_ghz = 5.0;

        // reset, watched from its release on
        cycles(5);
        #(PERIOD / 4);
        rst_n = 1'b1;
        watching = 1'b1;
        look();
        cycles(8);
        phase("reset release");

        // read every address, mapped or not
        $display("reads");
        for (int address = 0; address < 256; address++)
            apb(address[7:0], 1'b0, '0);
        phase("reads");

        // writes, refused and unmapped ones included
        $display("writes");
        apb(8'h04, 1'b1, {16'd0, 11'd0, 5'd25});
        apb(8'h04, 1'b1, {16'd0, 11'd0, 5'd15});
        apb(8'h04, 1'b1, {16'd1, 11'd0, 5'd24});
        apb(8'h0C, 1'b1, 32'hFFFF_FFFF);
        apb(8'h14, 1'b1, 32'hFFFF_FFFF);
        apb(8'hFC, 1'b1, 32'hFFFF_FFFF);
        apb(8'h02, 1'b1, 32'hFFFF_FFFF);
        apb(8'h08, 1'b1, 32'hFFFF_FFFF);
        apb(8'h10, 1'b1, 32'h0000_0000);
        apb(8'h08, 1'b1, {16'd0, 1'b0, 7'd12, 1'b0, 7'd4});
        apb(8'h04, 1'b1, {16'd0, 11'd0, 5'd20});
        for (int address = 0; address < 32; address += 4)
            apb(address[7:0], 1'b0, '0);
        phase("writes");

        // every mode through a cold start, lock and a retune
        $display("modes");
        apb(8'h00, 1'b1, 32'h1);
        for (int k = 0; k < 1200; k++)
            apb(8'h0C, 1'b0, '0);
        phase("preset, search, acquire and track");
        stub.target_ghz = 5.0 + 0.25 * 1024 / 65536.0;
        apb(8'h00, 1'b1, 32'h3);
        apb(8'h04, 1'b1, {16'd1024, 11'd0, 5'd20});
        for (int k = 0; k < 1500; k++)
            apb(8'h0C, 1'b0, '0);
        phase("fractional retune");

        // clock stops in track and in search
        $display("clock stops");
        stop_reference(20);
        stop_divider(20);
        cycles(300);
        stub.halted = 1'b1;
        @(posedge ref_clk);
        ref_running = 1'b0;
        #(10 * PERIOD);
        ref_running = 1'b1;
        stub.halted = 1'b0;
        cycles(50);
        apb(8'h04, 1'b1, {16'd0, 11'd0, 5'd20});
        cycles(800);
        stop_reference(10);
        stop_divider(10);
        phase("clock stops");

        // calibration failure and manual mode
        $display("cal_fail and manual");
        stub.jammed = 1'b1;
        apb(8'h04, 1'b1, {16'd0, 11'd0, 5'd21});
        cycles(8000);
        stub.jammed = 1'b0;
        apb(8'h0C, 1'b0, '0);
        check(cal_fail === 1'b1, "cal_fail reached");
        apb(8'h00, 1'b1, 32'h0);
        apb(8'h10, 1'b1, 32'h108);
        apb(8'h00, 1'b1, {24'd0, 4'd7, 4'b0101});
        cycles(200);
        apb(8'h00, 1'b1, {24'd0, 4'd6, 4'b0101});
        cycles(200);
        apb(8'h10, 1'b1, 32'h0);
        apb(8'h00, 1'b1, {24'd0, 4'd7, 4'b0101});
        cycles(900);
        stop_reference(10);
        phase("cal_fail and manual");

        // reset again between edges, with the clocks running and with the reference stopped
        $display("reset again");
        #(PERIOD / 3);
        rst_n = 1'b0;
        cycles(3);
        #(PERIOD / 5);
        rst_n = 1'b1;
        apb(8'h00, 1'b1, 32'h1);
        cycles(300);
        @(posedge ref_clk);
        ref_running = 1'b0;
        #(3 * PERIOD);
        rst_n = 1'b0;
        #(3 * PERIOD);
        ref_running = 1'b1;
        cycles(3);
        #(PERIOD / 5);
        rst_n = 1'b1;
        for (int address = 0; address < 32; address += 4)
            apb(address[7:0], 1'b0, '0);
        cycles(100);
        phase("reset again");

        $display("unknown_outputs = %0d", unknown_count());
        summary();
        $finish;
    end

    // stop a hung run
    initial begin
        #(64'd100000 * PERIOD);
        $display("  FAIL  niara_reset_tb ran past its time limit");
        summary();
        $finish;
    end

endmodule
