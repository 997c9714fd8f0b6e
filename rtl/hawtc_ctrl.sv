`timescale 1ns / 1ps
module hawtc_ctrl #(
    parameter logic [3:0] AT_MAX   = 4'd8,
    parameter logic [5:0] TAIL_MAX = 6'd63,
    // sequencer times in REF cycles, the same as hawtc_seq's own
    parameter int         T_BIAS   = 200,
    parameter int         T_CLASSB = 200,
    parameter int         T_CLASSC = 200
) (
    input  logic        REF,
    input  logic        ARSTN,
    input  logic        PD,
    input  logic        AHI,
    input  logic        FB,
    // register bus
    input  logic [3:0]  ADDR,
    input  logic [15:0] WDATA,
    input  logic        WE,
    output logic [15:0] RDATA,
    // presets, taken while ARSTN is low
    input  logic        P_EN,
    input  logic [1:0]  P_MODE,
    input  logic        P_LOOP,     // 1: start in the closed loop, 0: from RESET
    input  logic [5:0]  P_CC,
    input  logic [5:0]  P_CFI,
    input  logic [11:0] P_CFF,
    input  logic [5:0]  P_TAIL,
    input  logic        P_CLASSB,
    input  logic [3:0]  P_AT,
    input  logic        P_OVR_GEAR,
    input  logic [1:0]  P_GEAR,
    input  logic [4:0]  P_KP,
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
    localparam logic [1:0] MODE_OPEN = 2'd3;
    localparam logic [3:0] ACQUIRE   = 4'd7;
    localparam logic [3:0] LOCKED    = 4'd8;

    function automatic logic [63:0] therm64(input logic [6:0] n);
        for (int k = 0; k < 64; k++) therm64[k] = (7'(k) < n);
    endfunction
    function automatic logic [31:0] therm32(input logic [5:0] n);
        for (int k = 0; k < 32; k++) therm32[k] = (6'(k) < n);
    endfunction

    // release and pd hold-off
    // the pd taken one edge after a release of RSTN was sampled while FB was held,
    // so the filter acts from the edge after that
    logic run_q, pdok_q, load, act, freeze;
    always_ff @(posedge REF or negedge ARSTN) begin
        if (!ARSTN) begin
            run_q  <= 1'b0;
            pdok_q <= 1'b0;
        end else begin
            run_q  <= 1'b1;
            pdok_q <= RSTN;
        end
    end
    assign load = !run_q;

    // registers
    logic        r_en, r_relock_en, r_ovr_cc, r_ovr_cf, r_ovr_cp, r_ovr_tail, r_ovr_gear;
    logic        r_classb, r_lol_mask;
    logic [1:0]  r_mode, r_gear;
    logic [5:0]  r_cc, r_cp, r_tail;
    logic [6:0]  r_cf;
    logic [3:0]  r_at, p_at_lim;
    logic [5:0]  p_tail_lim;
    logic [4:0]  r_kp;
    logic [11:0] r_ki_hi, r_ki_lo;
    logic [15:0] r_lockwin;

    // filter
    logic [6:0]  lf_cf_d, lf_cf_q;
    logic [5:0]  lf_cp_d, lf_cp_q;
    logic [17:0] lf_acc;
    logic [1:0]  lf_gear, lf_gear_req;
    logic        lf_wait, lf_mask_lol, lf_load;

    // sequencer and its blocks
    logic [3:0]  seq_state;
    logic [5:0]  seq_cc, seq_tail, seq_band_b, cnt_base, cnt_cc, cnt_band;
    logic [6:0]  cnt_cf;
    logic        seq_classb, seq_at_zero, seq_rstn, seq_en, seq_centre, seq_gear_low;
    logic        seq_fallback, cnt_start, cnt_check, cnt_busy, cnt_done, cnt_rstn;
    logic        aac_start, aac_busy, aac_up, aac_down, aac_done, aac_fail;
    logic        lock_q, lol, lol_masked, loop, sub_load, fast, slow, pd_loop;
    logic        cnt_stopped, lock_stopped, stopped;
    logic [9:0]  fb_count;
    logic [1:0]  lf_p_gear;

    assign freeze   = r_mode == MODE_OPEN;
    assign loop     = seq_state == ACQUIRE || seq_state == LOCKED;
    assign act      = RSTN && pdok_q && loop && !freeze;
    assign sub_load = load || !r_en;

    // one fb counter serves the band count and the lock tests
    hawtc_fbcnt #(.W(10)) u_fbcnt (.fb(FB), .ref_clk(REF), .arstn(ARSTN), .count(fb_count));

    hawtc_regs #(.AT_MAX(AT_MAX), .TAIL_MAX(TAIL_MAX)) u_regs (
        .clk(REF), .load(load),
        .addr(ADDR), .wdata(WDATA), .we(WE), .rdata(RDATA),
        .p_en(P_EN), .p_mode(P_MODE), .p_cc(P_CC), .p_tail(P_TAIL), .p_classb(P_CLASSB),
        .p_at(P_AT), .p_ovr_gear(P_OVR_GEAR), .p_gear(P_GEAR), .p_kp(P_KP),
        .en(r_en), .mode(r_mode), .relock_en(r_relock_en), .ovr_cc(r_ovr_cc),
        .ovr_cf(r_ovr_cf), .ovr_cp(r_ovr_cp), .ovr_tail(r_ovr_tail), .ovr_gear(r_ovr_gear),
        .gear(r_gear), .cc(r_cc), .cf(r_cf), .cp(r_cp), .tail(r_tail), .classb(r_classb),
        .at(r_at), .p_at_lim(p_at_lim), .p_tail_lim(p_tail_lim), .kp(r_kp),
        .ki_hi(r_ki_hi), .ki_lo(r_ki_lo), .lockwin(r_lockwin), .lol_mask(r_lol_mask),
        .st_state(seq_state), .st_lock(LOCK), .st_lol(lol), .st_fallback(FALLBACK),
        .st_gear(lf_gear), .st_shift(lf_mask_lol), .st_wait(lf_wait), .st_masked(lol_masked),
        .st_cc(CC), .st_cf(lf_cf_q), .st_cp(lf_cp_q), .st_tail(TAIL), .st_classb(CLASSB),
        .st_acc(lf_acc[17:2]), .st_band_b(seq_band_b)
    );

    hawtc_seq #(.T_BIAS(T_BIAS), .T_CLASSB(T_CLASSB), .T_CLASSC(T_CLASSC)) u_seq (
        .clk(REF), .load(load), .freeze(freeze),
        .p_loop(P_LOOP), .p_gear(P_GEAR), .p_cc(P_CC), .p_tail(p_tail_lim),
        .p_classb(P_CLASSB),
        .en(r_en), .mode(r_mode), .relock_en(r_relock_en), .ahi(AHI), .act(act),
        .integer_part(lf_acc[17:12]), .fast(fast), .slow(slow), .lock(lock_q), .lol(lol),
        .stopped(stopped),
        .cnt_start(cnt_start), .cnt_check(cnt_check), .cnt_base(cnt_base),
        .cnt_busy(cnt_busy), .cnt_done(cnt_done), .cnt_cc(cnt_cc), .cnt_band(cnt_band),
        .aac_start(aac_start), .aac_up(aac_up), .aac_down(aac_down), .aac_done(aac_done),
        .aac_fail(aac_fail),
        .state(seq_state), .cc(seq_cc), .tail(seq_tail), .classb(seq_classb),
        .at_zero(seq_at_zero), .rstn_req(seq_rstn), .en_on(seq_en), .centre(seq_centre),
        .gear_low(seq_gear_low), .fallback(seq_fallback), .band_b(seq_band_b)
    );

    hawtc_bandcnt u_bandcnt (
        .clk(REF), .load(sub_load), .freeze(freeze), .count(fb_count), .rstn(RSTN),
        .pd(PD), .start(cnt_start), .check(cnt_check), .base(cnt_base),
        .busy(cnt_busy), .done(cnt_done), .cc(cnt_cc), .cf(cnt_cf), .rstn_req(cnt_rstn),
        .band(cnt_band), .stopped(cnt_stopped)
    );

    hawtc_aac u_aac (
        .clk(REF), .load(sub_load), .freeze(freeze), .start(aac_start), .ahi(AHI),
        .tail(seq_tail), .busy(aac_busy), .up(aac_up), .down(aac_down), .done(aac_done),
        .fail(aac_fail)
    );

    hawtc_lock u_lock (
        .clk(REF), .load(load), .count(fb_count), .act(act), .loop(loop),
        .armed(seq_state == LOCKED && lock_q), .acquire(seq_state == ACQUIRE), .pd(PD),
        .integer_part(lf_acc[17:12]), .window(r_lockwin), .mask(r_lol_mask),
        .mask_lol(lf_mask_lol), .lock(lock_q), .lol(lol), .masked(lol_masked),
        .fast(fast), .slow(slow), .stopped(lock_stopped)
    );

    // a stop seen by the lock tests counts only while the loop still runs, since the
    // band count's own decision follows a state change
    assign stopped = (cnt_done && cnt_stopped) || (lock_stopped && loop);

    // a loop that slipped a cycle in acquire takes its sign from the fb count
    assign pd_loop = fast || (PD && !slow);

    // the sequencer recentres the filter outside the loop states
    assign lf_load     = load || seq_centre;
    assign lf_gear_req = r_ovr_gear ? r_gear : (seq_gear_low ? 2'd1 : 2'd0);
    assign lf_p_gear  = load ? P_GEAR : 2'd0;

    hawtc_lf u_lf (
        .clk(REF), .load(lf_load), .act(act), .pd(pd_loop),
        .gear_req(lf_gear_req), .kp(r_kp), .ki_hi(r_ki_hi), .ki_lo(r_ki_lo),
        .p_int(load ? P_CFI : 6'd32), .p_frac(load ? P_CFF : 12'd0), .p_gear(lf_p_gear),
        .cf_d(lf_cf_d), .cp_d(lf_cp_d), .cf_q(lf_cf_q), .cp_q(lf_cp_q), .acc_q(lf_acc),
        .gear_q(lf_gear), .shift_wait(lf_wait), .mask_lol(lf_mask_lol)
    );

    // registered outputs
    // RSTN is one flop, so a restart never glitches the divider
    logic [63:0] cf_q;
    logic [31:0] cp_q;
    logic        rstn_q;
    always_ff @(posedge REF) begin
        if (load) begin
            cf_q   <= therm64({1'b0, P_CFI});
            cp_q   <= therm32(6'd16);
            rstn_q <= P_LOOP;
        end else begin
            cf_q   <= therm64(r_ovr_cf ? r_cf : (cnt_busy ? cnt_cf : lf_cf_d));
            cp_q   <= therm32(r_ovr_cp ? r_cp : lf_cp_d);
            rstn_q <= seq_rstn && cnt_rstn;
        end
    end

    // presets in reset
    assign CC       = run_q ? (r_ovr_cc ? r_cc : seq_cc)             : P_CC;
    assign CF       = run_q ? cf_q                                  : therm64({1'b0, P_CFI});
    assign CP       = run_q ? cp_q                                  : therm32(6'd16);
    assign TAIL     = run_q ? (r_ovr_tail ? r_tail : seq_tail)       : p_tail_lim;
    assign CLASSB   = run_q ? (r_ovr_tail ? r_classb : seq_classb)   : P_CLASSB;
    assign AT       = run_q ? (seq_at_zero ? 4'd0 : r_at)            : p_at_lim;
    assign EN       = run_q ? (r_en && seq_en)                       : (P_EN && P_LOOP);
    assign RSTN     = run_q && rstn_q;
    assign LOCK     = run_q && lock_q;
    assign FALLBACK = run_q && seq_fallback;

    logic unused;
    assign unused = ^{aac_busy, lf_acc[1:0]};
endmodule
