// ----------------------------------------------------------------------------
// ctrl_div.sv  Sequential restoring divider for the trim
// ----------------------------------------------------------------------------
`timescale 1ns/1ps
module ctrl_div #(
    parameter int DW = 28,
    parameter int VW = 16
) (
    input  logic          clk,
    input  logic          rst_n,
    input  logic          start,
    input  logic [DW-1:0] dividend,
    input  logic [VW-1:0] divisor,
    output logic          done,
    output logic [DW-1:0] quotient
);
    localparam int NW = $clog2(DW + 1);

    logic [VW-1:0] rem;
    logic [VW:0]   shifted;
    logic [NW-1:0] left;
    logic          busy;

    // one quotient bit a cycle, most significant first
    assign shifted = {rem, quotient[DW-1]};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rem      <= '0;
            quotient <= '0;
            left     <= '0;
            busy     <= 1'b0;
            done     <= 1'b0;
        end else if (start) begin
            rem      <= '0;
            quotient <= dividend;
            left     <= NW'(DW);
            busy     <= 1'b1;
            done     <= 1'b0;
        end else if (busy) begin
            if (shifted >= {1'b0, divisor}) begin
                rem      <= VW'(shifted - {1'b0, divisor});
                quotient <= {quotient[DW-2:0], 1'b1};
            end else begin
                rem      <= shifted[VW-1:0];
                quotient <= {quotient[DW-2:0], 1'b0};
            end
            left <= left - NW'(1);
            if (left == NW'(1)) begin
                busy <= 1'b0;
                done <= 1'b1;
            end
        end else
            done <= 1'b0;
    end
endmodule
