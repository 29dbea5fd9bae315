// ----------------------------------------------------------------------------
// refrx_model.sv  Real-number reference receiver
// ----------------------------------------------------------------------------
`timescale 1ps/1fs
module refrx_model (
    input  logic ref_in,
    output logic clk_ref
);
    real t_rx_ps = 0.0;

    initial clk_ref = 1'b0;

    always @(ref_in)
        clk_ref <= #(t_rx_ps) ref_in;
endmodule
