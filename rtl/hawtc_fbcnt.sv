`timescale 1ns / 1ps
module hawtc_fbcnt #(
    parameter int W = 10
) (
    input  logic         fb,
    input  logic         ref_clk,
    input  logic         arstn,
    output logic [W-1:0] count
);
    function automatic logic [W-1:0] binary(input logic [W-1:0] g);
        logic [W-1:0] b;
        b[W-1] = g[W-1];
        for (int i = W - 2; i >= 0; i--) b[i] = b[i+1] ^ g[i];
        return b;
    endfunction

    // gray count in fb's domain
    // the count is held in gray code alone, so fb clocks W flip-flops and each of its
    // edges moves one bit. ARSTN is released while the divider is held in reset, so
    // fb is still then
    logic [W-1:0] gray_q, next_bin;
    assign next_bin = binary(gray_q) + 1'b1;
    always_ff @(posedge fb or negedge arstn) begin
        if (!arstn) gray_q <= '0;
        else        gray_q <= next_bin ^ (next_bin >> 1);
    end

    // capture on ref's falling edge, two stages
    // the falling edge lies half a period from a locked loop's fb edges, so a window
    // between two captures counts each fb edge once
    logic [W-1:0] sync1_q, sync2_q;
    always_ff @(negedge ref_clk or negedge arstn) begin
        if (!arstn) begin
            sync1_q <= '0;
            sync2_q <= '0;
        end else begin
            sync1_q <= gray_q;
            sync2_q <= sync1_q;
        end
    end
    assign count = binary(sync2_q);
endmodule
