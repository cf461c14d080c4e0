// APB register block
`timescale 1ps/1ps

module niara_regs (
    input  logic        pclk,
    input  logic        presetn,
    input  logic [7:0]  paddr,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    output logic        enable,
    output logic        dither_en,
    output logic        manual_en,
    output logic [3:0]  manual_band,
    output logic [4:0]  ni,
    output logic [15:0] frac,
    output logic        freq_write,
    output logic [6:0]  frac_lock_clips,
    output logic [6:0]  frac_loss_clips,
    output logic [3:0]  lock_preload,
    output logic        skip_preset,
    output logic        code_force,
    output logic [3:0]  forced_code,

    input  logic [2:0]  mode,
    input  logic [3:0]  band,
    input  logic        lock,
    input  logic        lor,
    input  logic        cal_fail,
    input  logic [3:0]  pump_code
);

    localparam logic [7:0] ADDR_CTRL   = 8'h00;
    localparam logic [7:0] ADDR_FREQ   = 8'h04;
    localparam logic [7:0] ADDR_LOCK   = 8'h08;
    localparam logic [7:0] ADDR_STATUS = 8'h0C;
    localparam logic [7:0] ADDR_TEST   = 8'h10;
    localparam logic [7:0] ADDR_GAIN   = 8'h14;

    logic       access;
    logic [4:0] new_ni;
    logic [15:0] new_frac;
    logic       freq_refused;

    assign access = psel && penable && pwrite;

    // judge a FREQ write
    assign new_ni       = pwdata[4:0];
    assign new_frac     = pwdata[31:16];
    assign freq_refused = new_ni < 5'd16 || new_ni > 5'd24 || (new_ni == 5'd24 && new_frac != 16'd0);

    assign pready  = 1'b1;
    assign pslverr = access && paddr == ADDR_FREQ && freq_refused;

    // write registers
    always_ff @(posedge pclk or negedge presetn)
        if (!presetn) begin
            enable          <= 1'b0;
            dither_en       <= 1'b0;
            manual_en       <= 1'b0;
            manual_band     <= 4'd0;
            ni              <= 5'd20;
            frac            <= 16'd0;
            freq_write      <= 1'b0;
            frac_lock_clips <= 7'd4;
            frac_loss_clips <= 7'd12;
            lock_preload    <= 4'd0;
            skip_preset     <= 1'b0;
            code_force      <= 1'b0;
            forced_code     <= 4'd5;
        end else begin
            freq_write <= 1'b0;
            if (access)
                case (paddr)
                    ADDR_CTRL: begin
                        enable      <= pwdata[0];
                        dither_en   <= pwdata[1];
                        manual_en   <= pwdata[2];
                        manual_band <= pwdata[7:4];
                    end
                    ADDR_FREQ:
                        if (!freq_refused) begin
                            ni         <= new_ni;
                            frac       <= new_frac;
                            freq_write <= 1'b1;
                        end
                    ADDR_LOCK: begin
                        frac_lock_clips <= pwdata[6:0];
                        frac_loss_clips <= pwdata[14:8];
                    end
                    ADDR_TEST: begin
                        lock_preload <= pwdata[3:0];
                        skip_preset  <= pwdata[8];
                    end
                    ADDR_GAIN: begin
                        forced_code <= pwdata[3:0];
                        code_force  <= pwdata[8];
                    end
                    default: ;
                endcase
        end

    // read mux
    // An unknown address falls to the default branch, so prdata stays known
    // even while the bus is undriven.
    always_comb
        case (paddr)
            ADDR_CTRL:   prdata = {24'd0, manual_band, 1'b0, manual_en, dither_en, enable};
            ADDR_FREQ:   prdata = {frac, 11'd0, ni};
            ADDR_LOCK:   prdata = {17'd0, frac_loss_clips, 1'b0, frac_lock_clips};
            ADDR_STATUS: prdata = {21'd0, cal_fail, lor, lock, band, 1'b0, mode};
            ADDR_TEST:   prdata = {23'd0, skip_preset, 4'd0, lock_preload};
            ADDR_GAIN:   prdata = {12'd0, pump_code, 7'd0, code_force, 4'd0, forced_code};
            default:     prdata = 32'd0;
        endcase

endmodule
