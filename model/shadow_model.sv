// ----------------------------------------------------------------------------
// shadow_model.sv  Real-number shadow register B of the Gray counter
// ----------------------------------------------------------------------------
`timescale 1ps/1fs
module shadow_model (
    input  logic       div4,
    input  logic [2:0] gray,
    output logic [2:0] shadow
);
    real t_shd_ps = 0.0;    // div4 fall to a shadow bit

    initial shadow = 3'd0;

    // loads counter A on the falling edge of div4, two ring cycles after A
    // moved
    always @(negedge div4)
        shadow <= #(t_shd_ps) gray;
endmodule
