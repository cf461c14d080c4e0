// MASH 1-1-1 testbench
`timescale 1ps/1ps

module mash111_tb;

    `include "checks.svh"

    localparam int PERIOD = 4000;
    localparam int CYCLES = 65536;
    localparam int MODEL_CYCLES = 4096;
    // The design registers each stage's residue before the next stage adds it,
    // so its y lags the textbook cascade by two cycles.
    localparam int LATENCY = 2;
    localparam longint LFSR_PERIOD = (longint'(1) << 23) - 1;

    logic              clk = 1'b0;
    logic              rst_n = 1'b0;
    logic              enable = 1'b0;
    logic              freeze = 1'b0;
    logic              dither_en = 1'b0;
    logic [15:0]       frac = '0;
    logic [4:0]        ni = 5'd24;
    logic signed [3:0] y;
    logic [4:0]        ratio;
    logic              \large ;

    // textbook modulator state
    int model_acc1, model_acc2, model_acc3;
    int model_c2_last, model_c3_last, model_c3_before;
    int model_out [LATENCY];
    int model_in [LATENCY];

    logic signed [3:0] trace_off [MODEL_CYCLES];
    logic signed [3:0] trace_on [MODEL_CYCLES];
    logic [15:0]       fractions [8] = '{16'd1, 16'd1024, 16'd12345, 16'd16384, 16'd32768,
                                         16'd43690, 16'd49152, 16'd65535};

    mash111 dut (.*);

    always #(PERIOD / 2) clk = ~clk;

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

    // clear the textbook modulator
    task automatic model_reset();
        model_acc1      = 0;
        model_acc2      = 0;
        model_acc3      = 0;
        model_c2_last   = 0;
        model_c3_last   = 0;
        model_c3_before = 0;
        for (int k = 0; k < LATENCY; k++) begin
            model_out[k] = 0;
            model_in[k]  = 0;
        end
    endtask

    // step three cascaded accumulators and cancel their errors
    function automatic int model_step(input int fraction, input int dither_bit);
        int sum, c1, c2, c3, out;

        sum        = model_acc1 + fraction + dither_bit;
        c1         = sum / 65536;
        model_acc1 = sum % 65536;

        sum        = model_acc2 + model_acc1;
        c2         = sum / 65536;
        model_acc2 = sum % 65536;

        sum        = model_acc3 + model_acc2;
        c3         = sum / 65536;
        model_acc3 = sum % 65536;

        out = c1 + (c2 - model_c2_last) + (c3 - 2 * model_c3_last + model_c3_before);
        model_c2_last   = c2;
        model_c3_before = model_c3_last;
        model_c3_last   = c3;
        return out;
    endfunction

    // compare y, the ratio and the large-error flag with the textbook modulator
    // The phase error is the running sum of 65536 y less the input that the
    // same output carries, in units of 1/65536 T_vco.
    task automatic run_model(input logic [4:0] integer_part, input logic [15:0] fraction,
                             input logic dither);
        int     expected, mismatches, first_bad, flag_mismatches, large_cycles, dither_bit;
        longint phase, worst;
        start(integer_part, fraction, dither);
        model_reset();
        mismatches      = 0;
        flag_mismatches = 0;
        large_cycles    = 0;
        first_bad       = -1;
        phase           = 0;
        worst           = 0;

        for (int n = 0; n < MODEL_CYCLES; n++) begin
            // The model takes the design's own dither bit for the coming edge,
            // so the LFSR is checked separately by its period.
            expected = model_out[LATENCY - 1];
            phase   += 65536 * expected - model_in[LATENCY - 1];
            for (int k = LATENCY - 1; k > 0; k--) begin
                model_out[k] = model_out[k - 1];
                model_in[k]  = model_in[k - 1];
            end
            dither_bit   = dut.dither === 1'b1;
            model_out[0] = model_step(fraction, dither_bit);
            model_in[0]  = fraction + dither_bit;

            @(negedge clk);
            if (dither)
                trace_on[n] = y;
            else
                trace_off[n] = y;
            if (y !== 4'(expected) || int'(ratio) != int'(integer_part) + expected) begin
                mismatches++;
                if (first_bad < 0)
                    first_bad = n;
            end
            if (\large !== (phase > 65536 || phase < -65536))
                flag_mismatches++;
            if (\large === 1'b1)
                large_cycles++;
            if (phase > worst)
                worst = phase;
            if (-phase > worst)
                worst = -phase;
        end

        $display("  NI %0d F %0d dither %0d: %0d of %0d cycles differ, largest phase error %.3f T_vco, large on %0d cycles",
                 integer_part, fraction, dither, mismatches, MODEL_CYCLES, real'(worst) / 65536.0,
                 large_cycles);
        if (mismatches > 0)
            $display("  first difference on cycle %0d", first_bad);
        check(mismatches == 0, $sformatf("y matches the textbook model NI %0d F %0d dither %0d",
                                         integer_part, fraction, dither));
        check(flag_mismatches == 0 && worst < 2 * 65536,
              $sformatf("large follows the phase error over 1.0 T_vco NI %0d F %0d dither %0d",
                        integer_part, fraction, dither));
    endtask

    // freeze the modulator part way through and compare with a free run
    task automatic run_freeze();
        logic signed [3:0] free_run [600];
        logic signed [3:0] held_y;
        logic [15:0]       held_acc1;
        logic [22:0]       held_lfsr;
        bit                still, same;

        // record a free run from reset
        @(negedge clk);
        rst_n = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        start(5'd20, 16'd12345, 1'b1);
        for (int n = 0; n < 600; n++) begin
            @(negedge clk);
            free_run[n] = y;
        end

        // repeat it with 100 frozen cycles after cycle 200
        @(negedge clk);
        rst_n = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        start(5'd20, 16'd12345, 1'b1);
        same = 1'b1;
        for (int n = 0; n < 200; n++) begin
            @(negedge clk);
            same &= y === free_run[n];
        end
        freeze    = 1'b1;
        held_y    = y;
        held_acc1 = dut.acc1;
        held_lfsr = dut.lfsr;
        still     = 1'b1;
        for (int n = 0; n < 100; n++) begin
            @(negedge clk);
            still &= y === held_y && ratio === 5'd20 + 5'(held_y) && dut.acc1 === held_acc1
                  && dut.lfsr === held_lfsr;
        end
        freeze = 1'b0;
        for (int n = 200; n < 600; n++) begin
            @(negedge clk);
            same &= y === free_run[n];
        end
        check(still, "freeze holds y, the ratio, the accumulators and the LFSR");
        check(same, "a frozen run resumes the free-running sequence");
    endtask

    // The period is found from the LFSR's step matrix, read from the design,
    // because clocking through all 8.4 million states takes minutes in Icarus.
    // The seed's period is exactly 2^23 - 1 when the seed returns after
    // 2^23 - 1 steps and not after (2^23 - 1) / 47 or (2^23 - 1) / 178481.
    typedef logic [22:0] lfsr_state;
    typedef logic [22:0][22:0] lfsr_matrix;

    localparam int     LFSR_SAMPLES = 256;
    localparam int     TRAJECTORY_CYCLES = 4096;
    localparam longint LFSR_FACTOR_LOW = 47;
    localparam longint LFSR_FACTOR_HIGH = 178481;

    // Icarus refuses to force from an automatic variable, so the state to load
    // is kept in a static one.
    lfsr_state loaded;

    // multiply a state by the matrix
    function automatic lfsr_state apply(input lfsr_matrix matrix, input lfsr_state state);
        lfsr_state result = '0;
        for (int k = 0; k < 23; k++)
            if (state[k])
                result ^= matrix[k];
        return result;
    endfunction

    // advance a state by a number of steps through repeated squaring
    function automatic lfsr_state advance(input lfsr_matrix matrix, input lfsr_state state,
                                          input longint steps);
        lfsr_matrix square = matrix;
        lfsr_matrix next;
        lfsr_state  result = state;
        for (longint left = steps; left > 0; left >>= 1) begin
            if (left[0])
                result = apply(square, result);
            for (int k = 0; k < 23; k++)
                next[k] = apply(square, square[k]);
            square = next;
        end
        return result;
    endfunction

    // load a state into the design's LFSR and read the state one edge later
    task automatic lfsr_step(input lfsr_state state, output lfsr_state following);
        @(negedge clk);
        loaded = state;
        force dut.lfsr = loaded;
        #1 release dut.lfsr;
        @(negedge clk);
        following = dut.lfsr;
    endtask

    // find the LFSR's period from the seed
    task automatic lfsr_period();
        lfsr_state  seed, state, following, expected;
        lfsr_state  trajectory [TRAJECTORY_CYCLES];
        lfsr_matrix matrix;
        int         linear_misses, trajectory_misses;
        bit         full;

        // record the free-running sequence from the seed
        start(5'd20, 16'd1024, 1'b1);
        @(negedge clk);
        seed = dut.lfsr;
        for (int n = 0; n < TRAJECTORY_CYCLES; n++) begin
            @(negedge clk);
            trajectory[n] = dut.lfsr;
        end

        // read the matrix column by column
        for (int k = 0; k < 23; k++) begin
            lfsr_step(lfsr_state'(1) << k, following);
            matrix[k] = following;
        end

        // check the matrix on random states and on the recorded sequence
        linear_misses = 0;
        for (int n = 0; n < LFSR_SAMPLES; n++) begin
            state = lfsr_state'($urandom);
            lfsr_step(state, following);
            if (following !== apply(matrix, state))
                linear_misses++;
        end
        trajectory_misses = 0;
        expected = seed;
        for (int n = 0; n < TRAJECTORY_CYCLES; n++) begin
            expected = apply(matrix, expected);
            if (trajectory[n] !== expected)
                trajectory_misses++;
        end

        // test the period against the factors of 2^23 - 1
        full = advance(matrix, seed, LFSR_PERIOD) === seed
            && advance(matrix, seed, LFSR_PERIOD / LFSR_FACTOR_LOW) !== seed
            && advance(matrix, seed, LFSR_PERIOD / LFSR_FACTOR_HIGH) !== seed;
        $display("  seed %h, %0d of %0d random states and %0d of %0d cycles off the step matrix",
                 seed, linear_misses, LFSR_SAMPLES, trajectory_misses, TRAJECTORY_CYCLES);
        check(linear_misses == 0 && trajectory_misses == 0, "dither LFSR follows a linear step");
        check(seed != 0 && full, "dither LFSR has the full 2^23 - 1 period");
    endtask

    initial begin
        bit constant;
        int changed;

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

        // compare with the textbook modulator
        $display("textbook model");
        foreach (fractions[k]) begin
            run_model(5'd16 + 5'(k), fractions[k], 1'b0);
            run_model(5'd16 + 5'(k), fractions[k], 1'b1);

            // check that the dither moves the output
            changed = 0;
            for (int n = 0; n < MODEL_CYCLES; n++)
                if (trace_on[n] !== trace_off[n])
                    changed++;
            $display("  F %0d: dither changes y on %0d of %0d cycles", fractions[k], changed,
                     MODEL_CYCLES);
            check(changed > 0, $sformatf("dither changes y at F %0d", fractions[k]));
        end

        // freeze part way
        $display("freeze");
        run_freeze();

        // run the LFSR through its period
        $display("dither LFSR period");
        lfsr_period();

        summary();
        $finish;
    end

endmodule
