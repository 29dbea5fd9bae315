// ----------------------------------------------------------------------------
// ctrl_filter.sv  Loop filter, IIR proportional path and integrator
// ----------------------------------------------------------------------------
`timescale 1ns/1ps
module ctrl_filter #(
    parameter int PW = 14,
    parameter int IF = 10
) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic                 restart,
    input  logic                 open,
    input  logic                 int_hold,
    input  logic                 walk_up,
    input  logic                 walk_dn,
    input  logic [4:0]           preset_fine,
    input  logic signed [PW-1:0] p,
    input  logic [5:0]           kp_mant,
    input  logic [3:0]           kp_shift,
    input  logic [5:0]           ki_mant,
    input  logic [3:0]           ki_shift,
    input  logic [6:0]           span,
    input  logic [7:0]           move,
    input  logic [7:0]           walk_move,
    input  logic                 carry_up,
    input  logic                 carry_dn,
    output logic signed [PW-1:0] pf,
    output logic signed [15:0]   u_int,
    output logic signed [15:0]   u,
    output logic [7:0]           walk_step,
    output logic                 room
);
    localparam int FW = PW + 3;           // pf8 width
    localparam int IW = 5 + 5 + IF + 2;   // integrator, with headroom
    localparam int AW = PW + 8 + IF + 2;  // integrator arithmetic
    localparam int PRW = FW + 8;          // proportional product

    // integrator and proportional limits
    localparam logic signed [AW-1:0]  I_MAX    = AW'((1 <<< (10 + IF)) - 1);
    localparam logic signed [PRW-1:0] PROP_MAX = PRW'(32767);
    localparam logic signed [PRW-1:0] PROP_MIN = -PRW'(32768);

    logic signed [FW-1:0]  pf8;
    logic signed [IW-1:0]  integ;
    logic signed [PRW-1:0] prop_prod, prop;
    logic signed [AW-1:0]  inc, adj, i_sum, h_sum, n_sum;
    logic signed [AW-1:0]  pk;
    logic signed [AW-1:0]  step, w_sum, c_sum;
    logic signed [17:0]    bank, entry, entry_c, margin, full, full_entry;
    logic signed [16:0]    prop_c, prop_size;
    logic signed [16:0]    u_sum;

    // IIR, pole at 1 - 1/8
    // pf8 = 8*pf,  pf8 += p - pf8/8
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            pf8 <= '0;
        else if (restart || open)
            pf8 <= '0;
        else
            pf8 <= pf8 + FW'(p) - (pf8 >>> 3);
    end
    assign pf = PW'(pf8 >>> 3);

    // proportional path, 1/32 codes
    // prop = (pf8 * kp_mant) >>> (kp_shift + 3)
    assign prop_prod = PRW'(pf8) * $signed({1'b0, kp_mant});
    assign prop      = prop_prod >>> ({1'b0, kp_shift} + 5'd3);

    // integral path, 2^-(5+IF) codes
    // integ += ((p * ki_mant) <<< IF) >>> ki_shift
    assign pk    = AW'(p) * $signed({1'b0, ki_mant});
    assign inc   = (pk <<< IF) >>> ki_shift;

    // a carry moves by the carry size, in quarter codes (ctrl_carry)
    assign adj   = $signed(AW'({move, 3'd0, IF'(0)}));
    assign i_sum = AW'(integ) + inc + (carry_dn ? adj : '0) - (carry_up ? adj : '0);

    // Held integrator in a supply walk (ctrl_lock). With p on its bound the
    // proportional term moves the bank about 0.7% of frequency toward the
    // bound's side at every corner and target, because the trim scales Kp
    // with 1/G. A walk step is a quarter of that term (0.18%), where two
    // fine codes were 0.37% at ss and T = 768 and overshot by 1.2%. A step
    // that would take the bank past its rail puts the integrator on its own
    // rail instead, and the carry follows in the next cycle (ctrl_carry).
    // A carry in the walk sets the integrator so that the bank itself moves
    // by the carry size and a quarter of a step of C, beyond the carry's
    // steps with the bank's DNL, so the ring stays on the bound's side.
    // Moving the integrator by the carry size alone left the bank short by
    // the proportional term (1.35% fast at ss and T = 768). The integrator
    // lands a code inside its rails, so that no carry back follows.
    assign prop_c    = (prop > PROP_MAX) ? 17'sd32767 : (prop < PROP_MIN) ? -17'sd32768 : 17'(prop);
    assign prop_size = (prop_c < 0) ? -prop_c : prop_c;
    assign step      = (prop_size < 17'sd32) ? AW'(8) <<< IF : AW'(prop_size >>> 2) <<< IF;
    assign w_sum     = walk_up ? ((u_sum + 17'(step >>> IF) > 17'sd992) ? I_MAX : AW'(integ) + step) :
                       walk_dn ? ((u_sum - 17'(step >>> IF) < 17'sd0)   ? '0    : AW'(integ) - step) :
                       AW'(integ);
    assign bank      = (u_sum < 0) ? 18'sd0 : (u_sum > 17'sd992) ? 18'sd992 : 18'(u_sum);
    assign full      = 18'($signed({1'b0, move, 3'd0})) + 18'($signed({1'b0, span[6:2], 3'd0}));
    assign full_entry = (carry_dn ? bank + full : bank - full) - 18'(prop_c);
    assign margin    = room ? full :
                       18'($signed({1'b0, walk_move, 3'd0})) + 18'($signed({1'b0, span[6:2], 3'd0}));
    assign entry     = (carry_dn ? bank + margin : bank - margin) - 18'(prop_c);
    assign entry_c   = (entry < 18'sd32) ? 18'sd32 : (entry > 18'sd960) ? 18'sd960 : entry;
    assign c_sum     = AW'(entry_c) <<< IF;

    // When the bound's proportional term leaves the integrator too little
    // room to take back a whole carry, a walk carry moves C by the steps of
    // one walk step instead (ctrl_carry). walk_step is the walk step in
    // quarter codes.
    assign room      = (full_entry >= 18'sd32) && (full_entry <= 18'sd960);
    assign walk_step = (prop_size > 17'sd8191) ? 8'd255 : 8'(prop_size >>> 5);
    assign h_sum     = (carry_dn || carry_up) ? c_sum : w_sum;
    assign n_sum     = int_hold ? h_sum : i_sum;

    // integ clamps to 0 .. 32 codes, holds while the loop is open, and
    // while p is held at its bound in lock moves only by walk and carry
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            integ <= IW'(16 <<< (5 + IF));
        else if (restart)
            integ <= $signed(IW'({preset_fine, 5'd0, IF'(0)}));
        else if (open)
            integ <= integ;
        else if (n_sum < 0)
            integ <= '0;
        else if (n_sum > I_MAX)
            integ <= I_MAX[IW-1:0];
        else
            integ <= n_sum[IW-1:0];
    end

    // output, 1/32 codes
    // u = (integ >>> IF) + prop
    // u is signed and left unclamped, ctrl_sdm clamps it to the fine range.
    assign u_int = 16'(integ >>> IF);
    assign u_sum = 17'(u_int) + ((prop > PROP_MAX) ? 17'sd32767 :
                                 (prop < PROP_MIN) ? -17'sd32768 : 17'(prop));
    assign u     = (u_sum > 17'sd32767) ? 16'sd32767 :
                   (u_sum < -17'sd32768) ? -16'sd32768 : u_sum[15:0];
endmodule
