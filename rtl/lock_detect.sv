// Lock detector
`timescale 1ps/1ps

module lock_detect (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       restart,
    input  logic       fractional,
    input  logic       near,
    input  logic       clip,
    input  logic       \large ,
    input  logic [3:0] preload,
    input  logic [6:0] lock_clips,
    input  logic [6:0] loss_clips,
    output logic       lock
);

    localparam int LOCK_RUN    = 16;
    localparam int LOSS_WINDOW = 16;
    localparam int LOSS_MISSES = 4;
    localparam int FRAC_WINDOW = 64;
    localparam int SETTLE      = 128;

    logic                   near_meta, near_sync;
    logic                   clip_meta, clip_sync;
    logic                   large_meta, large_sync, large_late, large_aligned;
    logic                   valid_meta, valid_sync;
    logic [3:0]             run;
    logic [LOSS_WINDOW-1:0] misses;
    logic [LOSS_WINDOW-1:0] misses_next;
    logic [4:0]             miss_count;
    logic [7:0]             settle_cycle;
    logic                   settling, missed;
    logic [5:0]             window_cycle;
    logic [6:0]             clips;
    logic [6:0]             clip_total;
    logic                   counted_clip, window_good, last_window_good;
    logic                   run_done, too_many_misses, window_end;

    // synchronise PFD results
    // The PFD updates near and clip just after the rising reference edge,
    // so both flops sample on the falling edge to stay clear of that update.
    // A restart empties the valid pipeline, so results judged before it are
    // dropped in the same way as after reset.
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            near_meta  <= 1'b0;
            near_sync  <= 1'b0;
            clip_meta  <= 1'b0;
            clip_sync  <= 1'b0;
            valid_meta <= 1'b0;
            valid_sync <= 1'b0;
        end else begin
            near_meta  <= near;
            near_sync  <= near_meta;
            clip_meta  <= clip;
            clip_sync  <= clip_meta;
            valid_meta <= !restart;
            valid_sync <= valid_meta && !restart;
        end

    // align the modulator flag with its clip
    // The modulator raises the flag with the ratio of divider cycle n. That
    // ratio sets cycle n + 1, whose closing edge meets reference edge n + 2,
    // and the PFD holds that clip until edge n + 3. Two more falling-edge
    // flops after the synchroniser pair the flag with the clip it explains.
    // In lock the divider edge sits within 2 T_vco of the reference edge, so
    // the falling-edge sample is half a reference period clear of both.
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            large_meta    <= 1'b0;
            large_sync    <= 1'b0;
            large_late    <= 1'b0;
            large_aligned <= 1'b0;
        end else begin
            large_meta    <= \large ;
            large_sync    <= large_meta;
            large_late    <= large_sync;
            large_aligned <= large_late;
        end

    // count consecutive near cycles
    // The count has no asynchronous reset because it loads the preload on
    // every clock while reset is held. Nothing is counted until the
    // synchroniser holds a real sample, because its reset value would read
    // as a miss and clear the preload.
    always_ff @(posedge clk)
        if (!rst_n || restart)
            run <= preload;
        else if (!valid_sync)
            run <= run;
        else if (!near_sync)
            run <= '0;
        else if (run != LOCK_RUN - 1)
            run <= run + 4'd1;

    assign run_done = valid_sync && near_sync && run == LOCK_RUN - 1;

    // time the pump switch transient after lock
    // Lock turns the acquisition pump off, and the tracking loop then settles
    // with a phase error that peaks at over twice the error at lock, past
    // W_lock, for tens of cycles. For the first SETTLE cycles in lock only a
    // clip counts as a miss, so the switch cannot drop lock. A loss that
    // clips is still caught at once, and one that does not is caught when
    // near is judged again.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            settle_cycle <= '0;
        else if (restart || !lock)
            settle_cycle <= '0;
        else if (valid_sync && settling)
            settle_cycle <= settle_cycle + 8'd1;

    assign settling = settle_cycle != SETTLE;

    // count misses in the sliding window
    assign missed      = lock && settling ? clip_sync : ~near_sync;
    assign misses_next = {misses[LOSS_WINDOW-2:0], missed};

    always_comb begin
        miss_count = '0;
        for (int i = 0; i < LOSS_WINDOW; i++)
            miss_count = miss_count + {4'b0, misses_next[i]};
    end

    assign too_many_misses = valid_sync && miss_count >= LOSS_MISSES;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            misses <= '0;
        else if (restart)
            misses <= '0;
        else if (valid_sync)
            misses <= misses_next;

    // count clips per fractional window
    // A clip in a cycle whose own modulator error is large is excused,
    // because the settled loop clips there by design.
    assign counted_clip = clip_sync && !large_aligned;
    assign window_end   = valid_sync && window_cycle == FRAC_WINDOW - 1;
    assign clip_total   = clips + {6'b0, counted_clip};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            window_cycle <= '0;
            clips        <= '0;
        end else if (restart || !valid_sync || window_end) begin
            window_cycle <= '0;
            clips        <= '0;
        end else begin
            window_cycle <= window_cycle + 6'd1;
            clips        <= clip_total;
        end

    // remember a good window
    // Fractional lock needs two good windows in a row. The excused cycles
    // are the ones in which a slowly slipping loop would clip first, so one
    // window lets a slip through while its phase passes zero.
    assign window_good = clip_total <= lock_clips;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            last_window_good <= 1'b0;
        else if (restart || !fractional)
            last_window_good <= 1'b0;
        else if (window_end)
            last_window_good <= window_good;

    // set and clear lock
    // Fractional loss is taken on the cycle in which the window's running
    // count reaches the threshold. Waiting for the window end would let a
    // step late in one window run on to the end of the next.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            lock <= 1'b0;
        else if (restart)
            lock <= 1'b0;
        else if (fractional) begin
            if (window_end && !lock && window_good && last_window_good)
                lock <= 1'b1;
            else if (valid_sync && lock && clip_total >= loss_clips)
                lock <= 1'b0;
        end else begin
            if (!lock && run_done)
                lock <= 1'b1;
            else if (lock && too_many_misses)
                lock <= 1'b0;
        end

endmodule
