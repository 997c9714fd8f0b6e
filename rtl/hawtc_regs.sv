`timescale 1ns / 1ps
module hawtc_regs #(
    // the highest AT and TAIL override that keep the tank within its stress limit
    parameter logic [3:0] AT_MAX   = 4'd8,
    parameter logic [5:0] TAIL_MAX = 6'd63
) (
    input  logic        clk,
    input  logic        load,         // logic in reset: presets instead of bus writes
    // bus
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,
    // presets
    input  logic        p_en,
    input  logic [1:0]  p_mode,
    input  logic [5:0]  p_cc,
    input  logic [5:0]  p_tail,
    input  logic        p_classb,
    input  logic [3:0]  p_at,
    input  logic        p_ovr_gear,
    input  logic [1:0]  p_gear,
    input  logic [4:0]  p_kp,
    // fields
    output logic        en,
    output logic [1:0]  mode,
    output logic        relock_en,
    output logic        ovr_cc,
    output logic        ovr_cf,
    output logic        ovr_cp,
    output logic        ovr_tail,
    output logic        ovr_gear,
    output logic [1:0]  gear,
    output logic [5:0]  cc,
    output logic [6:0]  cf,
    output logic [5:0]  cp,
    output logic [5:0]  tail,
    output logic        classb,
    output logic [3:0]  at,
    output logic [3:0]  p_at_lim,
    output logic [5:0]  p_tail_lim,
    output logic [4:0]  kp,
    output logic [11:0] ki_hi,
    output logic [11:0] ki_lo,
    output logic [15:0] lockwin,
    output logic        lol_mask,
    // status
    input  logic [3:0]  st_state,
    input  logic        st_lock,
    input  logic        st_lol,       // loss of lock, sets the sticky bit
    input  logic        st_fallback,
    input  logic [1:0]  st_gear,
    input  logic        st_shift,     // gear shift, sets the sticky bit
    input  logic        st_wait,
    input  logic        st_masked,
    input  logic [5:0]  st_cc,
    input  logic [6:0]  st_cf,
    input  logic [5:0]  st_cp,
    input  logic [5:0]  st_tail,
    input  logic        st_classb,
    input  logic [15:0] st_acc,
    input  logic [5:0]  st_band_b
);
    localparam logic [11:0] KI_HI_DEF   = 12'd1280;   // 0.31 fine unit a cycle
    localparam logic [11:0] KI_LO_DEF   = 12'd5;      // integral zero near BW/5
    localparam logic [15:0] LOCKWIN_DEF = 16'd256;
    localparam logic [6:0]  CF_DEF      = 7'd32;
    localparam logic [5:0]  CP_DEF      = 6'd16;
    assign p_at_lim   = (p_at >= AT_MAX) ? AT_MAX : p_at;
    assign p_tail_lim = (p_tail >= TAIL_MAX) ? TAIL_MAX : p_tail;

    logic sticky_lol, sticky_shift, clear_lol, clear_shift;
    assign clear_lol   = we && addr == 4'd11 && wdata[5];
    assign clear_shift = we && addr == 4'd11 && wdata[9];

    always_ff @(posedge clk) begin
        if (load) begin
            en <= p_en;  mode <= p_mode;  relock_en <= 1'b1;
            ovr_cc <= 1'b0;  ovr_cf <= 1'b0;  ovr_cp <= 1'b0;  ovr_tail <= 1'b0;
            ovr_gear <= p_ovr_gear;  gear <= p_gear;
            cc <= p_cc;  cf <= CF_DEF;  cp <= CP_DEF;  tail <= p_tail_lim;  classb <= p_classb;
            at <= p_at_lim;  kp <= p_kp;  ki_hi <= KI_HI_DEF;  ki_lo <= KI_LO_DEF;
            lockwin <= LOCKWIN_DEF;  lol_mask <= 1'b0;
            sticky_lol <= 1'b0;  sticky_shift <= 1'b0;
        end else begin
            if (we) begin
                case (addr)
                    4'd0: begin
                        en <= wdata[0];  mode <= wdata[2:1];  relock_en <= wdata[3];
                        ovr_cc <= wdata[4];  ovr_cf <= wdata[5];  ovr_cp <= wdata[6];
                        ovr_tail <= wdata[7];  ovr_gear <= wdata[8];  gear <= wdata[10:9];
                    end
                    4'd1:  cc <= wdata[5:0];
                    4'd2:  cf <= (wdata[6:0] > 7'd64) ? 7'd64 : wdata[6:0];
                    4'd3:  cp <= (wdata[5:0] > 6'd32) ? 6'd32 : wdata[5:0];
                    4'd4:  begin
                        tail   <= (wdata[5:0] >= TAIL_MAX) ? TAIL_MAX : wdata[5:0];
                        classb <= wdata[8];
                    end
                    4'd5:  at <= (wdata[3:0] >= AT_MAX) ? AT_MAX : wdata[3:0];
                    4'd6:  kp <= wdata[4:0];
                    4'd7:  ki_hi <= wdata[11:0];
                    4'd8:  ki_lo <= wdata[11:0];
                    4'd9:  lockwin <= wdata;
                    4'd10: lol_mask <= wdata[0];
                    default: ;
                endcase
            end
            // an event wins over a clear in the same cycle
            sticky_lol   <= st_lol   | (sticky_lol   & ~clear_lol);
            sticky_shift <= st_shift | (sticky_shift & ~clear_shift);
        end
    end

    always_comb begin
        case (addr)
            4'd0:  rdata = {5'd0, gear, ovr_gear, ovr_tail, ovr_cp, ovr_cf, ovr_cc,
                            relock_en, mode, en};
            4'd1:  rdata = {10'd0, cc};
            4'd2:  rdata = {9'd0, cf};
            4'd3:  rdata = {10'd0, cp};
            4'd4:  rdata = {7'd0, classb, 2'd0, tail};
            4'd5:  rdata = {12'd0, at};
            4'd6:  rdata = {11'd0, kp};
            4'd7:  rdata = {4'd0, ki_hi};
            4'd8:  rdata = {4'd0, ki_lo};
            4'd9:  rdata = lockwin;
            4'd10: rdata = {15'd0, lol_mask};
            4'd11: rdata = {4'd0, st_masked, st_wait, sticky_shift, st_gear, st_fallback,
                            sticky_lol, st_lock, st_state};
            4'd12: rdata = {3'd0, st_cf, st_cc};
            4'd13: rdata = {3'd0, st_classb, st_tail, st_cp};
            4'd14: rdata = st_acc;
            4'd15: rdata = {10'd0, st_band_b};
            default: rdata = 16'd0;
        endcase
    end
endmodule
