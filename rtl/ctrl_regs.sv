// ----------------------------------------------------------------------------
// ctrl_regs.sv  Register block of clockgen_ctrl, clk_ref domain
// ----------------------------------------------------------------------------
`timescale 1ns/1ps
module ctrl_regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_write,
    output logic [15:0] reg_rdata,
    // status inputs
    input  logic        locked,
    input  logic        cal_fail,
    input  logic [7:0]  loss_count,
    input  logic [5:0]  mismatches,
    input  logic [10:0] coarse,
    input  logic [4:0]  fine,
    input  logic [3:0]  state,
    input  logic        held,
    input  logic [15:0] gain,
    // trim results
    input  logic        cal_write,
    input  logic        cal_span_write,
    input  logic [5:0]  cal_kp_mant,
    input  logic [3:0]  cal_kp_shift,
    input  logic [5:0]  cal_ki_mant,
    input  logic [3:0]  cal_ki_shift,
    input  logic [6:0]  cal_span,
    // configuration outputs
    output logic [9:0]  target,
    output logic        target_write,
    output logic [10:0] preset_coarse,
    output logic [4:0]  preset_fine,
    output logic        restart,
    output logic [5:0]  kp_mant,
    output logic [3:0]  kp_shift,
    output logic [5:0]  kp_mant_next,
    output logic [3:0]  kp_shift_next,
    output logic [5:0]  ki_mant,
    output logic [3:0]  ki_shift,
    output logic [6:0]  span
);
    // Register map, 16-bit data and 4-bit address
    //   Addr  Name    Bits    Field                       Reset  Access
    //   0     TARGET  [9:0]   target word, 384 .. 768     768    rw
    //   1     PRESET  [10:0]  preset coarse code C        640    rw
    //                 [15:11] preset fine                 16     rw
    //   2     KP      [5:0]   mantissa                    40     rw
    //                 [11:8]  shift                       6      rw
    //   3     KI      [5:0]   mantissa                    51     rw
    //                 [11:8]  shift                       14     rw
    //   4     SPAN    [6:0]   quarter fine codes per      12     rw
    //                         step of C
    //   5     STATUS  [0]     locked                      -      ro
    //                 [1]     cal_fail                    -      ro
    //                 [7:2]   A/B count mismatches, to 63   0      ro
    //                 [15:8]  loss count                  -      ro
    //   6     CODES   [10:0]  coarse code C               -      ro
    //                 [15:11] integer fine code           -      ro
    //   7     STATE   [3:0]   sequencer state             0      ro
    //                 [4]     target change held          0      ro
    //   8     GAIN    [15:0]  fine-0 minus fine-31 count  0      ro
    // Unused bits read 0. A TARGET write outside 384 .. 768 is refused, and
    // writes to read-only or unmapped addresses are ignored. A PRESET write
    // also restarts the loop from the written codes, a C above 1275 taken as
    // 1275. Ring node i runs on floor((C + i)/5). A SPAN of 0 is taken as 1.
    // The trim writes KP, KI
    // and SPAN, and a register write in the same cycle wins.
    localparam logic [3:0] A_TARGET = 4'd0;
    localparam logic [3:0] A_PRESET = 4'd1;
    localparam logic [3:0] A_KP     = 4'd2;
    localparam logic [3:0] A_KI     = 4'd3;
    localparam logic [3:0] A_SPAN   = 4'd4;
    localparam logic [3:0] A_STATUS = 4'd5;
    localparam logic [3:0] A_CODES  = 4'd6;
    localparam logic [3:0] A_STATE  = 4'd7;
    localparam logic [3:0] A_GAIN   = 4'd8;

    // TARGET range
    localparam logic [9:0] TARGET_MIN = 10'd384;
    localparam logic [9:0] TARGET_MAX = 10'd768;

    // highest coarse code C
    localparam logic [10:0] C_MAX = 11'd1275;

    // TARGET write check
    logic target_ok, kp_write;
    assign target_ok = (reg_wdata[15:10] == 6'd0) &&
                       (reg_wdata[9:0] >= TARGET_MIN) &&
                       (reg_wdata[9:0] <= TARGET_MAX);

    // KP as it will be after this edge, for the proportional term that
    // ctrl_filter registers beside pf8
    assign kp_write      = reg_write && (reg_addr == A_KP);
    assign kp_mant_next  = kp_write ? reg_wdata[5:0]  : cal_write ? cal_kp_mant  : kp_mant;
    assign kp_shift_next = kp_write ? reg_wdata[11:8] : cal_write ? cal_kp_shift : kp_shift;

    // writes and restart pulse
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            target        <= TARGET_MAX;
            preset_coarse <= 11'd640;
            preset_fine   <= 5'd16;
            restart       <= 1'b0;
            target_write  <= 1'b0;
            kp_mant       <= 6'd40;
            kp_shift      <= 4'd6;
            ki_mant       <= 6'd51;
            ki_shift      <= 4'd14;
            span          <= 7'd12;
        end else begin
            restart      <= 1'b0;
            target_write <= 1'b0;

            kp_mant  <= kp_mant_next;
            kp_shift <= kp_shift_next;

            // trim results
            if (cal_write) begin
                ki_mant  <= cal_ki_mant;
                ki_shift <= cal_ki_shift;
                if (cal_span_write)
                    span <= cal_span;
            end

            if (reg_write) begin
                case (reg_addr)
                    A_TARGET: if (target_ok) begin
                        target       <= reg_wdata[9:0];
                        target_write <= 1'b1;
                    end
                    A_PRESET: begin
                        preset_coarse <= (reg_wdata[10:0] > C_MAX) ? C_MAX : reg_wdata[10:0];
                        preset_fine   <= reg_wdata[15:11];
                        restart       <= 1'b1;
                    end
                    A_KP: ;
                    A_KI: begin
                        ki_mant  <= reg_wdata[5:0];
                        ki_shift <= reg_wdata[11:8];
                    end
                    A_SPAN: span <= (reg_wdata[6:0] == 7'd0) ? 7'd1 : reg_wdata[6:0];
                    default: ;
                endcase
            end
        end
    end

    // read mux
    always_comb begin
        case (reg_addr)
            A_TARGET: reg_rdata = {6'd0, target};
            A_PRESET: reg_rdata = {preset_fine, preset_coarse};
            A_KP:     reg_rdata = {4'd0, kp_shift, 2'd0, kp_mant};
            A_KI:     reg_rdata = {4'd0, ki_shift, 2'd0, ki_mant};
            A_SPAN:   reg_rdata = {9'd0, span};
            A_STATUS: reg_rdata = {loss_count, mismatches, cal_fail, locked};
            A_CODES:  reg_rdata = {fine, coarse};
            A_STATE:  reg_rdata = {11'd0, held, state};
            A_GAIN:   reg_rdata = gain;
            default:  reg_rdata = 16'd0;
        endcase
    end
endmodule
