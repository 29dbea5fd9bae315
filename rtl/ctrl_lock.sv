// ----------------------------------------------------------------------------
// ctrl_lock.sv  Lock detector with hysteresis and loss count
// ----------------------------------------------------------------------------
`timescale 1ns/1ps
module ctrl_lock #(
    parameter int PW = 14
) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic                 restart,
    input  logic signed [PW-1:0] pf,
    input  logic                 carry_fail,
    output logic                 locked,
    output logic [7:0]           loss_count
);
    // lock and unlock windows on pf
    localparam logic signed [PW-1:0] IN_WIN  = PW'(512);
    localparam logic signed [PW-1:0] OUT_WIN = PW'(2048);

    logic [5:0] cnt;
    logic       in_win, out_win, loss;

    // window tests
    assign in_win  = (pf <= IN_WIN) && (pf >= -IN_WIN);
    assign out_win = (pf > OUT_WIN) || (pf < -OUT_WIN);

    // A refused carry counts as a loss even while unlocked.
    assign loss    = carry_fail || (locked && out_win);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cnt        <= 6'd0;
            locked     <= 1'b0;
            loss_count <= 8'd0;
        end else begin
            // saturating loss count
            if (loss && loss_count != 8'hff)
                loss_count <= loss_count + 8'd1;
            if (restart || loss) begin
                cnt    <= 6'd0;
                locked <= 1'b0;
            end else if (!locked) begin
                // 64 cycles inside to lock
                if (!in_win)
                    cnt <= 6'd0;
                else if (cnt == 6'd63)
                    locked <= 1'b1;
                else
                    cnt <= cnt + 6'd1;
            end
        end
    end
endmodule
