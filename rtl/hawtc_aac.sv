`timescale 1ns / 1ps
module hawtc_aac #(
    parameter int SETTLE  = 7,
    parameter int SAMPLES = 8,
    parameter int MAX_DEC = 32
) (
    input  logic       clk,
    input  logic       load,
    input  logic       freeze,
    input  logic       start,
    input  logic       ahi,       // 1: amplitude above target
    input  logic [5:0] tail,      // tail code in effect
    output logic       busy,
    output logic       up,        // one-cycle step requests
    output logic       down,
    output logic       done,
    output logic       fail       // at the top code and still low
);
    localparam int TW = $clog2(SETTLE + SAMPLES + 1);
    localparam int SW = $clog2(SAMPLES + 1);
    localparam int DW = $clog2(MAX_DEC + 1);

    logic [TW-1:0] tick_q;
    logic [SW-1:0] ones_q, ones_n;
    logic [DW-1:0] dec_q;
    logic          first_q, down_q;

    // majority of the samples
    logic high, sample;
    assign sample = tick_q < TW'(SAMPLES);
    assign ones_n = ones_q + SW'(sample && ahi);
    assign high   = ones_n > SW'(SAMPLES / 2);

    always_ff @(posedge clk) begin
        if (load) begin
            busy    <= 1'b0;
            up      <= 1'b0;
            down    <= 1'b0;
            done    <= 1'b0;
            fail    <= 1'b0;
            tick_q  <= '0;
            ones_q  <= '0;
            dec_q   <= '0;
            first_q <= 1'b1;
            down_q  <= 1'b0;
        end else if (!freeze) begin
            up   <= 1'b0;
            down <= 1'b0;
            done <= 1'b0;
            if (!busy) begin
                if (start) begin
                    busy    <= 1'b1;
                    fail    <= 1'b0;
                    tick_q  <= TW'(SETTLE + SAMPLES - 1);
                    ones_q  <= '0;
                    dec_q   <= '0;
                    first_q <= 1'b1;
                end
            end else if (tick_q != 0) begin
                tick_q <= tick_q - 1'b1;
                ones_q <= ones_n;
            end else begin
                // decision: hold once the majority flips, at a rail or after MAX_DEC
                tick_q  <= TW'(SETTLE + SAMPLES - 1);
                ones_q  <= '0;
                dec_q   <= dec_q + 1'b1;
                first_q <= 1'b0;
                down_q  <= high;
                if ((!first_q && high != down_q) || (high && tail == 6'd0)
                        || (!high && tail == 6'd63) || dec_q == DW'(MAX_DEC - 1)) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                    fail <= !high && tail == 6'd63;
                end else begin
                    up   <= !high;
                    down <= high;
                end
            end
        end
    end
endmodule
