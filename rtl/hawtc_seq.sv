`timescale 1ns / 1ps
module hawtc_seq #(
    parameter int         T_BIAS   = 200,     // 2 us
    parameter int         T_CLASSB = 200,     // 2 us
    parameter int         T_CLASSC = 200,     // 2 us of gate bias settling
    parameter int         SAMPLES  = 8,
    parameter int         T_RESTART = 3,
    parameter int         T_RAIL   = 256,
    parameter int         T_RAIL_LONG = 512,
    parameter logic [5:0] CC_START = 6'd32,
    parameter logic [5:0] TAIL_B   = 6'd32,   // at most 32: class-B gives 12 % more amplitude
    parameter logic [5:0] TAIL_C   = 6'd32
) (
    input  logic       clk,
    input  logic       load,
    input  logic       freeze,
    // presets
    input  logic       p_loop,
    input  logic [1:0] p_gear,
    input  logic [5:0] p_cc,
    input  logic [5:0] p_tail,
    input  logic       p_classb,
    // controls
    input  logic       en,
    input  logic [1:0] mode,
    input  logic       relock_en,
    input  logic       ahi,
    input  logic       act,
    input  logic [5:0] integer_part,
    input  logic       fast,
    input  logic       slow,
    input  logic       lock,
    input  logic       lol,
    input  logic       stopped,   // a count under half its edges: the tank has stopped
    // band count
    output logic       cnt_start,
    output logic       cnt_check,
    output logic [5:0] cnt_base,
    input  logic       cnt_busy,
    input  logic       cnt_done,
    input  logic [5:0] cnt_cc,
    input  logic [5:0] cnt_band,
    // amplitude control
    output logic       aac_start,
    input  logic       aac_up,
    input  logic       aac_down,
    input  logic       aac_done,
    input  logic       aac_fail,
    // outputs
    output logic [3:0] state,
    output logic [5:0] cc,
    output logic [5:0] tail,
    output logic       classb,
    output logic       at_zero,
    output logic       rstn_req,
    output logic       en_on,
    output logic       centre,
    output logic       gear_low,
    output logic       fallback,
    output logic [5:0] band_b
);
    localparam logic [3:0] RESET   = 4'd0;
    localparam logic [3:0] BIAS    = 4'd1;
    localparam logic [3:0] CLASSB  = 4'd2;
    localparam logic [3:0] BAND    = 4'd3;
    localparam logic [3:0] CLASSC  = 4'd4;
    localparam logic [3:0] AMP     = 4'd5;
    localparam logic [3:0] BANDCHK = 4'd6;
    localparam logic [3:0] ACQUIRE = 4'd7;
    localparam logic [3:0] LOCKED  = 4'd8;

    localparam logic [1:0] MODE_FORCEB = 2'd1;
    localparam logic [1:0] MODE_FORCEC = 2'd2;

    localparam int TW = $clog2(T_BIAS + T_CLASSB + T_CLASSC + SAMPLES + T_RESTART + 1);
    localparam int RW = $clog2(T_RAIL_LONG);
    localparam int SW = $clog2(SAMPLES + 1);

    logic [TW-1:0] tick_q;
    logic [RW-1:0] rail_q;
    logic [SW-1:0] ones_q, ones_n;
    logic          started, top, rail, beyond, counting, searched_q;
    logic [5:0]    step_band;

    assign ones_n    = ones_q + SW'(ahi && tick_q < TW'(SAMPLES));
    assign started   = ones_n > SW'(SAMPLES / 2);
    assign top       = integer_part == 6'd63;
    assign rail      = top || integer_part == 6'd0;
    // A band step needs T_RAIL cycles at the rail and a slip toward it, because a loop
    // that overshoots within reach also rests at the rail while its phase unwinds. A
    // target just past the rail takes thousands of cycles to slip, so T_RAIL_LONG
    // cycles at the rail step a band without one.
    assign beyond    = (rail_q >= RW'(T_RAIL - 1) && (top ? fast : slow))
                    || rail_q == RW'(T_RAIL_LONG - 1);
    // the integrator at its top rail wants more capacitance: the next band up
    assign step_band = top ? ((cc == 6'd63) ? cc : cc + 1'b1)
                           : ((cc == 6'd0)  ? cc : cc - 1'b1);

    // every state in which fb is counted
    assign counting = state == BAND || state == BANDCHK || state == ACQUIRE
                   || state == LOCKED;

    assign en_on    = state != RESET;
    assign centre   = state != ACQUIRE && state != LOCKED;
    assign gear_low = state == LOCKED;
    assign at_zero  = state == CLASSC;

    always_ff @(posedge clk) begin
        if (load) begin
            state     <= p_loop ? ((p_gear == 2'd1 || p_gear == 2'd2) ? LOCKED : ACQUIRE)
                                : RESET;
            cc        <= p_cc;
            tail      <= p_tail;
            classb    <= p_classb;
            rstn_req  <= p_loop;
            fallback  <= 1'b0;
            band_b    <= p_cc;
            searched_q <= p_loop;
            tick_q    <= '0;
            rail_q    <= '0;
            ones_q    <= '0;
            cnt_start <= 1'b0;
            cnt_check <= 1'b0;
            cnt_base  <= p_cc;
            aac_start <= 1'b0;
        end else if (!en) begin
            state     <= RESET;
            rstn_req  <= 1'b0;
            cnt_start <= 1'b0;
            aac_start <= 1'b0;
        end else if (!freeze) begin
            cnt_start <= 1'b0;
            aac_start <= 1'b0;
            if (cnt_busy || cnt_done) cc <= cnt_cc;
            if (aac_up && tail != 6'd63) tail <= tail + 1'b1;
            if (aac_down && tail != 6'd0) tail <= tail - 1'b1;

            if (stopped && counting) begin
                // restart in class-B; forced class-C restarts the whole sequence
                classb   <= 1'b1;
                tail     <= TAIL_B;
                rstn_req <= 1'b0;
                if (mode == MODE_FORCEC) begin
                    state <= RESET;
                end else begin
                    fallback <= 1'b1;
                    tick_q   <= TW'(T_CLASSB - 1);
                    state    <= CLASSB;
                end
            end else case (state)
                RESET: begin
                    classb   <= 1'b1;
                    tail     <= TAIL_B;
                    cc       <= CC_START;
                    fallback <= 1'b0;
                    searched_q <= 1'b0;
                    rstn_req <= 1'b0;
                    tick_q   <= TW'(T_BIAS - 1);
                    state    <= BIAS;
                end

                BIAS, CLASSB: begin
                    if (tick_q != 0) begin
                        tick_q <= tick_q - 1'b1;
                    end else if (state == BIAS) begin
                        tick_q <= TW'(T_CLASSB - 1);
                        state  <= CLASSB;
                    end else begin
                        // the class-B start goes on to the search, a fallback to the check
                        // once a search has found the class-B band
                        rstn_req  <= 1'b1;
                        cnt_start <= 1'b1;
                        cnt_check <= fallback && searched_q;
                        cnt_base  <= band_b;
                        state     <= (fallback && searched_q) ? BANDCHK : BAND;
                    end
                end

                BAND: if (cnt_done) begin
                    band_b     <= cnt_band;
                    searched_q <= 1'b1;
                    if (mode == MODE_FORCEB || fallback) begin
                        cnt_start <= 1'b1;
                        cnt_check <= 1'b1;
                        cnt_base  <= cnt_band;
                        state     <= BANDCHK;
                    end else begin
                        classb <= 1'b0;
                        tail   <= TAIL_C;
                        tick_q <= TW'(T_CLASSC + SAMPLES - 1);
                        ones_q <= '0;
                        state  <= CLASSC;
                    end
                end

                CLASSC: begin
                    // start checked at the lowest target over the last samples
                    if (tick_q != 0) begin
                        tick_q <= tick_q - 1'b1;
                        ones_q <= ones_n;
                    end else if (started || mode == MODE_FORCEC) begin
                        aac_start <= 1'b1;
                        state     <= AMP;
                    end else begin
                        fallback <= 1'b1;
                        classb   <= 1'b1;
                        tail     <= TAIL_B;
                        tick_q   <= TW'(T_CLASSB - 1);
                        state    <= CLASSB;
                    end
                end

                AMP: if (aac_done) begin
                    if (aac_fail && mode != MODE_FORCEC) begin
                        fallback <= 1'b1;
                        classb   <= 1'b1;
                        tail     <= TAIL_B;
                        tick_q   <= TW'(T_CLASSB - 1);
                        state    <= CLASSB;
                    end else begin
                        cnt_start <= 1'b1;
                        cnt_check <= 1'b1;
                        cnt_base  <= band_b;
                        state     <= BANDCHK;
                    end
                end

                BANDCHK: if (cnt_done) begin
                    // every entry into ACQUIRE restarts the divider
                    rstn_req <= 1'b0;
                    tick_q   <= TW'(T_RESTART - 1);
                    rail_q   <= '0;
                    state    <= ACQUIRE;
                end

                ACQUIRE: begin
                    if (!rstn_req) begin
                        if (tick_q != 0) tick_q <= tick_q - 1'b1;
                        else rstn_req <= 1'b1;
                    end else if (lock) begin
                        state <= LOCKED;
                    end else if (!(act && rail)) begin
                        rail_q <= '0;
                    end else if (!(relock_en && beyond)) begin
                        if (rail_q != RW'(T_RAIL_LONG - 1)) rail_q <= rail_q + 1'b1;
                    end else begin
                        cnt_start <= 1'b1;
                        cnt_check <= 1'b1;
                        cnt_base  <= step_band;
                        state     <= BANDCHK;
                    end
                end

                LOCKED: if (lol) begin
                    cnt_start <= 1'b1;
                    cnt_check <= 1'b1;
                    cnt_base  <= (relock_en && rail) ? step_band : cc;
                    state     <= BANDCHK;
                end

                default: state <= RESET;
            endcase
        end
    end
endmodule
