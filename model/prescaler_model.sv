// ----------------------------------------------------------------------------
// prescaler_model.sv  Real-number divide-by-4 prescaler
// ----------------------------------------------------------------------------
`timescale 1ps/1fs
module prescaler_model (
    input  logic osc,
    output logic div4
);
    real t_pre_ps = 0.0;

    logic first = 1'b0;
    logic q     = 1'b0;

    initial div4 = 1'b0;

    // toggle on every second osc rise, t_pre later
    always @(posedge osc) begin
        first = ~first;
        if (!first) begin
            q = ~q;
            div4 <= #(t_pre_ps) q;
        end
    end
endmodule
