// Pump switch testbench
`timescale 1ps/1ps

module acq_switch_tb;

    `include "checks.svh"

    localparam int PERIOD = 4000;

    logic clk = 1'b0;
    logic rst_n;
    logic lock = 1'b0;
    logic acq_en, trk_en, clk_en;

    int edges = 0;
    int acq_fall = -1;
    int acq_rise = -1;

    acq_switch dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    always @(posedge clk) edges++;
    always @(negedge acq_en) acq_fall = edges;
    always @(posedge acq_en) acq_rise = edges;

    // move lock between edges, then wait three edges
    task automatic move_lock(input logic value, output int lock_edge);
        repeat (4) @(posedge clk);
        #(100);
        lock = value;
        lock_edge = edges;
        repeat (3) @(posedge clk);
    endtask

    initial begin
        int lock_edge;

        $display("acq_switch_tb");

        // check the parked state in reset
        // rst_n starts unknown and falls later, as it does from the bridge
        $display("reset");
        #(10);
        rst_n = 1'b0;
        #(1);
        check(acq_en === 1'b0 && trk_en === 1'b0 && clk_en === 1'b0,
              "pumps parked and clock gated at reset, before any clock");
        repeat (3) @(posedge clk);
        check(acq_en === 1'b0 && trk_en === 1'b0, "pumps stay parked while reset is held");

        // check acquisition after reset
        $display("acquire");
        @(negedge clk);
        rst_n = 1'b1;
        @(posedge clk);
        #(1);
        check(acq_en === 1'b1 && trk_en === 1'b1 && clk_en === 1'b1,
              "both pumps on one edge after reset");

        // switch to tracking on lock
        $display("track");
        move_lock(1'b1, lock_edge);
        check(acq_en === 1'b0 && acq_fall == lock_edge + 1, "acq_en falls one edge after lock");
        check(trk_en === 1'b1, "tracking pump stays on in lock");

        // switch back on loss
        $display("loss");
        move_lock(1'b0, lock_edge);
        check(acq_en === 1'b1 && acq_rise == lock_edge + 1, "acq_en rises one edge after loss");
        check(trk_en === 1'b1, "tracking pump stays on after loss");

        // reset in track
        $display("reset in track");
        lock = 1'b1;
        repeat (3) @(posedge clk);
        #(100);
        rst_n = 1'b0;
        #(1);
        check(acq_en === 1'b0 && trk_en === 1'b0 && clk_en === 1'b0,
              "reset parks both pumps at once");

        summary();
        $finish;
    end

endmodule
