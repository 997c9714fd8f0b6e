`timescale 1ns / 1ps
module hawtc_lf (
    input  logic        clk,        // REF
    input  logic        load,       // 1: load presets at this edge
    input  logic        act,        // 1: act on pd at this edge
    input  logic        pd,         // 1: FB early, DCO fast
    input  logic [1:0]  gear_req,   // requested gear
    input  logic [4:0]  kp,         // low-gear proportional units on CP
    input  logic [11:0] ki_hi,      // high-gear integral step, fraction of a CF unit
    input  logic [11:0] ki_lo,      // low/step-gear integral step
    input  logic [5:0]  p_int,      // preset: integrator integer part
    input  logic [11:0] p_frac,     // preset: integrator fraction
    input  logic [1:0]  p_gear,     // preset: gear
    output logic [6:0]  cf_d,       // fine units on, next state (0..64)
    output logic [5:0]  cp_d,       // proportional units on, next state (0..32)
    output logic [6:0]  cf_q,       // fine units on, registered
    output logic [5:0]  cp_q,       // proportional units on, registered
    output logic [17:0] acc_q,      // integrator, 6.12
    output logic [1:0]  gear_q,     // gear in effect
    output logic        shift_wait, // a high-to-low request waits for a PD sign change
    output logic        mask_lol    // one-cycle pulse at a glitch-free gear shift
);
    localparam logic [1:0] GEAR_HIGH = 2'd0;
    localparam logic [1:0] GEAR_LOW  = 2'd1;
    localparam logic [1:0] GEAR_STEP = 2'd2;
    localparam logic [15:0] LFSR_SEED = 16'hACE1;  // fixed seed: runs repeat exactly
    localparam int CP_MID = 16;

    logic [17:0] acc_n;
    logic [11:0] sd_q, sd_n;       // sigma-delta accumulator
    logic [15:0] lfsr_q, lfsr_n;
    logic [1:0]  gear_n;
    logic        pd_last_q, pd_seen_q;   // last PD acted on, and whether there is one
    logic [16:0] bsum_q, bsum_n;         // integrator at 6.6 summed over the present block
    logic [4:0]  bcnt_q;                 // acting cycles in the present block
    logic [16:0] bmean_q;                // sum over the last whole block of 32
    logic        shift_now;

    // gear: high to low waits for a pd sign change
    assign shift_wait = (gear_q == GEAR_HIGH) && (gear_req == GEAR_LOW);
    assign shift_now  = act && shift_wait && pd_seen_q && (pd != pd_last_q);
    always_comb begin
        gear_n = gear_q;
        if (act) begin
            if (shift_wait) begin
                if (shift_now) gear_n = GEAR_LOW;
            end else if (gear_req != 2'd3) begin
                gear_n = gear_req;        // code 3 is not a gear: keep the present one
            end
        end
    end

    // integral path, clamped at both rails
    logic [11:0] ki;
    logic signed [19:0] acc_s;
    assign ki = (gear_n == GEAR_HIGH) ? ki_hi : ki_lo;
    always_comb begin
        acc_s = pd ? $signed({2'b00, acc_q}) + $signed({8'd0, ki})
                   : $signed({2'b00, acc_q}) - $signed({8'd0, ki});
        if (acc_s < 0)
            acc_n = 18'd0;
        else if (acc_s > 20'sh3FFFF)
            acc_n = 18'h3FFFF;
        else
            acc_n = acc_s[17:0];
        if (shift_now)
            acc_n = {bmean_q, 1'b0};      // the mean of the last block, 6.11 -> 6.12
    end

    // 32-cycle block mean
    // the blocks sum the integrator at 6.6, a 1/64 fine unit being a quarter of the
    // low gear's proportional unit, and a block's sum divided by 32 is 6.11. a block
    // and not a sliding mean, since a 384-bit delay line clocked on every acting
    // cycle took a third of the logic's flip-flops
    assign bsum_n = bsum_q + {5'd0, acc_n[17:6]};

    // first-order sigma-delta with LSB dither
    logic [12:0] sd_sum;
    assign lfsr_n = {lfsr_q[14:0], lfsr_q[15] ^ lfsr_q[13] ^ lfsr_q[12] ^ lfsr_q[10]};
    assign sd_sum = {1'b0, sd_q} + {1'b0, acc_n[11:0]} + {12'd0, lfsr_q[0]};
    assign sd_n   = sd_sum[11:0];

    // codes
    always_comb begin
        logic signed [8:0] f;
        logic signed [7:0] p;
        f = $signed({3'b000, acc_n[17:12]}) + $signed({8'd0, sd_sum[12]});
        p = 8'sd0;
        if (gear_n == GEAR_HIGH)
            f = pd ? f + 9'sd2 : f - 9'sd2;
        else if (gear_n == GEAR_LOW)
            p = pd ? $signed({3'b000, kp}) : -$signed({3'b000, kp});
        else if (gear_n == GEAR_STEP)
            p = pd ? 8'sd16 : -8'sd16;
        p = p + 8'(CP_MID);
        cf_d = (f < 0) ? 7'd0 : (f > 9'sd64) ? 7'd64 : f[6:0];
        cp_d = (p < 0) ? 6'd0 : (p > 8'sd32) ? 6'd32 : p[5:0];
        if (load) begin
            cf_d = {1'b0, p_int};
            cp_d = 6'(CP_MID);
        end else if (!act) begin
            cf_d = cf_q;
            cp_d = cp_q;
        end
    end

    assign mask_lol = shift_now;

    always_ff @(posedge clk) begin
        cf_q <= cf_d;
        cp_q <= cp_d;
        if (load) begin
            acc_q     <= {p_int, p_frac};
            sd_q      <= 12'd0;
            lfsr_q    <= LFSR_SEED;
            gear_q    <= (p_gear == 2'd3) ? GEAR_HIGH : p_gear;
            pd_last_q <= 1'b0;
            pd_seen_q <= 1'b0;
            bsum_q    <= '0;
            bcnt_q    <= '0;
            bmean_q   <= {p_int, p_frac[11:6], 5'd0};
        end else if (act) begin
            acc_q     <= acc_n;
            sd_q      <= sd_n;
            lfsr_q    <= lfsr_n;
            gear_q    <= gear_n;
            pd_last_q <= pd;
            pd_seen_q <= 1'b1;
            bsum_q    <= (bcnt_q == 5'd31) ? '0 : bsum_n;
            bcnt_q    <= bcnt_q + 1'b1;
            if (bcnt_q == 5'd31) bmean_q <= bsum_n;
        end
    end
endmodule
