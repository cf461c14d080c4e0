// Lock detector testbench
`timescale 1ps/1ps

module lock_detect_tb;

    `include "checks.svh"

    localparam int PERIOD = 4000;
    localparam int PFD_DELAY = 60;
    localparam int LATENCY = 2;
    localparam int SETTLE = 128;
    localparam int LOSS_MISSES = 4;
    localparam int FRAC_WINDOW = 64;

    // behavioural loop
    localparam int LOOP_CYCLES = 10000;
    localparam int SETTLE_CYCLES = 2000;
    localparam int PFD_REPORT = 700;
    localparam real NEAR_WINDOW = 0.15;
    localparam real LOOP_GAIN = 1.0 / 64.0;

    // integer loop through the pump switch, in ps
    // The gains are per reference cycle and give the tracking loop about
    // 1.8 MHz of bandwidth. The acquisition pump multiplies both by five.
    localparam real W_LOCK = 30.0;
    localparam real CLIP_ERROR = 250.0;
    localparam real TRACK_PROPORTIONAL = 0.04;
    localparam real TRACK_INTEGRAL = 0.0011;
    localparam real ACQUIRE_GAIN = 5.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       restart = 1'b0;
    logic       fractional = 1'b0;
    logic       near = 1'b0;
    logic       clip = 1'b0;
    logic       \large ;
    logic [3:0] preload = '0;
    logic [6:0] lock_clips = 7'd4;
    logic [6:0] loss_clips = 7'd12;
    logic       lock;

    // modulator in the loop
    logic       div_clk = 1'b0;
    logic       modulator_enable = 1'b0;
    logic       dither_en = 1'b0;
    logic [15:0] frac = '0;
    logic [4:0] ni = 5'd20;
    logic [4:0] ratio;
    logic       modulator_large;
    logic       large_drive = 1'b0;
    bit         loop_drives = 1'b0;
    bit         excuse = 1'b1;

    // loop state, phase in units of T_vco
    real        n_eff, t_vco, clip_point, static_offset, frequency_error, gain;
    realtime    origin;
    realtime    div_time [LOOP_CYCLES + SETTLE_CYCLES + 1000];
    int         div_known = 0;
    int         loop_run = 0;

    // window statistics
    int         raw_in_window, counted_in_window, raw_worst, counted_worst, excused_total;
    int         clip_total_seen;

    // switched loop statistics
    int         misses_in_lock;
    real        peak_in_lock;
    int         open_edge;
    int         start_edge;
    real        open_error;

    int edges = 0;
    int rise_edge = -1;
    int fall_edge = -1;
    int late_captures = 0;

    lock_detect dut (.*);

    mash111 modulator (
        .clk       (div_clk),
        .rst_n     (rst_n),
        .enable    (modulator_enable),
        .freeze    (1'b0),
        .dither_en (dither_en),
        .frac      (frac),
        .ni        (ni),
        .y         (),
        .ratio     (ratio),
        .\large    (modulator_large)
    );

    assign \large = loop_drives ? modulator_large && excuse : large_drive;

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

    task automatic reset_detector(input logic [3:0] preload_value, input logic fractional_mode,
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
        reset_detector(preload_value, 1'b0, 1'b1);
        first = edges;
        repeat (20) present(1'b1, 1'b0, PFD_DELAY);
        $display("  preload %0d: lock rose %0d edges after reset", preload_value,
                 rise_edge - first);
        check(rise_edge == first + (16 - preload_value) - 1 + LATENCY, name);
    endtask

    // acquire lock from a run of near cycles after two misses
    task automatic lock_from_miss(input int delay, input string name);
        int first;
        reset_detector(4'd0, 1'b0, 1'b0);
        repeat (2) present(1'b0, 1'b0, delay);
        present(1'b1, 1'b0, delay);
        first = edges;
        repeat (20) present(1'b1, 1'b0, delay);
        $display("  delay %0d ps: lock rose %0d edges after the first near", delay,
                 rise_edge - first);
        check(rise_edge == first + 15 + LATENCY, name);
    endtask

    // run an integer loop whose gain falls fivefold at lock
    // The acquisition loop is overdamped, so the error decays slowly and
    // lock comes before it has settled. The integral path then holds a
    // frequency offset that the weaker tracking loop takes tens of cycles
    // to remove, and the error overshoots W_lock. The loop opens after
    // open_after cycles in lock, where the phase drifts by drift a cycle.
    task automatic switched_loop(input real start, input int cycles, input int open_after,
                                 input real drift);
        real error, integral, gain, correction;
        int  locked_cycles;
        reset_detector(4'd0, 1'b0, 1'b0);
        error          = start;
        integral       = -(ACQUIRE_GAIN * TRACK_PROPORTIONAL - TRACK_INTEGRAL / TRACK_PROPORTIONAL) * start;
        locked_cycles  = 0;
        misses_in_lock = 0;
        peak_in_lock   = 0.0;
        open_edge      = -1;
        start_edge     = edges;
        for (int n = 0; n < cycles; n++) begin
            present(error <= W_LOCK && error >= -W_LOCK, error > CLIP_ERROR || error < -CLIP_ERROR,
                    PFD_DELAY);

            // step the loop with the pump state of this cycle
            if (rise_edge >= 0)
                locked_cycles++;
            if (rise_edge >= 0 && fall_edge < 0) begin
                misses_in_lock += error > W_LOCK || error < -W_LOCK;
                if (error > peak_in_lock)
                    peak_in_lock = error;
                if (-error > peak_in_lock)
                    peak_in_lock = -error;
            end
            if (open_after >= 0 && locked_cycles > open_after) begin
                if (open_edge < 0) begin
                    open_edge  = edges;
                    open_error = error;
                end
                error += drift;
            end else begin
                gain       = lock === 1'b1 ? 1.0 : ACQUIRE_GAIN;
                correction = gain * TRACK_PROPORTIONAL * error + integral;
                integral  += gain * TRACK_INTEGRAL * error;
                error     -= correction;
            end
        end
    endtask

    // fold a phase error into one divider period around zero
    function automatic real wrap(input real phase);
        real folded;
        folded = phase;
        while (folded >= n_eff / 2.0)
            folded -= n_eff;
        while (folded < -n_eff / 2.0)
            folded += n_eff;
        return folded;
    endfunction

    // run the divider from the ratio it loads
    // The ratio presented during a divider cycle sets the length of the
    // next one, so the ratio read at an edge sets the coming period. The
    // proportional term is the settled loop, pulling the error back to the
    // static offset with a time constant of 64 cycles.
    task automatic run_divider(input int run);
        realtime next_edge;
        real     error, period;
        int      loaded;
        next_edge         = origin + PERIOD + static_offset * t_vco;
        div_time[1]       = next_edge;
        div_known         = 1;
        for (int k = 1; k < LOOP_CYCLES + SETTLE_CYCLES + 900; k++) begin
            #(next_edge - $realtime);
            if (run != loop_run)
                return;
            div_clk = 1'b1;
            loaded  = ratio;
            error   = (next_edge - origin - k * PERIOD) / t_vco;
            period  = (loaded - gain * (wrap(error) - static_offset)) * t_vco
                    * (1.0 - frequency_error);
            next_edge       = next_edge + period;
            div_time[k + 1] = next_edge;
            div_known       = k + 1;
            #(2.5 * t_vco);
            div_clk = 1'b0;
        end
    endtask

    // report clip and near after each PFD reset
    task automatic run_pfd(input int run);
        real error;
        for (int k = 1; k < LOOP_CYCLES + SETTLE_CYCLES + 900; k++) begin
            @(posedge clk);
            #(PFD_REPORT);
            if (run != loop_run)
                return;
            if (div_known < k) begin
                clip = 1'b1;
                near = 1'b0;
            end else begin
                error = wrap((div_time[k] - origin - k * PERIOD) / t_vco);
                clip  = error > clip_point || error < -clip_point;
                near  = error < NEAR_WINDOW && error > -NEAR_WINDOW;
            end
        end
    endtask

    // collect raw and counted clips per window
    always @(posedge clk)
        if (loop_drives && dut.valid_sync) begin
            raw_in_window     += dut.clip_sync;
            counted_in_window += dut.clip_sync && !dut.large_aligned;
            excused_total     += dut.clip_sync && dut.large_aligned;
            clip_total_seen   += dut.clip_sync;
            if (dut.window_end) begin
                if (raw_in_window > raw_worst)
                    raw_worst = raw_in_window;
                if (counted_in_window > counted_worst)
                    counted_worst = counted_in_window;
                raw_in_window     = 0;
                counted_in_window = 0;
            end
        end

    // start the behavioural loop on a reference edge
    task automatic start_loop(input logic [4:0] integer_part, input logic [15:0] fraction,
                              input logic dither, input real clip_at, input real offset);
        loop_drives      = 1'b0;
        modulator_enable = 1'b0;
        ni               = integer_part;
        frac             = fraction;
        dither_en        = dither;
        n_eff            = integer_part + (fraction + (dither ? 0.5 : 0.0)) / 65536.0;
        t_vco            = PERIOD / n_eff;
        clip_point       = clip_at;
        static_offset    = offset;
        frequency_error  = 0.0;
        gain             = LOOP_GAIN;
        fractional       = fraction != 0;

        // clock the disabled modulator so that it clears its state
        repeat (3) begin
            #(PERIOD / 2) div_clk = 1'b1;
            #(PERIOD / 2) div_clk = 1'b0;
        end
        repeat (2) @(posedge clk);
        modulator_enable = 1'b1;
        loop_drives      = 1'b1;
        origin           = $realtime;
        loop_run++;
        fork
            run_divider(loop_run);
            run_pfd(loop_run);
        join_none
    endtask

    // stop the loop processes at their next step
    task automatic stop_loop();
        loop_run++;
        loop_drives      = 1'b0;
        modulator_enable = 1'b0;
        div_clk          = 1'b0;
        clip             = 1'b0;
        near             = 1'b0;
    endtask

    // pulse restart for one reference cycle
    task automatic pulse_restart();
        @(posedge clk);
        #(PFD_DELAY);
        restart = 1'b1;
        @(posedge clk);
        #(PFD_DELAY);
        restart = 1'b0;
    endtask

    task automatic clear_statistics();
        raw_in_window     = 0;
        counted_in_window = 0;
        raw_worst         = 0;
        counted_worst     = 0;
        excused_total     = 0;
        clip_total_seen   = 0;
    endtask

    // settle the loop, restart the detector and hold lock
    task automatic settled_loop(input logic [4:0] integer_part, input logic [15:0] fraction,
                                input logic dither, input real clip_at, input real offset,
                                input bit expect_lock = 1'b1);
        int    first, lock_cycles;
        string name;
        name = $sformatf("NI %0d F %0d dither %0d clip %.1f offset %+.2f", integer_part, fraction,
                         dither, clip_at, offset);
        start_loop(integer_part, fraction, dither, clip_at, offset);
        repeat (SETTLE_CYCLES) @(posedge clk);
        pulse_restart();
        first     = edges;
        rise_edge = -1;
        fall_edge = -1;
        clear_statistics();
        repeat (LOOP_CYCLES) @(posedge clk);
        lock_cycles = rise_edge < 0 ? -1 : rise_edge - first;
        $display("  %s: lock after %0d cycles, clips per window %0d raw and %0d counted, %0d of %0d clips excused",
                 name, lock_cycles, raw_worst, counted_worst, excused_total, clip_total_seen);
        if (expect_lock)
            check(rise_edge >= 0 && lock_cycles <= 2 * 64 + 4 && fall_edge < 0 && lock === 1'b1,
                  $sformatf("%s: lock within two windows and held for %0d cycles", name,
                            LOOP_CYCLES));
        else
            check(rise_edge < 0, $sformatf("%s, excuse off: never locked", name));
        stop_loop();
    endtask

    // step the VCO frequency in a locked loop and time the loss
    task automatic frequency_step(input logic [4:0] integer_part, input logic [15:0] fraction,
                                  input logic dither, input real step, input int position);
        int    first, loss_cycles;
        string name;
        name = $sformatf("NI %0d F %0d dither %0d, %.2f %% step at window cycle %0d", integer_part,
                         fraction, dither, 100.0 * step, position);
        start_loop(integer_part, fraction, dither, 1.5, 0.0);
        repeat (SETTLE_CYCLES) @(posedge clk);
        pulse_restart();
        fall_edge = -1;
        wait (lock === 1'b1);
        repeat (100) @(posedge clk);
        while (dut.window_cycle != 6'(position))
            @(posedge clk);

        // open the loop and detune the oscillator
        gain            = 0.0;
        frequency_error = step;
        first           = edges;
        fall_edge       = -1;
        repeat (4 * 64) @(posedge clk);
        loss_cycles = fall_edge < 0 ? -1 : fall_edge - first;
        $display("  %s: lock lost after %0d cycles", name, loss_cycles);
        check(fall_edge >= 0 && loss_cycles <= FRAC_WINDOW,
              $sformatf("%s: loss within %0d cycles", name, FRAC_WINDOW));
        stop_loop();
    endtask

    // start with a frequency error and check lock never comes
    task automatic unsettled_loop(input logic [4:0] integer_part, input logic [15:0] fraction,
                                  input logic dither, input real step, output bit locked);
        string name;
        name = $sformatf("NI %0d F %0d dither %0d, %.2f %% off", integer_part, fraction, dither,
                         100.0 * step);
        start_loop(integer_part, fraction, dither, 1.5, 0.0);
        gain            = 0.0;
        frequency_error = step;
        repeat (100) @(posedge clk);
        pulse_restart();
        rise_edge = -1;
        clear_statistics();
        repeat (2000) @(posedge clk);
        $display("  %0s, excuse %0s: clips per window %0d raw and %0d counted, lock %0s", name,
                 excuse ? "on" : "off", raw_worst, counted_worst, rise_edge < 0 ? "never" : "declared");
        locked = rise_edge >= 0;
        stop_loop();
    endtask

    initial begin
        int misses_kept, restart_edge;
        bit locked;
        static real slips [] = '{0.005, -0.005, 0.001, -0.001, 0.001, -0.001, 0.002, 0.001};
        static logic [4:0] slip_ni [] = '{5'd20, 5'd20, 5'd20, 5'd20, 5'd20, 5'd16, 5'd23,
                                          5'd18};
        static logic [15:0] slip_frac [] = '{16'd16384, 16'd1024, 16'd16384, 16'd49152,
                                             16'd1024, 16'd256, 16'd65280, 16'd12345};
        static logic slip_dither [] = '{1'b0, 1'b1, 1'b0, 1'b0, 1'b1, 1'b1, 1'b1, 1'b0};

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
        reset_detector(4'd0, 1'b0, 1'b0);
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
        for (int n = 0; n < 60; n++)
            present(n < 10, 1'b0, PFD_DELAY);
        check(lock === 1'b1 && fall_edge == -1, "50 misses without a clip in the settling keep lock");
        misses_kept = edges;
        for (int n = 0; n < 16; n++)
            present(1'b0, n % 4 == 0, PFD_DELAY);
        repeat (4) present(1'b1, 1'b0, PFD_DELAY);
        $display("  lock fell %0d edges after the clips started", fall_edge - misses_kept);
        check(lock === 1'b0 && fall_edge == misses_kept + 13 + LATENCY,
              "4 clips in 16 in the settling drop lock on the 4th clip");

        lock_after(4'd0, "locked again");
        repeat (SETTLE) present(1'b1, 1'b0, PFD_DELAY);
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
        reset_detector(4'd0, 1'b1, 1'b0);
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
        for (int n = 0; n < 4 * 64; n++)
            present(1'b0, n % 128 < 64 ? n % 64 < 4 : n % 64 < 5, PFD_DELAY);
        check(lock === 1'b0, "good windows between bad ones do not lock");
        for (int n = 0; n < 3 * 64; n++)
            present(1'b0, n % 64 < 4, PFD_DELAY);
        check(lock === 1'b1, "4 clips per 64 lock after two windows");

        // move the thresholds
        $display("programmed thresholds");
        lock_clips = 7'd1;
        loss_clips = 7'd3;
        reset_detector(4'd0, 1'b1, 1'b0);
        for (int n = 0; n < 3 * 64; n++)
            present(1'b0, n % 64 < 2, PFD_DELAY);
        check(lock === 1'b0, "2 clips per 64 do not lock at a threshold of 1");
        for (int n = 0; n < 3 * 64; n++)
            present(1'b0, n % 64 == 30, PFD_DELAY);
        check(lock === 1'b1, "1 clip per 64 locks at a threshold of 1");
        for (int n = 0; n < 2 * 64; n++)
            present(1'b0, n % 64 < 2, PFD_DELAY);
        check(lock === 1'b1, "2 clips per 64 keep lock at a loss threshold of 3");
        for (int n = 0; n < 2 * 64; n++)
            present(1'b0, n % 64 < 3, PFD_DELAY);
        check(lock === 1'b0, "3 clips per 64 drop lock at a loss threshold of 3");
        lock_clips = 7'd4;
        loss_clips = 7'd12;

        // clip on every cycle from late in a window
        // The first 6 clips fall in one window and the rest in the next, so
        // neither window's total would be judged before the second ends.
        $display("fractional loss late in a window");
        reset_detector(4'd0, 1'b1, 1'b0);
        for (int n = 0; n < 3 * 64; n++)
            present(1'b0, n % 64 == 10, PFD_DELAY);
        while (dut.window_cycle != 6'(FRAC_WINDOW - 8))
            present(1'b0, 1'b0, PFD_DELAY);
        check(lock === 1'b1, "locked before the late clips");
        misses_kept = edges;
        fall_edge   = -1;
        repeat (FRAC_WINDOW) present(1'b0, 1'b1, PFD_DELAY);
        $display("  lock fell %0d edges after the first clip", fall_edge - misses_kept);
        check(lock === 1'b0 && fall_edge == misses_kept + 6 + 12 + LATENCY,
              "lock falls on the 12th clip of the window that follows");

        // excuse clips flagged by the modulator
        $display("excused clips");
        reset_detector(4'd0, 1'b1, 1'b0);
        for (int n = 0; n < 3 * 64; n++) begin
            present(1'b0, n % 8 == 3, PFD_DELAY);
            large_drive = n % 8 == 2;
        end
        check(lock === 1'b0, "8 clips per 64 block lock when the flag leads by one cycle");
        reset_detector(4'd0, 1'b1, 1'b0);
        for (int n = 0; n < 3 * 64; n++) begin
            present(1'b0, n % 8 == 3, PFD_DELAY);
            large_drive = n % 8 == 1;
        end
        check(lock === 1'b1, "8 clips per 64 lock when each flag leads its clip by two cycles");
        large_drive = 1'b0;

        // restart in integer mode
        $display("restart");
        lock_after(4'd0, "locked before the restart");
        preload = 4'd10;
        rise_edge = -1;
        pulse_restart();
        restart_edge = edges;
        check(lock === 1'b0, "restart clears lock");
        repeat (20) present(1'b1, 1'b0, PFD_DELAY);
        $display("  preload 10: lock rose %0d edges after the restart edge", rise_edge - restart_edge);
        check(rise_edge == restart_edge + 2 + (15 - 10),
              "restart loads the preload and drops the two samples in flight");
        repeat (SETTLE) present(1'b1, 1'b0, PFD_DELAY);
        for (int n = 0; n < 16; n++)
            present(n % 5 != 0, 1'b0, PFD_DELAY);
        repeat (4) present(1'b1, 1'b0, PFD_DELAY);
        check(lock === 1'b0, "4 misses in 16 after a restart drop lock");

        // miss twice, then restart as near returns
        preload = 4'd15;
        present(1'b0, 1'b0, PFD_DELAY);
        present(1'b0, 1'b0, PFD_DELAY);
        @(posedge clk);
        #(PFD_DELAY);
        near      = 1'b1;
        restart   = 1'b1;
        rise_edge = -1;
        @(posedge clk);
        #(PFD_DELAY);
        restart      = 1'b0;
        restart_edge = edges;
        repeat (6) present(1'b1, 1'b0, PFD_DELAY);
        $display("  preload 15 after misses: lock rose %0d edges after the restart edge",
                 rise_edge - restart_edge);
        check(rise_edge == restart_edge + 2, "misses in flight at the restart do not clear the preload");
        preload = 4'd0;

        // switch the pump at lock
        $display("integer loop through the pump switch");
        switched_loop(60.0, 600, -1, 0.0);
        $display("  lock %0d edges after the start, %0d misses in lock, peak %.1f ps",
                 rise_edge - start_edge, misses_in_lock, peak_in_lock);
        check(misses_in_lock > 2 * LOSS_MISSES && peak_in_lock > W_LOCK,
              "the switch takes the error past W_lock");
        check(rise_edge >= 0 && fall_edge < 0 && lock === 1'b1, "lock holds through the switch");

        switched_loop(60.0, 300, 20, 20.0);
        $display("  opened 20 cycles into lock at %.1f ps with 20 ps a cycle: lock fell %0d edges later",
                 open_error, fall_edge - open_edge);
        check(fall_edge >= 0
              && fall_edge - open_edge <= $ceil((CLIP_ERROR - open_error) / 20.0) + LOSS_MISSES + LATENCY,
              "an open loop in the settling drops lock once it clips 4 times");

        switched_loop(60.0, 300, 20, 1.0);
        $display("  opened 20 cycles into lock with 1 ps a cycle: lock fell %0d edges after lock",
                 fall_edge - rise_edge);
        check(fall_edge >= 0 && fall_edge - rise_edge <= SETTLE + LOSS_MISSES + LATENCY,
              "a slow drift in the settling drops lock when near is judged again");

        switched_loop(60.0, 400, SETTLE + 20, 1.0);
        $display("  opened after the settling at %.1f ps with 1 ps a cycle: lock fell %0d edges later",
                 open_error, fall_edge - open_edge);
        check(fall_edge >= 0
              && fall_edge - open_edge <= $ceil(W_LOCK - open_error) + LOSS_MISSES + LATENCY,
              "a slow drift after the settling drops lock on near");

        // settled fractional loops
        // The divider error is the modulator's own plus a static offset, and
        // the clip point is swept over its range of 1.3 to 1.7 T_vco.
        $display("settled fractional loop");
        settled_loop(5'd20, 16'd16384, 1'b0, 1.3, 0.25);
        settled_loop(5'd20, 16'd16384, 1'b0, 1.5, -0.25);
        settled_loop(5'd20, 16'd16384, 1'b0, 1.7, 0.0);
        settled_loop(5'd20, 16'd49152, 1'b0, 1.3, -0.25);
        settled_loop(5'd20, 16'd49152, 1'b0, 1.5, 0.25);
        settled_loop(5'd20, 16'd1024, 1'b1, 1.3, 0.25);
        settled_loop(5'd20, 16'd1024, 1'b1, 1.5, -0.25);
        settled_loop(5'd20, 16'd1024, 1'b0, 1.3, 0.0);
        settled_loop(5'd16, 16'd256, 1'b1, 1.3, -0.25);
        settled_loop(5'd23, 16'd65280, 1'b1, 1.3, 0.25);
        settled_loop(5'd20, 16'd32768, 1'b0, 1.3, 0.25);
        settled_loop(5'd18, 16'd12345, 1'b0, 1.3, -0.25);
        settled_loop(5'd24, 16'd1, 1'b0, 1.3, 0.25);
        settled_loop(5'd16, 16'd65535, 1'b1, 1.7, -0.25);

        // show the failure that the excuse removes
        excuse = 1'b0;
        settled_loop(5'd20, 16'd16384, 1'b0, 1.3, 0.25, 1'b0);
        excuse = 1'b1;

        // real loss of lock
        $display("frequency error");
        frequency_step(5'd20, 16'd16384, 1'b0, 0.005, 0);
        frequency_step(5'd20, 16'd16384, 1'b0, 0.005, 40);
        frequency_step(5'd20, 16'd16384, 1'b0, -0.005, 60);
        frequency_step(5'd20, 16'd1024, 1'b1, 0.005, 20);
        frequency_step(5'd20, 16'd1024, 1'b1, -0.002, 0);
        frequency_step(5'd23, 16'd65280, 1'b1, 0.005, 50);

        // slip past zero phase with the loop open
        // A slow slip spends a while near zero phase, where few cycles clip.
        // Errors from 0.1 % must never be declared locked. The slower 0.05 %
        // slip is shown with the excuse off as well, for comparison.
        $display("slow slips");
        foreach (slips[k]) begin
            unsettled_loop(slip_ni[k], slip_frac[k], slip_dither[k], slips[k], locked);
            check(!locked, $sformatf("no lock at NI %0d F %0d dither %0d, %.2f %% off", slip_ni[k],
                                     slip_frac[k], slip_dither[k], 100.0 * slips[k]));
        end
        unsettled_loop(5'd20, 16'd12345, 1'b0, 0.0005, locked);
        excuse = 1'b0;
        unsettled_loop(5'd20, 16'd12345, 1'b0, 0.0005, locked);
        excuse = 1'b1;

        summary();
        $finish;
    end

endmodule
