// Lock detector
`timescale 1ps/1ps

module lock_detect (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fractional,
    input  logic       near,
    input  logic       clip,
    input  logic [3:0] preload,
    output logic       lock
);

    localparam int LOCK_RUN        = 16;
    localparam int LOSS_WINDOW     = 16;
    localparam int LOSS_MISSES     = 4;
    localparam int FRAC_WINDOW     = 64;
    localparam int FRAC_LOCK_CLIPS = 4;
    localparam int FRAC_LOSS_CLIPS = 12;

    logic                   near_meta, near_sync;
    logic                   clip_meta, clip_sync;
    logic                   valid_meta, valid_sync;
    logic [3:0]             run;
    logic [LOSS_WINDOW-1:0] misses;
    logic [LOSS_WINDOW-1:0] misses_next;
    logic [4:0]             miss_count;
    logic [5:0]             window_cycle;
    logic [6:0]             clips;
    logic [6:0]             clip_total;
    logic                   run_done, too_many_misses, window_end;

    // synchronise PFD results
    // The PFD updates near and clip just after the rising reference edge,
    // so both flops sample on the falling edge to stay clear of that update.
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
            valid_meta <= 1'b1;
            valid_sync <= valid_meta;
        end

    // count consecutive near cycles
    // The count has no asynchronous reset because it loads the bench-start
    // preload on every clock while reset is held. Nothing is counted until
    // the synchroniser holds a real sample, because its reset value would
    // read as a miss and clear the preload.
    always_ff @(posedge clk)
        if (!rst_n)
            run <= preload;
        else if (!valid_sync)
            run <= run;
        else if (!near_sync)
            run <= '0;
        else if (run != LOCK_RUN - 1)
            run <= run + 4'd1;

    assign run_done = valid_sync && near_sync && run == LOCK_RUN - 1;

    // count misses in the sliding window
    assign misses_next = {misses[LOSS_WINDOW-2:0], ~near_sync};

    always_comb begin
        miss_count = '0;
        for (int i = 0; i < LOSS_WINDOW; i++)
            miss_count = miss_count + {4'b0, misses_next[i]};
    end

    assign too_many_misses = valid_sync && miss_count >= LOSS_MISSES;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            misses <= '0;
        else if (valid_sync)
            misses <= misses_next;

    // count clips per fractional window
    assign window_end = valid_sync && window_cycle == FRAC_WINDOW - 1;
    assign clip_total = clips + {6'b0, clip_sync};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            window_cycle <= '0;
            clips        <= '0;
        end else if (!valid_sync) begin
            window_cycle <= '0;
            clips        <= '0;
        end else if (window_end) begin
            window_cycle <= '0;
            clips        <= '0;
        end else begin
            window_cycle <= window_cycle + 6'd1;
            clips        <= clip_total;
        end

    // set and clear lock
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            lock <= 1'b0;
        else if (fractional) begin
            if (window_end && !lock && clip_total <= FRAC_LOCK_CLIPS)
                lock <= 1'b1;
            else if (window_end && lock && clip_total >= FRAC_LOSS_CLIPS)
                lock <= 1'b0;
        end else begin
            if (!lock && run_done)
                lock <= 1'b1;
            else if (lock && too_many_misses)
                lock <= 1'b0;
        end

endmodule
