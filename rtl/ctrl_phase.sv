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
    input  logic [2:0]           count_gray,
    input  logic [9:0]           target,
    output logic [2:0]           gray_q,
    output logic [2:0]           c,
    output logic signed [PW-1:0] p
);
    // sum width and saturation limits
    localparam int SW = PW + 4;
    localparam logic signed [SW-1:0] P_MAX = SW'((1 <<< (PW - 1)) - 1);
    localparam logic signed [SW-1:0] P_MIN = -SW'(1 <<< (PW - 1));

    logic [2:0] gray_prev;
    logic [1:0] hold;
    logic [2:0] bin_q, bin_prev;
    logic signed [SW-1:0] p_sum;

    // Gray to binary
    function automatic logic [2:0] gray2bin(input logic [2:0] g);
        gray2bin = {g[2], g[2] ^ g[1], g[2] ^ g[1] ^ g[0]};
    endfunction

    // edges per reference cycle, modulo 8
    assign bin_q    = gray2bin(gray_q);
    assign bin_prev = gray2bin(gray_prev);
    assign c        = bin_q - bin_prev;

    // p += 256*c - target, saturating to PW bits. p is in 1/256 prescaled
    // cycles, and positive p means the ring is fast.
    assign p_sum = SW'(p) + $signed(SW'({c, 8'd0})) - $signed(SW'(target));

    // sample register and accumulator
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_q    <= 3'd0;
            gray_prev <= 3'd0;
            hold      <= 2'd3;
            p         <= '0;
        end else begin
            gray_q    <= count_gray;
            gray_prev <= gray_q;

            // After reset or a restart p is cleared and held for three
            // updates. The counts still in the synchroniser were taken before
            // the new codes reached the ring and must not be accumulated.
            if (restart) begin
                hold <= 2'd3;
                p    <= '0;
            end else if (hold != 2'd0)
                hold <= hold - 2'd1;
            else if (p_sum > P_MAX)
                p <= P_MAX[PW-1:0];
            else if (p_sum < P_MIN)
                p <= P_MIN[PW-1:0];
            else
                p <= p_sum[PW-1:0];
        end
    end
endmodule
