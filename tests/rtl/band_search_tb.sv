// Band search testbench
`timescale 1ps/1ps

module band_search_tb;

    `include "checks.svh"

    localparam real REF_HZ = 250.0e6;
    localparam int  WINDOW = 256;

    // search steps, in the order of the design's own enumeration
    localparam int SETTLING = 1;
    localparam int COUNTING = 2;
    localparam int DECIDING = 4;

    logic        ref_clk = 1'b0;
    logic        div_clk = 1'b0;
    logic        ref_rst_n, div_rst_n;
    logic        start = 1'b0;
    logic        pause = 1'b0;
    logic [4:0]  ni = 5'd20;
    logic [15:0] frac = 16'd0;
    logic [3:0]  band;
    logic        busy, done, end_band;
    logic [10:0] last_count, band_count;

    real         vco_hz [16];
    real         rates [7] = '{120.0e6, 124.0e6, 135.0e6, 148.0e6, 250.0e6, 333.3e6, 500.0e6};
    bit          ref_running = 1'b1;
    bit          div_running = 1'b1;
    int          steps;
    real         worst_error;
    int          bad_counts;

    band_search dut (.*);

    // reference
    always begin
        #2000;
        if (ref_running)
            ref_clk = !ref_clk;
    end

    // divider output from a behavioural ring
    // The high time is a third of the period because the divider's duty is not 50 %.
    always begin
        real period;
        period = ni * 1.0e12 / vco_hz[band];
        if (div_running && (^band) !== 1'bx) begin
            div_clk = 1'b1;
            #(period / 3.0);
            div_clk = 1'b0;
            #(period - period / 3.0);
        end else
            #1000;
    end

    // check every count against the divider rate of the band it measured
    always @(posedge ref_clk)
        if (dut.step == DECIDING && div_running) begin
            real expected, error;
            expected = WINDOW * vco_hz[band] / ni / REF_HZ;
            error    = dut.measured - expected;
            if (error < 0.0)
                error = -error;
            if (error > worst_error)
                worst_error = error;
            if (error >= 1.0) begin
                bad_counts++;
                $display("  count %0d for band %0d, expected %.3f", dut.measured, band, expected);
            end
            steps++;
        end

    // fill the band table with equal ratios between two end frequencies
    task automatic table_span(input real fastest, input real slowest);
        for (int b = 0; b < 16; b++)
            vco_hz[b] = fastest * ((slowest / fastest) ** (b / 15.0));
    endtask

    // the band an ideal counter would pick
    task automatic ideal_band(output int chosen, output bit at_end);
        real target;
        real count_of [16];

        target = WINDOW * (ni + frac / 65536.0) / ni;
        for (int b = 0; b < 16; b++)
            count_of[b] = div_running ? WINDOW * vco_hz[b] / ni / REF_HZ : 0.0;
        at_end = 1'b0;
        chosen = 0;
        if (count_of[15] >= target) begin
            at_end = 1'b1;
            chosen = 15;
        end else if (count_of[0] < target)
            at_end = 1'b1;
        else
            for (int b = 0; b < 15; b++)
                if (count_of[b] >= target && count_of[b + 1] < target)
                    chosen = count_of[b] - target <= target - count_of[b + 1] ? b : b + 1;
    endtask

    // run one search and compare it with the ideal
    task automatic search(input string name, input int limit, input bit judge = 1'b1);
        int cycles;
        int expected;
        bit expected_end;

        @(negedge ref_clk) start = 1'b1;
        @(negedge ref_clk) start = 1'b0;
        cycles = 1;
        while (!done && cycles < limit) begin
            @(negedge ref_clk);
            cycles++;
        end
        ideal_band(expected, expected_end);
        check(done === 1'b1, $sformatf("%s: search ends within %0d cycles (%0d)", name, limit, cycles));
        if (judge)
            check(band == expected && end_band == expected_end,
                  $sformatf("%s: band %0d end %b (ideal %0d end %b)", name, band, end_band, expected, expected_end));
        else
            check(end_band, $sformatf("%s: band %0d, an end band", name, band));
        check(!busy, $sformatf("%s: search idle at the end", name));
    endtask

    initial begin
        int cycles;
        int steps_before;

        $display("band_search_tb");
        worst_error = 0.0;
        bad_counts  = 0;
        steps       = 0;
        table_span(10.0e9, 2.4e9);

        // reset
        ref_rst_n = 1'bx;
        div_rst_n = 1'bx;
        #1;
        ref_rst_n = 1'b0;
        div_rst_n = 1'b0;
        #1 check((^{band, busy, done, end_band, last_count}) !== 1'bx, "outputs known 1 ps after reset");
        check(band == 4'd8 && !busy && !done, "reset holds band 8, idle");
        #20000;
        @(negedge ref_clk) ref_rst_n = 1'b1;
        @(negedge div_clk) div_rst_n = 1'b1;

        // divider from 500 down to 120 MHz at NI 20 covers the search range
        $display("divider from 500 to 120 MHz");
        search("NI 20, F 0", 3000);
        check(steps == 4 || steps == 5, $sformatf("4 or 5 counts in a search (%0d)", steps));
        frac = 16'd1024;
        search("NI 20, F 1024", 3000);
        ni   = 5'd16;
        frac = 16'd1;
        search("NI 16, F 1", 3000);
        ni   = 5'd24;
        frac = 16'd0;
        search("NI 24, F 0", 3000);
        ni   = 5'd23;
        frac = 16'd65535;
        search("NI 23, F 65535", 3000);

        // fixed divider rates from the loss-of-reference cases, every band alike
        $display("fixed divider rates");
        ni   = 5'd20;
        frac = 16'd0;
        foreach (rates[r]) begin
            for (int b = 0; b < 16; b++)
                vco_hz[b] = rates[r] * 20.0;
            // 250 MHz sits exactly on the NI 20 target, so either end band is right
            search($sformatf("every band at %.1f MHz", rates[r] / 1.0e6), 3000, rates[r] != 250.0e6);
        end

        // each bracket in turn, with the nearer band on either side
        $display("every bracket");
        ni   = 5'd20;
        frac = 16'd0;
        for (int b = 0; b < 15; b++) begin
            // put the target a quarter and then three quarters of a band step below band b
            table_span(5.0e9 * (1.05 ** (b + 0.25)), 5.0e9 * (1.05 ** (b + 0.25 - 15.0)));
            search($sformatf("target near band %0d", b), 3000);
            table_span(5.0e9 * (1.05 ** (b + 0.75)), 5.0e9 * (1.05 ** (b + 0.75 - 15.0)));
            search($sformatf("target near band %0d", b + 1), 3000);
        end

        // targets beyond either end band
        $display("end bands");
        table_span(6.0e9 * 1.05 ** 15, 6.0e9);
        search("target below band 15", 3000);
        check(band == 4'd15 && end_band, "slow target ends at band 15 with nothing bracketing");
        table_span(5.5e9, 5.5e9 / 1.05 ** 15);
        ni = 5'd24;
        search("target above band 0", 3000);
        check(band == 4'd0 && end_band, "fast target ends at band 0 with nothing bracketing");
        ni = 5'd20;
        table_span(5.1e9, 5.1e9 / 1.05 ** 15);
        search("target between bands 0 and 1", 3000);
        check(!end_band && band <= 4'd1, "bands 0 and 1 bracket, so the search measures band 0");

        // a reference gap in the middle of a count repeats that count
        $display("reference gap");
        table_span(10.0e9, 2.4e9);
        @(negedge ref_clk) start = 1'b1;
        @(negedge ref_clk) start = 1'b0;
        wait (dut.step == COUNTING && dut.timer == 100);
        steps_before = steps;
        ref_running = 1'b0;
        #200000;
        ref_running = 1'b1;
        @(negedge ref_clk) pause = 1'b1;
        repeat (3) @(negedge ref_clk);
        pause = 1'b0;
        check(dut.step == SETTLING, "paused step goes back to settle");
        cycles = 0;
        while (!done && cycles < 3000) begin
            @(negedge ref_clk);
            cycles++;
        end
        begin
            bit expected_end;
            int expected;
            ideal_band(expected, expected_end);
            check(done && band == expected, $sformatf("search after the gap ends at band %0d (ideal %0d)", band, expected));
        end
        check(steps - steps_before >= 4, "the interrupted count was repeated");

        // a dead divider counts zero and ends at band 0
        $display("dead divider");
        div_running = 1'b0;
        search("no divider clock", 3000);
        check(band == 4'd0 && end_band, "dead divider ends at band 0 with nothing bracketing");
        div_running = 1'b1;
        #50000;
        search("divider back", 3000);

        // a new start in mid search begins again at band 8
        $display("restart");
        @(negedge ref_clk) start = 1'b1;
        @(negedge ref_clk) start = 1'b0;
        repeat (400) @(negedge ref_clk);
        start = 1'b1;
        @(negedge ref_clk) start = 1'b0;
        #1 check(band == 4'd8 && busy, "restart returns to band 8");
        search("search after restart", 3000);

        // the count error bound
        $display("worst count error = %.3f", worst_error);
        check(steps > 100, $sformatf("%0d counts checked", steps));
        check(bad_counts == 0, $sformatf("every count within 1 of W f_div / f_ref (%0d outside)", bad_counts));

        summary();
        $finish;
    end

endmodule
