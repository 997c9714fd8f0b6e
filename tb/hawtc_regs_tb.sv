`timescale 1ns / 1ps
module hawtc_regs_tb;
    logic clk = 1'b0, load = 1'b1, we = 1'b0;
    logic [3:0] addr = 4'd0, p_at = 4'd15;
    logic [5:0] p_tail = 6'd0;
    logic [15:0] wdata = 16'd0;
    int checks = 0, fails = 0;

    always #5 clk = ~clk;

    // the default limits, and lower ones
    localparam int N = 2;
    localparam int AT_LIMIT[N]   = '{8, 6};
    localparam int TAIL_LIMIT[N] = '{63, 50};
    logic [15:0] rdata[N];
    logic [3:0]  at[N], p_at_lim[N];
    logic [5:0]  tail[N], p_tail_lim[N];

    hawtc_regs dut_default (
        .clk(clk), .load(load), .addr(addr), .wdata(wdata), .we(we), .rdata(rdata[0]),
        .p_en(1'b1), .p_mode(2'd0), .p_cc(6'd31), .p_tail(p_tail), .p_classb(1'b0),
        .p_at(p_at), .p_ovr_gear(1'b0), .p_gear(2'd0), .p_kp(5'd1),
        .en(), .mode(), .relock_en(), .ovr_cc(), .ovr_cf(), .ovr_cp(), .ovr_tail(),
        .ovr_gear(), .gear(), .cc(), .cf(), .cp(), .tail(tail[0]), .classb(), .at(at[0]),
        .p_at_lim(p_at_lim[0]), .p_tail_lim(p_tail_lim[0]), .kp(), .ki_hi(), .ki_lo(),
        .lockwin(), .lol_mask(),
        .st_state(4'd0), .st_lock(1'b0), .st_lol(1'b0), .st_fallback(1'b0),
        .st_gear(2'd0), .st_shift(1'b0), .st_wait(1'b0), .st_masked(1'b0), .st_cc(6'd0),
        .st_cf(7'd0), .st_cp(6'd0), .st_tail(6'd0), .st_classb(1'b0), .st_acc(16'd0),
        .st_band_b(6'd0));

    hawtc_regs #(.AT_MAX(4'(AT_LIMIT[1])), .TAIL_MAX(6'(TAIL_LIMIT[1]))) dut_low (
        .clk(clk), .load(load), .addr(addr), .wdata(wdata), .we(we), .rdata(rdata[1]),
        .p_en(1'b1), .p_mode(2'd0), .p_cc(6'd31), .p_tail(p_tail), .p_classb(1'b0),
        .p_at(p_at), .p_ovr_gear(1'b0), .p_gear(2'd0), .p_kp(5'd1),
        .en(), .mode(), .relock_en(), .ovr_cc(), .ovr_cf(), .ovr_cp(), .ovr_tail(),
        .ovr_gear(), .gear(), .cc(), .cf(), .cp(), .tail(tail[1]), .classb(), .at(at[1]),
        .p_at_lim(p_at_lim[1]), .p_tail_lim(p_tail_lim[1]), .kp(), .ki_hi(), .ki_lo(),
        .lockwin(), .lol_mask(),
        .st_state(4'd0), .st_lock(1'b0), .st_lol(1'b0), .st_fallback(1'b0),
        .st_gear(2'd0), .st_shift(1'b0), .st_wait(1'b0), .st_masked(1'b0), .st_cc(6'd0),
        .st_cf(7'd0), .st_cp(6'd0), .st_tail(6'd0), .st_classb(1'b0), .st_acc(16'd0),
        .st_band_b(6'd0));

    task automatic check(input int got, input int want, input string what);
        checks++;
        if (got != want) begin
            fails++;
            $display("hawtc_regs_tb: FAIL %s: %0d, want %0d", what, got, want);
        end
    endtask

    function automatic int held(input int k, input int limit);
        return (k > limit) ? limit : k;
    endfunction

    initial begin
        // presets, in reset
        for (int k = 0; k < 64; k++) begin
            p_at = 4'(k % 16);
            p_tail = 6'(k);
            @(posedge clk); #1;
            for (int i = 0; i < N; i++) begin
                check(int'(p_at_lim[i]), held(k % 16, AT_LIMIT[i]), $sformatf("%0d: AT preset", i));
                check(int'(at[i]), held(k % 16, AT_LIMIT[i]), $sformatf("%0d: AT register", i));
                check(int'(p_tail_lim[i]), held(k, TAIL_LIMIT[i]), $sformatf("%0d: TAIL preset", i));
                check(int'(tail[i]), held(k, TAIL_LIMIT[i]), $sformatf("%0d: TAIL register", i));
            end
        end
        load = 1'b0;
        // bus writes, running
        for (int k = 0; k < 16; k++) begin
            addr = 4'd5; wdata = 16'(k); we = 1'b1;
            @(posedge clk); #1;
            we = 1'b0;
            for (int i = 0; i < N; i++) begin
                check(int'(at[i]), held(k, AT_LIMIT[i]), $sformatf("%0d: written AT", i));
                check(int'(rdata[i][3:0]), held(k, AT_LIMIT[i]), $sformatf("%0d: read-back AT", i));
            end
        end
        for (int k = 0; k < 64; k++) begin
            addr = 4'd4; wdata = 16'(k) | 16'h100; we = 1'b1;
            @(posedge clk); #1;
            we = 1'b0;
            for (int i = 0; i < N; i++) begin
                check(int'(tail[i]), held(k, TAIL_LIMIT[i]), $sformatf("%0d: written TAIL", i));
                check(int'(rdata[i][5:0]), held(k, TAIL_LIMIT[i]),
                      $sformatf("%0d: read-back TAIL", i));
                check(int'(rdata[i][8]), 1, $sformatf("%0d: read-back CLASSB", i));
            end
        end
        if (fails == 0) $display("hawtc_regs_tb: PASS %0d checks", checks);
        else $display("hawtc_regs_tb: FAIL %0d of %0d checks", fails, checks);
        $finish;
    end
endmodule
