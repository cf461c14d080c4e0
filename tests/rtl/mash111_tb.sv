// MASH 1-1-1 testbench
`timescale 1ps/1ps

module mash111_tb;

    localparam int PERIOD = 4000;
    localparam int CYCLES = 65536;

    logic              clk = 1'b0;
    logic              rst_n = 1'b0;
    logic              enable = 1'b0;
    logic              dither_en = 1'b0;
    logic [15:0]       frac = '0;
    logic [4:0]        ni = 5'd24;
    logic signed [3:0] y;
    logic [4:0]        ratio;

    int passed = 0;
    int failed = 0;

    mash111 dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    task automatic check(input bit ok, input string name);
        if (ok) begin
            passed++;
            $display("  ok    %s", name);
        end else begin
            failed++;
            $display("  FAIL  %s", name);
        end
    endtask

    // restart the modulator from a cleared state
    task automatic start(input logic [4:0] integer_part, input logic [15:0] fraction,
                         input logic dither);
        @(negedge clk);
        enable    = 1'b0;
        ni        = integer_part;
        frac      = fraction;
        dither_en = dither;
        repeat (2) @(negedge clk);
        enable = 1'b1;
    endtask

    // sum the ratio over a full fraction period and check its range
    task automatic run_mean(input logic [4:0] integer_part, input logic [15:0] fraction,
                            input logic dither, input int tolerance);
        longint sum, expected, error, steps, phase, worst;
        bit     in_range;
        int     low, high;
        start(integer_part, fraction, dither);
        sum      = 0;
        steps    = 0;
        worst    = 0;
        in_range = 1'b1;
        low      = 99;
        high     = -99;

        for (int n = 1; n <= CYCLES + 2; n++) begin
            @(negedge clk);

            // skip the two-cycle pipeline fill in the mean
            if (n > 2)
                sum += ratio;

            // track the divider phase error in units of 1/65536 VCO period
            steps += y;
            phase = steps * 65536 - longint'(n - 2) * fraction;
            if (phase > worst) worst = phase;
            if (-phase > worst) worst = -phase;

            if (y < -3 || y > 4 || int'(ratio) != int'(integer_part) + int'(y))
                in_range = 1'b0;
            if (y < low) low = y;
            if (y > high) high = y;
        end
        expected = longint'(integer_part) * CYCLES + fraction;
        error    = sum - expected;
        $display("  NI %0d F %0d dither %0d: sum error %0d counts, y from %0d to %0d, phase error %.3f T_vco",
                 integer_part, fraction, dither, error, low, high, real'(worst) / 65536.0);
        check(error <= tolerance && error >= -tolerance,
              $sformatf("mean ratio NI %0d F %0d dither %0d", integer_part, fraction, dither));
        check(in_range, $sformatf("y in -3..+4 NI %0d F %0d dither %0d",
                                  integer_part, fraction, dither));

        // The dither walks the phase away from the undithered reference, so
        // the bound applies without it.
        if (!dither)
            check(worst < 2 * 65536, $sformatf("phase error under 2 T_vco NI %0d F %0d",
                                               integer_part, fraction));
    endtask

    initial begin
        bit constant;

        $display("mash111_tb");
        repeat (3) @(negedge clk);
        rst_n = 1'b1;

        // run integer mode
        $display("integer mode");
        start(5'd24, 16'd0, 1'b0);
        constant = 1'b1;
        for (int n = 0; n < 4096; n++) begin
            @(negedge clk);
            if (ratio !== 5'd24 || y !== 4'sd0)
                constant = 1'b0;
        end
        check(constant, "ratio = 24 every cycle with F = 0");

        // disable the modulator
        $display("disabled");
        start(5'd20, 16'd1024, 1'b1);
        @(negedge clk);
        enable   = 1'b0;
        constant = 1'b1;
        for (int n = 0; n < 1000; n++) begin
            @(negedge clk);
            if (n > 0 && (ratio !== 5'd20 || y !== 4'sd0))
                constant = 1'b0;
        end
        check(constant, "enable low gives y = 0");
        check(dut.acc1 == 0 && dut.acc2 == 0 && dut.acc3 == 0, "enable low clears the accumulators");

        // check the mean ratio without dither
        // Over a full period the sum can differ from 65536 NI + F only by the
        // last stage's second difference, which is under 2 counts.
        $display("mean ratio, dither off");
        run_mean(5'd20, 16'd1024, 1'b0, 1);
        run_mean(5'd16, 16'd1, 1'b0, 1);
        run_mean(5'd23, 16'd65535, 1'b0, 1);
        run_mean(5'd24, 16'd32768, 1'b0, 1);
        run_mean(5'd18, 16'd12345, 1'b0, 1);

        // check the mean ratio with dither
        // The dither adds half a count on average over a period, so the bound
        // grows by one.
        $display("mean ratio, dither on");
        run_mean(5'd20, 16'd1024, 1'b1, 2);
        run_mean(5'd16, 16'd1, 1'b1, 2);
        run_mean(5'd23, 16'd65535, 1'b1, 2);

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
