// Sequencer testbench
`timescale 1ps/1ps

module sequencer_tb;

    `include "checks.svh"

    localparam int OFF      = 0;
    localparam int PRESET   = 1;
    localparam int SEARCH   = 2;
    localparam int ACQUIRE  = 3;
    localparam int TRACK    = 4;
    localparam int HOLD     = 5;
    localparam int CAL_FAIL = 6;
    localparam int MANUAL   = 7;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       enable = 1'b0, manual_en = 1'b0, skip_preset = 1'b0, fractional = 1'b0;
    logic [3:0] manual_band = 4'd0;
    logic       freq_write = 1'b0, lor = 1'b0, lock_raw = 1'b0, skip_handover = 1'b0;
    logic       search_start, search_pause;
    logic [3:0] search_band = 4'd8;
    logic       search_done = 1'b0, search_end = 1'b0;
    logic [2:0] mode;
    logic [3:0] band;
    logic       preset_en, acq_en, trk_en, clk_en, bias_pd, modulator_on, freeze;
    logic       lock_restart, lor_enable, lock, cal_fail;

    int cycle;
    int clk_fall_cycle = -1000;
    int band_changes, preset_rises, gate_checks;
    int early_band, early_preset, open_in_preset;
    int mode_cycles [8];
    int mode_errors [8];
    int starts, restarts;
    logic [2:0] last_mode;
    logic [3:0] last_band;
    logic       last_preset, last_clk_en;
    int         mode_entry;
    int         handover = 64;
    int         handover_pulses;

    sequencer dut (.*);

    always #2000 clk = !clk;

    // count edges and pulses
    always @(posedge clk) begin
        cycle++;
        if (search_start === 1'b1)
            starts++;
        if (lock_restart === 1'b1)
            restarts++;
    end

    // watch the gate ordering and the mode table on every cycle
    always @(negedge clk)
        if (rst_n === 1'b1) begin
            if (last_clk_en && !clk_en)
                clk_fall_cycle = cycle;
            if (band != last_band) begin
                band_changes++;
                gate_checks++;
                if (clk_en || last_clk_en || cycle - clk_fall_cycle < 4) begin
                    early_band++;
                    $display("  band %0d to %0d only %0d cycles after clk_en fell", last_band, band, cycle - clk_fall_cycle);
                end
            end
            if (preset_en && !last_preset) begin
                preset_rises++;
                gate_checks++;
                if (clk_en || last_clk_en || cycle - clk_fall_cycle < 4) begin
                    early_preset++;
                    $display("  preset_en rose only %0d cycles after clk_en fell", cycle - clk_fall_cycle);
                end
            end
            if (clk_en && !last_clk_en && (preset_en || last_preset))
                open_in_preset++;
            if (mode != last_mode)
                mode_entry = cycle;
            if (mode == ACQUIRE || (mode == MANUAL && !lock))
                handover = -1;
            else if (handover < 64)
                handover++;
            if (acq_en && (mode == TRACK || (mode == MANUAL && lock)))
                handover_pulses++;

            mode_cycles[mode]++;
            if (!table_row_ok()) begin
                mode_errors[mode]++;
                if (mode_errors[mode] < 4)
                    $display("  mode %0d outputs acq %b trk %b preset %b clk %b bias_pd %b mod %b freeze %b cal_fail %b off the table",
                             mode, acq_en, trk_en, preset_en, clk_en, bias_pd, modulator_on, freeze, cal_fail);
            end

            last_mode   = mode;
            last_band   = band;
            last_preset = preset_en;
            last_clk_en = clk_en;
        end

    // acquisition pulse of the hand-over on a cycle after acquisition, counted from 0
    function automatic bit handover_pulse(input int count);
        if (skip_handover || count < 0)
            return 1'b0;
        return count < 32 ? count % 2 == 1 : count < 64 && count % 4 == 3;
    endfunction

    // one row of the mode table
    // The output gate opens one cycle after acquisition starts, so clk_en is
    // judged from the second cycle of a mode on.
    function automatic bit table_row_ok();
        bit settled;
        bit common;
        settled = cycle - mode_entry >= 1;
        common  = bias_pd == (mode == OFF) && cal_fail == (mode == CAL_FAIL) && freeze == (mode == HOLD);
        case (mode)
            OFF:      return common && !acq_en && !trk_en && !preset_en && !clk_en && !modulator_on && !lor_enable;
            PRESET:   return common && !acq_en && !trk_en && !clk_en && !modulator_on && lor_enable;
            SEARCH:   return common && !acq_en && !trk_en && preset_en && !clk_en && !modulator_on && lor_enable;
            ACQUIRE:  return common && acq_en && trk_en && !preset_en && (clk_en || !settled)
                             && modulator_on == fractional && !lock && lor_enable;
            TRACK:    return common && acq_en == handover_pulse(handover) && trk_en && !preset_en && clk_en && lock
                             && modulator_on == fractional && lor_enable;
            HOLD:     return common && !acq_en && !trk_en && lor_enable;
            CAL_FAIL: return common && !acq_en && !trk_en && !preset_en && !clk_en && !modulator_on && !lor_enable;
            default:  return common && !preset_en && acq_en == (trk_en && (!lock || handover_pulse(handover)))
                             && (trk_en || !clk_en)
                             && modulator_on == (fractional && trk_en) && lor_enable;
        endcase
    endfunction

    task automatic tick(input int count);
        repeat (count) @(negedge clk);
    endtask

    // wait for a mode and return the cycles it took
    task automatic wait_mode(input int target, input int limit, output int cycles);
        cycles = 0;
        while (mode != target && cycles < limit) begin
            @(negedge clk);
            cycles++;
        end
    endtask

    task automatic expect_mode(input int target, input int limit, input int exact, input string name);
        int cycles;
        wait_mode(target, limit, cycles);
        if (exact >= 0)
            check(mode == target && cycles == exact, $sformatf("%s: mode %0d after %0d cycles (expected %0d)", name, mode, cycles, exact));
        else
            check(mode == target, $sformatf("%s: mode %0d after %0d cycles", name, mode, cycles));
    endtask

    task automatic write_freq();
        @(negedge clk) freq_write = 1'b1;
        @(negedge clk) freq_write = 1'b0;
    endtask

    // end a search at a band, after two trial bands
    task automatic finish_search(input logic [3:0] result, input bit at_end);
        check(mode == SEARCH, $sformatf("search running before it ends at band %0d", result));
        search_band = 4'd4;
        tick(3);
        check(band == 4'd4 && preset_en && !clk_en, "band follows the search with the preset held");
        search_band = 4'd6;
        tick(3);
        search_band = result;
        search_end  = at_end;
        search_done = 1'b1;
        tick(1);
        search_done = 1'b0;
        check(mode == ACQUIRE && band == result, $sformatf("search done: acquire at band %0d", result));
    endtask

    // run from enable to acquire
    task automatic reach_acquire(input logic [3:0] result, input bit at_end);
        expect_mode(SEARCH, 700, -1, "preset then search");
        finish_search(result, at_end);
    endtask

    task automatic lor_gap(input int target, input int back_to, input string name);
        int restarts_before;
        int starts_before;
        restarts_before = restarts;
        starts_before   = starts;
        @(negedge clk) lor = 1'b1;
        tick(1);
        check(mode == HOLD, $sformatf("%s: lor enters hold at once", name));
        check(!acq_en && !trk_en && freeze, $sformatf("%s: pumps parked and modulator frozen in hold", name));
        tick(5);
        lor = 1'b0;
        tick(1);
        check(mode == back_to, $sformatf("%s: returns to mode %0d (%0d)", name, back_to, mode));
        tick(1);
        check(starts == starts_before, $sformatf("%s: no new search start", name));
        if (back_to == ACQUIRE || back_to == MANUAL)
            check(restarts == restarts_before + 1, $sformatf("%s: lock detector restarted once", name));
    endtask

    task automatic switch_off(input string name);
        logic [3:0] held;
        @(negedge clk);
        held   = band;
        enable = 1'b0;
        tick(1);
        check(mode == OFF && bias_pd && !clk_en && !preset_en && !acq_en && !trk_en && band == held,
              $sformatf("enable low in %s: off with band %0d held)", name, held));
        tick(5);
    endtask

    initial begin
        int cycles;
        int entered;
        int restarts_before;
        logic [3:0] held;

        $display("sequencer_tb");
        cycle = 0;

        // reset
        rst_n = 1'bx;
        #1 rst_n = 1'b0;
        #1 check((^{search_start, search_pause, mode, band, preset_en, acq_en, trk_en, clk_en, bias_pd,
                    modulator_on, freeze, lock_restart, lor_enable, lock, cal_fail}) !== 1'bx,
                 "outputs known 1 ps after reset");
        check(mode == OFF && bias_pd && band == 4'd8 && !clk_en, "reset: off, bias down, band 8");
        tick(3);
        rst_n = 1'b1;
        last_band   = band;
        last_preset = preset_en;
        last_clk_en = clk_en;
        last_mode   = mode;
        tick(5);

        // start, preset and search timing
        $display("start");
        write_freq();
        check(mode == OFF, "frequency write while off stays off");
        @(negedge clk) enable = 1'b1;
        tick(1);
        check(mode == PRESET && !bias_pd && !preset_en, "enable: preset with the bias wait");
        entered = cycle;
        while (!preset_en && cycle - entered < 100)
            tick(1);
        check(cycle - entered == 50, $sformatf("preset_en rises 50 cycles into preset (%0d)", cycle - entered));
        expect_mode(SEARCH, 700, 625, "preset lasts 625 cycles after the bias wait");
        finish_search(4'd7, 1'b0);
        check(starts == 1, "one search start pulse");
        check(!clk_en && !preset_en, "preset released on entry to acquire, gate still shut");
        tick(1);
        check(clk_en, "gate opens one cycle after the preset releases");
        check(restarts == 1, "lock detector restarted on entry to acquire");

        // lock and loss
        $display("lock");
        tick(20);
        @(negedge clk) lock_raw = 1'b1;
        tick(1);
        check(mode == TRACK && lock && !acq_en && trk_en, "lock: track with the acquisition pump off");
        handover_pulses = 0;
        tick(70);
        check(handover_pulses == 24, $sformatf("hand-over: 24 acquisition pulses in track (%0d)", handover_pulses));
        check(!acq_en, "hand-over ends with the acquisition pump off");
        @(negedge clk) lock_raw = 1'b0;
        tick(1);
        check(mode == ACQUIRE && !lock && acq_en && clk_en, "loss of lock: acquire, gate kept open");
        tick(1);
        check(restarts == 2, "lock detector restarted on return to acquire");

        // first timeout goes back to preset and search
        $display("acquire timeouts");
        expect_mode(PRESET, 2100, 1999, "first acquire timeout, counted from the loss of lock");
        check(!clk_en, "gate shut on the timeout");
        held = band;
        while (!preset_en && cycle - mode_entry < 100)
            tick(1);
        check(band == 4'd8 && held == 4'd7, "preset band 8 set with preset_en, after the gate shut");
        reach_acquire(4'd5, 1'b0);
        expect_mode(CAL_FAIL, 2100, 2000, "second acquire timeout sets cal_fail");
        check(cal_fail && !clk_en && band == 4'd5, "cal_fail: gate shut, band not yet moved");
        tick(3);
        check(band == 4'd5, "band held for 4 cycles after the gate shut");
        tick(1);
        check(band == 4'd0, "band moves to the nearest end band (0)");
        tick(100);
        check(mode == CAL_FAIL && !lor_enable, "cal_fail stays");
        @(negedge clk) lor = 1'b1;
        tick(2);
        check(mode == CAL_FAIL, "lor in cal_fail is ignored");
        lor = 1'b0;

        // a lock between the two timeouts clears the count
        $display("timeout count");
        write_freq();
        check(mode == PRESET && !cal_fail, "frequency write in cal_fail restarts the preset");
        reach_acquire(4'd10, 1'b0);
        expect_mode(PRESET, 2100, 2000, "first timeout");
        reach_acquire(4'd10, 1'b0);
        tick(10);
        skip_handover = 1'b1;
        handover_pulses = 0;
        lock_raw = 1'b1;
        tick(10);
        check(handover_pulses == 0, "a preloaded lock count skips the hand-over");
        skip_handover = 1'b0;
        lock_raw = 1'b0;
        tick(1);
        check(mode == ACQUIRE, "lock lost again");
        expect_mode(PRESET, 2100, 2000, "a timeout after a lock counts as the first");

        // end bands with nothing bracketing
        $display("end bands");
        reach_acquire(4'd15, 1'b1);
        expect_mode(CAL_FAIL, 2100, 2000, "end band 15 fails after one timeout");
        check(band == 4'd15, "band 15 kept in cal_fail");
        write_freq();
        reach_acquire(4'd0, 1'b1);
        tick(100);
        lock_raw = 1'b1;
        tick(1);
        check(mode == TRACK, "end band 0 that locks goes to track");

        // frequency writes restart preset and search from every mode
        $display("frequency writes");
        write_freq();
        check(mode == PRESET && !clk_en && !lock, "write in track: preset, gate shut");
        lock_raw = 1'b0;
        tick(10);
        write_freq();
        check(mode == PRESET, "write in the bias wait");
        entered = cycle;
        expect_mode(SEARCH, 700, 675, "write in the bias wait restarts it");
        write_freq();
        check(mode == PRESET && !preset_en, "write in search: preset, switch released for the bias wait");
        tick(60);
        check(preset_en, "preset switch closed again");
        write_freq();
        check(mode == PRESET && !preset_en, "write in the preset phase restarts the bias wait");
        reach_acquire(4'd9, 1'b0);
        tick(30);
        write_freq();
        check(mode == PRESET && !clk_en, "write in acquire: preset, gate shut");
        reach_acquire(4'd9, 1'b0);
        @(negedge clk) lor = 1'b1;
        tick(3);
        write_freq();
        tick(1);
        check(mode == HOLD, "write in hold: back in hold while lor stays high");
        lor = 1'b0;
        tick(1);
        check(mode == PRESET, "write in hold: preset once the reference is back");
        expect_mode(SEARCH, 700, -1, "search after the write in hold");

        // reference gaps in every enabled mode
        $display("reference gaps");
        tick(5);
        lor_gap(SEARCH, SEARCH, "gap in search");
        check(!search_pause && preset_en, "pause released, preset held");
        @(negedge clk) lor = 1'b1;
        tick(1);
        check(search_pause && preset_en && !clk_en, "search paused in hold with the preset held");
        lor = 1'b0;
        tick(2);
        finish_search(4'd3, 1'b0);
        tick(10);
        held = band;
        lor_gap(ACQUIRE, ACQUIRE, "gap in acquire");
        check(clk_en && band == held, "gate and band kept through hold from acquire");
        lock_raw = 1'b1;
        tick(2);
        check(mode == TRACK, "lock after the gap");
        lor_gap(TRACK, ACQUIRE, "gap in track");
        check(clk_en, "gate kept through hold from track");
        tick(1);
        check(mode == TRACK, "lock held through the restart pulse goes to track one cycle later");
        lock_raw = 1'b0;
        tick(5);
        write_freq();
        tick(10);
        lor_gap(PRESET, PRESET, "gap in the bias wait");
        entered = cycle;
        while (!preset_en && cycle - entered < 100)
            tick(1);
        check(cycle - entered == 49, $sformatf("bias wait restarts after the gap (%0d)", cycle - entered));
        tick(100);
        lor_gap(PRESET, PRESET, "gap in the preset phase");
        check(preset_en, "preset switch held through the gap");
        expect_mode(SEARCH, 700, 624, "preset phase restarts after the gap");

        // search done on the edge where lor arrives
        @(negedge clk);
        search_band = 4'd6;
        search_done = 1'b1;
        lor         = 1'b1;
        tick(1);
        search_done = 1'b0;
        check(mode == ACQUIRE, "search done beats a simultaneous lor");
        tick(1);
        check(mode == HOLD, "then hold");
        lor = 1'b0;
        tick(1);
        check(mode == ACQUIRE, "and back to acquire");

        // lock held high across the restart pulse is not taken
        tick(5);
        @(negedge clk) lor = 1'b1;
        lock_raw = 1'b1;
        tick(2);
        lor = 1'b0;
        tick(1);
        check(mode == ACQUIRE && lock_restart, "restart pulse on the return to acquire");
        tick(1);
        check(mode == ACQUIRE, "stale lock ignored during the restart pulse");
        lock_raw = 1'b0;
        tick(3);
        check(mode == ACQUIRE, "stays in acquire once lock is gone");

        // fractional mode runs the modulator in acquire and track and freezes it in hold
        $display("fractional");
        write_freq();
        fractional = 1'b1;
        check(!modulator_on, "modulator off in preset");
        reach_acquire(4'd6, 1'b0);
        check(modulator_on && acq_en, "modulator on in acquire");
        lock_raw = 1'b1;
        tick(2);
        check(mode == TRACK && modulator_on, "modulator on in track");
        @(negedge clk) lor = 1'b1;
        tick(1);
        check(modulator_on && freeze, "modulator frozen in hold");
        lor = 1'b0;
        tick(3);
        lock_raw = 1'b0;
        write_freq();
        check(!modulator_on, "modulator off in preset again");
        fractional = 1'b0;

        // enable low from every mode
        $display("enable low");
        tick(3);
        switch_off("preset");
        enable = 1'b1;
        expect_mode(SEARCH, 700, -1, "restart");
        switch_off("search");
        enable = 1'b1;
        reach_acquire(4'd2, 1'b0);
        switch_off("acquire");
        enable = 1'b1;
        reach_acquire(4'd2, 1'b0);
        lock_raw = 1'b1;
        tick(3);
        switch_off("track");
        lock_raw = 1'b0;
        enable   = 1'b1;
        tick(2);
        lor = 1'b1;
        tick(2);
        switch_off("hold");
        lor    = 1'b0;
        enable = 1'b1;
        reach_acquire(4'd15, 1'b1);
        expect_mode(CAL_FAIL, 2100, 2000, "cal_fail");
        switch_off("cal_fail");

        // manual band with preset
        $display("manual");
        manual_en   = 1'b1;
        manual_band = 4'd3;
        @(negedge clk) enable = 1'b1;
        tick(1);
        check(mode == PRESET, "manual starts with preset");
        entered = cycle;
        while (!preset_en && cycle - entered < 100)
            tick(1);
        check(band == 4'd3, "manual band set with preset_en");
        starts = 0;
        restarts_before = restarts;
        expect_mode(MANUAL, 700, 625, "manual after the preset");
        check(starts == 0, "no search in manual");
        check(acq_en && trk_en && !clk_en && !preset_en, "manual acquires with the gate shut for one cycle");
        tick(1);
        check(clk_en, "then the gate opens");
        check(restarts == restarts_before + 1, "lock detector restarted on entry to manual");
        tick(2500);
        check(mode == MANUAL && acq_en, "no acquire timeout in manual");
        lock_raw = 1'b1;
        tick(1);
        check(mode == MANUAL && lock && !acq_en && trk_en, "lock in manual: tracking");
        lock_raw = 1'b0;
        tick(1);
        check(mode == MANUAL && !lock && acq_en, "loss in manual: acquiring");
        lor_gap(MANUAL, MANUAL, "gap in manual");
        write_freq();
        check(mode == PRESET && !clk_en, "write in manual: preset");
        expect_mode(MANUAL, 700, -1, "back to manual");
        manual_band = 4'd11;
        tick(1);
        check(mode == PRESET && !clk_en, "new manual band: preset");
        expect_mode(MANUAL, 700, -1, "back to manual");
        check(band == 4'd11, "new manual band in use");
        switch_off("manual");

        // manual band without preset
        $display("skip preset");
        skip_preset = 1'b1;
        manual_band = 4'd12;
        @(negedge clk) enable = 1'b1;
        tick(1);
        check(mode == MANUAL && !preset_en, "skip_preset: manual at once, no preset");
        tick(1);
        check(band == 4'd12 && !clk_en, "band set while the gate is shut");
        tick(1);
        check(clk_en && acq_en && trk_en, "gate opens one cycle after the band");
        tick(20);
        manual_band = 4'd13;
        tick(1);
        check(mode == MANUAL && !clk_en, "new band: gate shut at once");
        tick(3);
        check(band == 4'd12, "band held while the gate drains");
        tick(1);
        check(band == 4'd13, "band changes 4 cycles after the gate shut");
        tick(1);
        check(clk_en, "gate opens again");
        write_freq();
        check(mode == MANUAL && !clk_en && !preset_en, "write with skip_preset: acquisition restarts without preset");
        tick(10);
        check(clk_en, "gate open after the write");

        // leaving manual restarts the automatic run
        manual_en = 1'b0;
        tick(1);
        check(mode == PRESET && !clk_en, "manual cleared: preset");
        expect_mode(SEARCH, 700, -1, "search after leaving manual");
        skip_preset = 1'b0;
        switch_off("search after manual");

        // totals
        $display("totals");
        check(gate_checks > 30, $sformatf("%0d band changes and preset rises watched", gate_checks));
        check(early_band == 0, $sformatf("every band change at least 4 cycles after clk_en fell (%0d of %0d early)",
                                          early_band, band_changes));
        check(early_preset == 0, $sformatf("every preset at least 4 cycles after clk_en fell (%0d of %0d early)",
                                            early_preset, preset_rises));
        check(open_in_preset == 0, "clk_en never rose with preset_en high");
        for (int m = 0; m < 8; m++)
            check(mode_cycles[m] > 0 && mode_errors[m] == 0,
                  $sformatf("mode %0d outputs match the table (%0d of %0d cycles off)", m, mode_errors[m], mode_cycles[m]));

        summary();
        $finish;
    end

endmodule
