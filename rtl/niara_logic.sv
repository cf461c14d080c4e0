// NIARA logic top
`timescale 1ps/1ps

module niara_logic (
    input  logic        ref_clk,
    input  logic        div_clk,
    input  logic        rst_n,
    input  logic        clip,
    input  logic        near,
    input  logic [7:0]  paddr,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    output logic [3:0]  band,
    output logic [4:0]  ratio,
    output logic        preset_en,
    output logic        acq_en,
    output logic        trk_en,
    output logic        clk_en,
    output logic        bias_pd,
    output logic        lock,
    output logic        lor,
    output logic        cal_fail,
    output logic [3:0]  pump_code,
    output logic        preset_high
);

    localparam logic [2:0] MODE_SEARCH = 3'd2;
    localparam logic [2:0] MODE_HOLD   = 3'd5;
    localparam logic [3:0] REFERENCE_CODE = 4'd5;

    logic [1:0]  ref_reset, div_reset;
    logic        ref_rst_n, div_rst_n;

    logic        enable, dither_en, manual_en, skip_preset, freq_write;
    logic [3:0]  manual_band, lock_preload;
    logic [4:0]  ni;
    logic [15:0] frac;
    logic [6:0]  frac_lock_clips, frac_loss_clips;
    logic        fractional;

    logic [2:0]  mode;
    logic        pump_acq, pump_trk;
    logic        modulator_on, freeze, lock_restart, lor_enable, lock_raw;
    logic        search_start, search_pause, search_done, search_end;
    logic [3:0]  search_band;
    logic        bands_done;
    logic [10:0] band_count;
    logic        code_force, calibrating, calibrated;
    logic [3:0]  forced_code, calibrated_code;
    logic        lor_meta, lor_seen, lor_ref;

    logic        freq_toggle;
    logic [2:0]  freq_sync;
    logic        primed;
    logic [4:0]  div_ni;
    logic [15:0] div_frac;
    logic [1:0]  modulator_sync, freeze_sync, dither_sync;
    logic        large_error;

    // synchronise reset release in each domain
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n)
            ref_reset <= '0;
        else
            ref_reset <= {ref_reset[0], 1'b1};

    always_ff @(posedge div_clk or negedge rst_n)
        if (!rst_n)
            div_reset <= '0;
        else
            div_reset <= {div_reset[0], 1'b1};

    assign ref_rst_n = ref_reset[1];
    assign div_rst_n = div_reset[1];

    // registers
    niara_regs registers (
        .pclk            (ref_clk),
        .presetn         (ref_rst_n),
        .paddr           (paddr),
        .psel            (psel),
        .penable         (penable),
        .pwrite          (pwrite),
        .pwdata          (pwdata),
        .prdata          (prdata),
        .pready          (pready),
        .pslverr         (pslverr),
        .enable          (enable),
        .dither_en       (dither_en),
        .manual_en       (manual_en),
        .manual_band     (manual_band),
        .ni              (ni),
        .frac            (frac),
        .freq_write      (freq_write),
        .frac_lock_clips (frac_lock_clips),
        .frac_loss_clips (frac_loss_clips),
        .lock_preload    (lock_preload),
        .skip_preset     (skip_preset),
        .code_force      (code_force),
        .forced_code     (forced_code),
        .mode            (mode),
        .band            (band),
        .lock            (lock),
        .lor             (lor_ref),
        .cal_fail        (cal_fail),
        .pump_code       (pump_code)
    );

    assign fractional = frac != 16'd0;

    // bring lor into the reference domain
    // lor sets both flops at once, so the sequencer sees it on the first
    // reference edge after a gap even if lor has already cleared by then.
    // The flops have no reset of their own because lor is low throughout
    // reset, and the mask keeps the status bit known before the first edge.
    always_ff @(posedge ref_clk or posedge lor)
        if (lor) begin
            lor_meta <= 1'b1;
            lor_seen <= 1'b1;
        end else begin
            lor_meta <= 1'b0;
            lor_seen <= lor_meta;
        end

    assign lor_ref = lor_seen && ref_rst_n;

    // sequence the modes
    sequencer control (
        .clk          (ref_clk),
        .rst_n        (ref_rst_n),
        .enable       (enable),
        .manual_en    (manual_en),
        .manual_band  (manual_band),
        .skip_preset  (skip_preset),
        .fractional   (fractional),
        .freq_write   (freq_write),
        .lor          (lor_ref),
        .lock_raw     (lock_raw),
        .skip_handover(lock_preload != 4'd0),
        .search_start (search_start),
        .search_pause (search_pause),
        .search_band  (search_band),
        .search_done  (search_done),
        .search_end   (search_end),
        .mode         (mode),
        .band         (band),
        .preset_en    (preset_en),
        .acq_en       (pump_acq),
        .trk_en       (pump_trk),
        .clk_en       (clk_en),
        .bias_pd      (bias_pd),
        .modulator_on (modulator_on),
        .freeze       (freeze),
        .lock_restart (lock_restart),
        .lor_enable   (lor_enable),
        .lock         (lock),
        .cal_fail     (cal_fail)
    );

    // search the bands
    band_search search (
        .ref_clk    (ref_clk),
        .ref_rst_n  (ref_rst_n),
        .div_clk    (div_clk),
        .div_rst_n  (div_rst_n),
        .start      (search_start),
        .pause      (search_pause),
        .ni         (ni),
        .frac       (frac),
        .band       (search_band),
        .busy       (),
        .done       (bands_done),
        .end_band   (search_end),
        .last_count (),
        .band_count (band_count)
    );

    // calibrate the loop gain on the chosen band
    // The calibration is the search's last step, so the sequencer sees the search
    // end only when it is done, and a forced code skips it.
    assign calibrating = mode == MODE_SEARCH || mode == MODE_HOLD;

    gain_calibration #(.REFERENCE(REFERENCE_CODE)) gain (
        .ref_clk     (ref_clk),
        .ref_rst_n   (ref_rst_n),
        .div_clk     (div_clk),
        .div_rst_n   (div_rst_n),
        .run         (calibrating),
        .start       (bands_done && !code_force),
        .pause       (search_pause),
        .count_low   (band_count),
        .preset_high (preset_high),
        .busy        (),
        .done        (calibrated),
        .code        (calibrated_code),
        .count_high  ()
    );

    assign search_done = (bands_done && code_force) || calibrated;

    // hold the pump code
    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n)
            pump_code <= REFERENCE_CODE;
        else
            pump_code <= code_force ? forced_code : calibrated_code;

    // park the pumps as soon as the reference goes missing
    // lor gates the pumps directly because the sequencer cannot move without
    // its clock.
    assign acq_en = pump_acq && !lor;
    assign trk_en = pump_trk && !lor;

    // detect loss of reference
    lor_detect reference_watch (
        .ref_clk (ref_clk),
        .div_clk (div_clk),
        .rst_n   (div_rst_n),
        .enable  (lor_enable),
        .lor     (lor)
    );

    // judge lock
    lock_detect detector (
        .clk        (ref_clk),
        .rst_n      (ref_rst_n),
        .restart    (lock_restart),
        .fractional (fractional),
        .near       (near),
        .clip       (clip),
        .\large     (large_error),
        .preload    (lock_preload),
        .lock_clips (frac_lock_clips),
        .loss_clips (frac_loss_clips),
        .lock       (lock_raw)
    );

    // pass the frequency word to the divider domain
    // NI and F stay put between accepted writes, so the divider side loads all
    // bits once the write toggle has passed its synchroniser. It also loads
    // them on its first edge after reset, because the ring may not run while
    // the bias is down and two writes in that time would leave no toggle.
    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n)
            freq_toggle <= 1'b0;
        else if (freq_write)
            freq_toggle <= !freq_toggle;

    always_ff @(posedge div_clk or negedge div_rst_n)
        if (!div_rst_n) begin
            freq_sync      <= '0;
            primed         <= 1'b0;
            div_ni         <= 5'd20;
            div_frac       <= 16'd0;
            modulator_sync <= '0;
            freeze_sync    <= '0;
            dither_sync    <= '0;
        end else begin
            freq_sync      <= {freq_sync[1:0], freq_toggle};
            modulator_sync <= {modulator_sync[0], modulator_on};
            freeze_sync    <= {freeze_sync[0], freeze};
            dither_sync    <= {dither_sync[0], dither_en};
            primed         <= 1'b1;
            if (!primed || freq_sync[2] != freq_sync[1]) begin
                div_ni   <= ni;
                div_frac <= frac;
            end
        end

    // run the modulator
    mash111 modulator (
        .clk       (div_clk),
        .rst_n     (div_rst_n),
        .enable    (modulator_sync[1]),
        .freeze    (freeze_sync[1] || lor),
        .dither_en (dither_sync[1]),
        .frac      (div_frac),
        .ni        (div_ni),
        .y         (),
        .ratio     (ratio),
        .\large    (large_error)
    );

endmodule
