// ----------------------------------------------------------------------------
// prescaler_model.sv  Real-number Johnson divide-by-4 prescaler
// ----------------------------------------------------------------------------
`timescale 1ps/1fs
module prescaler_model (
    input  logic       osc,
    output logic [1:0] j,
    output logic       div4
);
    real t_j_ps   = 0.0;    // osc rise to a j bit
    real t_pre_ps = 0.0;    // osc rise to div4

    logic [1:0] state = 2'b00;
    int         skip  = 0;

    initial begin
        j    = 2'b00;
        div4 = 1'b0;
    end

    // Johnson step: j1 takes j0 and j0 takes !j1, so j runs 00, 01, 11, 10
    function automatic logic [1:0] next(input logic [1:0] s);
        return {s[0], ~s[1]};
    endfunction

    task automatic step();
        state = next(state);
        j    <= #(t_j_ps) state;
        div4 <= #(t_pre_ps) state[1];
    endtask

    // one step on every osc rise, t_j and t_pre later
    always @(posedge osc)
        if (skip > 0)
            skip = skip - 1;
        else
            step();

    // A slip of n ring edges: n extra steps now, or -n osc rises missed.
    task automatic slip(input integer n);
        if (n > 0)
            repeat (n) step();
        else
            skip = skip - n;
    endtask
endmodule
