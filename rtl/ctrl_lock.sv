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
    input  logic [4:0]           c,
    input  logic signed [PW-1:0] pf,
    input  logic                 pinned,
    input  logic                 at_bound,
    input  logic                 carry,
    input  logic                 carry_fail,
    output logic                 locked,
    output logic                 int_hold,
    output logic                 walk_up,
    output logic                 walk_dn,
    output logic                 walking,
    output logic                 loss,
    output logic [7:0]           loss_count
);
    // lock window on pf, and the drift of pf allowed over the count
    localparam logic signed [PW-1:0] IN_WIN = PW'(512);
    localparam logic signed [PW:0]   DRIFT  = (PW+1)'(384);

    logic [5:0]           cnt;
    // cycles of p at its bound in lock: integrator hold, then the walk,
    // then a loss
    localparam int HOLD_CYCLES = 512;
    localparam logic signed [PW-1:0] NEAR = PW'(6);
    localparam int LOSS_CYCLES = 2048;
    logic [10:0]          bound_cnt;
    logic                 walk_step, on_bound, bound_q;
    logic                 seen, seen_now, win_end, slow_win, fast_win;
    logic                 toward_win, away_win;
    logic [7:0]           csum;
    logic [10:0]          ring_win;
    logic signed [PW-1:0] near;
    logic                 in_win, steady;
    logic signed [PW-1:0] pf_start, win;
    logic signed [PW:0]   pf_moved;

    // A p held at its bound with the window still met would pass as lock,
    // so the count also needs p off its bound. A carry restarts the count
    // because the loop has not settled on the new code.
    assign in_win = (pf <= IN_WIN) && (pf >= -IN_WIN) && !pinned && !carry;

    // An unbounded p that sweeps through the window after a large start
    // error stays inside for 64 cycles with the ring still off frequency.
    // Lock therefore also needs pf to have moved less than six ring cycles
    // over the count, about 0.8% of frequency at T = 768.
    // At the end of the count pf must also lie inside 3/4 of the bound of
    // +-T/2 that p gets in lock, or the bounded loop starts with p on its
    // bound.
    assign pf_moved = (PW+1)'(pf) - (PW+1)'(pf_start);
    assign win      = PW'((target * 3) >> 3);
    assign steady   = (pf_moved <= DRIFT) && (pf_moved >= -DRIFT) && (pf <= win) && (pf >= -win);

    // With p at its bound in lock the integrator holds, so that a droop of
    // up to 1 us (250 cycles) leaves it where it was. p comes off its bound
    // only when the ring has gained a count edge after the droop, which
    // took up to about 240 cycles at ff and T = 384 from a lock three fine
    // codes inside the fast rail, so the hold is 512 cycles. After that the
    // supply has moved for good: p stays bounded, the integrator stops
    // integrating and walks toward the bound's side (ctrl_filter), and
    // carries at its rails move the coarse code with no wait. Integrating the bounded
    // p instead takes about 15 us at ff and T = 384 for a 35 mV step, and
    // releasing the bound lets p wind up (design review R15).
    // The walk clock runs every 8 cycles. A step is taken at its end when p
    // was on its bound in any cycle of the window, unless the ring count of
    // the window shows the ring past the target, on the side away from the
    // bound: more than T/8 ring cycles in the 8 cycles with p on its low
    // bound, fewer with p on its high one. Deciding on p in the window's last
    // cycle alone stalled the walk 1.6% slow on a count pattern of period 8
    // (five 11s and three 10s), whose bound cycles all fell between the
    // walk's samples (design review R19). p lags balance until the ring has
    // gained a count edge, so near balance the count stops the steps that p
    // would still take once the ring runs a whole count past target in a
    // window. A count that must show the ring on the bound's side before
    // each step stalled the walk 0.45% fast at T = 384, where a count in 8
    // cycles is 2.1% of frequency. Near balance p sweeps a few units inside
    // its bound between count edges, so pf within 6 units of the bound also
    // counts, except in the cycle after p was on it: p that leaves by a count
    // edge moves pf by 8 only one cycle later. p off its bound for 32 cycles
    // ends the walk and frees the integrator.
    // The walk steps in every window whose count shows the ring on the
    // bound's side, and near balance, where the count shows neither side,
    // only in every other window. With the wires doubled the proportional
    // term at the bound holds the bank on its rail, so every walk step is a
    // carry of one step of C rather than a quarter of the proportional
    // term; stepping in every window near balance ran on for the 40 to 140
    // cycles that p takes to leave its bound after the ring has passed
    // balance, and the leaf ran 1.26% fast after -10 mV at T = 448 (model,
    // typical).
    assign int_hold  = locked && pinned;
    assign walking   = locked && pinned && (bound_cnt >= 11'(HOLD_CYCLES));
    assign near      = PW'(target[9:1]) - NEAR;
    assign on_bound  = at_bound || (!bound_q && ((pf >= near) || (pf <= -near)));
    assign win_end   = (bound_cnt[2:0] == 3'd7);
    assign seen_now  = seen || on_bound;
    assign ring_win  = {csum + 8'(c), 3'd0};
    assign slow_win  = (ring_win < 11'(target));
    assign fast_win  = (ring_win > 11'(target));
    // the window's count against the bound's side: the ring off target
    // toward it, or past target away from it
    assign toward_win = pf[PW-1] ? slow_win : fast_win;
    assign away_win   = pf[PW-1] ? fast_win : slow_win;
    assign walk_step = enable && walking && win_end && seen_now && !away_win &&
                       (toward_win || bound_cnt[3]);
    assign walk_up   = walk_step && !pf[PW-1];   // fast ring, more fine units
    assign walk_dn   = walk_step && pf[PW-1];

    // Persistent frequency error is p at its bound for 2048 cycles, longer
    // than the hold and the walk across a 35 mV step take (about 10% of
    // frequency, about 1,600 cycles on the model bench). A refused carry
    // counts as a loss even while unlocked.
    assign loss   = enable && (carry_fail ||
                               (locked && pinned && bound_cnt == 11'(LOSS_CYCLES - 1)));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cnt        <= 6'd0;
            bound_cnt  <= 11'd0;
            locked     <= 1'b0;
            loss_count <= 8'd0;
            pf_start   <= '0;
            bound_q    <= 1'b0;
            seen       <= 1'b0;
            csum       <= 8'd0;
        end else begin
            bound_q <= at_bound;

            // ring cycles and bound cycles of the walk clock's window,
            // which starts with the count of cycles at the bound
            if (win_end || restart || loss || !locked || !pinned) begin
                csum <= 8'd0;
                seen <= 1'b0;
            end else begin
                csum <= csum + 8'(c);
                seen <= seen_now;
            end

            // saturating loss count
            if (loss && loss_count != 8'hff)
                loss_count <= loss_count + 8'd1;

            // cycles at the bound in lock
            if (restart || loss || !locked || !pinned)
                bound_cnt <= 11'd0;
            else
                bound_cnt <= bound_cnt + 11'd1;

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
