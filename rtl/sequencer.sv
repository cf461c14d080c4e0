// Mode sequencer
`timescale 1ps/1ps

module sequencer (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       enable,
    input  logic       manual_en,
    input  logic [3:0] manual_band,
    input  logic       skip_preset,
    input  logic       fractional,
    input  logic       freq_write,
    input  logic       lor,
    input  logic       lock_raw,
    input  logic       skip_handover,

    output logic       search_start,
    output logic       search_pause,
    input  logic [3:0] search_band,
    input  logic       search_done,
    input  logic       search_end,

    output logic [2:0] mode,
    output logic [3:0] band,
    output logic       preset_en,
    output logic       acq_en,
    output logic       trk_en,
    output logic       clk_en,
    output logic       bias_pd,
    output logic       modulator_on,
    output logic       freeze,
    output logic       lock_restart,
    output logic       lor_enable,
    output logic       lock,
    output logic       cal_fail
);

    localparam int BIAS_CYCLES    = 50;
    localparam int PRESET_CYCLES  = 625;
    localparam int ACQUIRE_CYCLES = 2000;
    localparam int GATE_QUIET     = 4;
    localparam int HANDOVER_HALF  = 32;
    localparam int HANDOVER_CYCLES = 64;
    localparam logic [3:0] PRESET_BAND = 4'd8;

    localparam logic [2:0] MODE_OFF      = 3'd0;
    localparam logic [2:0] MODE_PRESET   = 3'd1;
    localparam logic [2:0] MODE_SEARCH   = 3'd2;
    localparam logic [2:0] MODE_ACQUIRE  = 3'd3;
    localparam logic [2:0] MODE_TRACK    = 3'd4;
    localparam logic [2:0] MODE_HOLD     = 3'd5;
    localparam logic [2:0] MODE_CAL_FAIL = 3'd6;
    localparam logic [2:0] MODE_MANUAL   = 3'd7;

    typedef enum logic [3:0] {
        OFF, BIAS, PRESET, SEARCH, ACQUIRE, TRACK, HOLD, FAILED, MANUAL_GATE, MANUAL
    } state_t;

    state_t      state, resume, next_state;
    logic [10:0] timer;
    logic [2:0]  closed;
    logic        quiet;
    logic        timed_out;
    logic        end_acquire;
    logic        manual_mode;
    logic [3:0]  manual_target;
    logic        restart;
    logic        entering;
    logic        lock_valid;
    logic        enter_acquire;
    logic        clocked;
    logic        acquiring;
    logic        handing;
    logic [6:0]  handover;

    // count the cycles since clk_en fell
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            closed <= '0;
        else if (clk_en)
            closed <= '0;
        else if (closed != 3'd7)
            closed <= closed + 3'd1;

    assign quiet = !clk_en && closed >= GATE_QUIET - 1;

    // A restart of the run is a new frequency word or a change of the manual
    // settings while enabled.
    assign restart = state != OFF
                  && (freq_write || manual_en != manual_mode
                      || (manual_mode && manual_band != manual_target));

    // The lock detector clears lock at the end of its restart pulse, so the
    // flag is ignored while the pulse is high.
    assign lock_valid = lock_raw && !lock_restart;

    // choose the next state
    always_comb begin
        next_state = state;

        if (!enable)
            next_state = OFF;
        else if ((state == OFF || restart) && manual_en && skip_preset)
            next_state = MANUAL_GATE;
        else if (state == OFF || restart)
            next_state = BIAS;
        else if (state == SEARCH && search_done)
            next_state = ACQUIRE;
        else if (lor && state != FAILED && state != HOLD)
            next_state = HOLD;
        else
            case (state)
                BIAS:
                    if (timer >= BIAS_CYCLES - 1 && quiet)
                        next_state = PRESET;
                PRESET:
                    if (timer == PRESET_CYCLES - 1 && manual_mode)
                        next_state = MANUAL;
                    else if (timer == PRESET_CYCLES - 1)
                        next_state = SEARCH;
                ACQUIRE:
                    if (lock_valid)
                        next_state = TRACK;
                    else if (timer == ACQUIRE_CYCLES - 1 && (timed_out || end_acquire))
                        next_state = FAILED;
                    else if (timer == ACQUIRE_CYCLES - 1)
                        next_state = BIAS;
                TRACK:
                    if (!lock_raw)
                        next_state = ACQUIRE;
                HOLD:
                    if (!lor)
                        next_state = resume;
                MANUAL_GATE:
                    if (quiet)
                        next_state = MANUAL;
                default: ;
            endcase
    end

    assign entering      = next_state != state || restart;
    assign enter_acquire = (next_state == ACQUIRE || next_state == MANUAL) && entering;
    assign clocked       = next_state == ACQUIRE || next_state == TRACK || next_state == MANUAL;
    assign acquiring     = next_state == ACQUIRE || (next_state == MANUAL && !lock_valid);

    // The acquisition pump leaves in steps after lock: every second cycle for
    // HANDOVER_HALF cycles, then every fourth up to HANDOVER_CYCLES. The filter
    // keeps the charge that the pump put on C1 while the error was corrected,
    // and the tracking pump alone would work it off through a phase error five
    // times the size. A preloaded lock count skips the steps, because its run
    // starts from the settled control voltage.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            handover <= 7'(HANDOVER_CYCLES);
        else if (acquiring)
            handover <= '0;
        else if (handover != 7'(HANDOVER_CYCLES))
            handover <= handover + 7'd1;

    assign handing = !skip_handover && (next_state == TRACK || next_state == MANUAL)
                  && (handover < 7'(HANDOVER_HALF) ? handover[0] == 1'b1
                                                   : handover < 7'(HANDOVER_CYCLES) && handover[1:0] == 2'd3);

    // step the state
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state         <= OFF;
            resume        <= BIAS;
            timer         <= '0;
            timed_out     <= 1'b0;
            end_acquire   <= 1'b0;
            manual_mode   <= 1'b0;
            manual_target <= '0;
            band          <= PRESET_BAND;
            search_start  <= 1'b0;
            lock_restart  <= 1'b0;
        end else begin
            state        <= next_state;
            search_start <= 1'b0;
            lock_restart <= enter_acquire;

            if (entering)
                timer <= '0;
            else if (timer != '1)
                timer <= timer + 11'd1;

            // start a run
            if (next_state != OFF && (state == OFF || restart)) begin
                manual_mode   <= manual_en;
                manual_target <= manual_band;
                timed_out     <= 1'b0;
                end_acquire   <= 1'b0;
            end

            // remember where to go back to after a reference gap
            if (next_state == HOLD && state == TRACK)
                resume <= ACQUIRE;
            else if (next_state == HOLD && state != HOLD)
                resume <= state;

            // set the band once the output clock has been gated long enough
            case (next_state)
                PRESET:
                    if (state == BIAS)
                        band <= manual_mode ? manual_target : PRESET_BAND;
                SEARCH:
                    if (state == SEARCH)
                        band <= search_band;
                ACQUIRE:
                    if (state == SEARCH)
                        band <= search_band;
                MANUAL:
                    if (state == MANUAL_GATE)
                        band <= manual_target;
                FAILED:
                    if (quiet && state == FAILED)
                        band <= band < 4'd8 ? 4'd0 : 4'd15;
                default: ;
            endcase

            // start the search
            if (next_state == SEARCH && state == PRESET)
                search_start <= 1'b1;

            // count acquire timeouts
            if (state == ACQUIRE && next_state == BIAS)
                timed_out <= 1'b1;
            if (next_state == TRACK)
                timed_out <= 1'b0;
            if (state == SEARCH && search_done)
                end_acquire <= search_end;
        end

    assign search_pause = state == HOLD || (lor && state == SEARCH);

    // drive the outputs from registers
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            mode         <= MODE_OFF;
            preset_en    <= 1'b0;
            acq_en       <= 1'b0;
            trk_en       <= 1'b0;
            clk_en       <= 1'b0;
            bias_pd      <= 1'b1;
            modulator_on <= 1'b0;
            freeze       <= 1'b0;
            lor_enable   <= 1'b0;
            lock         <= 1'b0;
            cal_fail     <= 1'b0;
        end else begin
            case (next_state)
                OFF:                 mode <= MODE_OFF;
                BIAS, PRESET:        mode <= MODE_PRESET;
                SEARCH:              mode <= MODE_SEARCH;
                ACQUIRE:             mode <= MODE_ACQUIRE;
                TRACK:               mode <= MODE_TRACK;
                HOLD:                mode <= MODE_HOLD;
                FAILED:              mode <= MODE_CAL_FAIL;
                default:             mode <= MODE_MANUAL;
            endcase

            bias_pd      <= next_state == OFF;
            lor_enable   <= next_state != OFF && next_state != FAILED;
            cal_fail     <= next_state == FAILED;
            freeze       <= next_state == HOLD;
            acq_en       <= acquiring || handing;
            trk_en       <= next_state == ACQUIRE || next_state == TRACK || next_state == MANUAL;
            modulator_on <= fractional && (next_state == ACQUIRE || next_state == TRACK
                                           || next_state == MANUAL || next_state == HOLD && modulator_on);
            lock         <= lock_valid && (next_state == TRACK || next_state == MANUAL);

            // The output gate opens one cycle after the preset switch lets go and
            // after the band is set, so it never opens on a moving clock.
            if (next_state != HOLD) begin
                preset_en <= next_state == PRESET || next_state == SEARCH;
                clk_en    <= clocked && !preset_en && (clk_en || !entering);
            end
        end

endmodule
