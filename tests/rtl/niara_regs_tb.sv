// Register block testbench
`timescale 1ps/1ps

module niara_regs_tb;

    `include "checks.svh"

    logic        pclk = 1'b0;
    logic        presetn;
    logic [7:0]  paddr;
    logic        psel, penable, pwrite;
    logic [31:0] pwdata;
    logic [31:0] prdata;
    logic        pready, pslverr;
    logic        enable, dither_en, manual_en, freq_write, skip_preset;
    logic [3:0]  manual_band, lock_preload;
    logic [4:0]  ni;
    logic [15:0] frac;
    logic [6:0]  frac_lock_clips, frac_loss_clips;
    logic [2:0]  mode = 3'd4;
    logic [3:0]  band = 4'd9;
    logic        lock = 1'b1, lor = 1'b0, cal_fail = 1'b1;
    logic        code_force;
    logic [3:0]  forced_code;
    logic [3:0]  pump_code = 4'd9;
    logic [31:0] value;
    logic        error;
    int          pulses;

    niara_regs dut (.*);

    always #2000 pclk = !pclk;

    // count accepted frequency writes
    always @(posedge pclk)
        if (freq_write === 1'b1)
            pulses++;

    function automatic bit outputs_known();
        return (^{prdata, pready, pslverr, enable, dither_en, manual_en, manual_band, ni, frac,
                  freq_write, frac_lock_clips, frac_loss_clips, lock_preload, skip_preset,
                  code_force, forced_code}) !== 1'bx;
    endfunction

    // drive one APB write, returning pslverr from the access phase
    task automatic write(input logic [7:0] address, input logic [31:0] data, output logic refused);
        @(negedge pclk);
        paddr   = address;
        pwdata  = data;
        pwrite  = 1'b1;
        psel    = 1'b1;
        penable = 1'b0;
        #1 check(pslverr === 1'b0, $sformatf("pslverr low in the setup phase of a write to %02h", address));
        @(negedge pclk);
        penable = 1'b1;
        #1 refused = pslverr;
        @(negedge pclk);
        psel    = 1'b0;
        penable = 1'b0;
        pwrite  = 1'b0;
        #1;
    endtask

    // drive one APB read
    task automatic read(input logic [7:0] address, output logic [31:0] data);
        @(negedge pclk);
        paddr   = address;
        pwrite  = 1'b0;
        psel    = 1'b1;
        penable = 1'b0;
        @(negedge pclk);
        penable = 1'b1;
        #1 data = prdata;
        check(pslverr === 1'b0 && pready === 1'b1, $sformatf("read of %02h has pready and no pslverr", address));
        @(negedge pclk);
        psel    = 1'b0;
        penable = 1'b0;
    endtask

    task automatic expect_read(input logic [7:0] address, input logic [31:0] expected, input string name);
        read(address, value);
        check(value === expected, $sformatf("%s: %02h reads %08h (expected %08h)", name, address, value, expected));
    endtask

    task automatic freq_case(input int new_ni, input int new_frac, input bit accepted);
        logic [31:0] previous;
        int          pulses_before;

        read(8'h04, previous);
        pulses_before = pulses;
        write(8'h04, {new_frac[15:0], 11'd0, new_ni[4:0]}, error);
        @(negedge pclk);
        if (accepted) begin
            check(error === 1'b0, $sformatf("NI %0d F %0d accepted without pslverr", new_ni, new_frac));
            check(ni === new_ni[4:0] && frac === new_frac[15:0], $sformatf("NI %0d F %0d stored", new_ni, new_frac));
            check(pulses == pulses_before + 1, $sformatf("NI %0d F %0d gives one restart pulse", new_ni, new_frac));
        end else begin
            check(error === 1'b1, $sformatf("NI %0d F %0d refused with pslverr", new_ni, new_frac));
            expect_read(8'h04, previous, $sformatf("NI %0d F %0d leaves FREQ unchanged", new_ni, new_frac));
            check(pulses == pulses_before, $sformatf("NI %0d F %0d gives no restart pulse", new_ni, new_frac));
        end
        check(outputs_known(), $sformatf("outputs known after the write of NI %0d F %0d", new_ni, new_frac));
    endtask

    initial begin
        $display("niara_regs_tb");

        // reset with the address and data undriven
        presetn = 1'bx;
        psel    = 1'b0;
        penable = 1'b0;
        pwrite  = 1'b0;
        paddr   = 8'bx;
        pwdata  = 32'bx;
        #1 presetn = 1'b0;
        #1 check(outputs_known(), "outputs known 1 ps after reset with address and data undriven");
        check(pready === 1'b1 && pslverr === 1'b0, "pready high and pslverr low in reset");
        paddr   = 8'h00;
        pwdata  = 32'h0;
        repeat (3) @(posedge pclk);
        @(negedge pclk) presetn = 1'b1;

        // check reset values
        $display("reset values");
        expect_read(8'h00, 32'h0000_0000, "CTRL reset");
        expect_read(8'h04, 32'h0000_0014, "FREQ reset");
        expect_read(8'h08, 32'h0000_0C04, "LOCK reset");
        expect_read(8'h0C, 32'h0000_0594, "STATUS from its inputs");
        expect_read(8'h10, 32'h0000_0000, "TEST reset");
        expect_read(8'h14, 32'h0009_0005, "GAIN reset, reference code forced off, code in use from its input");
        expect_read(8'h18, 32'h0000_0000, "unmapped 18");
        expect_read(8'h02, 32'h0000_0000, "unaligned 02");
        expect_read(8'hFC, 32'h0000_0000, "unmapped FC");

        // write every field with all ones and read back the mapped bits
        $display("read back");
        write(8'h00, 32'hFFFF_FFFF, error);
        check(error === 1'b0, "CTRL write has no pslverr");
        expect_read(8'h00, 32'h0000_00F7, "CTRL all ones");
        check(enable && dither_en && manual_en && manual_band == 4'hF, "CTRL fields set");
        write(8'h00, 32'h0000_0051, error);
        expect_read(8'h00, 32'h0000_0051, "CTRL enable and band 5");
        check(enable && !dither_en && !manual_en && manual_band == 4'd5, "CTRL fields follow the write");
        write(8'h08, 32'hFFFF_FFFF, error);
        expect_read(8'h08, 32'h0000_7F7F, "LOCK all ones");
        write(8'h08, 32'h0000_0A03, error);
        check(frac_lock_clips == 7'd3 && frac_loss_clips == 7'd10, "LOCK fields follow the write");
        write(8'h10, 32'hFFFF_FFFF, error);
        expect_read(8'h10, 32'h0000_010F, "TEST all ones");
        check(lock_preload == 4'hF && skip_preset, "TEST fields set");
        write(8'h10, 32'h0000_000A, error);
        check(lock_preload == 4'd10 && !skip_preset, "TEST fields follow the write");
        write(8'h14, 32'hFFFF_FFFF, error);
        check(error === 1'b0, "GAIN write has no pslverr");
        expect_read(8'h14, 32'h0009_010F, "GAIN all ones, code in use read-only");
        check(code_force && forced_code == 4'hF, "GAIN fields set");
        write(8'h14, 32'h0000_0003, error);
        check(!code_force && forced_code == 4'd3, "GAIN fields follow the write");
        pump_code = 4'd12;
        expect_read(8'h14, 32'h000C_0003, "GAIN reads the code in use");

        // STATUS is read-only and follows its inputs
        write(8'h0C, 32'hFFFF_FFFF, error);
        check(error === 1'b0, "STATUS write has no pslverr");
        mode     = 3'd6;
        band     = 4'd15;
        lock     = 1'b0;
        lor      = 1'b1;
        cal_fail = 1'b1;
        expect_read(8'h0C, 32'h0000_06F6, "STATUS after inputs change");
        mode     = 3'd0;
        band     = 4'd0;
        lor      = 1'b0;
        cal_fail = 1'b0;
        expect_read(8'h0C, 32'h0000_0000, "STATUS all clear");

        // write in the setup phase only
        @(negedge pclk);
        paddr  = 8'h00;
        pwdata = 32'h0;
        pwrite = 1'b1;
        psel   = 1'b1;
        @(negedge pclk);
        psel   = 1'b0;
        pwrite = 1'b0;
        expect_read(8'h00, 32'h0000_0051, "setup phase alone does not write");

        // frequency words
        $display("frequency words");
        freq_case(16, 0, 1);
        freq_case(24, 0, 1);
        freq_case(23, 65535, 1);
        freq_case(20, 1024, 1);
        freq_case(16, 1, 1);
        freq_case(15, 0, 0);
        freq_case(15, 65535, 0);
        freq_case(25, 0, 0);
        freq_case(31, 0, 0);
        freq_case(0, 0, 0);
        freq_case(24, 1, 0);
        freq_case(24, 65535, 0);
        expect_read(8'h04, 32'h0001_0010, "FREQ keeps the last accepted word");

        // pslverr belongs to refused FREQ writes only
        write(8'h00, 32'h0000_0018, error);
        check(error === 1'b0, "CTRL write with a FREQ-like word has no pslverr");
        write(8'h10, 32'h0000_0000, error);
        check(error === 1'b0, "TEST write of zero has no pslverr");
        @(negedge pclk);
        paddr   = 8'h04;
        pwdata  = 32'h0000_0000;
        pwrite  = 1'b0;
        psel    = 1'b1;
        penable = 1'b1;
        #1 check(pslverr === 1'b0, "FREQ read with a refused word on pwdata has no pslverr");
        @(negedge pclk);
        psel    = 1'b0;
        penable = 1'b0;

        // reset clears every register
        @(negedge pclk) presetn = 1'b0;
        #1 check(enable === 1'b0 && ni === 5'd20 && frac === 16'd0 && lock_preload === 4'd0
                 && code_force === 1'b0 && forced_code === 4'd5, "reset clears the registers");
        @(negedge pclk) presetn = 1'b1;
        check(outputs_known(), "outputs known after the second reset");

        summary();
        $finish;
    end

endmodule
