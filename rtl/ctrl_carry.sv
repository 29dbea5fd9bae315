// ----------------------------------------------------------------------------
// ctrl_carry.sv  Fine-to-coarse carry and coarse code register
// ----------------------------------------------------------------------------
`timescale 1ns/1ps
module ctrl_carry (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       restart,
    input  logic [7:0] preset_coarse,
    input  logic [4:0] fine,
    output logic [7:0] coarse,
    output logic       carry_up,
    output logic       carry_dn,
    output logic       carry_fail
);
    logic [3:0] hi_cnt, lo_cnt;
    logic       req_up, req_dn;
    logic       pend_up, pend_dn;

    // requests after 16 cycles at a rail
    assign req_up     = (fine == 5'd31) && (hi_cnt == 4'd15);
    assign req_dn     = (fine == 5'd0)  && (lo_cnt == 4'd15);

    // refused at the coarse limits
    assign carry_up   = req_up && (coarse != 8'd255);
    assign carry_dn   = req_dn && (coarse != 8'd0);
    assign carry_fail = (req_up && (coarse == 8'd255)) || (req_dn && (coarse == 8'd0));

    // rail counters and coarse code
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hi_cnt  <= 4'd0;
            lo_cnt  <= 4'd0;
            pend_up <= 1'b0;
            pend_dn <= 1'b0;
            coarse  <= 8'd128;
        end else if (restart) begin
            hi_cnt  <= 4'd0;
            lo_cnt  <= 4'd0;
            pend_up <= 1'b0;
            pend_dn <= 1'b0;
            coarse  <= preset_coarse;
        end else begin
            hi_cnt  <= (fine == 5'd31 && !req_up) ? hi_cnt + 4'd1 : 4'd0;
            lo_cnt  <= (fine == 5'd0  && !req_dn) ? lo_cnt + 4'd1 : 4'd0;

            // An accepted carry moves the integrator at once and the coarse
            // code one cycle later, when the moved integrator reaches the
            // fine code.
            pend_up <= carry_up;
            pend_dn <= carry_dn;
            if (pend_up)
                coarse <= coarse + 8'd1;
            else if (pend_dn)
                coarse <= coarse - 8'd1;
        end
    end
endmodule
