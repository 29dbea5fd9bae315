// ----------------------------------------------------------------------------
// ctrl_phase.sv  Frequency and phase detector on the Gray count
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
    input  logic [2:0]           count_gray,
    input  logic [9:0]           target,
    output logic [2:0]           gray_q,
    output logic [2:0]           c,
    output logic signed [PW-1:0] p,
    output logic                 pinned
);
    // sum width and saturation limits
    localparam int SW = PW + 4;
    localparam logic signed [SW-1:0] P_MAX = SW'((1 <<< (PW - 1)) - 1);
    localparam logic signed [SW-1:0] P_MIN = -SW'(1 <<< (PW - 1));

    // phase sweep counter
    localparam int SWEEP_W = 11;

    logic [2:0] gray_prev;
    logic [1:0] hold;
    logic [2:0] bin_q, bin_prev;
    logic signed [SW-1:0] p_sum, b_max, b_min;
    logic                 at_bound;
    logic [4:0]           touch;
    logic [SWEEP_W-1:0]   sweep;
    logic signed [SW-1:0] nudge;
    logic [3:0]           grain;

    // Gray to binary
    function automatic logic [2:0] gray2bin(input logic [2:0] g);
        gray2bin = {g[2], g[2] ^ g[1], g[2] ^ g[1] ^ g[0]};
    endfunction

    // edges per reference cycle, modulo 8
    assign bin_q    = gray2bin(gray_q);
    assign bin_prev = gray2bin(gray_prev);
    assign c        = bin_q - bin_prev;

    // p only takes values on a lattice of gcd(256, T), so at T = 512 or 768
    // the ring phase at the sampling edge stands still in lock and p sits on
    // one value, a dead zone. In lock the phase the loop holds is therefore
    // swept in a triangle of one lattice step, one unit every 4 cycles, which
    // the ring follows, so the count's quantization step is crossed at every
    // target. At T = 768 the triangle lasts 2048 cycles (0.12 MHz) and moves
    // the ring frequency by 1/1024 edge per cycle, 0.033%.
    always_comb begin
        grain = 4'd8;
        for (int i = 7; i >= 0; i--)
            if (target[i])
                grain = 4'(i);
    end
    assign nudge = (bound && sweep[1:0] == 2'd3) ?
                   (sweep[grain + 4'd2] ? -SW'(1) : SW'(1)) : '0;

    // p += 256*c - target, saturating to PW bits. p is in 1/256 prescaled
    // cycles, and positive p means the ring is fast.
    assign p_sum = SW'(p) + $signed(SW'({c, 8'd0})) - $signed(SW'(target)) - nudge;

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
            gray_q    <= 3'd0;
            gray_prev <= 3'd0;
            hold      <= 2'd3;
            p         <= '0;
            touch     <= 5'd0;
            sweep     <= '0;
        end else begin
            sweep <= sweep + 1'b1;

            if (restart || open)
                touch <= 5'd0;
            else if (at_bound)
                touch <= 5'd31;
            else if (touch != 5'd0)
                touch <= touch - 5'd1;

            gray_q    <= count_gray;
            gray_prev <= gray_q;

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
