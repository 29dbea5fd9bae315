// ----------------------------------------------------------------------------
// ctrl_carry.sv  Fine-to-coarse carry and coarse code register
// ----------------------------------------------------------------------------
`timescale 1ns/1ps
module ctrl_carry #(
    parameter int PW = 14
) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic                 restart,
    input  logic                 open,
    input  logic                 locked,
    input  logic                 pinned,
    input  logic                 walk_up,
    input  logic                 walk_dn,
    input  logic                 walking,
    input  logic                 loss,
    input  logic [7:0]           preset_coarse,
    input  logic signed [15:0]   u_int,
    input  logic signed [PW-1:0] pf,
    output logic [7:0]           coarse,
    output logic                 carry_up,
    output logic                 carry_dn,
    output logic                 carry_fail
);
    localparam logic signed [15:0]   INT_HI = 16'sd992;   // 31 codes
    localparam logic signed [15:0]   INT_LO = 16'sd32;    // below 1 code
    localparam logic signed [PW-1:0] IN_WIN = PW'(512);

    logic [3:0] hi_cnt, lo_cnt;
    logic [4:0] calm_cnt;
    logic [6:0] wait_cnt;
    logic       int_hi, int_lo, in_win, ready, enable;
    logic       req_up, req_dn;
    logic       pend_up, pend_dn;
    logic [7:0] walk_base;
    logic       walked;
    logic [8:0] quiet;
    logic       stepped_up, stepped_dn;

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
    // no carry goes for 500 cycles (2 us), so that an integrator that sits
    // near a rail comes back from it first (design review R16). From fine
    // code 3 at T = 384 p takes about 250 cycles to come back from its
    // bound after a droop, the fine code clipped at 0, and the integrator
    // as long again to leave the rail (model bench, doc/failures.rst).
    assign ready  = ((calm_cnt == 5'd31) || (!locked && wait_cnt == 7'd127)) && (quiet == 9'd0)
                    || walking;

    // Requests after 16 cycles at a rail. In a supply walk the integrator
    // moves only at walk steps, and the step that takes the bank to its rail
    // puts the integrator on its own rail (ctrl_filter), so the carry goes
    // in the next cycle.
    assign req_up     = enable && ready && int_hi && (hi_cnt == 4'd15 || stepped_up);
    assign req_dn     = enable && ready && int_lo && (lo_cnt == 4'd15 || stepped_dn);

    // refused at the coarse limits
    assign carry_up   = req_up && (coarse != 8'd255);
    assign carry_dn   = req_dn && (coarse != 8'd0);
    assign carry_fail = (req_up && (coarse == 8'd255)) || (req_dn && (coarse == 8'd0));

    // rail counters, settling counters and coarse code
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hi_cnt   <= 4'd0;
            lo_cnt   <= 4'd0;
            calm_cnt <= 5'd31;
            wait_cnt <= 7'd127;
            pend_up  <= 1'b0;
            pend_dn  <= 1'b0;
            coarse   <= 8'd128;
            walk_base <= 8'd128;
            walked    <= 1'b0;
            quiet     <= 9'd0;
            stepped_up <= 1'b0;
            stepped_dn <= 1'b0;
        end else if (restart) begin
            hi_cnt   <= 4'd0;
            lo_cnt   <= 4'd0;
            calm_cnt <= 5'd31;
            wait_cnt <= 7'd127;
            pend_up  <= 1'b0;
            pend_dn  <= 1'b0;
            coarse   <= preset_coarse;
            walk_base <= preset_coarse;
            walked   <= 1'b0;
            quiet    <= 9'd0;
            stepped_up <= 1'b0;
            stepped_dn <= 1'b0;
        end else begin
            stepped_up <= walk_up;
            stepped_dn <= walk_dn;

            // rail counters saturate until a request is taken
            if (!enable || !int_hi || req_up)
                hi_cnt <= 4'd0;
            else if (hi_cnt != 4'd15)
                hi_cnt <= hi_cnt + 4'd1;
            if (!enable || !int_lo || req_dn)
                lo_cnt <= 4'd0;
            else if (lo_cnt != 4'd15)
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

            // An accepted carry moves the integrator at once and the coarse
            // code one cycle later, when the moved integrator reaches the
            // fine code.
            pend_up <= carry_up;
            pend_dn <= carry_dn;
            if (pend_up)
                coarse <= coarse + 8'd1;
            else if (pend_dn)
                coarse <= coarse - 8'd1;
            // A walk that ends in a loss did not find the supply, so the
            // code goes back to where the walk began, and ACQUIRE starts
            // from there.
            else if (loss && walked)
                coarse <= walk_base;
            if (locked && pinned && !walking)
                quiet <= 9'd499;
            else if (quiet != 9'd0)
                quiet <= quiet - 9'd1;
            if (!walking || loss)
                walked <= 1'b0;
            else if ((walk_up || walk_dn) && !walked) begin
                walked    <= 1'b1;
                walk_base <= coarse;
            end
        end
    end
endmodule
