`timescale 1ps / 1ps
module hawtc_ctrl_bench (
    input  logic        ARSTN,
    input  logic        PD_NEXT,
    input  logic        AHI_NEXT,
    input  logic        FB_GO,
    input  logic [1:0]  FB_COUNT,
    input  logic [13:0] FB_AT0,
    input  logic [13:0] FB_AT1,
    input  logic [3:0]  ADDR,
    input  logic [15:0] WDATA,
    input  logic        WE,
    input  logic        P_EN,
    input  logic [1:0]  P_MODE,
    input  logic        P_LOOP,
    input  logic [5:0]  P_CC,
    input  logic [5:0]  P_CFI,
    input  logic [11:0] P_CFF,
    input  logic [5:0]  P_TAIL,
    input  logic        P_CLASSB,
    input  logic [3:0]  P_AT,
    input  logic        P_OVR_GEAR,
    input  logic [1:0]  P_GEAR,
    input  logic [4:0]  P_KP,
    output logic [79:0] VIEW
);
    localparam int PERIOD = 10000;
    localparam int FB_HIGH = 5000;

    logic REF = 1'b0, PD = 1'b0, AHI = 1'b0, FB = 1'b0;

    // ref, rising at k x 10 ns
    initial forever begin
        #(PERIOD / 2) REF = 1'b0;
        #(PERIOD / 2) REF = 1'b1;
    end

    // pd and ahi as the retiming flops give them
    always @(negedge REF) begin
        PD  <= PD_NEXT;
        AHI <= AHI_NEXT;
    end

    // fb rises at the times the plant gives, in ps after each toggle of FB_GO
    always @(FB_GO) begin
        if (FB_COUNT != 2'd0) begin
            FB <= #(FB_AT0) 1'b1;
            FB <= #(FB_AT0 + FB_HIGH) 1'b0;
        end
        if (FB_COUNT == 2'd2) begin
            FB <= #(FB_AT1) 1'b1;
            FB <= #(FB_AT1 + FB_HIGH) 1'b0;
        end
    end

    logic [63:0] cf;
    logic [31:0] cp;
    logic [15:0] rdata;
    logic [5:0]  cc, tail;
    logic [3:0]  at;
    logic        classb, rstn, en, lock, fallback;

    // parameters other than the design's own, given to the bench's build
`ifdef HAWTC_AT_MAX
    defparam dut.AT_MAX = `HAWTC_AT_MAX;
`endif
`ifdef HAWTC_TAIL_MAX
    defparam dut.TAIL_MAX = `HAWTC_TAIL_MAX;
`endif
`ifdef HAWTC_T_BIAS
    defparam dut.T_BIAS = `HAWTC_T_BIAS;
`endif
`ifdef HAWTC_T_CLASSB
    defparam dut.T_CLASSB = `HAWTC_T_CLASSB;
`endif
`ifdef HAWTC_T_CLASSC
    defparam dut.T_CLASSC = `HAWTC_T_CLASSC;
`endif

    hawtc_ctrl dut (
        .REF(REF), .ARSTN(ARSTN), .PD(PD), .AHI(AHI), .FB(FB),
        .ADDR(ADDR), .WDATA(WDATA), .WE(WE), .RDATA(rdata),
        .P_EN(P_EN), .P_MODE(P_MODE), .P_LOOP(P_LOOP), .P_CC(P_CC), .P_CFI(P_CFI),
        .P_CFF(P_CFF), .P_TAIL(P_TAIL), .P_CLASSB(P_CLASSB), .P_AT(P_AT),
        .P_OVR_GEAR(P_OVR_GEAR), .P_GEAR(P_GEAR), .P_KP(P_KP),
        .CC(cc), .CF(cf), .CP(cp), .TAIL(tail), .CLASSB(classb), .AT(at), .RSTN(rstn),
        .EN(en), .LOCK(lock), .FALLBACK(fallback)
    );

    // units on and thermometer checks
    logic [6:0] cf_units;
    logic [5:0] cp_units;
    logic       cf_therm, cp_therm;
    always_comb begin
        cf_units = '0;
        cp_units = '0;
        for (int i = 0; i < 64; i++) cf_units = cf_units + 7'(cf[i]);
        for (int i = 0; i < 32; i++) cp_units = cp_units + 6'(cp[i]);
    end
    assign cf_therm = cf == ~(64'hFFFF_FFFF_FFFF_FFFF << cf_units);
    assign cp_therm = cp == ~(32'hFFFF_FFFF << cp_units);

    // probes beside the ports
    logic        lol;
    logic [17:0] acc;
    assign lol = dut.lol;
    assign acc = dut.lf_acc;

    assign VIEW = {9'd0, acc, lol, cp_therm, cf_therm, rdata, fallback, lock, en, rstn, at,
                   classb, tail, cp_units, cf_units, cc};
endmodule
