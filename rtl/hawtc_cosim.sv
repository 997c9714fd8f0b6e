`timescale 1ns / 1ps
module hawtc_cosim (
    // d_cosim lists both vectors msb first, so its first node is the top bit
    input  logic [47:0]  in_vec,
    output logic [116:0] out_vec
);
    logic [5:0]  cc, tail;
    logic [63:0] cf;
    logic [31:0] cp;
    logic [3:0]  at;
    logic        classb, rstn, en, lock, fallback;
    logic [15:0] rdata;
    logic [1:0]  mode;

    // closed loop in the preset's class, or open loop with the codes held
    assign mode = in_vec[47] ? (in_vec[35] ? 2'd1 : 2'd2) : 2'd3;

    hawtc_ctrl u_ctrl (
        .REF(in_vec[0]), .ARSTN(in_vec[1]), .PD(in_vec[2]), .AHI(in_vec[3]), .FB(in_vec[4]),
        .ADDR(4'd0), .WDATA(16'd0), .WE(1'b0), .RDATA(rdata),
        .P_EN(1'b1), .P_MODE(mode), .P_LOOP(1'b1),
        .P_CC(in_vec[10:5]), .P_CFI(in_vec[16:11]), .P_CFF(in_vec[28:17]),
        .P_TAIL(in_vec[34:29]), .P_CLASSB(in_vec[35]), .P_AT(in_vec[39:36]),
        .P_OVR_GEAR(1'b1), .P_GEAR(in_vec[41:40]), .P_KP(in_vec[46:42]),
        .CC(cc), .CF(cf), .CP(cp), .TAIL(tail), .CLASSB(classb), .AT(at),
        .RSTN(rstn), .EN(en), .LOCK(lock), .FALLBACK(fallback)
    );

    assign out_vec = {fallback, lock, en, rstn, at, classb, tail, cp, cf, cc};

    logic unused;
    assign unused = ^rdata;
endmodule
