`timescale 1ns / 1ps
module hawtc_lock #(
    parameter int SLIP_WIN = 256,
    parameter int PD_WIN   = 512,
    parameter int PD_LOSS  = 384,
    parameter int STOP_WIN = 128
) (
    input  logic        clk,
    input  logic        load,
    input  logic [9:0]  count,     // fb edges, captured on ref's falling edge
    input  logic        act,       // the filter acts on pd at this edge
    input  logic        loop,      // sequencer in ACQUIRE or LOCKED
    input  logic        armed,     // sequencer in LOCKED
    input  logic        acquire,   // sequencer in ACQUIRE
    input  logic        pd,
    input  logic [5:0]  integer_part,
    input  logic [15:0] window,    // 0: lock is never declared
    input  logic        mask,
    input  logic        mask_lol,  // gear shift: mask for one window
    output logic        lock,
    output logic        lol,       // loss of lock, one cycle
    output logic        masked,
    output logic        fast,      // acquire: fb over half a cycle ahead of ref
    output logic        slow,      // acquire: fb over half a cycle behind
    output logic        stopped    // under STOP_WIN / 2 fb edges in a window, one cycle
);
    localparam int PW = $clog2(PD_WIN);
    localparam int SW = $clog2(SLIP_WIN);
    localparam int TW = $clog2(STOP_WIN);

    logic rail;
    assign rail = (integer_part == 6'd0) || (integer_part == 6'd63);

    // lock window
    // A loop slipping cycles at a large frequency error can hold abs(sum PD) and the
    // integrator within bounds, so the window also needs one FB edge a REF cycle.
    logic [15:0]        win_q, win_n;
    logic signed [16:0] sum_q, sum_n;
    logic [5:0]         first_int_q;
    logic [9:0]         first_cnt_q, win_edges;
    logic               win_end, win_ok;
    assign win_n     = win_q + 1'b1;
    assign sum_n     = pd ? sum_q + 17'sd1 : sum_q - 17'sd1;
    assign win_end   = act && (window != 16'd0) && (win_n >= window);
    assign win_edges = count - first_cnt_q;
    assign win_ok    = (sum_n <= $signed({4'd0, window[15:3]}))
                    && (sum_n >= -$signed({4'd0, window[15:3]}))
                    && ((integer_part > first_int_q) ? integer_part - first_int_q
                                                      : first_int_q - integer_part) <= 6'd2
                    && (win_edges == 10'(window - 16'd1));

    // cycle slip: fb edges between two falling-edge captures SLIP_WIN cycles apart
    logic       slip_on_q, slip_end, slip;
    logic [SW-1:0] slip_q;
    logic [9:0] first_q, edges;
    assign edges    = count - first_q;
    assign slip_end = act && armed && slip_on_q && (slip_q == SW'(SLIP_WIN - 1));
    assign slip     = slip_end && (edges != 10'(SLIP_WIN));

    // stopped tank, in either loop state
    // it needs neither lock nor relock, so a masked loss of lock still finds it
    logic          stop_on_q, stop_end;
    logic [TW-1:0] stop_q;
    logic [9:0]    stop_first_q, stop_edges;
    assign stop_edges = count - stop_first_q;
    assign stop_end   = act && stop_on_q && (stop_q == TW'(STOP_WIN - 1));

    // pd sum over PD_WIN cycles
    logic [PW-1:0]      pdw_q;
    logic signed [PW+1:0] pds_q, pds_n;
    logic                 pd_end, pd_loss;
    assign pds_n   = pd ? pds_q + (PW+2)'(1) : pds_q - (PW+2)'(1);
    assign pd_end  = act && armed && (pdw_q == PW'(PD_WIN - 1));
    assign pd_loss = pd_end && ((pds_n >= $signed((PW+2)'(PD_LOSS)))
                             || (pds_n <= -$signed((PW+2)'(PD_LOSS))));

    // mask for one window after a gear shift
    logic [15:0] hold_q;
    assign masked = mask || (hold_q != 16'd0);

    // lead of fb over ref in acquire
    // Past half a cycle the detector's sign wraps and would pull the integrator back
    // while the loop slips, so the lead gives the sign until the phase returns. It
    // counts from the first fb edge after the restart, whose capture lags the release.
    logic signed [2:0] lead_q, lead_n;
    logic [9:0]        last_q, step;
    logic              track_q;
    assign step = count - last_q;
    always_comb begin
        lead_n = lead_q;
        if (step == 10'd0 && lead_q != -3'sd3) lead_n = lead_q - 3'sd1;
        else if (step > 10'd1 && lead_q != 3'sd3) lead_n = lead_q + 3'sd1;
    end
    assign fast = lead_q > 3'sd0;
    assign slow = lead_q < 3'sd0;

    logic loss;
    assign loss = armed && !masked && (slip || pd_loss || (act && rail));

    always_ff @(posedge clk) begin
        if (load) begin
            win_q     <= '0;
            sum_q     <= '0;
            first_int_q <= '0;
            first_cnt_q <= '0;
            slip_on_q <= 1'b0;
            slip_q    <= '0;
            first_q   <= '0;
            pdw_q     <= '0;
            pds_q     <= '0;
            hold_q    <= '0;
            last_q    <= '0;
            track_q   <= 1'b0;
            lead_q    <= '0;
            lock      <= 1'b0;
            lol       <= 1'b0;
            stop_on_q <= 1'b0;
            stop_q    <= '0;
            stop_first_q <= '0;
            stopped   <= 1'b0;
        end else begin
            lol <= loss;
            stopped <= stop_end && (stop_edges < 10'(STOP_WIN / 2));
            if (loss || !loop) lock <= 1'b0;
            else if (win_end && win_ok) lock <= 1'b1;

            if (mask_lol) hold_q <= window;
            else if (hold_q != 16'd0) hold_q <= hold_q - 1'b1;

            if (!act || win_end) begin
                win_q <= '0;
                sum_q <= '0;
            end else begin
                if (win_q == 16'd0) begin
                    first_int_q <= integer_part;
                    first_cnt_q <= count;
                end
                win_q <= win_n;
                sum_q <= sum_n;
            end

            if (!act || !armed) begin
                slip_on_q <= 1'b0;
            end else if (!slip_on_q || slip_end) begin
                slip_on_q <= 1'b1;
                slip_q    <= '0;
                first_q   <= count;
            end else begin
                slip_q <= slip_q + 1'b1;
            end

            if (!act) begin
                stop_on_q <= 1'b0;
            end else if (!stop_on_q || stop_end) begin
                stop_on_q    <= 1'b1;
                stop_q       <= '0;
                stop_first_q <= count;
            end else begin
                stop_q <= stop_q + 1'b1;
            end

            last_q <= count;
            if (!act || !acquire) begin
                track_q <= 1'b0;
                lead_q  <= '0;
            end else if (!track_q) begin
                track_q <= step != 10'd0;
            end else begin
                lead_q <= lead_n;
            end

            if (!act || !armed || pd_end) begin
                pdw_q <= '0;
                pds_q <= '0;
            end else begin
                pdw_q <= pdw_q + 1'b1;
                pds_q <= pds_n;
            end
        end
    end
endmodule
