// Loop logic testbench
`timescale 1ps/1ps

module loop_logic_tb;

    `include "checks.svh"

    localparam int PERIOD = 4000;
    localparam int DIV_OFFSET = 50;
    localparam int PFD_DELAY = 60;

    logic        ref_clk = 1'b0;
    logic        div_clk = 1'b0;
    logic        rst_n;
    logic        clip = 1'b0;
    logic        near = 1'b0;
    logic [4:0]  ni = 5'd24;
    logic [15:0] frac = '0;
    logic        dither_en = 1'b0;
    logic [3:0]  lock_preload = '0;
    logic [4:0]  ratio;
    logic        acq_en, trk_en, lock, clk_en;

    int edges = 0;
    int lock_rise = -1;
    int acq_fall = -1;

    loop_logic dut (.*);

    always #(PERIOD / 2) ref_clk = ~ref_clk;

    initial begin
        #(DIV_OFFSET);
        forever #(PERIOD / 2) div_clk = ~div_clk;
    end

    always @(posedge ref_clk) edges++;
    always @(posedge lock) lock_rise = edges;
    always @(negedge acq_en) acq_fall = edges;

    // Icarus 13 returns 1 from $isunknown on a concatenation even when every
    // bit is known, so the check uses the XOR reduction, which is X on any X or Z.
    function automatic bit outputs_known();
        return (^{ratio, acq_en, trk_en, lock, clk_en}) !== 1'bx;
    endfunction

    // present one cycle's PFD result after a rising reference edge
    task automatic present(input logic near_value, input logic clip_value);
        @(posedge ref_clk);
        #(PFD_DELAY);
        near = near_value;
        clip = clip_value;
    endtask

    // reset, then release between reference edges
    task automatic restart(input logic [4:0] ni_value, input logic [15:0] frac_value,
                           input logic [3:0] preload_value, input logic near_value,
                           output int release_edge);
        @(negedge ref_clk);
        rst_n        = 1'b0;
        ni           = ni_value;
        frac         = frac_value;
        lock_preload = preload_value;
        near         = near_value;
        clip         = 1'b0;
        repeat (4) @(negedge ref_clk);
        lock_rise    = -1;
        acq_fall     = -1;
        rst_n        = 1'b1;
        release_edge = edges;
    endtask

    initial begin
        bit known, constant, in_range;
        int release_edge;
        longint sum;

        $display("loop_logic_tb");

        // check outputs from reset on
        // rst_n starts unknown and falls before any clock edge
        $display("reset");
        #(10);
        rst_n = 1'b0;
        #(1);
        check(outputs_known(), "outputs known 1 ps after reset, before any clock");
        check(ratio === 5'd24 && acq_en === 1'b0 && trk_en === 1'b0 && lock === 1'b0 &&
              clk_en === 1'b0, "reset values ratio 24, pumps parked, no lock, clock gated");
        known = 1'b1;
        repeat (5) begin
            @(posedge ref_clk);
            #(1);
            known &= outputs_known();
        end
        @(negedge ref_clk);
        rst_n = 1'b1;
        repeat (100) begin
            @(posedge ref_clk or posedge div_clk);
            #(1);
            known &= outputs_known();
        end
        check(known, "outputs known through reset and 50 cycles after it");
        check(trk_en === 1'b1 && acq_en === 1'b1 && clk_en === 1'b1,
              "both pumps and the clock enabled after reset");

        // run integer mode at N = 24
        $display("integer mode");
        restart(5'd24, 16'd0, 4'd0, 1'b0, release_edge);
        constant = 1'b1;
        repeat (300) begin
            @(negedge div_clk);
            if (ratio !== 5'd24)
                constant = 1'b0;
        end
        check(constant, "ratio = 24 every divider cycle");
        check(lock === 1'b0 && acq_en === 1'b1, "no lock without near");

        // lock and switch the pumps
        $display("lock");
        restart(5'd24, 16'd0, 4'd0, 1'b1, release_edge);
        repeat (30) present(1'b1, 1'b0);
        $display("  lock rose %0d edges after reset, acq_en fell %0d edges after reset",
                 lock_rise - release_edge, acq_fall - release_edge);
        check(lock_rise == release_edge + 19, "lock on the 19th edge after reset with no preload");
        check(acq_fall == lock_rise + 1, "acq_en falls one edge after lock");

        restart(5'd24, 16'd0, 4'd8, 1'b1, release_edge);
        repeat (30) present(1'b1, 1'b0);
        $display("  preload 8: lock rose %0d edges after reset", lock_rise - release_edge);
        check(lock_rise == release_edge + 11, "preload 8 moves lock 8 edges earlier");
        check(acq_fall == lock_rise + 1 && trk_en === 1'b1, "tracking pump alone in lock");

        // lose lock
        $display("loss");
        for (int n = 0; n < 16; n++)
            present(n % 4 != 0, 1'b0);
        repeat (4) present(1'b1, 1'b0);
        check(lock === 1'b0 && acq_en === 1'b1 && trk_en === 1'b1,
              "4 misses in 16 drop lock and turn the acquisition pump on");

        // run fractional mode at 20 + 1/64
        $display("fractional mode");
        restart(5'd20, 16'd1024, 4'd0, 1'b0, release_edge);
        repeat (4) @(negedge div_clk);
        sum = 0;
        in_range = 1'b1;
        for (int n = 0; n < 65536; n++) begin
            @(negedge div_clk);
            sum += ratio;
            if (ratio < 5'd17 || ratio > 5'd24)
                in_range = 1'b0;
        end
        $display("  sum error %0d counts over 65536 cycles",
                 sum - (longint'(20) * 65536 + 1024));
        check(sum - (longint'(20) * 65536 + 1024) <= 1 && sum - (longint'(20) * 65536 + 1024) >= -1,
              "mean ratio 20 + 1024/65536 within 1 count");
        check(in_range, "ratio within NI - 3 to NI + 4");
        check(lock === 1'b1 && acq_en === 1'b0, "fractional lock with no clips, near ignored");

        // reset in lock
        $display("reset in lock");
        @(negedge ref_clk);
        #(300);
        rst_n = 1'b0;
        #(1);
        check(outputs_known() && ratio === 5'd20 && lock === 1'b0 && acq_en === 1'b0 &&
              trk_en === 1'b0 && clk_en === 1'b0, "reset in lock clears every output at once");

        summary();
        $finish;
    end

endmodule
