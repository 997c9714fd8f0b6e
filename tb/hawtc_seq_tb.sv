`timescale 1ns / 1fs
module hawtc_seq_tb;
    logic        REF = 1'b0, ARSTN = 1'b0, PD = 1'b0, AHI = 1'b0, FB = 1'b0, WE = 1'b0;
    logic [3:0]  ADDR = 4'd0;
    logic [15:0] WDATA = 16'd0, RDATA;
    logic [1:0]  p_mode = 2'd0;
    logic [5:0]  CC, TAIL;
    logic [63:0] CF;
    logic [31:0] CP;
    logic [3:0]  AT;
    logic        CLASSB, RSTN, EN, LOCK, FALLBACK;

    hawtc_ctrl dut (
        .REF, .ARSTN, .PD, .AHI, .FB, .ADDR, .WDATA, .WE, .RDATA,
        .P_EN(1'b1), .P_MODE(p_mode), .P_LOOP(1'b0), .P_CC(6'd32), .P_CFI(6'd32),
        .P_CFF(12'd0), .P_TAIL(6'd32), .P_CLASSB(1'b1), .P_AT(4'd8), .P_OVR_GEAR(1'b0),
        .P_GEAR(2'd0), .P_KP(5'd1),
        .CC, .CF, .CP, .TAIL, .CLASSB, .AT, .RSTN, .EN, .LOCK, .FALLBACK
    );

    localparam int RESET = 0, CLASSC = 4, AMP = 5, BANDCHK = 6, ACQUIRE = 7, LOCKED = 8;

    // dco, dividers and detectors
    localparam real BAND = 0.010, FINE = 0.00032, PROP = 0.00002;   // GHz
    real f_top, shift_c, drift, drift_from, gain_b, gain_c, amp_max, latency, jitter, wander, ref_step;
    int  starts;

    task automatic defaults();
        f_top = 3.5137;  shift_c = 0.025;  drift = 0.0;  drift_from = 0.0;
        gain_b = 0.028;  gain_c = 0.0225;  amp_max = 1.2;  starts = 1;  latency = 0.0;  jitter = 0.0007;  wander = 0.00001;
        ref_step = 0.0;
    endtask

    function automatic int units(input logic [63:0] v);
        int n = 0;
        for (int i = 0; i < 64; i++) n += int'(v[i]);
        return n;
    endfunction

    function automatic real freq();
        real f;
        f = f_top + drift * ($realtime - drift_from) - BAND * CC
            - FINE * (units(CF) - 32) - PROP * (units({32'd0, CP}) - 16);
        return CLASSB ? f : f + shift_c;
    endfunction

    function automatic real amplitude();
        if (!EN) return 0.0;
        if (CLASSB) return gain_b * TAIL;
        if (starts == 0) return 0.0;
        return (gain_c * TAIL < amp_max) ? gain_c * TAIL : amp_max;
    endfunction

    int unsigned rng = 32'h2545_F491;
    function automatic real noise();
        rng ^= rng << 13;  rng ^= rng >> 17;  rng ^= rng << 5;
        return 2.0 * real'(rng[15:0]) / 65535.0 - 1.0;
    endfunction

    initial begin
        defaults();
        forever begin
            #5.0 REF = 1'b1;
            #(5.0 + ref_step);
            ref_step = 0.0;
            REF = 1'b0;
        end
    end

    // dco phase and fb edges
    localparam real STEP = 0.25;
    real phase = 0.0, t_release = 0.0, t_cross, f_step;
    int  next_toggle = 0;
    always @(posedge RSTN) t_release = $realtime;
    always @(negedge RSTN) FB = 1'b0;
    bit grid = 1'b0;
    always begin
        if (!grid) begin
            #(STEP / 2.0);
            grid = 1'b1;
        end
        begin
            f_step = freq();
            if (!RSTN) begin
                phase = 0.0;
                next_toggle = 32;
            end else begin
                if (phase == 0.0) phase = -latency * f_step + ($realtime - t_release) * f_step;
                while (phase + f_step * STEP >= real'(next_toggle)) begin
                    t_cross = (real'(next_toggle) - phase) / f_step;
                    if (next_toggle % 32 == 0) begin
                        t_cross = t_cross + jitter * noise();
                        if (t_cross < 0.0) t_cross = 0.0;
                        FB <= #(t_cross) 1'b1;
                    end else begin
                        FB <= #(t_cross) 1'b0;
                    end
                    next_toggle += 16;
                end
                phase = phase + f_step * (STEP + wander * noise());
            end
            #(STEP);
        end
    end

    // bbpd and peak detector, retimed on REF's falling edge
    logic pd_s, ahi_s;
    always @(posedge REF) begin
        pd_s = FB;
        ahi_s = amplitude() > 0.5 + 0.05 * real'(AT);
    end
    always @(negedge REF) begin
        PD = pd_s;
        AHI = ahi_s;
    end

    // checks
    int checks = 0, fails = 0;
    task automatic check(input string what, input bit ok);
        checks++;
        if (!ok) begin
            fails++;
            $display("hawtc_seq_tb: FAIL at %0.1f ns: %s", $realtime, what);
        end
    endtask

    // rules at every entry into ACQUIRE
    int state_q = RESET, entries = 0, lols = 0, cycle_n = 0, rail_cycles = 0;
    int rail_max = 0, entered = 0;
    int dur[16];
    bit verbose = 1'b0;
    always @(posedge REF) begin
        #1;
        cycle_n++;
        if (dut.lol) lols++;
        if (dut.seq_state == 4'(ACQUIRE) && dut.act
                && (dut.lf_acc[17:12] == 6'd0 || dut.lf_acc[17:12] == 6'd63))
            rail_cycles++;
        else if (dut.seq_state == 4'(ACQUIRE) && dut.act)
            rail_cycles = 0;
        if (verbose && (int'(dut.seq_state) != state_q || dut.lol))
            $display("t %0.1f state %0d -> %0d lol %b slip %b pdloss %b rail %b int %0d CC %0d CF %0d TAIL %0d CLASSB %b",
                     $realtime, state_q, dut.seq_state, dut.lol, dut.u_lock.slip,
                     dut.u_lock.pd_loss, dut.u_lock.rail, dut.lf_acc[17:12], CC, units(CF), TAIL, CLASSB);
        if (verbose && dut.seq_state == 4'(ACQUIRE) && cycle_n % 50 == 0)
            $display("t %0.1f acq int %0d frac %0d CF %0d PD %b f %0.6f", $realtime,
                     dut.lf_acc[17:12], dut.lf_acc[11:0], units(CF), PD, freq());
        if (int'(dut.seq_state) != state_q) begin
            if (int'(dut.seq_state) == ACQUIRE) begin
                entries++;
                check("ACQUIRE entered from BANDCHK", state_q == BANDCHK);
                check("integrator centred at ACQUIRE", dut.lf_acc == 18'(32 << 12));
                fork
                    begin
                        automatic int low = 0;
                        repeat (5) begin
                            @(posedge REF);
                            #1;
                            if (!RSTN) low++;
                        end
                        check("divider restarted at ACQUIRE", low >= 2);
                    end
                join_none
            end
            if (state_q == ACQUIRE && int'(dut.seq_state) == BANDCHK) begin
                if (rail_cycles > rail_max) rail_max = rail_cycles;
            end
            dur[state_q] = cycle_n - entered;
            entered = cycle_n;
            state_q = int'(dut.seq_state);
        end
    end

    task automatic write(input int a, input int d);
        @(negedge REF);
        ADDR = 4'(a);  WDATA = 16'(d);  WE = 1'b1;
        @(negedge REF);
        WE = 1'b0;
    endtask

    task automatic read(input int a, output int d);
        @(negedge REF);
        ADDR = 4'(a);
        #1;
        d = int'(RDATA);
    endtask

    task automatic cold_start(output int lock_cycles);
        int start;
        @(negedge REF);
        ARSTN = 1'b0;
        repeat (3) @(posedge REF);
        #2;
        ARSTN = 1'b1;
        start = cycle_n;
        lock_cycles = -1;
        repeat (8000) begin
            @(posedge REF);
            if (LOCK) begin
                lock_cycles = cycle_n - start;
                break;
            end
        end
    endtask

    task automatic hold(input int n, input string what);
        int l0 = lols;
        repeat (n) @(posedge REF);
        check({what, ": no loss of lock"}, lols == l0);
        check({what, ": LOCK held"}, LOCK == 1'b1);
    endtask

    task automatic wait_state(input int want, input int n);
        repeat (n) begin
            @(posedge REF);
            #1;
            if (int'(dut.seq_state) == want) break;
        end
        check($sformatf("state %0d reached", want), int'(dut.seq_state) == want);
    endtask

    task automatic wait_lock(input int n);
        repeat (n) begin
            @(posedge REF);
            if (LOCK) break;
        end
    endtask

    function automatic int nearest(input real f);
        return int'($floor((f - 3.2) / BAND + 0.5));
    endfunction

    int cyc, st, cc0, l0;
    real frac[6] = '{0.1, 0.25, 0.4, 0.6, 0.75, 0.9};
    real lat[3] = '{-0.3, 0.0, 0.3};
    initial begin
        // cold start to lock
        #1;
        check("EN off in reset", EN == 1'b0);
        verbose = $test$plusargs("verbose");
        cold_start(cyc);
        $display("hawtc_seq_tb: cold start locked after %0d cycles, CC %0d TAIL %0d band_b %0d",
                 cyc, CC, TAIL, dut.seq_band_b);
        check("cold start locks within 40 us", cyc > 0 && cyc <= 4000);
        check("class-B band nearest", int'(dut.seq_band_b) == nearest(f_top));
        check("class-C band nearest", int'(CC) == nearest(f_top + shift_c));
        check("class-C at lock", CLASSB == 1'b0 && FALLBACK == 1'b0);
        check("tail at the first code above target", int'(TAIL) == 41);
        check("AT back at its register", AT == 4'd8);
        $display("hawtc_seq_tb: cycles in BIAS %0d CLASSB %0d BAND %0d CLASSC %0d AMP %0d BANDCHK %0d ACQUIRE %0d",
                 dur[1], dur[2], dur[3], dur[4], dur[5], dur[6], dur[7]);
        check("BIAS 2 us, class-B start 2 us", dur[1] == 200 && dur[2] == 200);
        check("band search within 7 x 1.4 us", dur[3] <= 7 * 140);
        check("class-C settling 2 us and 8 samples", dur[4] == 208);
        check("amplitude control within 5 us", dur[5] <= 500);
        check("band check within 3 x 1.4 us", dur[6] <= 3 * 140);
        hold(3000, "locked");
        check("low gear in LOCKED", dut.lf_gear == 2'd1);
        read(11, st);
        check("STATUS state LOCKED, lock, no fallback, gear shift seen",
              (st & 15) == LOCKED && ((st >> 4) & 1) == 1 && ((st >> 6) & 1) == 0
              && ((st >> 9) & 1) == 1);

        // unreachable amplitude target
        defaults();
        amp_max = 0.85;
        cold_start(cyc);
        check("amplitude control ran to the top code within 5 us",
              dur[AMP] >= 32 * 15 && dur[AMP] <= 500);
        $display("hawtc_seq_tb: unreachable target locked after %0d cycles, CC %0d TAIL %0d",
                 cyc, CC, TAIL);
        check("fallback locks", cyc > 0);
        check("fallback ends in class-B", CLASSB == 1'b1 && FALLBACK == 1'b1);
        check("fallback at the class-B tail", TAIL == 6'd32);
        check("fallback band nearest", int'(CC) == nearest(f_top));
        hold(2000, "fallback");
        read(11, st);
        check("STATUS fallback bit", ((st >> 6) & 1) == 1 && (st & 15) == LOCKED);

        // class-C that does not start
        defaults();
        starts = 0;
        cold_start(cyc);
        check("no class-C start: fallback and lock",
              cyc > 0 && CLASSB == 1'b1 && FALLBACK == 1'b1);

        // band sweep with restart latency
        foreach (lat[j]) foreach (frac[i]) begin
            defaults();
            latency = lat[j];
            f_top = 3.2 + 31.0 * BAND + frac[i] * BAND;
            cold_start(cyc);
            check($sformatf("sweep %.2f lat %.1f: locked", frac[i], lat[j]), cyc > 0);
            check($sformatf("sweep %.2f lat %.1f: search band %0d, nearest %0d", frac[i],
                            lat[j], dut.seq_band_b, nearest(f_top)),
                  int'(dut.seq_band_b) == nearest(f_top));
            check($sformatf("sweep %.2f lat %.1f: checked band %0d, nearest %0d", frac[i],
                            lat[j], CC, nearest(f_top + shift_c)),
                  int'(CC) == nearest(f_top + shift_c));
        end

        // class shift of +4 and -3 bands
        defaults();
        shift_c = 0.040;
        cold_start(cyc);
        check("4-band class shift: locked on the nearest band",
              cyc > 0 && int'(CC) == nearest(f_top + shift_c));
        defaults();
        shift_c = -0.030;
        cold_start(cyc);
        check("-3-band class shift: locked on the nearest band",
              cyc > 0 && int'(CC) == nearest(f_top + shift_c));

        // 20 ps reference step in low gear keeps lock
        defaults();
        cold_start(cyc);
        hold(1000, "before the step");
        ref_step = 0.020;
        hold(3000, "20 ps step");

        // fb jittered across REF
        jitter = 0.004;
        hold(5000, "fb jitter");
        jitter = 0.0007;

        // 2 MHz jump, masked then unmasked
        write(10, 1);
        f_top = f_top - 0.002;
        hold(2000, "2 MHz jump masked");
        write(10, 0);
        write(11, 1 << 5);
        f_top = f_top - 0.002;
        cc0 = lols;
        repeat (1200) @(posedge REF);
        check("2 MHz jump: loss of lock", lols > cc0);
        read(11, st);
        check("STATUS sticky loss", ((st >> 5) & 1) == 1);
        wait_lock(3000);
        check("relock after the jump", LOCK == 1'b1);
        check("relock on the nearest band", int'(CC) == nearest(f_top + shift_c));

        // drift in LOCKED to the integrator's rail
        write(8, 64);
        cc0 = int'(CC);
        l0 = lols;
        drift_from = $realtime;
        drift = 0.0000002;
        wait_state(BANDCHK, 20000);
        check("drift: loss of lock at the rail", lols > l0);
        wait_state(ACQUIRE, 3000);
        check($sformatf("drift: band %0d stepped up from %0d", CC, cc0), int'(CC) == cc0 + 1);
        wait_lock(3000);
        check("drift: relocked", LOCK == 1'b1);

        // drift in ACQUIRE without a lock window
        defaults();
        cold_start(cyc);
        write(9, 0);
        f_top = f_top + 0.004;
        wait_state(BANDCHK, 3000);
        wait_state(ACQUIRE, 3000);
        cc0 = int'(CC);
        rail_max = 0;
        drift_from = $realtime;
        drift = 0.0000002;
        wait_state(BANDCHK, 20000);
        check($sformatf("ACQUIRE rail: %0d cycles at the rail before the step", rail_max),
              rail_max >= 256);
        wait_state(ACQUIRE, 3000);
        check($sformatf("ACQUIRE rail: band %0d stepped up from %0d", CC, cc0),
              int'(CC) == cc0 + 1);

        // forced class-B
        defaults();
        p_mode = 2'd1;
        cold_start(cyc);
        check("forced class-B locks in class-B", cyc > 0 && CLASSB == 1'b1
              && FALLBACK == 1'b0 && int'(CC) == nearest(f_top));
        p_mode = 2'd0;

        check("every ACQUIRE entry seen", entries > 20);
        if (fails == 0) $display("hawtc_seq_tb: PASS %0d checks", checks);
        else $display("hawtc_seq_tb: FAIL %0d of %0d checks", fails, checks);
        $finish;
    end
endmodule
