// Behavioural oscillator, divider and PFD
`timescale 1ps/1ps

module loop_stub #(
    parameter real PERIOD = 4000.0
) (
    input  logic       ref_clk,
    input  logic [3:0] band,
    input  logic [4:0] ratio,
    input  logic       preset_en,
    input  logic       preset_high,
    input  logic       acq_en,
    input  logic       trk_en,
    output logic       div_clk,
    output logic       clip,
    output logic       near
);

    localparam real PFD_DELAY = 150.0;
    localparam real CLIP_MARGIN = 10.0;
    localparam real W_LOCK = 30.0;
    localparam real ACQUIRE_GAIN = 0.125;
    localparam real TRACK_GAIN = 0.03125;

    // Band table at the preset control voltage and at both window ends, in GHz
    real bottom_ghz[16];
    real preset_ghz[16];
    real top_ghz[16];

    // Knobs the testbench sets
    real scale = 1.0;
    real high_rise = 0.08;
    real target_ghz = 5.0;
    real forced_div_mhz = 0.0;
    bit  jammed = 1'b0;
    bit  align = 1'b0;
    bit  halted = 1'b0;

    real f_ghz = 5.0;
    real error_ps = 0.0;
    real last_ref = -1.0e9;
    int  div_edges = 0;

    initial begin
        div_clk = 1'b0;
        clip = 1'b0;
        near = 1'b0;
    end

    // read the band table
    task automatic load(input string path, output bit ok);
        int file, code, index, rows;
        real bottom, preset, top;
        string line;

        ok = 1'b0;
        rows = 0;
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("loop_stub: cannot open %s", path);
            return;
        end
        while (!$feof(file)) begin
            code = $fgets(line, file);
            if (code == 0 || line.len() < 2 || line[0] == "#" || line[0] == "b")
                continue;
            code = $sscanf(line, "%d,%f,%f,%f", index, bottom, preset, top);
            if (code != 4 || index < 0 || index > 15) begin
                $display("loop_stub: unreadable line in %s: %s", path, line);
                $fclose(file);
                return;
            end
            bottom_ghz[index] = bottom;
            preset_ghz[index] = preset;
            top_ghz[index] = top;
            rows++;
        end
        $fclose(file);
        ok = rows == 16;
        if (!ok)
            $display("loop_stub: %0d bands in %s, 16 expected", rows, path);
    endtask

    function automatic real limited(input real value, input real low, input real high);
        return value < low ? low : (value > high ? high : value);
    endfunction

    // start in lock at a given frequency, with the next divider edge on a reference edge
    task automatic settle(input real ghz);
        f_ghz = ghz;
        align = 1'b1;
    endtask

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // note reference edges
    always @(posedge ref_clk)
        last_ref = $realtime;

    // hold the preset frequency, and follow a band change
    always @(preset_en or preset_high or band or scale)
        if (preset_en)
            f_ghz = preset_ghz[band] * scale * (preset_high === 1'b1 ? 1.0 + high_rise : 1.0);

    always @(band)
        if (!preset_en && $time > 0)
            f_ghz = limited(f_ghz, bottom_ghz[band] * scale, top_ghz[band] * scale);

    // present the PFD result just after the later of the two edges
    task automatic present(input real delay, input bit clip_value, input bit near_value);
        fork
            begin
                #(delay);
                clip = clip_value;
                near = near_value;
            end
        join_none
    endtask

    // run the oscillator and divider
    initial begin : divider
        real next_rise, period_vco, correction, gain, goal, late;
        int modulus;
        bit pumping;

        next_rise = 1000.0;
        forever begin
            #(next_rise - $realtime);
            if (halted) begin
                next_rise = next_rise + PERIOD;
                continue;
            end
            // The divider retimes the word on its own rising edge, so the ratio
            // presented during one cycle sets the length of the next.
            modulus = (^ratio === 1'bx || ratio < 5'd8) ? 20 : ratio;
            div_clk = 1'b1;
            div_edges++;

            // phase error against the nearest reference edge
            error_ps = $realtime - last_ref;
            if (error_ps > PERIOD / 2)
                error_ps -= PERIOD;
            period_vco = 1000.0 / f_ghz;
            if ($realtime - last_ref < 1.5 * PERIOD) begin
                late = error_ps > 0.0 ? error_ps : 0.0;
                if (jammed)
                    present(late + PFD_DELAY, 1'b1, 1'b0);
                else
                    present(late + PFD_DELAY, magnitude(error_ps) > 1.5 * period_vco - CLIP_MARGIN,
                            magnitude(error_ps) < W_LOCK);
            end

            // move frequency and phase toward the target while a pump is on
            pumping = acq_en || trk_en;
            gain = acq_en ? ACQUIRE_GAIN : TRACK_GAIN;
            correction = 0.0;
            if (pumping && !preset_en && $realtime - last_ref < 1.5 * PERIOD) begin
                goal = limited(target_ghz, bottom_ghz[band] * scale, top_ghz[band] * scale);
                f_ghz = f_ghz + gain * (goal - f_ghz);
                correction = gain * error_ps;
            end
            period_vco = 1000.0 / f_ghz;

            // high for two oscillator periods, then the rest of the ratio
            #(2.0 * period_vco);
            div_clk = 1'b0;
            if (forced_div_mhz > 0.0)
                next_rise = next_rise + 1.0e6 / forced_div_mhz;
            else
                next_rise = next_rise + modulus * period_vco - correction;
            if (align) begin
                next_rise = last_ref + PERIOD * $ceil((next_rise - last_ref) / PERIOD);
                align = 1'b0;
            end
        end
    end

endmodule
