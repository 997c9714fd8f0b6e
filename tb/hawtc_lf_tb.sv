`timescale 1ns / 1ps
// the model keeps flags in int and tests them as booleans
/* verilator lint_off WIDTHTRUNC */
module hawtc_lf_tb;
    // design
    logic        REF = 1'b0, ARSTN = 1'b0, PD = 1'b0;
    logic [3:0]  ADDR = 4'd0;
    logic [15:0] WDATA = 16'd0, RDATA;
    logic        WE = 1'b0;
    logic [5:0]  P_CC = 6'd31, P_CFI = 6'd32, P_TAIL = 6'd20;
    logic [11:0] P_CFF = 12'h800;
    logic        P_CLASSB = 1'b0, P_CLOSED = 1'b1;
    logic [3:0]  P_AT = 4'd8;
    logic [1:0]  P_GEAR = 2'd0;
    logic [4:0]  P_KP = 5'd1;
    logic [5:0]  CC, TAIL;
    logic [63:0] CF;
    logic [31:0] CP;
    logic [3:0]  AT;
    logic        CLASSB, RSTN, EN, LOCK, FALLBACK;

    hawtc_ctrl dut (
        .REF, .ARSTN, .PD, .AHI(1'b0), .FB, .ADDR, .WDATA, .WE, .RDATA,
        .P_EN(1'b1), .P_MODE(P_CLOSED ? 2'd2 : 2'd3), .P_LOOP(1'b1), .P_CC, .P_CFI, .P_CFF,
        .P_TAIL, .P_CLASSB, .P_AT, .P_OVR_GEAR(1'b1), .P_GEAR, .P_KP,
        .CC, .CF, .CP, .TAIL, .CLASSB, .AT, .RSTN, .EN, .LOCK, .FALLBACK
    );

    always #5 REF = ~REF;   // 100 MHz

    // a running tank: one fb rise a ref period, halfway between ref's edges
    logic FB = 1'b0;
    initial begin
        #2.5;
        forever #5 FB = ~FB;
    end

    // reference model
    int m_run, m_pdok, m_acc, m_sd, m_lfsr, m_gear, m_pdlast, m_pdseen, m_cf, m_cp;
    int m_bsum, m_bcnt, m_bmean;
    int m_ki_hi = 1280, m_ki_lo = 5, m_kp = 1, m_gear_reg = 0, m_open = 0;
    int m_ovr_cf = 0, m_ovr_cp = 0, m_cf_reg = 32, m_cp_reg = 16;
    int m_shifts = 0;
    // overrides as the output stage took them at the last edge
    int v_ovr_cf = 0, v_ovr_cp = 0, v_cf_reg = 32, v_cp_reg = 16;

    function automatic int clampi(int v, int lo, int hi);
        return v < lo ? lo : (v > hi ? hi : v);
    endfunction

    function automatic int popc64(logic [63:0] v);
        int n = 0;
        for (int i = 0; i < 64; i++) n += int'(v[i]);
        return n;
    endfunction

    task automatic model_load();
        m_acc = int'(P_CFI) * 4096 + int'(P_CFF);
        m_sd = 0;  m_lfsr = 'hACE1;  m_gear = int'(P_GEAR);  m_pdlast = 0;  m_pdseen = 0;
        m_bsum = 0;  m_bcnt = 0;  m_bmean = (m_acc / 64) * 32;
        m_cf = int'(P_CFI);  m_cp = 16;
        m_ki_hi = 1280;  m_ki_lo = 5;  m_kp = int'(P_KP);  m_gear_reg = int'(P_GEAR);
        m_open = P_CLOSED ? 0 : 1;  m_ovr_cf = 0;  m_ovr_cp = 0;  m_cf_reg = 32;  m_cp_reg = 16;
    endtask

    // one REF edge of the filter, pd as sampled there
    task automatic model_edge(int pd);
        int carry, s, newgear, shift, prop_cf, prop_cp, fb;
        v_ovr_cf = m_ovr_cf;  v_ovr_cp = m_ovr_cp;  v_cf_reg = m_cf_reg;  v_cp_reg = m_cp_reg;
        if (!m_run) begin
            model_load();
            v_ovr_cf = 0;  v_ovr_cp = 0;
            m_run = 1;  m_pdok = 0;
            return;
        end
        if (!m_pdok || m_open) begin
            m_pdok = 1;
            return;
        end
        // gear
        newgear = m_gear;  shift = 0;
        if (m_gear == 0 && m_gear_reg == 1) begin
            if (m_pdseen && pd != m_pdlast) begin newgear = 1; shift = 1; end
        end else if (m_gear_reg != 3) begin
            newgear = m_gear_reg;
        end
        m_gear = newgear;
        // integral path
        if (shift) begin
            m_acc = m_bmean * 2;             // mean of the last block at 6.6, as 6.12
            m_shifts++;
        end else begin
            m_acc = clampi(m_acc + (pd ? 1 : -1) * (m_gear == 0 ? m_ki_hi : m_ki_lo),
                           0, 64 * 4096 - 1);
        end
        m_bsum += m_acc / 64;
        if (m_bcnt == 31) begin m_bmean = m_bsum;  m_bsum = 0; end
        m_bcnt = (m_bcnt + 1) % 32;
        // sigma-delta with LFSR dither (x^16 + x^14 + x^13 + x^11 + 1)
        s = m_sd + (m_acc % 4096) + (m_lfsr & 1);
        carry = s / 4096;
        m_sd = s % 4096;
        fb = ((m_lfsr >> 15) ^ (m_lfsr >> 13) ^ (m_lfsr >> 12) ^ (m_lfsr >> 10)) & 1;
        m_lfsr = ((m_lfsr << 1) | fb) & 'hFFFF;
        // proportional path
        prop_cf = (m_gear == 0) ? (pd ? 2 : -2) : 0;
        prop_cp = (m_gear == 1) ? (pd ? m_kp : -m_kp) : (m_gear == 2) ? (pd ? 16 : -16) : 0;
        m_cf = clampi(m_acc / 4096 + carry + prop_cf, 0, 64);
        m_cp = clampi(16 + prop_cp, 0, 32);
        m_pdlast = pd;  m_pdseen = 1;
    endtask

    // checks
    int checks = 0, errors = 0;
    task automatic check(string what, int got, int exp);
        checks++;
        if (got != exp) begin
            errors++;
            if (errors <= 20)
                $display("hawtc_lf_tb: MISMATCH at %0t: %s = %0d, expected %0d", $time, what,
                         got, exp);
        end
    endtask

    task automatic check_codes(string tag);
        int ecf, ecp;
        logic [63:0] tcf;
        logic [31:0] tcp;
        ecf = (m_run && v_ovr_cf) ? v_cf_reg : m_cf;
        ecp = (m_run && v_ovr_cp) ? v_cp_reg : m_cp;
        for (int k = 0; k < 64; k++) tcf[k] = (k < ecf);
        for (int k = 0; k < 32; k++) tcp[k] = (k < ecp);
        check({tag, " CF units"}, popc64(CF), ecf);
        check({tag, " CF thermometer"}, int'(CF == tcf), 1);
        check({tag, " CP units"}, popc64({32'd0, CP}), ecp);
        check({tag, " CP thermometer"}, int'(CP == tcp), 1);
        check({tag, " RSTN"}, int'(RSTN), m_run);
        check({tag, " CC"}, int'(CC), int'(P_CC));
        check({tag, " TAIL"}, int'(TAIL), int'(P_TAIL));
        check({tag, " AT"}, int'(AT), int'(P_AT));
        check({tag, " CLASSB"}, int'(CLASSB), int'(P_CLASSB));
        check({tag, " EN"}, int'(EN), 1);
        check({tag, " LOCK"}, int'(LOCK), 0);
        check({tag, " FALLBACK"}, int'(FALLBACK), 0);
    endtask

    // pd source, fixed-seed xorshift32
    int unsigned rng = 32'h1234_5678;
    function automatic int rbit();
        rng ^= rng << 13;  rng ^= rng >> 17;  rng ^= rng << 5;
        return int'(rng[7]);
    endfunction

    // one REF cycle
    task automatic cycle(int pd, string tag, int do_check = 1);
        @(negedge REF);
        PD = pd[0];
        @(posedge REF);
        model_edge(pd);
        WE = 1'b0;
        #4;
        if (do_check) check_codes(tag);
    endtask

    // bus write, in effect from the next REF edge
    task automatic bus_write(int a, int d);
        int was_run;
        @(negedge REF);
        ADDR = a[3:0];  WDATA = d[15:0];  WE = 1'b1;
        @(posedge REF);
        was_run = m_run;                 // a write at the release edge is lost to the load
        model_edge(int'(PD));
        #1;
        WE = 1'b0;
        if (was_run) case (a)
            0: begin
                m_open = (((d >> 1) & 3) == 3) ? 1 : 0;
                m_ovr_cf = (d >> 5) & 1;  m_ovr_cp = (d >> 6) & 1;
                m_gear_reg = ((d >> 8) & 1) ? ((d >> 9) & 3) : 0;
            end
            2: m_cf_reg = clampi(d & 127, 0, 64);
            3: m_cp_reg = clampi(d & 63, 0, 32);
            6: m_kp = d & 31;
            7: m_ki_hi = d & 4095;
            8: m_ki_lo = d & 4095;
            default: ;
        endcase
        #3;
        check_codes("after write");
    endtask

    function automatic int ctrl_word(int mode, int gear, int ovr_cf, int ovr_cp);
        return 1 | (mode << 1) | (1 << 3) | (ovr_cf << 5) | (ovr_cp << 6) | (1 << 8) |
               (gear << 9);
    endfunction

    // read right after cycle(), since RDATA is combinational
    task automatic rd(int a, output int v);
        ADDR = a[3:0];
        #0.1;
        v = int'(RDATA);
    endtask

    // reset with new presets, released between edges
    task automatic reset_with(int cfi, int cff, int gear, int kp, int closed);
        @(negedge REF);
        ARSTN = 1'b0;
        P_CFI = cfi[5:0];  P_CFF = cff[11:0];  P_GEAR = gear[1:0];  P_KP = kp[4:0];
        P_CLOSED = closed[0];
        m_run = 0;  m_pdok = 0;
        #1;
        model_load();
        check_codes("in reset");
        @(posedge REF);  model_load();
        @(posedge REF);  model_load();
        #2;
        ARSTN = 1'b1;
        lock_detector_off();
    endtask

    // set a lock window of 0 and mask loss of lock, so that the sequencer leaves the
    // filter alone with FB tied low
    task automatic lock_detector_off();
        cycle(int'(PD), "release");
        bus_write(9, 0);
        bus_write(10, 1);
    endtask

    int sumcf, n, n0;
    initial begin
        // presets on the outputs before any REF edge
        m_run = 0;  m_pdok = 0;
        #1;
        model_load();
        check_codes("t0");
        check("t0 RSTN", int'(RSTN), 0);
        // RSTN rises at the first REF edge after ARSTN, and PD at the next is discarded
        @(posedge REF);  model_load();     // 5 ns, still in reset
        #2;  ARSTN = 1'b1;                 // released at 7 ns
        cycle(1, "release");               // 15 ns: RSTN rises, codes = presets
        check("RSTN edge", int'(RSTN), 1);
        cycle(1, "hold-off");              // 25 ns: PD ignored
        check("hold-off CF", popc64(CF), 32);
        cycle(1, "first act");             // 35 ns: first PD acted on
        check("first act CF", popc64(CF), 34);
        bus_write(9, 0);
        bus_write(10, 1);

        // high gear, random PD
        for (int i = 0; i < 600; i++) cycle(rbit(), "high random");

        // rails
        reset_with(63, 4000, 0, 1, 1);
        for (int i = 0; i < 40; i++) cycle(1, "top rail");
        check("top rail CF", popc64(CF), 64);
        check("top rail integrator", m_acc, 64 * 4096 - 1);
        rd(14, n);
        check("INTEG register", n, (64 * 4096 - 1) / 4);
        reset_with(0, 100, 0, 1, 1);
        for (int i = 0; i < 40; i++) cycle(0, "bottom rail");
        check("bottom rail CF", popc64(CF), 0);

        // low gear, Kp from the preset then the register
        reset_with(20, 1234, 1, 1, 1);
        for (int i = 0; i < 300; i++) cycle(rbit(), "low kp1");
        bus_write(6, 5);
        for (int i = 0; i < 300; i++) cycle(rbit(), "low kp5");

        // step gear from the preset
        reset_with(40, 2222, 2, 1, 1);
        for (int i = 0; i < 100; i++) cycle(rbit(), "step");
        check("step CP", (popc64({32'd0, CP}) == 0 || popc64({32'd0, CP}) == 32) ? 1 : 0, 1);

        // glitch-free shift
        reset_with(10, 0, 0, 1, 1);
        for (int i = 0; i < 40; i++) cycle(1, "ramp");
        bus_write(0, ctrl_word(2, 1, 0, 0));     // force class-C, gear low requested
        for (int i = 0; i < 10; i++) begin
            cycle(1, "shift waits");
            check("gear waits", int'(dut.u_lf.gear_q), 0);
        end
        rd(11, n);
        check("STATUS shift waiting", (n >> 10) & 1, 1);
        check("STATUS sticky shift before", (n >> 9) & 1, 0);
        n0 = m_shifts;
        cycle(0, "shift");
        check("shift happened", m_shifts - n0, 1);
        check("gear after shift", int'(dut.u_lf.gear_q), 1);
        check("integrator after shift", int'(dut.u_lf.acc_q), m_acc);
        rd(11, n);
        check("STATUS sticky shift", (n >> 9) & 1, 1);
        check("STATUS gear", (n >> 7) & 3, 1);
        for (int i = 0; i < 200; i++) cycle(rbit(), "low after shift");
        // clear the sticky bit
        bus_write(11, 1 << 9);
        rd(11, n);
        check("STATUS sticky shift cleared", (n >> 9) & 1, 0);
        // shift request under random pd
        bus_write(0, ctrl_word(2, 0, 0, 0));
        for (int i = 0; i < 50; i++) cycle(rbit(), "back to high");
        bus_write(0, ctrl_word(2, 1, 0, 0));
        for (int i = 0; i < 100; i++) cycle(rbit(), "shift random");
        check("shift random gear", int'(dut.u_lf.gear_q), 1);

        // open loop from the preset
        reset_with(45, 3000, 0, 1, 0);
        for (int i = 0; i < 50; i++) cycle(rbit(), "open loop");
        check("open loop CF", popc64(CF), 45);
        // open loop by MODE, then closed again
        reset_with(30, 0, 0, 1, 1);
        for (int i = 0; i < 20; i++) cycle(rbit(), "before open");
        bus_write(0, ctrl_word(3, 0, 0, 0));
        for (int i = 0; i < 30; i++) cycle(rbit(), "mode open");
        bus_write(0, ctrl_word(2, 0, 0, 0));
        for (int i = 0; i < 30; i++) cycle(rbit(), "closed again");

        // CF and CP overrides
        bus_write(2, 50);
        bus_write(3, 3);
        bus_write(0, ctrl_word(2, 0, 1, 1));
        for (int i = 0; i < 20; i++) cycle(rbit(), "override");
        check("override CF", popc64(CF), 50);
        check("override CP", popc64({32'd0, CP}), 3);
        bus_write(2, 100);                       // clamps to 64
        cycle(1, "override clamp");
        check("override CF clamp", popc64(CF), 64);
        bus_write(0, ctrl_word(2, 0, 0, 0));
        for (int i = 0; i < 20; i++) cycle(rbit(), "override off");

        // sigma-delta
        // allow 2 between the sum of CF over 4096 cycles and the held integrator, since
        // the dither adds half an LSB on average and the sigma-delta starts from zero
        reset_with(17, 'h9A4, 1, 1, 1);
        bus_write(8, 0);                         // lost to the release edge's load
        cycle(0, "sigma-delta start");
        bus_write(8, 0);                         // ki_lo 0 from the next edge
        sumcf = 0;
        for (int i = 0; i < 4096; i++) begin
            cycle(i % 2, "sigma-delta");
            sumcf += popc64(CF);
        end
        check("integrator held", int'(dut.u_lf.acc_q), m_acc);
        check("sigma-delta mean within 2/4096", (sumcf - m_acc <= 2 && m_acc - sumcf <= 2) ? 1 : 0, 1);
        $display("hawtc_lf_tb: sigma-delta: sum of CF over 4096 cycles %0d, integrator x4096 %0d",
                 sumcf, m_acc);

        if (errors == 0 && checks > 1000)
            $display("hawtc_lf_tb: PASS %0d checks", checks);
        else
            $display("hawtc_lf_tb: FAIL %0d of %0d checks", errors, checks);
        $finish;
    end
endmodule
