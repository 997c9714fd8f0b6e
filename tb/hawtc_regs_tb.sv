`timescale 1ns / 1ps
module hawtc_regs_tb;
    logic clk = 1'b0, load = 1'b1, we = 1'b0;
    logic [3:0] addr = 4'd0, p_at = 4'd15;
    logic [15:0] wdata = 16'd0, rdata;
    logic [3:0] at, p_at_lim;
    int checks = 0, fails = 0;

    always #5 clk = ~clk;

    hawtc_regs dut (
        .clk(clk), .load(load), .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
        .p_en(1'b1), .p_mode(2'd0), .p_cc(6'd31), .p_tail(6'd40), .p_classb(1'b0),
        .p_at(p_at), .p_ovr_gear(1'b0), .p_gear(2'd0), .p_kp(5'd1),
        .en(), .mode(), .relock_en(), .ovr_cc(), .ovr_cf(), .ovr_cp(), .ovr_tail(),
        .ovr_gear(), .gear(), .cc(), .cf(), .cp(), .tail(), .classb(), .at(at),
        .p_at_lim(p_at_lim), .kp(), .ki_hi(), .ki_lo(), .lockwin(), .lol_mask(),
        .st_state(4'd0), .st_lock(1'b0), .st_lol(1'b0), .st_fallback(1'b0),
        .st_gear(2'd0), .st_shift(1'b0), .st_wait(1'b0), .st_masked(1'b0), .st_cc(6'd0),
        .st_cf(7'd0), .st_cp(6'd0), .st_tail(6'd0), .st_classb(1'b0), .st_acc(16'd0),
        .st_band_b(6'd0));

    task automatic check(input logic [3:0] got, input logic [3:0] want, input string what);
        checks++;
        if (got !== want) begin
            fails++;
            $display("hawtc_regs_tb: FAIL %s: %0d, want %0d", what, got, want);
        end
    endtask

    initial begin
        for (int k = 0; k < 16; k++) begin           // presets, in reset
            p_at = 4'(k);
            @(posedge clk); #1;
            check(p_at_lim, (k > 10) ? 4'd10 : 4'(k), "preset limit");
            check(at, (k > 10) ? 4'd10 : 4'(k), "preset register");
        end
        load = 1'b0;
        for (int k = 0; k < 16; k++) begin           // bus writes, running
            addr = 4'd5; wdata = 16'(k); we = 1'b1;
            @(posedge clk); #1;
            we = 1'b0;
            check(at, (k > 10) ? 4'd10 : 4'(k), "written AT");
            check(rdata[3:0], (k > 10) ? 4'd10 : 4'(k), "read-back AT");
        end
        if (fails == 0) $display("hawtc_regs_tb: PASS %0d checks", checks);
        else $display("hawtc_regs_tb: FAIL %0d of %0d checks", fails, checks);
        $finish;
    end
endmodule
