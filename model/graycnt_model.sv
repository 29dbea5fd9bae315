// ----------------------------------------------------------------------------
// graycnt_model.sv  Real-number 3-bit Gray counter on div4
// ----------------------------------------------------------------------------
`timescale 1ps/1fs
module graycnt_model (
    input  logic       div4,
    output logic [2:0] gray
);
    real t_cnt_ps = 0.0;

    logic [2:0] count = 3'd0;
    logic       step  = 1'b0;

    initial gray = 3'd0;

    // The count moves when the delayed step toggles, so a slip between a
    // div4 edge and its step is kept.
    always @(posedge div4)
        step <= #(t_cnt_ps) ~step;

    always @(step) begin
        count = count + 3'd1;
        gray  = count ^ (count >> 1);
    end

    // move the count by n Gray steps at once
    task automatic slip(input integer n);
        count = count + 3'(n);
        gray  = count ^ (count >> 1);
    endtask
endmodule
