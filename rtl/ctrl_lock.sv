// ----------------------------------------------------------------------------
// ctrl_lock.sv  Lock detector with loss detection and loss count
// ----------------------------------------------------------------------------
`timescale 1ns/1ps
module ctrl_lock #(
    parameter int PW = 14
) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic                 restart,
    input  logic                 enable,
    input  logic [9:0]           target,
    input  logic signed [PW-1:0] pf,
    input  logic                 pinned,
    input  logic                 carry,
    input  logic                 carry_fail,
    output logic                 locked,
    output logic                 int_hold,
    output logic                 loss,
    output logic [7:0]           loss_count
);
    // lock window on pf, and the drift of pf allowed over the count
    localparam logic signed [PW-1:0] IN_WIN = PW'(512);
    localparam logic signed [PW:0]   DRIFT  = (PW+1)'(384);

    logic [5:0]           cnt;
    logic [8:0]           bound_cnt;
    logic                 in_win, steady;
    logic signed [PW-1:0] pf_start, win;
    logic signed [PW:0]   pf_moved;

    // A p held at its bound with the window still met would pass as lock,
    // so the count also needs p off its bound. A carry restarts the count
    // because the loop has not settled on the new code.
    assign in_win = (pf <= IN_WIN) && (pf >= -IN_WIN) && !pinned && !carry;

    // An unbounded p that sweeps through the window after a large start
    // error stays inside for 64 cycles with the ring still off frequency.
    // Lock therefore also needs pf to have moved less than 1.5 prescaled
    // cycles over the count, about 0.8% of frequency at T = 768.
    // At the end of the count pf must also lie inside 3/4 of the bound of
    // +-T/2 that p gets in lock, or the bounded loop starts with p on its
    // bound.
    assign pf_moved = (PW+1)'(pf) - (PW+1)'(pf_start);
    assign win      = PW'((target * 3) >> 3);
    assign steady   = (pf_moved <= DRIFT) && (pf_moved >= -DRIFT) && (pf <= win) && (pf >= -win);

    // Persistent frequency error is p at its bound for 512 cycles. A refused
    // carry counts as a loss even while unlocked.
    assign loss   = enable && (carry_fail || (locked && pinned && bound_cnt == 9'd511));

    // The integrator holds for the first 256 cycles of p at its bound, which
    // covers a 1 us droop. Longer, it integrates the bounded p again, because
    // a hold without end keeps a proportional-only balance near the bound
    // after an early lock and turns it into a loss.
    assign int_hold = locked && pinned && !bound_cnt[8];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cnt        <= 6'd0;
            bound_cnt  <= 9'd0;
            locked     <= 1'b0;
            loss_count <= 8'd0;
            pf_start   <= '0;
        end else begin
            // saturating loss count
            if (loss && loss_count != 8'hff)
                loss_count <= loss_count + 8'd1;

            // cycles at the bound in lock
            if (restart || loss || !locked || !pinned)
                bound_cnt <= 9'd0;
            else
                bound_cnt <= bound_cnt + 9'd1;

            // 64 cycles inside to lock
            if (restart || loss || !enable) begin
                cnt    <= 6'd0;
                locked <= 1'b0;
            end else if (!locked) begin
                if (!in_win)
                    cnt <= 6'd0;
                else if (cnt == 6'd63 && steady)
                    locked <= 1'b1;
                else if (cnt == 6'd63)
                    cnt <= 6'd0;
                else
                    cnt <= cnt + 6'd1;
                if (cnt == 6'd0)
                    pf_start <= pf;
            end
        end
    end
endmodule
