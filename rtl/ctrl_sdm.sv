// ----------------------------------------------------------------------------
// ctrl_sdm.sv  First-order sigma-delta modulator for the fine bank
// ----------------------------------------------------------------------------
`timescale 1ns/1ps
module ctrl_sdm (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               restart,
    input  logic               open,
    input  logic [4:0]         preset_fine,
    input  logic signed [15:0] u,
    output logic [4:0]         fine,
    output logic [30:0]        fine_therm
);
    localparam logic signed [15:0] U_MAX = 16'sd992;   // 31 codes

    logic [9:0] uc;
    logic [4:0] acc;
    logic [5:0] sum;
    logic [4:0] code;

    // thermometer code
    // a shift, not a loop, because the model runs spend a quarter of their
    // time here
    function automatic logic [30:0] therm(input logic [4:0] k);
        therm = 31'h7fffffff >> (5'd31 - k);
    endfunction

    // clamp to 0 .. 31 codes
    assign uc   = (u < 0) ? 10'd0 : (u > U_MAX) ? U_MAX[9:0] : u[9:0];

    // fraction accumulator, carry adds a code
    assign sum  = {1'b0, acc} + {1'b0, uc[4:0]};
    assign code = uc[9:5] + {4'd0, sum[5]};

    // registered code and thermometer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc        <= 5'd0;
            fine       <= 5'd16;
            fine_therm <= therm(5'd16);
        end else if (restart) begin
            acc        <= 5'd0;
            fine       <= preset_fine;
            fine_therm <= therm(preset_fine);
        end else if (!open) begin
            acc        <= sum[4:0];
            fine       <= code;
            fine_therm <= therm(code);
        end
    end
endmodule
