// Loss-of-reference watch testbench
`timescale 1ps/1ps

module lor_watch_tb;

    `include "checks.svh"

    localparam int REF_PERIOD = 4000;
    localparam int LIMIT = 4 * REF_PERIOD;
    localparam int STOPS = 16;

    logic ref_clk = 1'b0;
    logic watch_clk = 1'b0;
    logic rst_n;
    logic enable = 1'b0;
    logic lor;

    bit     ref_running = 1'b0;
    bit     stop_high = 1'b0;
    int     skip = 0;
    longint last_rise = 0;
    int     watch_half = 1000;
    longint lor_rise_time = -1;
    longint lor_fall_time = -1;
    int     false_rises = 0;
    int     watch_edges = 0;
    real    worst_periods = 0.0;

    lor_watch dut (.*);

    // run the reference, leaving out edges on request
    always begin
        wait (ref_running);
        if (skip > 0)
            skip--;
        else begin
            ref_clk   = 1'b1;
            last_rise = $time;
        end
        #(REF_PERIOD / 2);
        if (!ref_running && stop_high)
            wait (ref_running);
        ref_clk = 1'b0;
        #(REF_PERIOD / 2);
    end

    // run the watch clock, a ring phase divided by eight
    always begin
        #(watch_half);
        watch_clk = !watch_clk;
        if (watch_clk)
            watch_edges++;
    end

    always @(posedge lor) begin
        lor_rise_time = $time;
        if (ref_running && skip == 0)
            false_rises++;
    end

    always @(negedge lor) lor_fall_time = $time;

    task automatic set_watch(input real mhz);
        watch_half = int'(0.5e6 / mhz);
    endtask

    // stop the reference after a rising edge and time lor
    task automatic stop_once(input bit high, input int delay, output longint latency, output bit held);
        @(posedge watch_clk);
        #(delay);
        @(posedge ref_clk);
        stop_high     = high;
        ref_running   = 1'b0;
        lor_rise_time = -1;
        fork
            wait (lor === 1'b1);
            #(10 * LIMIT);
        join_any
        disable fork;
        latency = lor_rise_time < 0 ? 10 * LIMIT : lor_rise_time - last_rise;
        lor_fall_time = -1;
        #(100000);
        held = lor === 1'b1 && lor_fall_time < 0;
    endtask

    // restart the reference and count watch edges until lor falls
    task automatic restart_reference(output int edges);
        int start_edges;
        ref_running = 1'b1;
        @(posedge ref_clk);
        start_edges = watch_edges;
        fork
            wait (lor === 1'b0);
            #(10 * LIMIT);
        join_any
        disable fork;
        edges = lor === 1'b0 ? watch_edges - start_edges : 999;
    endtask

    // note the worst latency
    task automatic keep(input longint latency);
        if (real'(latency) / REF_PERIOD > worst_periods)
            worst_periods = real'(latency) / REF_PERIOD;
    endtask

    // run one watch rate through a series of stops
    task automatic run_rate(input real mhz);
        longint latency, worst;
        bit     held, all_held;
        int     edges, worst_edges, rises_before;

        set_watch(mhz);
        rises_before = false_rises;
        worst        = 0;
        worst_edges  = 0;
        all_held     = 1'b1;
        #(1000000);
        for (int stop = 0; stop < STOPS; stop++) begin
            stop_once(stop % 2 == 1, 2 * watch_half * stop / STOPS + 1, latency, held);
            if (latency > worst)
                worst = latency;
            all_held &= held;
            restart_reference(edges);
            if (edges > worst_edges)
                worst_edges = edges;
            #(200000);
        end
        keep(worst);
        $display("  %.0f MHz: worst latency %.3f ns (%.3f periods), lor cleared within %0d watch edges",
                 mhz, real'(worst) / 1000.0, real'(worst) / REF_PERIOD, worst_edges);
        check(false_rises == rises_before, $sformatf("%.0f MHz: no lor with the reference present", mhz));
        check(worst <= LIMIT, $sformatf("%.0f MHz: lor within 4 reference periods", mhz));
        check(all_held, $sformatf("%.0f MHz: lor held while the reference is off", mhz));
        check(worst_edges <= 3, $sformatf("%.0f MHz: lor clears within 3 watch edges", mhz));
    endtask

    // step the ring with the reference present
    task automatic step_rate(input real from_mhz, input real to_mhz, output int rises);
        int rises_before;
        rises = 0;
        for (int step = 0; step < 8; step++) begin
            set_watch(from_mhz);
            #(1000000 + 7919 * step);
            rises_before = false_rises;
            set_watch(to_mhz);
            #(500000);
            rises += false_rises - rises_before;
        end
    endtask

    // step the ring and stop the reference soon after
    task automatic step_then_stop(input real from_mhz, input real to_mhz, output longint worst);
        longint latency;
        bit     held;
        int     edges;
        worst = 0;
        for (int step = 0; step < 8; step++) begin
            set_watch(from_mhz);
            #(1000000 + 7919 * step);
            set_watch(to_mhz);
            #(8000 + 1013 * step);
            stop_once(1'b0, 0, latency, held);
            if (latency > worst)
                worst = latency;
            restart_reference(edges);
        end
    endtask

    // leave out reference edges and count the gaps caught
    task automatic gaps(input real mhz, input int missing, output int caught);
        caught = 0;
        set_watch(mhz);
        #(1000000);
        for (int gap = 0; gap < 8; gap++) begin
            #(200000 + 613 * gap);
            @(negedge ref_clk);
            lor_rise_time = -1;
            skip = missing;
            wait (skip == 0);
            #(2 * REF_PERIOD);
            if (lor_rise_time >= 0)
                caught++;
        end
    endtask

    initial begin
        int     rises, caught;
        longint worst;
        static real rates [] = '{254.0, 300.0, 350.0, 420.0, 500.0, 625.0, 750.0, 900.0, 1100.0, 1300.0,
                                 1420.0};
        static real steps [] = '{254.0, 350.0, 500.0, 750.0, 1100.0};

        $display("lor_watch_tb");

        // reset with enable low
        $display("reset");
        rst_n       = 1'b0;
        ref_running = 1'b1;
        #(50000);
        rst_n = 1'b1;
        #(1000000);
        check(lor === 1'b0, "lor low after reset with enable low");
        stop_once(1'b0, 0, worst, rises[0]);
        check(lor === 1'b0, "lor stays low with enable low");
        restart_reference(rises);
        enable = 1'b1;

        // watch rates over the ring's range
        $display("watch rates, stop phase swept");
        foreach (rates[k])
            run_rate(rates[k]);

        // band steps in search with the reference present
        $display("ring steps of 1.27");
        foreach (steps[k]) begin
            step_rate(steps[k], steps[k] * 1.27, rises);
            $display("  %.0f to %.0f MHz: %0d false rises in 8 steps", steps[k], steps[k] * 1.27, rises);
            check(rises == 0, $sformatf("no lor on steps from %.0f MHz up", steps[k]));
            step_then_stop(steps[k] * 1.27, steps[k], worst);
            keep(worst);
            $display("  %.0f to %.0f MHz, stopped 8 ns later: worst latency %.3f periods", steps[k] * 1.27,
                     steps[k], real'(worst) / REF_PERIOD);
            check(worst <= LIMIT, $sformatf("lor within 4 periods after steps down to %.0f MHz", steps[k]));
            step_then_stop(steps[k], steps[k] * 1.27, worst);
            keep(worst);
            $display("  %.0f to %.0f MHz, stopped 8 ns later: worst latency %.3f periods", steps[k],
                     steps[k] * 1.27, real'(worst) / REF_PERIOD);
            check(worst <= LIMIT, $sformatf("lor within 4 periods after steps up from %.0f MHz", steps[k]));
        end

        // a step beyond any band step is shown, not judged
        step_rate(300.0, 500.0, rises);
        $display("  beyond the band steps, 300 to 500 MHz: %0d false rises in 8 steps", rises);

        // short gaps are shown, not judged
        $display("short gaps");
        foreach (steps[k]) begin
            gaps(steps[k], 1, caught);
            $display("  %.0f MHz: %0d of 8 single missing edges raise lor", steps[k], caught);
            gaps(steps[k], 2, caught);
            $display("  %.0f MHz: %0d of 8 pairs of missing edges raise lor", steps[k], caught);
        end

        // enable low drops lor
        $display("enable");
        @(posedge ref_clk);
        ref_running = 1'b0;
        wait (lor === 1'b1);
        enable = 1'b0;
        #1;
        check(lor === 1'b0, "enable low drops lor at once");
        restart_reference(rises);

        $display("watch latency = %.3f periods", worst_periods);
        summary();
        $finish;
    end

endmodule
