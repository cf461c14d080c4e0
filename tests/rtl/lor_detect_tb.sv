// Loss-of-reference detector testbench
`timescale 1ps/1ps

module lor_detect_tb;

    `include "checks.svh"

    localparam int REF_PERIOD = 4000;
    localparam int LIMIT = 4 * REF_PERIOD;
    localparam int STOPS = 12;
    localparam int CLEAR_EDGES = 3;
    localparam int T_VCO = 200;

    logic ref_clk = 1'b0;
    logic div_clk = 1'b0;
    logic rst_n;
    logic enable = 1'b0;
    logic lor;

    // reference control
    bit     ref_running = 1'b0;
    bit     stop_high = 1'b0;
    longint last_rise = 0;
    longint first_rise = 0;
    bit     returning = 1'b0;

    // divider control
    bit     div_on = 1'b0;
    int     div_period = 4000;
    int     div_high = 1000;
    int     pending_shift = 0;
    bit     wander = 1'b0;
    int     wander_phase = 0;
    int     wander_seed = 11;
    int     div_edges = 0;

    // observations
    longint lor_rise_time = -1;
    longint lor_fall_time = -1;
    int     false_rises = 0;
    real    worst_periods = 0.0;

    lor_detect dut (.*);

    // run the reference, stopping high or low after the last rising edge
    always begin
        wait (ref_running);
        ref_clk   = 1'b1;
        last_rise = $time;
        if (returning) begin
            first_rise = $time;
            returning  = 1'b0;
        end
        #(REF_PERIOD / 2);
        if (!ref_running && stop_high)
            wait (ref_running);
        ref_clk = 1'b0;
        #(REF_PERIOD / 2);
    end

    // run the divider, optionally wandering like a locked fractional loop
    always begin
        int next_phase, low_time;
        wait (div_on);
        div_clk = 1'b1;
        div_edges++;
        #(div_high);
        div_clk  = 1'b0;
        low_time = div_period - div_high + pending_shift;
        pending_shift = 0;
        if (wander) begin
            next_phase   = $unsigned($random(wander_seed)) % 9 - 4;
            low_time    += (next_phase - wander_phase) * T_VCO / 2;
            wander_phase = next_phase;
        end
        #(low_time);
    end

    always @(posedge lor) begin
        lor_rise_time = $time;
        if (ref_running)
            false_rises++;
    end

    always @(negedge lor) lor_fall_time = $time;

    // set the divider rate
    // The high time is two VCO periods at ratio 24, the shortest the divider
    // gives, because it sets the worst delay of the falling-edge judgement.
    task automatic set_divider(input real mhz);
        div_period = int'(1.0e6 / mhz);
        div_high   = div_period / 12;
    endtask

    // stop the reference on a rising edge and time lor
    // Each case sets a lead, the time from a rising divider edge to the last reference
    // edge. A lead of 0 makes them coincide, and leads of 1 ps and of the high
    // time plus 1 ps put the last reference edge just after a rising or a
    // falling divider edge, the slowest cases. A lead below 0 stops on
    // whatever edge comes next.
    task automatic stop_once(input bit high, input int lead, output longint latency,
                             output bit held);
        longint divider_edge, stop_edge, target;
        if (lead >= 0) begin
            // move the divider so that one of its edges leads the stop edge
            @(posedge div_clk);
            divider_edge  = $time;
            stop_edge     = last_rise + REF_PERIOD
                          * ((divider_edge + 3 * div_period - last_rise) / REF_PERIOD + 1);
            target        = stop_edge - lead;
            pending_shift = int'((target - divider_edge - div_period) % div_period);
            while ($time < stop_edge)
                @(posedge ref_clk);
        end else
            @(posedge ref_clk);
        stop_high     = high;
        ref_running   = 1'b0;
        lor_rise_time = -1;
        fork
            wait (lor === 1'b1);
            #(10 * LIMIT);
        join_any
        disable fork;
        latency = lor_rise_time < 0 ? -1 : lor_rise_time - last_rise;

        // hold the reference off and check lor stays up
        lor_fall_time = -1;
        #(200000);
        held = lor === 1'b1 && lor_fall_time < 0;
    endtask

    // put the divider edges a fixed offset after the reference edges
    task automatic align_divider(input int offset);
        longint divider_edge, next_rise;
        @(posedge div_clk);
        divider_edge  = $time;
        next_rise     = last_rise + REF_PERIOD
                      * ((divider_edge + div_period - last_rise) / REF_PERIOD + 1);
        pending_shift = int'((next_rise + offset - divider_edge - div_period) % REF_PERIOD);
        @(posedge div_clk);
        @(posedge div_clk);
        $display("  divider edge %0d ps after the reference edge", $time - last_rise);
    endtask

    // restart the reference and count divider edges until lor falls
    task automatic restart_reference(output int edges);
        int start_edges;
        returning   = 1'b1;
        ref_running = 1'b1;
        wait (!returning);
        start_edges = div_edges;
        fork
            wait (lor === 1'b0);
            #(10 * LIMIT);
        join_any
        disable fork;
        edges = lor === 1'b0 ? div_edges - start_edges : 999;
    endtask

    // run one divider rate through a series of stops
    task automatic run_rate(input string name, input real mhz, input bit sweep,
                            input int offset);
        longint latency, worst;
        bit     held, all_held;
        int     edges, worst_edges, rises_before, lead;

        set_divider(mhz);
        if (!sweep)
            align_divider(offset);
        rises_before        = false_rises;
        worst         = 0;
        worst_edges   = 0;
        all_held      = 1'b1;

        // let the detector learn the rate with the reference present
        if (!ref_running)
            restart_reference(edges);
        #(2000000);

        for (int stop = 0; stop < STOPS + 4; stop++) begin
            #(400000);
            if (!sweep)
                lead = -1;
            else if (stop < STOPS)
                lead = div_period * (2 * stop + 1) / (2 * STOPS);
            else if (stop == STOPS)
                lead = 0;
            else if (stop == STOPS + 1)
                lead = 1;
            else if (stop == STOPS + 2)
                lead = div_period - 1;
            else
                lead = div_high + 1;
            stop_once(stop % 2 == 1, lead, latency, held);
            if (latency < 0 || latency > worst)
                worst = latency < 0 ? 10 * LIMIT : latency;
            all_held &= held;
            restart_reference(edges);
            if (edges > worst_edges)
                worst_edges = edges;
        end
        #(400000);

        if (real'(worst) / REF_PERIOD > worst_periods)
            worst_periods = real'(worst) / REF_PERIOD;
        $display("  %s: worst latency %.3f ns (%.3f periods), lor cleared within %0d divider edges, %0d false rises",
                 name, real'(worst) / 1000.0, real'(worst) / REF_PERIOD, worst_edges,
                 false_rises - rises_before);
        check(false_rises == rises_before, $sformatf("%s: no lor with the reference present", name));
        check(worst <= LIMIT, $sformatf("%s: lor within 4 reference periods", name));
        check(all_held, $sformatf("%s: lor held while the reference is off", name));
        check(worst_edges <= CLEAR_EDGES,
              $sformatf("%s: lor clears within %0d divider edges", name, CLEAR_EDGES));
    endtask

    // step the divider rate with the reference present
    task automatic step_rate(input real from_mhz, input real to_mhz, output int rises);
        int rises_before;
        rises = 0;
        for (int step = 0; step < 8; step++) begin
            set_divider(from_mhz);
            #(2000000 + 7919 * step);
            rises_before = false_rises;
            set_divider(to_mhz);
            #(1000000);
            rises += false_rises - rises_before;
        end
    endtask

    // step the divider slower and stop the reference soon after
    task automatic step_then_stop(input real from_mhz, input real to_mhz, input int delay,
                                  output longint worst);
        longint latency;
        bit     held;
        int     edges;
        worst = 0;
        for (int step = 0; step < 8; step++) begin
            set_divider(from_mhz);
            #(2000000 + 7919 * step);
            @(posedge ref_clk);
            set_divider(to_mhz);
            #(delay + 613 * step);
            stop_once(1'b0, -1, latency, held);
            if (latency < 0 || latency > worst)
                worst = latency < 0 ? 10 * LIMIT : latency;
            restart_reference(edges);
        end
    endtask

    initial begin
        int     rises;
        longint latency;
        bit     held;
        static real steps_from [] = '{124.0, 180.0, 200.0, 250.0, 300.0, 350.0, 500.0};
        static real steps_to [] = '{180.0, 124.0, 236.0, 360.0, 420.0, 500.0, 120.0};
        static real rates [] = '{120.0, 124.0, 135.0, 148.0, 160.0, 180.0, 200.0, 222.0, 251.3, 300.0,
                          350.0, 400.0, 450.0, 500.0};

        $display("lor_detect_tb");

        // reset and enable
        $display("reset");
        rst_n = 1'b0;
        ref_running = 1'b1;
        div_on      = 1'b1;
        #(50000);
        rst_n = 1'b1;
        #(200000);
        check(lor === 1'b0, "lor low after reset with enable low");

        // stop the reference while disabled
        $display("disabled");
        set_divider(250.0);
        stop_once(1'b0, -1, latency, held);
        check(lor === 1'b0 && lor_rise_time < 0, "lor stays low with enable low");
        restart_reference(rises);
        enable = 1'b1;
        #(1000000);

        // free-running divider rates
        $display("divider rates, stop phase swept");
        foreach (rates[k])
            run_rate($sformatf("%.1f MHz", rates[k]), rates[k], 1'b1, 0);

        // divider locked to the reference, edges coincident or near it
        $display("divider locked to the reference");
        run_rate("locked, edges coincident", 250.0, 1'b0, 0);
        run_rate("locked, divider 5 ps late", 250.0, 1'b0, 5);
        run_rate("locked, divider 5 ps early", 250.0, 1'b0, REF_PERIOD - 5);
        wander = 1'b1;
        run_rate("locked, fractional wander", 250.0, 1'b0, 0);
        wander = 1'b0;

        // enable low clears lor at once
        $display("enable");
        @(posedge ref_clk);
        ref_running = 1'b0;
        wait (lor === 1'b1);
        enable = 1'b0;
        #1;
        check(lor === 1'b0, "enable low drops lor at once");
        restart_reference(rises);
        enable = 1'b1;
        #(1000000);

        // step the divider as a band change does
        // A span of one divider period rides out a step to any period longer
        // than 4.1 ns, and a span of two a step to any period above 2.05 ns.
        $display("divider rate steps");
        foreach (steps_from[k]) begin
            step_rate(steps_from[k], steps_to[k], rises);
            $display("  %.0f to %.0f MHz: %0d false rises in 8 steps", steps_from[k], steps_to[k],
                     rises);
            check(rises == 0, $sformatf("no lor on steps from %.0f to %.0f MHz", steps_from[k],
                                        steps_to[k]));
        end

        // A step beyond that tolerance is shown, not judged, because the
        // detector cannot tell it from a lost reference in one period.
        step_rate(180.0, 300.0, rises);
        $display("  beyond the step tolerance, 180 to 300 MHz: %0d false rises in 8 steps", rises);

        // A reference lost just after a step to a slower divider is judged on
        // the span of the old rate until the history has caught up.
        step_then_stop(305.0, 240.0, 20000, latency);
        $display("  305 to 240 MHz, reference stopped 20 ns after the step: worst latency %.3f periods",
                 real'(latency) / REF_PERIOD);

        $display("lor_periods = %.3f", worst_periods);
        summary();
        $finish;
    end

endmodule
