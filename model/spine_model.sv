// ----------------------------------------------------------------------------
// spine_model.sv  Real-number clock spine, osc to the leaves
// ----------------------------------------------------------------------------
`timescale 1ps/1fs
module spine_model (
    input  logic osc,
    output logic leaf
);
    real t_leaf_ps = 0.0;

    initial leaf = 1'b0;

    always @(osc)
        leaf <= #(t_leaf_ps) osc;
endmodule
