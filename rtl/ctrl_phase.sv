// ----------------------------------------------------------------------------
// ctrl_phase.sv  Frequency and phase detector on the ring-cycle count
// ----------------------------------------------------------------------------
`timescale 1ns/1ps
module ctrl_phase #(
    parameter int PW = 14
) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic                 restart,
    input  logic                 open,
    input  logic                 bound,
    input  logic [7:0]           count_gray,
    input  logic [9:0]           target,
    output logic [7:0]           count_q,
    output logic [4:0]           c,
    output logic signed [PW-1:0] p,
    output logic                 pinned,
    output logic                 at_bound,
    output logic                 mismatch,
    output logic [5:0]           mismatches
);
    // sum width and saturation limits
    localparam int SW = PW + 4;
    localparam logic signed [SW-1:0] P_MAX = SW'((1 <<< (PW - 1)) - 1);
    localparam logic signed [SW-1:0] P_MIN = -SW'(1 <<< (PW - 1));

    // phase sweep counter
    localparam int SWEEP_W = 11;

    logic [1:0]           hold;
    logic [1:0]           r;
    logic [2:0]           a_bin, b_bin;
    logic [4:0]           n, n_prev;
    logic                 a_read;
    logic signed [SW-1:0] p_sum, b_max, b_min;
    logic [4:0]           touch;
    logic [SWEEP_W-1:0]   sweep;
    logic signed [SW-1:0] nudge;
    logic [2:0]           grain;

    // Gray to binary
    function automatic logic [2:0] gray2bin(input logic [2:0] g);
        gray2bin = {g[2], g[2] ^ g[1], g[2] ^ g[1] ^ g[0]};
    endfunction

    // Ring-cycle index modulo 32. count_q holds {B, A, j}: r counts ring
    // cycles since the fall of div4. A moved at r 0 -> 2 (rise of div4) and
    // B loaded A at r 3 -> 0 (fall of div4), so in r 2 and 3 B is read and
    // in r 0 and 1 A is read, each at least two ring cycles after it moved.
    // A j bit caught in transition reads either neighbour, and both read a
    // settled counter.
    assign r      = {count_q[1], count_q[1] ^ count_q[0]};
    assign b_bin  = gray2bin(count_q[7:5]);
    assign a_bin  = gray2bin(count_q[4:2]);
    assign a_read = !r[1];
    assign n      = a_read ? {a_bin, 2'd0} + 5'(r) + 5'd2
                           : {b_bin + 3'd1, 2'd0} + 5'(r) - 5'd2;

    // In r 1 B must equal A, in r 3 it must be one behind. Any other pair
    // is an A/B disagreement, counted in the status register.
    assign mismatch = (r == 2'd1 && b_bin != a_bin) ||
                      (r == 2'd3 && b_bin != a_bin - 3'd1);

    // ring edges per reference cycle, modulo 32
    assign c = n - n_prev;

    // p only takes values on a lattice of gcd(64, T), so at every target
    // that is a multiple of 64 (the 250 MHz steps 1.5 to 3.0 GHz) the ring
    // phase at the sampling edge stands still in lock and p sits on one
    // value, a dead zone. In lock the phase the loop holds is therefore
    // swept in a triangle of one lattice step, one unit every 16 cycles,
    // which the ring follows, so the count's quantization step is crossed
    // at every target. At T = 768 the triangle lasts 2048 cycles (0.12 MHz)
    // and moves the ring frequency by 1/1024 ring cycle a reference cycle,
    // 0.008%. A 1024-cycle triangle lay in the loop's tone band, and the
    // bandwidth runs at ff and T = 384 with doubled wires split by 22.7%.
    always_comb begin
        grain = 3'd6;
        for (int i = 5; i >= 0; i--)
            if (target[i])
                grain = 3'(i);
    end
    assign nudge = (bound && sweep[3:0] == 4'd15) ?
                   (sweep[4'(grain) + 4'd4] ? -SW'(1) : SW'(1)) : '0;

    // p += 64*c - target, saturating to PW bits. p is in 1/64 ring cycles,
    // and positive p means the ring is fast.
    assign p_sum = SW'(p) + $signed(SW'({c, 6'd0})) - $signed(SW'(target)) - nudge;

    // bound of +-T/2 while locked, and in ACQUIRE after a retarget or a loss
    assign b_max    = $signed(SW'(target[9:1]));
    assign b_min    = -b_max;
    assign at_bound = bound && ((SW'(p) >= b_max) || (SW'(p) <= b_min));

    // Count quantisation lifts a pinned p off its bound for a cycle or
    // more, so p counts as held at the bound until it has stayed clear of it
    // for 32 cycles.
    assign pinned   = at_bound || (bound && touch != 5'd0);

    // sample register and accumulator
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count_q    <= 8'd0;
            n_prev     <= 5'd0;
            hold       <= 2'd3;
            p          <= '0;
            touch      <= 5'd0;
            sweep      <= '0;
            mismatches <= 6'd0;
        end else begin
            sweep <= sweep + 1'b1;

            if (mismatch && mismatches != 6'd63)
                mismatches <= mismatches + 6'd1;

            if (restart || open)
                touch <= 5'd0;
            else if (at_bound)
                touch <= 5'd31;
            else if (touch != 5'd0)
                touch <= touch - 5'd1;

            count_q <= count_gray;
            n_prev  <= n;

            // After reset or a restart p is cleared and held for three
            // updates. The counts still in the synchroniser were taken before
            // the new codes reached the ring and must not be accumulated.
            if (restart) begin
                hold <= 2'd3;
                p    <= '0;
            end else if (open)
                p    <= '0;
            else if (hold != 2'd0)
                hold <= hold - 2'd1;
            else if (bound && p_sum > b_max)
                p <= b_max[PW-1:0];
            else if (bound && p_sum < b_min)
                p <= b_min[PW-1:0];
            else if (p_sum > P_MAX)
                p <= P_MAX[PW-1:0];
            else if (p_sum < P_MIN)
                p <= P_MIN[PW-1:0];
            else
                p <= p_sum[PW-1:0];
        end
    end
endmodule
