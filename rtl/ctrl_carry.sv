// ----------------------------------------------------------------------------
// ctrl_carry.sv  Re-centring carry, coarse code C and node codes
// ----------------------------------------------------------------------------
`timescale 1ns/1ps
module ctrl_carry #(
    parameter int PW = 14
) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic                 restart,
    input  logic                 open,
    input  logic [9:0]           target,
    input  logic                 locked,
    input  logic                 pinned,
    input  logic                 walk_up,
    input  logic                 walk_dn,
    input  logic                 walking,
    input  logic                 loss,
    input  logic [10:0]          preset_coarse,
    input  logic [6:0]           span,
    input  logic signed [15:0]   u_int,
    input  logic signed [PW-1:0] pf,
    output logic [10:0]          code,
    output logic [39:0]          coarse,
    output logic [7:0]           move,
    output logic [5:0]           steps,
    output logic                 carry_up,
    output logic                 carry_dn,
    output logic                 carry_fail
);
    localparam logic signed [15:0]   INT_HI = 16'sd992;   // 31 codes
    localparam logic signed [15:0]   INT_LO = 16'sd32;    // below 1 code
    localparam logic signed [PW-1:0] IN_WIN = PW'(512);
    localparam logic signed [PW-1:0] PUSH   = PW'(16);    // quarter ring cycle
    localparam logic signed [PW-1:0] SLIP   = PW'(80);    // a count step and a quarter
    localparam logic [10:0]          C_MAX  = 11'd1275;
    localparam logic [10:0]          C_HOME = 11'd640;
    localparam logic [7:0]           MIDDLE = 8'd60;      // 15 codes, quarter codes
    localparam logic [10:0]          SETTLE = 11'd2047;   // 8 us

    logic [3:0]  hi_cnt, lo_cnt;
    logic [4:0]  calm_cnt;
    logic [6:0]  wait_cnt;
    logic        int_hi, int_lo, in_win, ready, enable;
    logic        req_up, req_dn;
    logic        pend_up, pend_dn;
    logic [5:0]  pend_steps;
    logic        recover, p_back, near_zero, armed, mid;
    logic signed [PW-1:0] push;
    logic [10:0] recover_cnt;
    logic        stepped_up, stepped_dn;
    logic [6:0]  span_seen;
    logic        sizing;
    logic [11:0] code_sum;
    logic [10:0] code_next;
    logic [22:0] code_prod;
    logic [7:0]  quot, quot_up;
    logic [2:0]  rem;
    logic [39:0] nodes_next;

    // integrator at a rail
    assign int_hi = (u_int >= INT_HI);
    assign int_lo = (u_int < INT_LO);
    assign in_win = (pf <= IN_WIN) && (pf >= -IN_WIN);

    // Carries only with the loop closed, and never while p sits at its bound
    // in lock, where a droop would otherwise walk the coarse code, until the
    // hold has ended and the supply walk moves the integrator (ctrl_lock).
    assign enable = !open && (!(locked && pinned) || walking);

    // After a carry the next one waits until pf has stayed inside the lock
    // window for 32 cycles. Unlocked, it may also go after 128 cycles, so an
    // offset of several codes from a PRESET write still converges.
    // In a supply walk p stays on its bound and the walk sets the pace, so
    // a carry goes at the rail with no wait.
    // After p was held at its bound for less than the hold, as by a droop,
    // no carry goes until p has come back within a quarter ring cycle of
    // zero and the integrator has then left its rail, so that an integrator
    // that a droop's recovery took onto a rail comes back from it first
    // (design review R16). p comes back only as fast as the ring runs with
    // the fine code clipped at its end: at ff and T = 384 from fine code 3
    // that took about 500 cycles, and the integrator as long again. The
    // wait ends after 2048 cycles (8 us) off the bound, about the return of
    // p from a lock one code inside the rail at that corner, so that a
    // balance truly past the rail still carries, also when p stays near its
    // bound and touches it now and then. A pin that lasts into the walk is
    // a supply step, and the walk's carries and those after it do not wait.
    // Only a pin that p reached from within half its bound of zero, as a
    // droop from lock does, starts the wait. A walk that ends near balance
    // leaves p riding its bound from inside; at T = 384 a ring 0.18% fast
    // gains a count edge only every 94 cycles, so p left its bound for more
    // than 32 cycles, touched it again with the fine code on its rail, and
    // the wait held the carry for 8 us with the ring 0.18% fast after a
    // 10 us supply ramp (model, typical, doubled wires).
    // No carry goes while the carry size is worked out after a SPAN change.
    assign ready  = (((calm_cnt == 5'd31) || (!locked && wait_cnt == 7'd127)) && !recover
                     || walking) && !sizing && (span_seen == span);
    assign near_zero = (pf <= PUSH) && (pf >= -PUSH);
    assign mid       = (pf <= $signed(PW'(target[9:2]))) && (pf >= -$signed(PW'(target[9:2])));

    // Requests after 16 cycles at a rail, and only while pf pushes the
    // integrator into that rail by more than a quarter ring cycle. An
    // integrator that rests on a rail with the ring at balance would
    // otherwise carry away from a lock at the bank's end. In lock, out of a
    // supply walk, pf must pass a count step and a quarter: where the target
    // is a multiple of 64 the count moves p only by whole ring cycles, and
    // with the phase sweep on top pf runs to about 40 units in a lock whose
    // fine code rides a few codes inside a rail. At ff and T = 384 such a
    // swing carried 1,300 cycles after a droop from fine code 28 (note 63).
    // A balance truly past the rail slips p by a count step after another
    // and carries before p reaches its bound of T/2 (192 at least). In a
    // supply walk the integrator moves only at walk steps, and the step that
    // takes the bank to its rail puts the integrator on its own rail
    // (ctrl_filter), so the carry goes in the next cycle.
    assign push       = (locked && !walking) ? SLIP : PUSH;
    assign req_up     = enable && ready && int_hi && (pf > push) &&
                        (hi_cnt == 4'd15 || stepped_up);
    assign req_dn     = enable && ready && int_lo && (pf < -push) &&
                        (lo_cnt == 4'd15 || stepped_dn);

    // refused at the ends of C
    assign carry_up   = req_up && (code != C_MAX);
    assign carry_dn   = req_dn && (code != 11'd0);
    assign carry_fail = (req_up && (code == C_MAX)) || (req_dn && (code == 11'd0));

    // ---- Carry size --------------------------------------------------------
    // A carry moves C by the number of steps whose fine codes, SPAN/4 each,
    // come nearest to 15 codes, which takes an integrator on its rail back
    // to the middle of the bank (design review R16). The count is found by
    // repeated addition, one step a cycle, after every change of SPAN, and
    // is at least one step and at most 60.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            span_seen <= '0;
            sizing    <= 1'b0;
            steps     <= '0;
            move      <= '0;
        end else if (span_seen != span) begin
            span_seen <= span;
            sizing    <= 1'b1;
            steps     <= '0;
            move      <= '0;
        end else if (sizing) begin
            if (steps == 6'd0 ||
                (steps != 6'd60 && 9'({move, 1'b0}) + 9'(span) <= 9'({MIDDLE, 1'b0}))) begin
                steps <= steps + 6'd1;
                move  <= move + 8'(span);
            end else
                sizing <= 1'b0;
        end
    end

    // ---- Coarse code -------------------------------------------------------
    // An accepted carry moves the integrator at once and C one cycle later,
    // when the moved integrator reaches the fine code. A carry near an end
    // of C stops at the end.
    // A walk that ends in a loss keeps the code it reached, and ACQUIRE
    // starts from there: the walk's steps went the supply's way, and taking
    // them back left acquisition to carry back one code per 330 cycles,
    // 16.6 us to lock after a -35 mV step at typical (design review R20).
    assign code_sum = 12'(code) + 12'(pend_steps);
    always_comb begin
        if (restart)
            code_next = preset_coarse;
        else if (pend_up)
            code_next = (code_sum > 12'(C_MAX)) ? C_MAX : 11'(code_sum);
        else if (pend_dn)
            code_next = (code > 11'(pend_steps)) ? code - 11'(pend_steps) : 11'd0;
        else
            code_next = code;
    end

    // Node i runs on floor((C + i)/5). With q = floor(C/5), taken as
    // C*3277/2^14, which is exact for every 11-bit C, and r = C - 5q, node
    // i is one code above q when r + i reaches 5.
    assign code_prod = 23'(code_next) * 23'd3277;
    assign quot      = code_prod[21:14];
    assign rem       = 3'(code_next - 11'(quot) * 11'd5);
    assign quot_up   = quot + 8'd1;
    always_comb
        for (int i = 0; i < 5; i++)
            nodes_next[8*i +: 8] = (({1'b0, rem} + 4'(i)) >= 4'd5) ? quot_up : quot;

    // rail counters, settling counters and coarse code
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hi_cnt     <= 4'd0;
            lo_cnt     <= 4'd0;
            calm_cnt   <= 5'd31;
            wait_cnt   <= 7'd127;
            pend_up    <= 1'b0;
            pend_dn    <= 1'b0;
            pend_steps <= 6'd0;
            code       <= C_HOME;
            coarse     <= {5{8'(C_HOME / 5)}};
            recover     <= 1'b0;
            p_back      <= 1'b0;
            armed       <= 1'b0;
            recover_cnt <= 11'd0;
            stepped_up  <= 1'b0;
            stepped_dn <= 1'b0;
        end else begin
            code   <= code_next;
            coarse <= nodes_next;
            if (restart) begin
                hi_cnt     <= 4'd0;
                lo_cnt     <= 4'd0;
                calm_cnt   <= 5'd31;
                wait_cnt   <= 7'd127;
                pend_up    <= 1'b0;
                pend_dn    <= 1'b0;
                recover    <= 1'b0;
                p_back     <= 1'b0;
                armed      <= 1'b0;
                stepped_up <= 1'b0;
                stepped_dn <= 1'b0;
            end else begin
                stepped_up <= walk_up;
                stepped_dn <= walk_dn;

                // Rail counters count the enabled cycles at a rail and
                // saturate until a request is taken; a pin pauses them. A
                // lock 0.1% fast with the bank on its rail and p a count
                // edge inside its bound touched the bound every 40 to 60
                // cycles, so p stayed pinned but for runs under 16 cycles,
                // too short for a counter that a pin cleared and too broken
                // for the walk: the ring stayed 0.099% fast after +35 mV at
                // T = 385 (model, typical, doubled wires). A short pin that
                // follows a droop holds the carry through the wait below.
                if (!int_hi || req_up || open)
                    hi_cnt <= 4'd0;
                else if (enable && hi_cnt != 4'd15)
                    hi_cnt <= hi_cnt + 4'd1;
                if (!int_lo || req_dn || open)
                    lo_cnt <= 4'd0;
                else if (enable && lo_cnt != 4'd15)
                    lo_cnt <= lo_cnt + 4'd1;

                // settling after a carry
                if (req_up || req_dn) begin
                    calm_cnt <= 5'd0;
                    wait_cnt <= 7'd0;
                end else begin
                    if (!in_win)
                        calm_cnt <= 5'd0;
                    else if (calm_cnt != 5'd31)
                        calm_cnt <= calm_cnt + 5'd1;
                    if (wait_cnt != 7'd127)
                        wait_cnt <= wait_cnt + 7'd1;
                end

                // A walk carry moves C by one step (ctrl_filter).
                pend_up    <= carry_up;
                pend_dn    <= carry_dn;
                pend_steps <= (locked && pinned) ? 6'd1 : steps;

                // wait after a short pin, counted in cycles off the bound
                // and not begun again by a pin inside it
                if (pinned)
                    armed <= 1'b0;
                else if (mid)
                    armed <= 1'b1;
                if (loss || !locked || walking)
                    recover <= 1'b0;
                else if (pinned && !recover && armed) begin
                    recover     <= 1'b1;
                    p_back      <= 1'b0;
                    recover_cnt <= 11'd0;
                end else if (recover && !pinned) begin
                    recover_cnt <= recover_cnt + 11'd1;
                    if (near_zero)
                        p_back <= 1'b1;
                    if ((p_back && !int_lo && !int_hi) || recover_cnt == SETTLE)
                        recover <= 1'b0;
                end
            end
        end
    end
endmodule
