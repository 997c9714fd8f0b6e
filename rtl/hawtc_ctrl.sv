// hawtc_ctrl: top of the HAWTC logic on REF (100 MHz). HAWTC architecture, section Logic.
//
// This issue wires the register file (hawtc_regs) and the loop filter (hawtc_lf) and
// drives every output of the plan; the sequencer, band count, amplitude control and
// lock detector come with the next issue. Until then: CC, TAIL, AT and CLASSB come from
// their registers (CLASSB forced by MODE 1 or 2), CF and CP from the filter or their
// overrides, LOCK = 0 and FALLBACK = 0; the gear follows GEAR when OVR_GEAR = 1 and is
// the high gear otherwise.
//
// Reset and presets. ARSTN = 0 clears run_q at once; while run_q = 0 every output shows
// its preset (combinational from the P_* inputs, so the codes are right from t = 0),
// RSTN = 0, and every REF edge loads the presets into the registers and the filter.
// The first REF rising edge after ARSTN rises sets run_q: RSTN rises (the divide-by-16
// restarts from it) and the outputs pass to the registers, which hold the same presets.
// PD taken at the next edge is discarded (it was sampled while FB was in reset); the
// filter acts on PD from the edge after that (pdok_q). EN (design review R12) is the
// EN register, preset by P_EN, so the bias and tank regulator can run from t = 0.
//
// Rules the blocks of the next issue must keep (second review of the plan, S1 to S3):
// - hawtc_lock and hawtc_bandcnt (S1): the FB count is Gray-coded in FB's domain and
//   captured on REF's FALLING edge, half a REF period from the locked FB edge, for both
//   the cycle-slip test and band counting; a REF-rising capture reads 255 or 257 in lock.
// - hawtc_seq (S2): every entry into ACQUIRE restarts the divide-by-16 and recentres the
//   integrator after a band step; in ACQUIRE the integrator clamps at its rail, and a
//   band is stepped only after it has stayed at the rail for a set time.
// - hawtc_bandcnt (S3): all three BAND-check decisions are taken with CF offset by half a
//   band, like the search's seventh, so the check picks the nearest band.
//
// PD and AHI arrive retimed on REF's falling edge (HAWTC block interfaces, Levels):
// they are taken directly at the rising edge. FB will clock only the band count,
// behind a synchroniser.
`timescale 1ns / 1ps
module hawtc_ctrl (
    input  logic        REF,
    input  logic        ARSTN,
    input  logic        PD,
    input  logic        AHI,
    input  logic        FB,
    // register bus, synchronous to REF
    input  logic [3:0]  ADDR,
    input  logic [15:0] WDATA,
    input  logic        WE,
    output logic [15:0] RDATA,
    // presets, loaded into registers and state while in reset
    input  logic        P_EN,
    input  logic [5:0]  P_CC,
    input  logic [5:0]  P_CFI,      // integrator integer part = fine units on
    input  logic [11:0] P_CFF,      // integrator fraction
    input  logic [5:0]  P_TAIL,
    input  logic        P_CLASSB,
    input  logic [3:0]  P_AT,
    input  logic        P_OVR_GEAR,
    input  logic [1:0]  P_GEAR,     // 0 high, 1 low, 2 step
    input  logic [4:0]  P_KP,
    input  logic        P_CLOSED,   // 0: open loop (MODE 3), codes held
    // to the analogue blocks
    output logic [5:0]  CC,
    output logic [63:0] CF,
    output logic [31:0] CP,
    output logic [5:0]  TAIL,
    output logic        CLASSB,
    output logic [3:0]  AT,
    output logic        RSTN,
    output logic        EN,
    output logic        LOCK,
    output logic        FALLBACK
);
    localparam logic [1:0] MODE_AUTO   = 2'd0;
    localparam logic [1:0] MODE_FORCEB = 2'd1;
    localparam logic [1:0] MODE_FORCEC = 2'd2;
    localparam logic [1:0] MODE_OPEN   = 2'd3;

    function automatic logic [63:0] therm64(input logic [6:0] n);
        for (int k = 0; k < 64; k++) therm64[k] = (7'(k) < n);
    endfunction
    function automatic logic [31:0] therm32(input logic [5:0] n);
        for (int k = 0; k < 32; k++) therm32[k] = (6'(k) < n);
    endfunction

    // ---- reset release and PD hold-off ----
    logic run_q, pdok_q, load, act;
    always_ff @(posedge REF or negedge ARSTN) begin
        if (!ARSTN) begin
            run_q  <= 1'b0;
            pdok_q <= 1'b0;
        end else begin
            run_q  <= 1'b1;
            pdok_q <= run_q;
        end
    end
    assign load = !run_q;

    // ---- registers ----
    logic        r_en, r_relock_en, r_ovr_cc, r_ovr_cf, r_ovr_cp, r_ovr_tail, r_ovr_gear;
    logic        r_classb, r_lol_mask;
    logic [1:0]  r_mode, r_gear;
    logic [5:0]  r_cc, r_cp, r_tail;
    logic [6:0]  r_cf;
    logic [3:0]  r_at;
    logic [3:0]  p_at_lim;
    logic [4:0]  r_kp;
    logic [11:0] r_ki_hi, r_ki_lo;
    logic [15:0] r_lockwin;

    // ---- filter ----
    logic [6:0]  lf_cf_d, lf_cf_q;
    logic [5:0]  lf_cp_d, lf_cp_q;
    logic [17:0] lf_acc;
    logic [1:0]  lf_gear;
    logic        lf_wait, lf_mask_lol;

    assign act = run_q && pdok_q && (r_mode != MODE_OPEN);

    hawtc_regs u_regs (
        .clk(REF), .load(load),
        .addr(ADDR), .wdata(WDATA), .we(WE), .rdata(RDATA),
        .p_en(P_EN), .p_mode(P_CLOSED ? (P_CLASSB ? MODE_FORCEB : MODE_FORCEC) : MODE_OPEN),
        .p_cc(P_CC), .p_tail(P_TAIL), .p_classb(P_CLASSB), .p_at(P_AT),
        .p_ovr_gear(P_OVR_GEAR), .p_gear(P_GEAR), .p_kp(P_KP),
        .en(r_en), .mode(r_mode), .relock_en(r_relock_en), .ovr_cc(r_ovr_cc),
        .ovr_cf(r_ovr_cf), .ovr_cp(r_ovr_cp), .ovr_tail(r_ovr_tail), .ovr_gear(r_ovr_gear),
        .gear(r_gear), .cc(r_cc), .cf(r_cf), .cp(r_cp), .tail(r_tail), .classb(r_classb),
        .at(r_at), .p_at_lim(p_at_lim), .kp(r_kp), .ki_hi(r_ki_hi), .ki_lo(r_ki_lo), .lockwin(r_lockwin),
        .lol_mask(r_lol_mask),
        .st_state(4'd0), .st_lock(1'b0), .st_lol(1'b0), .st_fallback(1'b0),
        .st_gear(lf_gear), .st_shift(lf_mask_lol), .st_wait(lf_wait),
        .st_cc(CC), .st_cf(lf_cf_q), .st_cp(lf_cp_q), .st_tail(TAIL), .st_classb(CLASSB),
        .st_acc(lf_acc[17:2])
    );

    hawtc_lf u_lf (
        .clk(REF), .load(load), .act(act), .pd(PD),
        .gear_req(r_ovr_gear ? r_gear : 2'd0),
        .kp(r_kp), .ki_hi(r_ki_hi), .ki_lo(r_ki_lo),
        .p_int(P_CFI), .p_frac(P_CFF), .p_gear(P_GEAR),
        .cf_d(lf_cf_d), .cp_d(lf_cp_d), .cf_q(lf_cf_q), .cp_q(lf_cp_q), .acc_q(lf_acc),
        .gear_q(lf_gear), .shift_wait(lf_wait), .mask_lol(lf_mask_lol)
    );

    // ---- fine and proportional banks: thermometer codes registered at the REF edge ----
    logic [63:0] cf_q;
    logic [31:0] cp_q;
    always_ff @(posedge REF) begin
        if (load) begin
            cf_q <= therm64({1'b0, P_CFI});
            cp_q <= therm32(6'd16);
        end else begin
            cf_q <= therm64(r_ovr_cf ? r_cf : lf_cf_d);
            cp_q <= therm32(r_ovr_cp ? r_cp : lf_cp_d);
        end
    end

    // ---- outputs: presets in reset, registers after the release ----
    logic classb_r;
    always_comb begin
        case (r_mode)
            MODE_FORCEB: classb_r = 1'b1;
            MODE_FORCEC: classb_r = 1'b0;
            MODE_AUTO:   classb_r = r_classb;
            default:     classb_r = r_classb;     // MODE_OPEN
        endcase
    end
    assign CC       = run_q ? r_cc     : P_CC;
    assign CF       = run_q ? cf_q     : therm64({1'b0, P_CFI});
    assign CP       = run_q ? cp_q     : therm32(6'd16);
    assign TAIL     = run_q ? r_tail   : P_TAIL;
    assign CLASSB   = run_q ? classb_r : P_CLASSB;
    assign AT       = run_q ? r_at     : p_at_lim;
    assign EN       = run_q ? r_en     : P_EN;
    assign RSTN     = run_q;
    assign LOCK     = 1'b0;
    assign FALLBACK = 1'b0;

    // Inputs and fields for the sequencer, band count, amplitude control and lock
    // detector of the next issue.
    logic unused;
    assign unused = ^{AHI, FB, r_relock_en, r_ovr_cc, r_ovr_tail, r_lol_mask, r_lockwin,
                      lf_acc[1:0]};
endmodule
