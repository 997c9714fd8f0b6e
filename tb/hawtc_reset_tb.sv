`timescale 1ns / 1ps
module hawtc_reset_tb;
    logic        REF = 1'b0, ARSTN = 1'b1, PD = 1'b0, AHI = 1'b0, FB = 1'b0, WE = 1'b0;
    logic [3:0]  ADDR = 4'd0;
    logic [15:0] WDATA = 16'd0, RDATA;
    logic        p_loop = 1'b0;
    logic [1:0]  p_mode = 2'd0, p_gear = 2'd0;
    logic [5:0]  CC, TAIL;
    logic [63:0] CF;
    logic [31:0] CP;
    logic [3:0]  AT;
    logic        CLASSB, RSTN, EN, LOCK, FALLBACK;

    hawtc_ctrl dut (
        .REF(REF), .ARSTN(ARSTN), .PD(PD), .AHI(AHI), .FB(FB), .ADDR(ADDR), .WDATA(WDATA),
        .WE(WE), .RDATA(RDATA),
        .P_EN(1'b1), .P_MODE(p_mode), .P_LOOP(p_loop), .P_CC(6'd31), .P_CFI(6'd32),
        .P_CFF(12'h800), .P_TAIL(6'd32), .P_CLASSB(1'b1), .P_AT(4'd8), .P_OVR_GEAR(1'b0),
        .P_GEAR(p_gear), .P_KP(5'd1),
        .CC(CC), .CF(CF), .CP(CP), .TAIL(TAIL), .CLASSB(CLASSB), .AT(AT), .RSTN(RSTN),
        .EN(EN), .LOCK(LOCK), .FALLBACK(FALLBACK)
    );

    always #5 REF = ~REF;

    // fixed-seed stimulus
    logic [31:0] rng = 32'h1BAD_5EED;
    function automatic logic [31:0] next(input logic [31:0] x);
        x = x ^ (x << 13);
        x = x ^ (x >> 17);
        return x ^ (x << 5);
    endfunction

    // fb near 100 MHz, its phase wandering against REF
    initial forever begin
        #(4.7 + 0.1 * (rng % 7));
        FB = ~FB;
    end

    logic in_reset = 1'b0;
    always @(negedge REF) begin
        rng   = next(rng);
        PD    = rng[3];
        AHI   = rng[9];
        WE    = rng[14] & rng[15];
        ADDR  = rng[19:16];
        WDATA = rng[31:16];
        // keep the logic enabled most of the time
        if (ADDR == 4'd0 && rng[20]) WDATA[0] = 1'b1;
    end

    int checks = 0, fails = 0, edges_in_reset = 0;
    always @(posedge REF) begin
        #1;
        if (in_reset) begin
            checks++;
            if (!ARSTN) edges_in_reset++;
            if (^{CC, CF, CP, TAIL, CLASSB, AT, RSTN, EN, LOCK, FALLBACK, RDATA} === 1'bx) begin
                fails++;
                if (fails <= 10)
                    $display("hawtc_reset_tb: FAIL at %0t: X or Z on an output (ARSTN %b): CC %b CF %b CP %b TAIL %b CLASSB %b AT %b RSTN %b EN %b LOCK %b FALLBACK %b RDATA %b",
                             $time, ARSTN, CC, CF, CP, TAIL, CLASSB, AT, RSTN, EN, LOCK,
                             FALLBACK, RDATA);
            end
        end
    end

    task automatic reset_for(input int n);
        @(negedge REF);
        #2;
        ARSTN = 1'b0;
        in_reset = 1'b1;
        repeat (n) @(posedge REF);
        #3;
        ARSTN = 1'b1;
    endtask

    initial begin
        #1;
        reset_for(4);
        repeat (6000) @(posedge REF);
        p_loop = 1'b1;
        p_gear = 2'd1;
        p_mode = 2'd2;
        reset_for(3);
        repeat (3000) @(posedge REF);
        p_mode = 2'd3;
        reset_for(2);
        repeat (1000) @(posedge REF);
        if (fails == 0 && edges_in_reset >= 9)
            $display("hawtc_reset_tb: PASS %0d checks", checks);
        else
            $display("hawtc_reset_tb: FAIL %0d of %0d checks", fails, checks);
        $finish;
    end
endmodule
