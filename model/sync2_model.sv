// ----------------------------------------------------------------------------
// sync2_model.sv  Real-number two-flop synchroniser of the Gray count
// ----------------------------------------------------------------------------
`timescale 1ps/1fs
module sync2_model (
    input  logic       clk_ref,
    input  logic [2:0] gray,
    output logic [2:0] count_gray
);
    real t_setup_ps = 0.0;
    real t_sync_ps  = 0.0;

    logic [2:0] gray_early = 3'd0;
    logic [2:0] first      = 3'd0;

    initial count_gray = 3'd0;

    // Gray bits as they were t_setup before now
    always @(gray)
        if (t_setup_ps >= 0.0)
            gray_early <= #(t_setup_ps) gray;

    // second flop, then first flop
    always @(posedge clk_ref) begin
        count_gray <= #(t_sync_ps) first;
        if (t_setup_ps >= 0.0)
            first <= gray_early;
    end

    // A negative setup time samples after the edge.
    always @(posedge clk_ref)
        if (t_setup_ps < 0.0) begin
            #(-t_setup_ps);
            first = gray;
        end
endmodule
