`timescale 1ns / 1ps
module hawtc_bandcnt #(
    parameter int M       = 128,
    parameter int HOLD    = 3,
    parameter int CF_MID  = 32,
    parameter int CF_HALF = 16
) (
    input  logic       clk,
    input  logic       load,
    input  logic       freeze,
    input  logic [9:0] count,     // fb edges, captured on ref's falling edge
    input  logic       rstn,      // divider reset as driven
    input  logic       pd,
    input  logic       start,
    input  logic       check,     // 0: search, 7 decisions; 1: check, 3 around base
    input  logic [5:0] base,
    output logic       busy,
    output logic       done,
    output logic [5:0] cc,
    output logic [6:0] cf,
    output logic       rstn_req,
    output logic [5:0] band,
    output logic       stopped    // with done: a decision counted under M/2 edges
);
    localparam logic [6:0] CF_TRIAL = 7'(CF_MID + CF_HALF);
    localparam int TW = $clog2(M + 2);

    typedef enum logic [1:0] {IDLE, CODES, HOLD_DIV, COUNT} phase_t;
    phase_t            phase_q;
    logic              check_q, pd_q;
    logic [2:0]        step_q;
    logic [5:0]        code_q;
    logic [2:0]        offset_q;
    logic signed [7:0] low_q;
    logic [TW-1:0]     tick_q;
    logic [9:0]        first_q;

    function automatic logic [5:0] clamp_band(input logic signed [7:0] b);
        if (b < 0) return 6'd0;
        if (b > 8'sd63) return 6'd63;
        return b[5:0];
    endfunction

    // trial codes
    // the check tries base - 3 to base + 3 with CF half a band up, and ends on
    // base - 3 plus the number found fast, the nearest band
    logic [5:0] trial_cc, search_band, check_band;
    logic [6:0] trial_cf;
    logic [2:0] trial_offset, offset_n;
    logic [5:0] code_n;
    always_comb begin
        trial_offset = offset_q | (3'd4 >> step_q);
        if (check_q) begin
            trial_cc = clamp_band(low_q + 8'(trial_offset));
            trial_cf = CF_TRIAL;
        end else if (step_q == 3'd6) begin
            trial_cc = code_q;
            trial_cf = CF_TRIAL;
        end else begin
            trial_cc = code_q | (6'd32 >> step_q);
            trial_cf = 7'(CF_MID);
        end
    end

    // decision: fb fast when it made more than M edges, the last pd breaking a tie
    // a tank that makes under M/2 edges has stopped, and the search ends there
    logic [9:0] edges;
    logic       fast, last, dead;
    assign edges    = count - first_q;
    assign dead     = edges < 10'(M / 2);
    assign fast     = (edges > 10'(M)) || ((edges == 10'(M)) && pd_q);
    assign last     = check_q ? (step_q == 3'd2) : (step_q == 3'd6);
    assign code_n   = (fast && step_q != 3'd6) ? trial_cc : code_q;
    assign offset_n = fast ? trial_offset : offset_q;
    assign search_band = (fast && code_q != 6'd63) ? code_q + 1'b1 : code_q;
    assign check_band  = clamp_band(low_q + 8'(offset_n) + 8'sd1);

    always_ff @(posedge clk) begin
        if (load) begin
            phase_q  <= IDLE;
            busy     <= 1'b0;
            done     <= 1'b0;
            rstn_req <= 1'b1;
            check_q  <= 1'b0;
            pd_q     <= 1'b0;
            step_q   <= '0;
            code_q   <= '0;
            offset_q <= '0;
            low_q    <= '0;
            tick_q   <= '0;
            first_q  <= '0;
            cc       <= '0;
            cf       <= 7'(CF_MID);
            band     <= '0;
            stopped  <= 1'b0;
        end else if (!freeze) begin
            done    <= 1'b0;
            stopped <= 1'b0;
            pd_q <= pd;
            case (phase_q)
                IDLE: if (start) begin
                    phase_q  <= CODES;
                    busy     <= 1'b1;
                    check_q  <= check;
                    step_q   <= '0;
                    code_q   <= '0;
                    offset_q <= '0;
                    low_q    <= $signed({2'b00, base}) - 8'sd4;
                end
                CODES: begin
                    cc       <= trial_cc;
                    cf       <= trial_cf;
                    rstn_req <= 1'b0;
                    tick_q   <= TW'(HOLD - 1);
                    phase_q  <= HOLD_DIV;
                end
                HOLD_DIV: begin
                    // the codes settle while the divider is held
                    if (tick_q == 0) begin
                        rstn_req <= 1'b1;
                        phase_q  <= COUNT;
                    end else begin
                        tick_q <= tick_q - 1'b1;
                    end
                end
                COUNT: if (rstn) begin
                    // counts captured half a cycle and M + 0.5 cycles after the release,
                    // before fb's first rise and after its M-th, with the pd of edge M
                    tick_q <= tick_q + 1'b1;
                    if (tick_q == TW'(1)) first_q <= count;
                    if (tick_q == TW'(M + 1)) begin
                        code_q   <= code_n;
                        offset_q <= offset_n;
                        step_q   <= step_q + 1'b1;
                        phase_q  <= CODES;
                        if (dead) begin
                            band    <= clamp_band(low_q + 8'sd4);
                            cc      <= clamp_band(low_q + 8'sd4);
                            cf      <= 7'(CF_MID);
                            busy    <= 1'b0;
                            done    <= 1'b1;
                            stopped <= 1'b1;
                            phase_q <= IDLE;
                        end else if (last) begin
                            band    <= check_q ? check_band : search_band;
                            cc      <= check_q ? check_band : search_band;
                            cf      <= 7'(CF_MID);
                            busy    <= 1'b0;
                            done    <= 1'b1;
                            phase_q <= IDLE;
                        end
                    end
                end
                default: phase_q <= IDLE;
            endcase
        end
    end
endmodule
