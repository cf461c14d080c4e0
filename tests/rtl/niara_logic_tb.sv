// Logic top testbench
`timescale 1ps/1ps

module niara_logic_tb;

    `include "checks.svh"

    localparam int PERIOD = 4000;
    localparam int PRESET_CYCLES = 675;
    localparam int BIAS_CYCLES = 50;
    localparam int ACQUIRE_TIMEOUT = 2000;
    localparam int SEARCH_LIMIT = 3000;
    localparam int LOCK_LIMIT = 1500;
    localparam int GAP_PERIODS = 20;
    localparam int HANDOVER_CYCLES = 64;
    localparam real LOR_LIMIT = 4.0;
    localparam real REF_GHZ = 0.25;

    localparam logic [7:0] CTRL = 8'h00;
    localparam logic [7:0] FREQ = 8'h04;
    localparam logic [7:0] LOCK = 8'h08;
    localparam logic [7:0] STATUS = 8'h0C;
    localparam logic [7:0] TEST = 8'h10;

    localparam int OFF = 0;
    localparam int PRESET = 1;
    localparam int SEARCH = 2;
    localparam int ACQUIRE = 3;
    localparam int TRACK = 4;
    localparam int CAL_FAIL = 6;
    localparam int MANUAL = 7;

    logic        ref_clk = 1'b0;
    logic        div_clk;
    logic        rst_n = 1'b0;
    logic        clip, near;
    logic [7:0]  paddr = '0;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [31:0] pwdata = '0;
    logic [31:0] prdata;
    logic        pready, pslverr;
    logic [3:0]  band;
    logic [4:0]  ratio;
    logic        preset_en, acq_en, trk_en, clk_en, bias_pd, lock, lor, cal_fail;
    logic [3:0]  pump_code;
    logic        preset_high;

    bit  ref_running = 1'b1;
    int  edges = 0;
    real worst_lor = 0.0;
    int  lor_cases = 0;
    int  return_edge = 0;

    niara_logic dut (.*);

    loop_stub #(.PERIOD(PERIOD)) stub (
        .ref_clk, .band, .ratio, .preset_en, .preset_high, .acq_en, .trk_en, .div_clk, .clip, .near
    );

    // reference that can stop low and resume on its own grid
    always begin
        #(PERIOD / 2);
        if (ref_clk)
            ref_clk = 1'b0;
        else if (ref_running)
            ref_clk = 1'b1;
    end

    always @(posedge ref_clk)
        edges++;

    // watch clk_en around band changes and presets
    int clk_en_low_since = 0;
    int order_faults = 0;
    int acq_toggles = 0;

    always @(negedge clk_en)
        clk_en_low_since = edges;

    // Reset counts as clk_en low long before, so the first preset is in order.
    always @(negedge rst_n)
        clk_en_low_since = edges - 100;

    always @(posedge clk_en)
        if (preset_en === 1'b1) begin
            order_faults++;
            $display("  clk_en rose while preset_en is high at edge %0d", edges);
        end

    always @(posedge preset_en)
        if (rst_n && (clk_en !== 1'b0 || edges - clk_en_low_since < 4)) begin
            order_faults++;
            $display("  preset_en rose %0d edges after clk_en fell (clk_en %b) at edge %0d",
                     edges - clk_en_low_since, clk_en, edges);
        end

    always @(band)
        if (rst_n && $time > 0 && (clk_en !== 1'b0 || edges - clk_en_low_since < 4)) begin
            order_faults++;
            $display("  band changed to %0d %0d edges after clk_en fell (clk_en %b) at edge %0d",
                     band, edges - clk_en_low_since, clk_en, edges);
        end

    int acq_rise = 0;
    int lock_rise = 0;
    int acquisitions = 0;

    always @(acq_en)
        acq_toggles++;

    // An acquisition starts with lock low, while the hand-over's pulses come in lock.
    always @(posedge acq_en)
        #1 if (!lock)
            acquisitions++;

    always @(posedge acq_en)
        acq_rise = edges;

    always @(posedge lock)
        lock_rise = edges;

    // APB access, sampled just before the closing edge
    task automatic apb(input logic [7:0] address, input logic write, input logic [31:0] data,
                       output logic [31:0] read, output logic error);
        @(negedge ref_clk);
        paddr = address;
        pwrite = write;
        pwdata = data;
        psel = 1'b1;
        penable = 1'b0;
        @(negedge ref_clk);
        penable = 1'b1;
        #(PERIOD / 2 - 100);
        read = prdata;
        error = pslverr;
        @(posedge ref_clk);
        #1;
        psel = 1'b0;
        penable = 1'b0;
        pwrite = 1'b0;
    endtask

    task automatic write(input logic [7:0] address, input logic [31:0] data,
                         output logic error);
        logic [31:0] ignored;
        apb(address, 1'b1, data, ignored, error);
    endtask

    task automatic read(input logic [7:0] address, output logic [31:0] data);
        logic error;
        apb(address, 1'b0, '0, data, error);
    endtask

    function automatic real target_of(input int ni, input int frac);
        return (ni + frac / 65536.0) * REF_GHZ;
    endfunction

    task automatic set_frequency(input int ni, input int frac, output logic error);
        write(FREQ, {frac[15:0], 11'd0, ni[4:0]}, error);
        if (!error)
            stub.target_ghz = target_of(ni, frac);
    endtask

    task automatic mode_of(output int mode);
        logic [31:0] status;
        read(STATUS, status);
        mode = status[2:0];
    endtask

    // poll STATUS until a mode shows, or give up after limit edges
    task automatic wait_mode(input int mode, input int limit, output int waited);
        int now, start;
        start = edges;
        waited = -1;
        while (edges - start < limit) begin
            mode_of(now);
            if (now == mode) begin
                waited = edges - start;
                return;
            end
        end
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge ref_clk);
    endtask

    // band whose preset frequency is nearest the target
    function automatic int nearest_band(input real target);
        int best = 0;
        for (int b = 1; b < 16; b++)
            if ((stub.preset_ghz[b] - target) ** 2 < (stub.preset_ghz[best] - target) ** 2)
                best = b;
        return best;
    endfunction

    // Accept the other bracketing band when it is as near as the best within two
    // count steps (1/256 each), because the count can't tell them apart.
    function automatic bit band_fits(input int found, input real target);
        int best = nearest_band(target);
        real distance_found, distance_best;
        if (found == best)
            return 1'b1;
        if (found != best + 1 && found != best - 1)
            return 1'b0;
        distance_found = stub.preset_ghz[found] - target;
        distance_best = stub.preset_ghz[best] - target;
        distance_found = distance_found < 0.0 ? -distance_found : distance_found;
        distance_best = distance_best < 0.0 ? -distance_best : distance_best;
        return distance_found - distance_best < 2.0 * target / 256.0;
    endfunction

    // outputs the mode table gives for a mode
    task automatic check_outputs(input int mode, input string name);
        bit ok;
        case (mode)
            OFF:      ok = !acq_en && !trk_en && !preset_en && !clk_en && bias_pd;
            PRESET:   ok = !acq_en && !trk_en && preset_en && !clk_en && !bias_pd;
            SEARCH:   ok = !acq_en && !trk_en && preset_en && !clk_en && !bias_pd;
            ACQUIRE:  ok = acq_en && trk_en && !preset_en && clk_en && !bias_pd;
            TRACK:    ok = trk_en && !preset_en && clk_en && !bias_pd && lock;
            CAL_FAIL: ok = !acq_en && !trk_en && !preset_en && !clk_en && !bias_pd && cal_fail;
            MANUAL:   ok = trk_en && !preset_en && clk_en && !bias_pd;
            default:  ok = 1'b0;
        endcase
        check(ok, $sformatf("%s: outputs of mode %0d (acq %b trk %b preset %b clk_en %b bias_pd %b lock %b cal_fail %b)",
                            name, mode, acq_en, trk_en, preset_en, clk_en, bias_pd, lock, cal_fail));
    endtask

    // reset, then set the registers and enable
    task automatic start(input int ni, input int frac, input logic [31:0] control,
                         input logic [31:0] test, input real scale);
        logic error;
        rst_n = 1'b0;
        stub.scale = scale;
        stub.jammed = 1'b0;
        stub.forced_div_mhz = 0.0;
        cycles(4);
        @(negedge ref_clk);
        rst_n = 1'b1;
        cycles(4);
        write(TEST, test, error);
        set_frequency(ni, frac, error);
        write(CTRL, control, error);
    endtask

    // pass through preset and search into track, checking each mode on the way
    task automatic cold_start(input string name, input int ni, input int frac,
                              input logic [31:0] control, input real scale);
        int waited;
        real target;

        start(ni, frac, control, 32'h0, scale);
        target = target_of(ni, frac);
        wait_mode(PRESET, 20, waited);
        check(waited >= 0, {name, ": enable enters preset"});
        cycles(BIAS_CYCLES + 10);
        check(band == 8, $sformatf("%s: preset on band 8 (band %0d)", name, band));
        check_outputs(PRESET, name);
        wait_mode(SEARCH, PRESET_CYCLES + 50, waited);
        waited += BIAS_CYCLES + 10;
        check(waited >= PRESET_CYCLES - 10, $sformatf("%s: preset lasts %0d cycles", name, waited));
        check_outputs(SEARCH, name);
        wait_mode(ACQUIRE, SEARCH_LIMIT, waited);
        check(waited >= 0, $sformatf("%s: search ends in acquire after %0d cycles", name, waited));
        if (waited >= 0)
            check_outputs(ACQUIRE, name);
        check(band_fits(band, target / scale),
              $sformatf("%s: band %0d for %.4f GHz (nearest %0d)", name, band, target,
                        nearest_band(target / scale)));
        wait_mode(TRACK, LOCK_LIMIT, waited);
        check(waited >= 0, $sformatf("%s: lock and track after %0d cycles", name, waited));
        if (waited >= 0)
            check_outputs(TRACK, name);
    endtask

    // stop the reference after a rising edge and time the loss-of-reference response
    task automatic reference_gap(input string name, input int periods);
        real last_edge, parked;
        logic [3:0] band_before;
        logic clk_en_before;
        bit band_held, clk_en_held;

        @(posedge ref_clk);
        last_edge = $realtime;
        band_before = band;
        clk_en_before = clk_en;
        ref_running = 1'b0;
        parked = -1.0;
        band_held = 1'b1;
        clk_en_held = 1'b1;
        repeat (periods * 40) begin
            #(PERIOD / 40);
            if (parked < 0.0 && lor === 1'b1 && acq_en === 1'b0 && trk_en === 1'b0)
                parked = $realtime;
            band_held &= band === band_before;
            clk_en_held &= clk_en === clk_en_before;
        end
        parked = parked < 0.0 ? periods : (parked - last_edge) / PERIOD;
        check(parked <= LOR_LIMIT, $sformatf("%s: lor and pumps parked after %.2f periods", name, parked));
        check(band_held, $sformatf("%s: band held through the gap", name));
        check(clk_en_held, $sformatf("%s: clk_en held through the gap", name));
        if (parked > worst_lor)
            worst_lor = parked;
        lor_cases++;

        // resume on the reference grid
        ref_running = 1'b1;
        @(posedge ref_clk);
        return_edge = edges;
        repeat (15) @(posedge ref_clk);
        check(lor === 1'b0, $sformatf("%s: lor low once the reference returns", name));
    endtask

    // check that the loop locks and stays locked with no pump toggling once
    // the acquisition pump has handed over
    task automatic hold_lock(input string name, input int span);
        int toggles;
        bit held;
        held = 1'b1;
        repeat (HANDOVER_CYCLES) begin
            @(posedge ref_clk);
            held &= lock === 1'b1;
        end
        check(!acq_en, $sformatf("%s: acquisition pump off after the hand-over", name));
        toggles = acq_toggles;
        repeat (span) begin
            @(posedge ref_clk);
            held &= lock === 1'b1;
        end
        check(held, $sformatf("%s: lock held for %0d cycles", name, span));
        check(acq_toggles == toggles, $sformatf("%s: acq_en steady (%0d toggles)", name, acq_toggles - toggles));
    endtask

    task automatic order_check(input string name);
        check(order_faults == 0, $sformatf("%s: clk_en low 4 cycles before each preset and band change (%0d faults)",
                                           name, order_faults));
        order_faults = 0;
    endtask

    initial begin
        logic [31:0] data;
        logic error;
        int waited, mode, toggles, band_before;
        bit ok, stayed;
        string bands;

        $display("niara_logic_tb");
        if (!$value$plusargs("bands=%s", bands))
            bands = "tests/cases/vco_bands_tt.csv";
        stub.load(bands, ok);
        check(ok, {"band table read from ", bands});

        // reset values
        $display("reset values");
        cycles(4);
        @(negedge ref_clk);
        rst_n = 1'b1;
        cycles(4);
        read(CTRL, data);
        check(data == 32'h0, $sformatf("CTRL resets to 0 (%h)", data));
        read(FREQ, data);
        check(data == 32'd20, $sformatf("FREQ resets to NI 20 (%h)", data));
        read(LOCK, data);
        check(data == 32'h0C04, $sformatf("LOCK resets to 4 and 12 (%h)", data));
        read(TEST, data);
        check(data == 32'h0, $sformatf("TEST resets to 0 (%h)", data));
        read(STATUS, data);
        check(data[2:0] == OFF && data[10:8] == 3'b000, $sformatf("STATUS resets to off (%h)", data));
        read(8'h18, data);
        check(data == 32'h0, $sformatf("unmapped 0x18 reads 0 (%h)", data));
        read(8'hFC, data);
        check(data == 32'h0, $sformatf("unmapped 0xFC reads 0 (%h)", data));
        check(pready === 1'b1, "pready high");
        check(ratio == 5'd20, $sformatf("ratio is NI in off (%0d)", ratio));
        check_outputs(OFF, "reset");

        // write in off
        $display("frequency write in off");
        set_frequency(22, 0, error);
        check(!error, "FREQ write accepted in off");
        stayed = 1'b1;
        repeat (100) begin
            @(posedge ref_clk);
            stayed &= !preset_en;
        end
        check(stayed, "FREQ write in off starts no preset");
        check(ratio == 5'd22, $sformatf("ratio follows NI in off (%0d)", ratio));

        // cold start at NI = 16, then retune to 24 in track
        $display("cold start at 16.0");
        cold_start("cold 16.0", 16, 0, 32'h1, 1.0);
        read(STATUS, data);
        check(data[7:4] == band && data[8] == 1'b1 && data[9] == 1'b0,
              $sformatf("STATUS shows band and lock (%h)", data));
        order_check("cold 16.0");

        $display("refused writes in track");
        set_frequency(25, 0, error);
        check(error === 1'b1, "NI 25 refused with pslverr");
        set_frequency(15, 0, error);
        check(error === 1'b1, "NI 15 refused with pslverr");
        set_frequency(24, 1, error);
        check(error === 1'b1, "NI 24 with F 1 refused with pslverr");
        read(FREQ, data);
        check(data == 32'd16, $sformatf("FREQ unchanged by refused writes (%h)", data));
        stayed = 1'b1;
        repeat (50) begin
            @(posedge ref_clk);
            stayed &= !preset_en && lock;
        end
        check(stayed, "refused writes leave track alone");

        $display("NI 16 to 24 in track");
        set_frequency(24, 0, error);
        check(!error, "NI 24 accepted");
        wait_mode(PRESET, 20, waited);
        check(waited >= 0, "NI write in track restarts preset");
        check(!clk_en, "clk_en low through the retune");
        wait_mode(ACQUIRE, PRESET_CYCLES + SEARCH_LIMIT, waited);
        check(waited >= 0 && band_fits(band, 6.0), $sformatf("retune to 24 finds band %0d (nearest %0d)",
                                                             band, nearest_band(6.0)));
        wait_mode(TRACK, LOCK_LIMIT, waited);
        check(waited >= 0, "retune to 24 locks");
        order_check("retune to 24");

        // fractional lock
        $display("fractional lock");
        begin : fractions
            int fracs[3];
            logic [31:0] controls[3];
            string name;
            fracs = '{16384, 49152, 1024};
            controls = '{32'h1, 32'h1, 32'h3};
            for (int k = 0; k < 3; k++) begin
                name = $sformatf("20 + %0d/65536, dither %0d", fracs[k], controls[k][1]);
                write(CTRL, controls[k], error);
                set_frequency(20, fracs[k], error);
                wait_mode(ACQUIRE, PRESET_CYCLES + SEARCH_LIMIT + 50, waited);
                check(waited >= 0, {name, ": acquires"});
                wait_mode(TRACK, LOCK_LIMIT, waited);
                check(waited >= 0, {name, ": lock declared"});
                if (waited >= 0)
                    hold_lock(name, 2000);
            end
        end
        order_check("fractional retunes");

        // loss of lock in track, fractional then integer
        $display("loss of lock");
        for (int k = 0; k < 2; k++) begin
            string name;
            name = k ? "integer" : "fractional";
            if (k) begin
                set_frequency(20, 0, error);
                wait_mode(TRACK, PRESET_CYCLES + SEARCH_LIMIT + LOCK_LIMIT, waited);
                repeat (HANDOVER_CYCLES) @(posedge ref_clk);
            end
            toggles = acquisitions;
            stub.jammed = 1'b1;
            for (waited = 0; waited < 200 && lock; waited++)
                @(posedge ref_clk);
            check(!lock && acq_en && trk_en, $sformatf("%s: lock lost after %0d bad cycles, both pumps on", name, waited));
            mode_of(mode);
            check(mode == ACQUIRE, $sformatf("%s: loss of lock returns to acquire (mode %0d)", name, mode));
            stub.jammed = 1'b0;
            wait_mode(TRACK, LOCK_LIMIT, waited);
            check(waited >= 0 && acquisitions - toggles == 1, $sformatf("%s: lock again after one acquisition", name));
        end

        // reference gap in track, then loss of lock
        $display("reference gap in track");
        toggles = acq_toggles;
        reference_gap("track", GAP_PERIODS);
        wait_mode(TRACK, LOCK_LIMIT, waited);
        check(waited >= 0, "track: lock again after the gap");
        check(acq_toggles - toggles >= 2, "track: acquisition restarted after the gap");

        // enable low from track
        write(CTRL, 32'h0, error);
        cycles(4);
        mode_of(mode);
        check(mode == OFF, "enable low in track enters off");
        check_outputs(OFF, "off from track");
        check(ratio == 5'd20, "ratio back to NI in off");

        // writes and enable low in preset, search and acquire
        $display("writes in preset, search and acquire");
        start(20, 0, 32'h1, 32'h0, 1.0);
        wait_mode(PRESET, 20, waited);
        cycles(300);
        set_frequency(21, 0, error);
        wait_mode(SEARCH, PRESET_CYCLES + 50, waited);
        check(waited >= PRESET_CYCLES - 10, $sformatf("write in preset restarts it (%0d more cycles)", waited));
        cycles(100);
        set_frequency(20, 0, error);
        mode_of(mode);
        check(mode == PRESET, $sformatf("write in search restarts preset (mode %0d)", mode));
        check(band == 8, "restarted preset returns to band 8");
        wait_mode(ACQUIRE, PRESET_CYCLES + SEARCH_LIMIT, waited);
        set_frequency(20, 2048, error);
        mode_of(mode);
        check(mode == PRESET, $sformatf("write in acquire restarts preset (mode %0d)", mode));
        order_check("writes in modes");
        write(CTRL, 32'h0, error);
        mode_of(mode);
        check(mode == OFF, "enable low in preset enters off");
        write(CTRL, 32'h1, error);
        wait_mode(SEARCH, PRESET_CYCLES + 50, waited);
        write(CTRL, 32'h0, error);
        mode_of(mode);
        check(mode == OFF && !preset_en, "enable low in search enters off");
        write(CTRL, 32'h1, error);
        wait_mode(ACQUIRE, PRESET_CYCLES + SEARCH_LIMIT, waited);
        write(CTRL, 32'h0, error);
        mode_of(mode);
        check(mode == OFF && !acq_en && !trk_en, "enable low in acquire enters off");

        // loss of reference in preset, search and acquire
        $display("reference gaps in preset, search and acquire");
        start(20, 0, 32'h1, 32'h0, 1.0);
        wait_mode(PRESET, 20, waited);
        cycles(200);
        reference_gap("preset", GAP_PERIODS);
        mode_of(mode);
        check(mode == PRESET, $sformatf("preset resumes after the gap (mode %0d)", mode));
        wait_mode(SEARCH, PRESET_CYCLES + 50, waited);
        waited = edges - return_edge;
        check(waited >= PRESET_CYCLES - BIAS_CYCLES, $sformatf("preset restarted after the gap (%0d more cycles)", waited));

        for (int step = 0; step < 4; step++) begin
            band_before = band;
            cycles(128);
            reference_gap($sformatf("search step %0d", step + 1), GAP_PERIODS);
            mode_of(mode);
            check(mode == SEARCH, $sformatf("search step %0d: search resumes (mode %0d)", step + 1, mode));
            for (int wait_edges = 0; wait_edges < 600 && band == band_before; wait_edges++)
                @(posedge ref_clk);
        end
        wait_mode(ACQUIRE, SEARCH_LIMIT, waited);
        check(waited >= 0 && band_fits(band, 5.0), $sformatf("search through gaps finds band %0d (nearest %0d)",
                                                             band, nearest_band(5.0)));
        reference_gap("acquire", GAP_PERIODS);
        wait_mode(TRACK, LOCK_LIMIT, waited);
        check(waited >= 0, "acquire restarted after the gap locks");
        order_check("gaps");

        // reference present at fixed divider rates
        $display("reference present at fixed divider rates");
        start(20, 0, 32'h1, 32'h0, 1.0);
        wait_mode(TRACK, PRESET_CYCLES + SEARCH_LIMIT + LOCK_LIMIT, waited);
        check(waited >= 0, "fixed rates: start from track");
        begin : rates
            real rates_mhz[5];
            rates_mhz = '{124.0, 135.0, 148.0, 250.0, 500.0};
            for (int k = 0; k < 5; k++) begin
                stub.forced_div_mhz = rates_mhz[k];
                stayed = 1'b1;
                repeat (300) begin
                    @(posedge ref_clk);
                    stayed &= lor === 1'b0;
                end
                check(stayed, $sformatf("div_clk %.0f MHz: no lor with the reference present", rates_mhz[k]));
                reference_gap($sformatf("div_clk %.0f MHz", rates_mhz[k]), GAP_PERIODS);
            end
            stub.forced_div_mhz = 0.0;
        end

        // end bands at the window edges
        $display("end bands");
        cold_start("ss 24.0 in band 0", 24, 0, 32'h1, 6.0 / stub.top_ghz[0]);
        check(band == 0 && !cal_fail, $sformatf("ss 24.0: band 0 without cal_fail (band %0d)", band));
        cold_start("ff 16.0 in band 15", 16, 0, 32'h1, 4.0 / stub.bottom_ghz[15]);
        check(band == 15 && !cal_fail, $sformatf("ff 16.0: band 15 without cal_fail (band %0d)", band));

        begin : beyond
            int nis[2];
            real scales[2];
            int ends[2];
            string name;
            nis = '{24, 16};
            ends = '{0, 15};
            scales[0] = 6.0 / 1.1 / stub.top_ghz[0];
            scales[1] = 4.0 * 1.1 / stub.bottom_ghz[15];
            for (int k = 0; k < 2; k++) begin
                name = $sformatf("%0d.0 beyond band %0d", nis[k], ends[k]);
                start(nis[k], 0, 32'h1, 32'h0, scales[k]);
                wait_mode(ACQUIRE, PRESET_CYCLES + SEARCH_LIMIT + 50, waited);
                check(waited >= 0 && band == ends[k], $sformatf("%s: acquires in band %0d", name, band));
                stayed = 1'b1;
                for (waited = 0; waited < ACQUIRE_TIMEOUT + 200 && !cal_fail; waited++) begin
                    @(posedge ref_clk);
                    stayed &= !preset_en;
                end
                check(cal_fail === 1'b1 && stayed && waited >= ACQUIRE_TIMEOUT - 10,
                      $sformatf("%s: cal_fail after %0d cycles of acquire, no second search", name, waited));
                mode_of(mode);
                check(mode == CAL_FAIL, $sformatf("%s: STATUS shows cal_fail (mode %0d)", name, mode));
                check_outputs(CAL_FAIL, name);
                check(band == ends[k], $sformatf("%s: band %0d held", name, band));
            end
        end

        // a write in cal_fail restarts preset
        set_frequency(20, 0, error);
        wait_mode(PRESET, 20, waited);
        check(waited >= 0 && !cal_fail, "write in cal_fail restarts preset and clears cal_fail");
        write(CTRL, 32'h0, error);

        // two acquire timeouts in a middle band
        $display("two acquire timeouts");
        start(20, 0, 32'h1, 32'h0, 1.0);
        stub.jammed = 1'b1;
        wait_mode(ACQUIRE, PRESET_CYCLES + SEARCH_LIMIT, waited);
        wait_mode(PRESET, ACQUIRE_TIMEOUT + 50, waited);
        check(waited >= ACQUIRE_TIMEOUT - 10, $sformatf("first timeout returns to preset after %0d cycles", waited));
        wait_mode(ACQUIRE, PRESET_CYCLES + SEARCH_LIMIT, waited);
        check(waited >= 0, "second search acquires");
        wait_mode(CAL_FAIL, ACQUIRE_TIMEOUT + 50, waited);
        check(waited >= ACQUIRE_TIMEOUT - 10, $sformatf("second timeout sets cal_fail after %0d cycles", waited));
        check_outputs(CAL_FAIL, "second timeout");
        write(CTRL, 32'h0, error);
        mode_of(mode);
        check(mode == OFF && !cal_fail, "enable low in cal_fail enters off");
        stub.jammed = 1'b0;

        // loop-gain calibration at the end of the search, and a forced code
        $display("gain calibration");
        begin : gain
            int highs;
            int searched;
            int forced;
            logic [31:0] word;

            // The stub's preset frequency rises 8 % at preset_high, so the ideal scale is
            // 15/16 / 0.08 = 11.7 and the code 5 or 6 with the counts' quantisation.
            highs = 0;
            start(20, 0, 32'h1, 32'h0, 1.0);
            wait_mode(SEARCH, PRESET_CYCLES + 100, waited);
            for (searched = 0; searched < SEARCH_LIMIT && !acq_en; searched++) begin
                @(posedge ref_clk);
                if (preset_high && !preset_en)
                    highs = -1000;
                if (preset_high && highs >= 0)
                    highs++;
            end
            check(highs >= 416 && highs <= 430, $sformatf("calibrated: preset_high for %0d cycles, inside the preset", highs));
            check(pump_code == 4'd5 || pump_code == 4'd6, $sformatf("calibrated: code %0d for an 8 %% rise", pump_code));
            read(8'h14, word);
            check(word[19:16] == pump_code && !word[8], $sformatf("GAIN reads the code in use (%h)", word));
            wait_mode(TRACK, LOCK_LIMIT, waited);
            check(waited >= 0, "calibrated: lock and track");

            // a forced code applies at once and skips the calibration
            write(8'h14, 32'h109, error);
            cycles(2);
            check(pump_code == 4'd9, $sformatf("forced code 9 in track (%0d)", pump_code));
            rst_n = 1'b0;
            cycles(4);
            check(pump_code == 4'd5, $sformatf("reset returns the reference code (%0d)", pump_code));
            start(20, 0, 32'h1, 32'h0, 1.0);
            write(8'h14, 32'h10C, error);
            wait_mode(SEARCH, PRESET_CYCLES + 100, waited);
            forced = 0;
            for (waited = 0; waited < SEARCH_LIMIT && !acq_en; waited++) begin
                @(posedge ref_clk);
                forced += preset_high;
            end
            check(forced == 0 && pump_code == 4'd12, $sformatf("forced: no calibration, code %0d", pump_code));
            check(waited < searched - 300, $sformatf("forced: search ends %0d cycles sooner", searched - waited));
            write(CTRL, 32'h0, error);
        end

        // manual mode through preset
        $display("manual mode");
        begin : manual
            int preloads[2];
            int lock_cycles[2];
            int manual_band;
            logic [3:0] next_band;
            string name;
            preloads = '{0, 8};

            manual_band = nearest_band(5.0);
            next_band = manual_band + 1;
            start(20, 0, {24'd0, manual_band[3:0], 4'b0101}, 32'h0, 1.0);
            wait_mode(PRESET, 20, waited);
            cycles(BIAS_CYCLES + 10);
            check(waited >= 0 && band == manual_band, $sformatf("manual: preset on band %0d", band));
            check_outputs(PRESET, "manual");
            wait_mode(MANUAL, PRESET_CYCLES + 50, waited);
            waited += BIAS_CYCLES + 10;
            check(waited >= PRESET_CYCLES - 10, $sformatf("manual: enters manual after %0d cycles of preset", waited));
            check(acq_en && trk_en && clk_en && !preset_en, "manual: both pumps on before lock");
            for (waited = 0; waited < LOCK_LIMIT && !lock; waited++)
                @(posedge ref_clk);
            cycles(4);
            check(lock && !acq_en && trk_en, "manual: lock turns the acquisition pump off");
            mode_of(mode);
            check(mode == MANUAL, $sformatf("manual: stays in manual on lock (mode %0d)", mode));
            check_outputs(MANUAL, "manual");

            reference_gap("manual", GAP_PERIODS);
            mode_of(mode);
            check(mode == MANUAL, $sformatf("manual: resumes after the gap (mode %0d)", mode));
            for (waited = 0; waited < LOCK_LIMIT && !lock; waited++)
                @(posedge ref_clk);
            check(lock === 1'b1, "manual: locks again after the gap");

            write(CTRL, {24'd0, next_band, 4'b0101}, error);
            for (waited = 0; waited < 100 && band != next_band; waited++)
                @(posedge ref_clk);
            check(band == next_band, $sformatf("manual: band write moves the band (%0d)", band));
            order_check("manual band write");

            set_frequency(21, 0, error);
            wait_mode(PRESET, 20, waited);
            check(waited >= 0, "manual: write restarts preset");
            wait_mode(MANUAL, PRESET_CYCLES + 50, waited);
            check(waited >= 0, "manual: resumes after the write");
            write(CTRL, 32'h0, error);
            mode_of(mode);
            check(mode == OFF, "enable low in manual enters off");

            // start in lock with skip_preset, as a short transistor run does
            for (int k = 0; k < 2; k++) begin
                name = $sformatf("skip_preset, preload %0d", preloads[k]);
                rst_n = 1'b0;
                stub.settle(target_of(20, 0));
                cycles(8);
                start(20, 0, {24'd0, manual_band[3:0], 4'b0101}, 32'h100 | preloads[k], 1.0);
                stayed = 1'b1;
                for (waited = 0; waited < LOCK_LIMIT && !lock; waited++) begin
                    @(posedge ref_clk);
                    stayed &= !preset_en;
                end
                lock_cycles[k] = lock_rise - acq_rise;
                check(stayed && lock, $sformatf("%s: lock in manual with no preset, %0d cycles after acq_en",
                                                name, lock_cycles[k]));
                mode_of(mode);
                check(mode == MANUAL, $sformatf("%s: mode manual (%0d)", name, mode));
            end
            check(lock_cycles[0] - lock_cycles[1] >= 7 && lock_cycles[0] - lock_cycles[1] <= 9,
                  $sformatf("preload 8 locks 8 cycles sooner (%0d and %0d cycles)", lock_cycles[0], lock_cycles[1]));

            set_frequency(20, 0, error);
            stayed = 1'b1;
            repeat (50) begin
                @(posedge ref_clk);
                stayed &= !preset_en;
            end
            check(stayed, "skip_preset: write restarts acquisition with no preset");
            write(CTRL, 32'h0, error);
        end

        $display("lor_periods = %.3f", worst_lor);
        order_check("whole run");
        check(lor_cases == 13, $sformatf("%0d reference gaps timed", lor_cases));
        summary();
        $finish;
    end

    // stop a hung run
    initial begin
        #(64'd500000 * PERIOD);
        $display("  FAIL  niara_logic_tb ran past its time limit");
        summary();
        $finish;
    end

endmodule
