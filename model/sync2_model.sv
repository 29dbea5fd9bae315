// ----------------------------------------------------------------------------
// sync2_model.sv  Real-number two-flop synchroniser of the ring-cycle count
// ----------------------------------------------------------------------------
`timescale 1ps/1fs
module sync2_model (
    input  logic       clk_ref,
    input  logic [7:0] bits,
    output logic [7:0] count_gray
);
    real t_setup_ps = 0.0;
    real t_sync_ps  = 0.0;

    logic [7:0] bits_early = 8'd0;
    logic [7:0] first      = 8'd0;

    initial count_gray = 8'd0;

    // count bits as they were t_setup before now
    always @(bits)
        if (t_setup_ps >= 0.0)
            bits_early <= #(t_setup_ps) bits;

    // second flop, then first flop
    always @(posedge clk_ref) begin
        count_gray <= #(t_sync_ps) first;
        if (t_setup_ps >= 0.0)
            first <= bits_early;
    end

    // A negative setup time samples after the edge.
    always @(posedge clk_ref)
        if (t_setup_ps < 0.0) begin
            #(-t_setup_ps);
            first = bits;
        end
endmodule
