// Loop-gain calibration testbench
`timescale 1ps/1ps

module gain_calibration_tb;

    `include "checks.svh"

    localparam real REF_HZ = 250.0e6;
    localparam int  WINDOW = 256;
    localparam int  RISE_CYCLES = 160;
    localparam int  FALL_CYCLES = 128;
    localparam int  BASE = 6;
    localparam int  GAIN_Q16 = 15;

    // steps, in the order of the design's own enumeration
    localparam int IDLE     = 0;
    localparam int RISING   = 1;
    localparam int COUNTING = 2;

    logic        ref_clk = 1'b0;
    logic        div_clk = 1'b0;
    logic        ref_rst_n, div_rst_n;
    logic        run = 1'b0, start = 1'b0, pause = 1'b0;
    logic [10:0] count_low = '0;
    logic        preset_high, busy, done;
    logic [3:0]  code;
    logic [10:0] count_high;

    real         low_hz = 250.0e6;
    real         rise = 0.08;
    bit          ref_running = 1'b1;
    bit          div_running = 1'b1;
    int          cycle;
    int          high_rose, high_fell, done_cycle;

    gain_calibration dut (.*);

    // reference
    always begin
        #2000;
        if (ref_running)
            ref_clk = !ref_clk;
    end

    always @(posedge ref_clk)
        cycle++;

    // divider output, faster while the preset is high
    always begin
        real period;
        period = 1.0e12 / (low_hz * (preset_high === 1'b1 ? 1.0 + rise : 1.0));
        if (div_running) begin
            div_clk = 1'b1;
            #(period / 3.0);
            div_clk = 1'b0;
            #(period - period / 3.0);
        end else
            #1000;
    end

    // note the preset edges and the end
    always @(posedge preset_high) high_rose = cycle;
    always @(negedge preset_high) high_fell = cycle;
    always @(posedge done) done_cycle = cycle;

    // the code rule: the largest code whose scale less one half lies below the target
    // GAIN_Q16 / 16 x low / (high - low), in integers so that ties are exact
    function automatic int expected_code(input int low, input int high);
        int best;
        if (high <= low)
            return 15;
        best = 0;
        for (int c = 1; c < 16; c++)
            if (16 * (2 * (BASE + c) - 1) * (high - low) < 2 * GAIN_Q16 * low)
                best = c;
        return best;
    endfunction

    // run one calibration with the reference count taken as the ideal low count
    task automatic calibrate(input string name, input real divider_hz, input real step, output int cycles);
        low_hz = divider_hz;
        rise = step;
        count_low = int'($floor(WINDOW * divider_hz / REF_HZ));
        @(negedge ref_clk) start = 1'b1;
        @(negedge ref_clk) start = 1'b0;
        cycles = 1;
        while (!done && cycles < 2000) begin
            @(negedge ref_clk);
            cycles++;
        end
        check(done === 1'b1, $sformatf("%s: done after %0d cycles", name, cycles));
    endtask

    task automatic judge(input string name, input real divider_hz, input real step);
        int cycles;
        real ideal;
        calibrate(name, divider_hz, step, cycles);
        ideal = WINDOW * divider_hz * (1.0 + step) / REF_HZ;
        check(count_high >= $floor(ideal) - 1 && count_high <= $ceil(ideal) + 1,
              $sformatf("%s: high count %0d within one of %.2f", name, count_high, ideal));
        check(code == expected_code(count_low, count_high),
              $sformatf("%s: code %0d from counts %0d and %0d (expected %0d)", name, code, count_low, count_high,
                        expected_code(count_low, count_high)));
        check(!preset_high && !busy, $sformatf("%s: preset low and idle at the end", name));
    endtask

    initial begin
        int cycles;

        $display("gain_calibration_tb");

        // reset
        ref_rst_n = 1'bx;
        div_rst_n = 1'bx;
        #1;
        ref_rst_n = 1'b0;
        div_rst_n = 1'b0;
        #1 check((^{preset_high, busy, done, code, count_high}) !== 1'bx, "outputs known 1 ps after reset");
        check(code == 4'd5 && !preset_high && !busy, "reset holds the reference code, preset low, idle");
        #20000;
        @(negedge ref_clk) ref_rst_n = 1'b1;
        @(negedge div_clk) div_rst_n = 1'b1;
        run = 1'b1;

        // timing of one calibration
        $display("timing");
        judge("250 MHz, 8 % step", 250.0e6, 0.08);
        check(high_fell - high_rose >= RISE_CYCLES + WINDOW && high_fell - high_rose <= RISE_CYCLES + WINDOW + 8,
              $sformatf("preset high for the settling and the window (%0d cycles)", high_fell - high_rose));
        check(done_cycle - high_fell >= FALL_CYCLES - 1 && done_cycle - high_fell <= FALL_CYCLES + 1,
              $sformatf("done %0d cycles after the preset falls", done_cycle - high_fell));

        // code against counts over the range of gains
        $display("codes");
        for (int k = 0; k < 24; k++)
            judge($sformatf("step %.3f", 0.02 + 0.005 * k), 250.0e6, 0.02 + 0.005 * k);
        judge("low divider rate", 230.0e6, 0.06);
        judge("high divider rate", 270.0e6, 0.06);
        judge("small step gives the largest code", 250.0e6, 0.005);
        check(code == 4'd15, "a step of 0.5 % saturates at code 15");
        judge("large step gives the smallest code", 250.0e6, 0.3);
        check(code == 4'd0, "a step of 30 % gives code 0");

        // counts that do not rise give the largest code
        $display("no rise");
        judge("no rise", 250.0e6, 0.0);
        check(code == 4'd15, "equal counts give code 15");
        judge("fall", 250.0e6, -0.05);
        check(code == 4'd15, "a falling count gives code 15");
        div_running = 1'b0;
        calibrate("dead divider", 250.0e6, 0.08, cycles);
        check(count_high == 0 && code == 4'd15, "a dead divider counts zero and gives code 15");
        div_running = 1'b1;
        #50000;

        // a pause repeats the high count
        $display("pause");
        low_hz = 250.0e6;
        rise = 0.08;
        count_low = 11'd256;
        @(negedge ref_clk) start = 1'b1;
        @(negedge ref_clk) start = 1'b0;
        wait (dut.step == COUNTING && dut.timer == 100);
        ref_running = 1'b0;
        #200000;
        ref_running = 1'b1;
        @(negedge ref_clk) pause = 1'b1;
        repeat (3) @(negedge ref_clk);
        pause = 1'b0;
        check(dut.step == RISING && preset_high, "a pause goes back to the settling with the preset high");
        cycles = 0;
        while (!done && cycles < 2000) begin
            @(negedge ref_clk);
            cycles++;
        end
        check(done && code == expected_code(count_low, count_high),
              $sformatf("calibration after the pause gives code %0d from %0d and %0d", code, count_low, count_high));
        check(cycles >= RISE_CYCLES + WINDOW + FALL_CYCLES, $sformatf("the count was repeated (%0d cycles)", cycles));

        // leaving the search stops the calibration at once
        $display("abort");
        @(negedge ref_clk) start = 1'b1;
        @(negedge ref_clk) start = 1'b0;
        repeat (150) @(negedge ref_clk);
        check(preset_high && busy, "calibrating");
        run = 1'b0;
        @(negedge ref_clk);
        check(!preset_high && !busy && dut.step == IDLE, "run low: preset low and idle at once");
        repeat (600) @(negedge ref_clk);
        check(!done && !preset_high, "no late end after the abort");
        run = 1'b1;
        judge("calibration after the abort", 250.0e6, 0.05);

        summary();
        $finish;
    end

endmodule
