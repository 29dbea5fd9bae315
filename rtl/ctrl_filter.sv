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
    input  logic [5:0]           kp_mant_next,
    input  logic [3:0]           kp_shift_next,
    input  logic [5:0]           ki_mant,
    input  logic [3:0]           ki_shift,
    input  logic [6:0]           span,
    input  logic [7:0]           move,
    input  logic                 carry_up,
    input  logic                 carry_dn,
    output logic signed [PW-1:0] pf,
    output logic signed [15:0]   u_int,
    output logic signed [15:0]   u
);
    localparam int FW = PW + 3;           // pf8 width
    localparam int IW = 5 + 5 + IF + 2;   // integrator, with headroom
    localparam int AW = PW + 8 + IF + 2;  // integrator arithmetic
    localparam int PRW = FW + 8;          // proportional product

    // integrator and proportional limits
    localparam logic signed [AW-1:0]  I_MAX    = AW'((1 <<< (10 + IF)) - 1);
    localparam logic signed [PRW-1:0] PROP_MAX = PRW'(32767);
    localparam logic signed [PRW-1:0] PROP_MIN = -PRW'(32768);

    logic signed [FW-1:0]  pf8, pf8_next;
    logic signed [IW-1:0]  integ;
    logic signed [AW-1:0]  inc, adj, i_sum, i_clip, w_clip;
    logic signed [PW+6:0]  pk;
    logic signed [AW-1:0]  step, w_sum, c_sum;
    logic signed [17:0]    base, entry_c, wide, walk_entry;
    logic signed [16:0]    prop_c, prop_size;
    logic signed [16:0]    u_sum;

    // proportional term, 1/32 codes, saturated to 16 bits
    // prop = (pf8 * kp_mant) >>> (kp_shift + 3)
    function automatic logic signed [16:0] prop_of(input logic signed [FW-1:0] x,
                                                   input logic [5:0] mant,
                                                   input logic [3:0] shift);
        logic signed [PRW-1:0] product, shifted;
        product = PRW'(x) * $signed({1'b0, mant});
        shifted = product >>> ({1'b0, shift} + 5'd3);
        prop_of = (shifted > PROP_MAX) ? 17'sd32767 : (shifted < PROP_MIN) ? -17'sd32768 : 17'(shifted);
    endfunction

    // IIR, pole at 1 - 1/8
    // pf8 = 8*pf,  pf8 += p - pf8/8
    always_comb
        if (restart || open)
            pf8_next = '0;
        else
            pf8_next = pf8 + FW'(p) - (pf8 >>> 3);

    // The proportional term is registered beside pf8, from the next values
    // of pf8 and of the gain registers, so that it always equals the term of
    // the registered pf8 and the gains in force. The multiplier and the
    // shift then stay off the integrator's path, which did not meet 4 ns at
    // the slow corner.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pf8    <= '0;
            prop_c <= '0;
        end else begin
            pf8    <= pf8_next;
            prop_c <= prop_of(pf8_next, kp_mant_next, kp_shift_next);
        end
    end
    assign pf = PW'(pf8 >>> 3);

    // integral path, 2^-(5+IF) codes
    // integ += ((p * ki_mant) <<< IF) >>> ki_shift
    assign pk    = p * $signed({1'b0, ki_mant});
    assign inc   = (AW'(pk) <<< IF) >>> ki_shift;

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
    // A carry in the walk moves C by one step (ctrl_carry) and sets the
    // integrator so that the bank itself moves by that step and a quarter
    // of it, beyond the step with the bank's DNL, so the ring stays on the
    // bound's side. Moving the integrator by the carry size alone left the
    // bank short by the proportional term (1.35% fast at ss and T = 768).
    // The integrator lands a code inside its rails, so that no carry back
    // follows. Walk carries of several steps crossed one code boundary on
    // several nodes at once: with doubled wires four steps at T = 768 came
    // out 0.7% larger than the fine codes given back, and three steps
    // across 64/63 at T = 512 ran the ring 1.3% fast (model, typical). One
    // step is one node's carry, which the fine span covers 1.5 times.
    assign prop_size = (prop_c < 0) ? -prop_c : prop_c;
    assign step      = (prop_size < 17'sd32) ? AW'(8) <<< IF : AW'(prop_size >>> 2) <<< IF;
    assign w_sum     = walk_up ? ((u_sum + 17'(step >>> IF) > 17'sd992) ? I_MAX : AW'(integ) + step) :
                       walk_dn ? ((u_sum - 17'(step >>> IF) < 17'sd0)   ? '0    : AW'(integ) - step) :
                       AW'(integ);
    // The entry is the clamped bank less the proportional term, which is
    // the integrator's own code wherever the bank is not clamped.
    assign base       = (u_sum < 0)          ? -18'(prop_c) :
                        (u_sum > 17'sd992)   ? 18'sd992 - 18'(prop_c) : 18'(u_int);
    assign wide       = 18'($signed({1'b0, span, 3'd0})) + 18'($signed({1'b0, span[6:2], 3'd0}));
    assign walk_entry = carry_dn ? base + wide : base - wide;
    assign entry_c    = (walk_entry < 18'sd32)  ? 18'sd32 :
                        (walk_entry > 18'sd960) ? 18'sd960 : walk_entry;
    assign c_sum      = AW'(entry_c) <<< IF;

    // both sums clamped before the choice
    assign i_clip    = (i_sum < 0) ? AW'(0) : (i_sum > I_MAX) ? I_MAX : i_sum;
    assign w_clip    = (w_sum < 0) ? AW'(0) : (w_sum > I_MAX) ? I_MAX : w_sum;

    // integ clamps to 0 .. 32 codes, holds while the loop is open, and
    // while p is held at its bound in lock moves only by walk and carry
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            integ <= IW'(16 <<< (5 + IF));
        else if (restart)
            integ <= $signed(IW'({preset_fine, 5'd0, IF'(0)}));
        else if (open)
            integ <= integ;
        else if (!int_hold)
            integ <= i_clip[IW-1:0];
        else if (carry_dn || carry_up)
            integ <= c_sum[IW-1:0];
        else
            integ <= w_clip[IW-1:0];
    end

    // output, 1/32 codes
    // u = (integ >>> IF) + prop
    // u is signed and left unclamped, ctrl_sdm clamps it to the fine range.
    assign u_int = 16'(integ >>> IF);
    assign u_sum = 17'(u_int) + prop_c;
    assign u     = (u_sum > 17'sd32767) ? 16'sd32767 :
                   (u_sum < -17'sd32768) ? -16'sd32768 : u_sum[15:0];
endmodule
