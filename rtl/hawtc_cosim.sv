// hawtc_cosim: hawtc_ctrl for d_cosim (ngspice), one input vector and one output vector.
// The interface below is fixed: the loop bench builds its deck on it (HAWTC architecture,
// Benches and the sign-off run; design review R1). The register bus is tied off and the
// presets come from in_vec.
//
// Bit order in the ngspice instance. The d_cosim shim that `ngspice vlnggen` builds maps
// the instance's list MSB first: the first node of the input list is in_vec[47] and the
// LAST is in_vec[0] (REF); the first node of the output list is out_vec[116] (FALLBACK)
// and the LAST is out_vec[0] (CC[0]). So write both lists from the highest bit down:
//     a1 [ P_CLOSED P_KP4 ... P_KP0 ... ARSTN REF ] [ FALLBACK LOCK EN RSTN ... CC1 CC0 ] m
// benches/cosim_smoke.sp checks this order.
//
// in_vec:  0 REF  1 ARSTN  2 PD  3 AHI  4 FB  5..10 P_CC[0..5]  11..16 P_CFI[0..5]
//          17..28 P_CFF[0..11]  29..34 P_TAIL[0..5]  35 P_CLASSB  36..39 P_AT[0..3]
//          40..41 P_GEAR[0..1]  42..46 P_KP[0..4]  47 P_CLOSED
// out_vec: 0..5 CC  6..69 CF  70..101 CP  102..107 TAIL  108 CLASSB  109..112 AT
//          113 RSTN  114 EN  115 LOCK  116 FALLBACK
//
// Behaviour (hawtc_ctrl, hawtc_lf):
// - ARSTN = 0: codes from the presets at once (CF thermometer with P_CFI units on, CP 16
//   units on, CC, TAIL, CLASSB, AT), RSTN = 0, EN = 1, LOCK = 0, FALLBACK = 0; registers
//   and filter state take the presets at every REF edge (integrator P_CFI + P_CFF/4096,
//   gear P_GEAR, Kp P_KP, KI_HI 1280, KI_LO 5, MODE force class-B/C by P_CLASSB when
//   P_CLOSED = 1, open loop when 0).
// - RSTN rises at the first REF rising edge after ARSTN rises; PD at the next edge is
//   discarded; the filter acts on PD from the edge after that. Codes are registered on
//   REF's rising edge (after d_cosim's delay parameter).
// - PD = 1 (DCO fast): integrator up, proportional units added. CF units on =
//   clamp(integer part + sigma-delta bit [+-2 in high gear], 0, 64); CP units on =
//   16 +- Kp in low gear, 16 +- 16 in the step gear, 16 in high gear.
// - P_GEAR 3 is not a gear: it loads the high gear.
`timescale 1ns / 1ps
module hawtc_cosim (
    input  logic [47:0]  in_vec,
    output logic [116:0] out_vec
);
    logic [5:0]  cc, tail;
    logic [63:0] cf;
    logic [31:0] cp;
    logic [3:0]  at;
    logic        classb, rstn, en, lock, fallback;
    logic [15:0] rdata;

    hawtc_ctrl u_ctrl (
        .REF(in_vec[0]), .ARSTN(in_vec[1]), .PD(in_vec[2]), .AHI(in_vec[3]), .FB(in_vec[4]),
        .ADDR(4'd0), .WDATA(16'd0), .WE(1'b0), .RDATA(rdata),
        .P_EN(1'b1), .P_CC(in_vec[10:5]), .P_CFI(in_vec[16:11]), .P_CFF(in_vec[28:17]),
        .P_TAIL(in_vec[34:29]), .P_CLASSB(in_vec[35]), .P_AT(in_vec[39:36]),
        .P_OVR_GEAR(1'b1), .P_GEAR(in_vec[41:40]), .P_KP(in_vec[46:42]),
        .P_CLOSED(in_vec[47]),
        .CC(cc), .CF(cf), .CP(cp), .TAIL(tail), .CLASSB(classb), .AT(at),
        .RSTN(rstn), .EN(en), .LOCK(lock), .FALLBACK(fallback)
    );

    assign out_vec = {fallback, lock, en, rstn, at, classb, tail, cp, cf, cc};

    logic unused;
    assign unused = ^rdata;
endmodule
