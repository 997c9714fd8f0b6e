// hawtc_regs: HAWTC register file on the register bus, synchronous to REF.
// HAWTC architecture, section Logic (registers) and design review R12 (relock enable).
//
// Bus: ADDR[3:0], WDATA[15:0], WE (write at the REF edge), RDATA[15:0] (combinational
// read of the addressed register). While load = 1 (the logic in reset) every register
// takes its preset instead of a bus write: this is how the reset defaults reach it. The
// first REF edge after ARSTN rises still loads, so a write needs RSTN = 1 before its edge.
//
// Map (bits not listed read 0 and ignore writes):
//  0 CTRL    [0] EN (bias and tank regulator on)  [2:1] MODE: 0 auto, 1 force class-B,
//            2 force class-C, 3 open loop (codes held)  [3] RELOCK_EN  [4] OVR_CC
//            [5] OVR_CF  [6] OVR_CP  [7] OVR_TAIL  [8] OVR_GEAR  [10:9] GEAR
//            (0 high, 1 low, 2 step)
//  1 CC      [5:0] coarse band (binary)
//  2 CF      [6:0] fine units on, 0..64, used with OVR_CF
//  3 CP      [5:0] proportional units on, 0..32, used with OVR_CP
//  4 TAIL    [5:0] tail code  [8] CLASSB (class in auto and open-loop modes)
//  5 AT      [3:0] amplitude target, 0.50 + 0.05 AT V differential peak, at most AT_MAX:
//            a larger write or preset is held at AT_MAX (second review of the plan, S4)
//  6 KP      [4:0] low-gear proportional units
//  7 KI_HI   [11:0] high-gear integral step, in 1/4096 of a fine unit a cycle
//  8 KI_LO   [11:0] low- and step-gear integral step, same unit
//  9 LOCKWIN [15:0] lock window in REF cycles
// 10 LOLMASK [0] mask loss of lock
// 11 STATUS  read: [3:0] state [4] lock [5] sticky loss of lock [6] fallback
//            [8:7] gear in effect [9] sticky gear shift (mask_lol seen)
//            [10] high-to-low shift waiting; write 1 to bit 5 or 9 clears it
// 12 CODES0  read: [5:0] CC [12:6] fine units on
// 13 CODES1  read: [5:0] proportional units on [11:6] TAIL [12] CLASSB
// 14 INTEG   read: [15:0] integrator, integer part [15:10] and fraction [9:0]
//            (the top 10 of its 12 fraction bits)
`timescale 1ns / 1ps
module hawtc_regs (
    input  logic        clk,        // REF
    input  logic        load,       // 1: take presets (logic in reset)
    // bus
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,
    // presets (the reset defaults)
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
    output logic [3:0]  p_at_lim,   // the AT preset held at AT_MAX, for the reset outputs
    output logic [4:0]  kp,
    output logic [11:0] ki_hi,
    output logic [11:0] ki_lo,
    output logic [15:0] lockwin,
    output logic        lol_mask,
    // status
    input  logic [3:0]  st_state,
    input  logic        st_lock,
    input  logic        st_lol,       // loss-of-lock event (sets the sticky bit)
    input  logic        st_fallback,
    input  logic [1:0]  st_gear,
    input  logic        st_shift,     // mask_lol pulse (sets the sticky bit)
    input  logic        st_wait,
    input  logic [5:0]  st_cc,
    input  logic [6:0]  st_cf,
    input  logic [5:0]  st_cp,
    input  logic [5:0]  st_tail,
    input  logic        st_classb,
    input  logic [15:0] st_acc       // integrator, 6.10
);
    localparam logic [11:0] KI_HI_DEF   = 12'd1280;  // 0.31 fine unit a cycle (R6)
    localparam logic [11:0] KI_LO_DEF   = 12'd5;     // integral zero near BW/5
    localparam logic [15:0] LOCKWIN_DEF = 16'd256;
    localparam logic [6:0]  CF_DEF      = 7'd32;     // mid fine range
    localparam logic [5:0]  CP_DEF      = 6'd16;     // centre of the proportional bank
    // Highest amplitude target the DCO may be asked for (second review of the plan, S4):
    // a tank node peaks at VCT + 1.1 A / 2 with the allowed +10 % amplitude error; VCT is
    // 1.367 V at ff_cold (bench dco_tankreg, no load), so A <= 1.06 V keeps it within
    // 1.95 V, and the worst bank device (coarse plate against its pull-up well) read
    // 1.917 V at 1.045 V in class-C at ff_cold (dco.measure): AT = 10, 1.00 V (1.10 V with
    // its error), is the highest code that keeps both within 1.95 V by that arithmetic.
    localparam logic [3:0]  AT_MAX      = 4'd10;
    assign p_at_lim = (p_at > AT_MAX) ? AT_MAX : p_at;

    logic sticky_lol, sticky_shift;

    always_ff @(posedge clk) begin
        if (load) begin
            en <= p_en;  mode <= p_mode;  relock_en <= 1'b1;
            ovr_cc <= 1'b0;  ovr_cf <= 1'b0;  ovr_cp <= 1'b0;  ovr_tail <= 1'b0;
            ovr_gear <= p_ovr_gear;  gear <= p_gear;
            cc <= p_cc;  cf <= CF_DEF;  cp <= CP_DEF;  tail <= p_tail;  classb <= p_classb;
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
                    4'd4:  begin tail <= wdata[5:0];  classb <= wdata[8]; end
                    4'd5:  at <= (wdata[3:0] > AT_MAX) ? AT_MAX : wdata[3:0];
                    4'd6:  kp <= wdata[4:0];
                    4'd7:  ki_hi <= wdata[11:0];
                    4'd8:  ki_lo <= wdata[11:0];
                    4'd9:  lockwin <= wdata;
                    4'd10: lol_mask <= wdata[0];
                    default: ;
                endcase
            end
            // A new event wins over a clear in the same cycle.
            sticky_lol   <= st_lol   | (sticky_lol   & ~(we && addr == 4'd11 && wdata[5]));
            sticky_shift <= st_shift | (sticky_shift & ~(we && addr == 4'd11 && wdata[9]));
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
            4'd11: rdata = {5'd0, st_wait, sticky_shift, st_gear, st_fallback, sticky_lol,
                            st_lock, st_state};
            4'd12: rdata = {3'd0, st_cf, st_cc};
            4'd13: rdata = {3'd0, st_classb, st_tail, st_cp};
            4'd14: rdata = st_acc;
            default: rdata = 16'd0;
        endcase
    end
endmodule
