// Lock detector testbench
`timescale 1ps/1ps

module lock_detect_tb;

    `include "checks.svh"

    localparam int PERIOD = 4000;
    localparam int PFD_DELAY = 60;
    localparam int LATENCY = 2;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       fractional = 1'b0;
    logic       near = 1'b0;
    logic       clip = 1'b0;
    logic [3:0] preload = '0;
    logic       lock;

    int edges = 0;
    int rise_edge = -1;
    int fall_edge = -1;
    int late_captures = 0;

    lock_detect dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    always @(posedge clk) edges++;
    always @(posedge lock) rise_edge = edges;
    always @(negedge lock) fall_edge = edges;

    // flag a synchroniser move while the clock is high
    always @(dut.near_meta or dut.clip_meta)
        if (rst_n && clk !== 1'b0)
            late_captures++;

    // present one cycle's PFD result after a rising edge
    task automatic present(input logic near_value, input logic clip_value, input int delay);
        @(posedge clk);
        if (delay > 0)
            #(delay);
        near = near_value;
        clip = clip_value;
    endtask

    task automatic restart(input logic [3:0] preload_value, input logic fractional_mode,
                           input logic near_value);
        @(negedge clk);
        rst_n      = 1'b0;
        near       = near_value;
        clip       = 1'b0;
        preload    = preload_value;
        fractional = fractional_mode;
        repeat (3) @(posedge clk);
        rise_edge = -1;
        fall_edge = -1;
        #(100);
        rst_n = 1'b1;
    endtask

    // acquire lock from near held through reset, as a bench start in lock
    task automatic lock_after(input logic [3:0] preload_value, input string name);
        int first;
        restart(preload_value, 1'b0, 1'b1);
        first = edges;
        repeat (20) present(1'b1, 1'b0, PFD_DELAY);
        $display("  preload %0d: lock rose %0d edges after reset", preload_value,
                 rise_edge - first);
        check(rise_edge == first + (16 - preload_value) - 1 + LATENCY, name);
    endtask

    // acquire lock from a run of near cycles after two misses
    task automatic lock_from_miss(input int delay, input string name);
        int first;
        restart(4'd0, 1'b0, 1'b0);
        repeat (2) present(1'b0, 1'b0, delay);
        present(1'b1, 1'b0, delay);
        first = edges;
        repeat (20) present(1'b1, 1'b0, delay);
        $display("  delay %0d ps: lock rose %0d edges after the first near", delay,
                 rise_edge - first);
        check(rise_edge == first + 15 + LATENCY, name);
    endtask

    initial begin
        int misses_kept;

        $display("lock_detect_tb");

        // check the preload held in reset
        $display("reset");
        @(negedge clk);
        preload = 4'd9;
        repeat (3) @(posedge clk);
        #(100);
        check(dut.run == 4'd9 && lock === 1'b0, "count holds the preload in reset");

        // time lock from a run of near
        $display("lock timing");
        lock_from_miss(PFD_DELAY, "lock rises on the 16th consecutive near");
        lock_after(4'd0, "lock rises on the 16th near after reset");
        lock_after(4'd5, "preload 5 shortens the run by 5");
        lock_after(4'd15, "preload 15 locks on the first near");

        // miss once in every 16
        $display("one miss per 16");
        restart(4'd0, 1'b0, 1'b0);
        for (int block = 0; block < 10; block++) begin
            repeat (15) present(1'b1, 1'b0, PFD_DELAY);
            present(1'b0, 1'b0, PFD_DELAY);
        end
        repeat (3) present(1'b1, 1'b0, PFD_DELAY);
        check(rise_edge == -1, "no lock with 15 near and 1 miss per 16");

        // move near on the rising edge
        // near moves in the same time step as the rising edge, which would
        // race a rising-edge synchroniser and change the count by one
        $display("near on the rising edge");
        late_captures = 0;
        lock_from_miss(0, "near changing on the rising edge gives the same lock edge");
        check(late_captures == 0, "synchroniser moves only on falling edges");

        // lose lock in the sliding window
        $display("loss of lock");
        lock_after(4'd0, "locked before the loss cases");
        for (int n = 0; n < 40; n++)
            present(n % 6 != 0, 1'b0, PFD_DELAY);
        check(lock === 1'b1 && fall_edge == -1, "3 misses in every 16 keep lock");
        repeat (16) present(1'b1, 1'b0, PFD_DELAY);

        misses_kept = edges;
        for (int n = 0; n < 16; n++)
            present(n % 5 != 0, 1'b0, PFD_DELAY);
        repeat (4) present(1'b1, 1'b0, PFD_DELAY);
        $display("  lock fell %0d edges after the window started", fall_edge - misses_kept);
        check(lock === 1'b0 && fall_edge == misses_kept + 16 + LATENCY,
              "4 misses in 16 drop lock on the 4th miss");

        lock_from_miss(PFD_DELAY, "lock returns after 16 near");
        for (int n = 0; n < 3; n++)
            present(1'b0, 1'b0, PFD_DELAY);
        repeat (20) present(1'b1, 1'b0, PFD_DELAY);
        check(lock === 1'b1, "3 consecutive misses keep lock");

        // judge lock on clip windows
        $display("fractional mode");
        restart(4'd0, 1'b1, 1'b0);
        for (int n = 0; n < 3 * 64; n++)
            present(1'b0, n % 64 == 10, PFD_DELAY);
        check(lock === 1'b1, "1 clip per 64 locks with near absent");
        for (int n = 0; n < 3 * 64; n++)
            present(1'b0, n % 64 < 11, PFD_DELAY);
        check(lock === 1'b1 && fall_edge == -1, "11 clips per 64 keep lock");
        for (int n = 0; n < 2 * 64; n++)
            present(1'b0, n % 64 < 12, PFD_DELAY);
        check(lock === 1'b0, "12 clips per 64 drop lock");
        for (int n = 0; n < 3 * 64; n++)
            present(1'b0, n % 64 < 5, PFD_DELAY);
        check(lock === 1'b0, "5 clips per 64 do not lock");
        for (int n = 0; n < 2 * 64; n++)
            present(1'b0, n % 64 < 4, PFD_DELAY);
        check(lock === 1'b1, "4 clips per 64 lock");

        summary();
        $finish;
    end

endmodule
