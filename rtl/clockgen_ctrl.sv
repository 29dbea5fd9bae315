// ----------------------------------------------------------------------------
// clockgen_ctrl.sv  Digital loop of the adaptive ring clock
// ----------------------------------------------------------------------------
`timescale 1ns/1ps
module clockgen_ctrl (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic [7:0]  count_gray,
    output logic [39:0] coarse,
    output logic [30:0] fine_therm,
    output logic        locked,
    output logic        cal_fail,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_write,
    output logic [15:0] reg_rdata
);
    localparam int PW = 14;   // phase accumulator width
    localparam int IF = 10;   // integrator bits below 1/32 code

    logic                 rst_sync_n;
    logic [9:0]           target_reg, target;
    logic                 target_write;
    logic [10:0]          preset_coarse;
    logic [4:0]           preset_fine;
    logic                 restart;
    logic [3:0]           state;
    logic                 held, open, bound, pinned, at_bound, int_hold, loss;
    logic                 walk_up, walk_dn, walking;
    logic                 seq_load, load;
    logic [10:0]          seq_coarse, load_coarse;
    logic [10:0]          code;
    logic [7:0]           move;
    logic [5:0]           steps;
    logic [4:0]           seq_fine, load_fine;
    logic                 cal_write, cal_span_write;
    logic [5:0]           cal_kp_mant, cal_ki_mant;
    logic [3:0]           cal_kp_shift, cal_ki_shift;
    logic [6:0]           cal_span;
    logic [15:0]          gain;
    logic [5:0]           kp_mant, ki_mant, kp_mant_next;
    logic [3:0]           kp_shift, ki_shift, kp_shift_next;
    logic [6:0]           span;
    logic [7:0]           loss_count;
    logic [7:0]           count_q;
    logic [4:0]           c;
    logic                 mismatch;
    logic [5:0]           mismatches;
    logic signed [PW-1:0] p, pf;
    logic signed [15:0]   u_int, u;
    logic [4:0]           fine;
    logic                 carry_up, carry_dn, carry_fail;

    // A PRESET write takes the datapath over in the cycle the sequencer
    // would load its own codes.
    assign load        = restart || seq_load;
    assign load_coarse = restart ? preset_coarse : seq_coarse;
    assign load_fine   = restart ? preset_fine : seq_fine;

    // reset synchroniser
    ctrl_rst_sync u_rst (
        .clk        (clk_ref),
        .rst_n      (rst_n),
        .rst_sync_n (rst_sync_n)
    );

    // registers
    ctrl_regs u_regs (
        .clk           (clk_ref),
        .rst_n         (rst_sync_n),
        .reg_addr      (reg_addr),
        .reg_wdata     (reg_wdata),
        .reg_write     (reg_write),
        .reg_rdata     (reg_rdata),
        .locked        (locked),
        .cal_fail      (cal_fail),
        .loss_count    (loss_count),
        .mismatches    (mismatches),
        .coarse        (code),
        .fine          (fine),
        .state         (state),
        .held          (held),
        .gain          (gain),
        .cal_write     (cal_write),
        .cal_span_write(cal_span_write),
        .cal_kp_mant   (cal_kp_mant),
        .cal_kp_shift  (cal_kp_shift),
        .cal_ki_mant   (cal_ki_mant),
        .cal_ki_shift  (cal_ki_shift),
        .cal_span      (cal_span),
        .target        (target_reg),
        .target_write  (target_write),
        .preset_coarse (preset_coarse),
        .preset_fine   (preset_fine),
        .restart       (restart),
        .kp_mant       (kp_mant),
        .kp_shift      (kp_shift),
        .kp_mant_next  (kp_mant_next),
        .kp_shift_next (kp_shift_next),
        .ki_mant       (ki_mant),
        .ki_shift      (ki_shift),
        .span          (span)
    );

    // start-up sequencer
    ctrl_seq u_seq (
        .clk            (clk_ref),
        .rst_n          (rst_sync_n),
        .c              (c),
        .target_reg     (target_reg),
        .target_write   (target_write),
        .restart        (restart),
        .locked         (locked),
        .loss           (loss),
        .coarse         (code),
        .steps          (steps),
        .state          (state),
        .held           (held),
        .target         (target),
        .load           (seq_load),
        .load_coarse    (seq_coarse),
        .load_fine      (seq_fine),
        .open           (open),
        .bound          (bound),
        .cal_fail       (cal_fail),
        .cal_write      (cal_write),
        .cal_span_write (cal_span_write),
        .kp_mant        (cal_kp_mant),
        .kp_shift       (cal_kp_shift),
        .ki_mant        (cal_ki_mant),
        .ki_shift       (cal_ki_shift),
        .span           (cal_span),
        .gain           (gain)
    );

    // phase detector
    ctrl_phase #(.PW(PW)) u_phase (
        .clk        (clk_ref),
        .rst_n      (rst_sync_n),
        .restart    (load),
        .open       (open),
        .bound      (bound),
        .count_gray (count_gray),
        .target     (target),
        .count_q    (count_q),
        .c          (c),
        .p          (p),
        .pinned     (pinned),
        .at_bound   (at_bound),
        .mismatch   (mismatch),
        .mismatches (mismatches)
    );

    // loop filter
    ctrl_filter #(.PW(PW), .IF(IF)) u_filt (
        .clk         (clk_ref),
        .rst_n       (rst_sync_n),
        .restart     (load),
        .open        (open),
        .int_hold    (int_hold),
        .walk_up     (walk_up),
        .walk_dn     (walk_dn),
        .preset_fine (load_fine),
        .p           (p),
        .kp_mant     (kp_mant),
        .kp_shift    (kp_shift),
        .kp_mant_next  (kp_mant_next),
        .kp_shift_next (kp_shift_next),
        .ki_mant     (ki_mant),
        .ki_shift    (ki_shift),
        .span        (span),
        .move        (move),
        .carry_up    (carry_up),
        .carry_dn    (carry_dn),
        .pf          (pf),
        .u_int       (u_int),
        .u           (u)
    );

    // fine bank modulator
    ctrl_sdm u_sdm (
        .clk         (clk_ref),
        .rst_n       (rst_sync_n),
        .restart     (load),
        .open        (open),
        .preset_fine (load_fine),
        .u           (u),
        .fine        (fine),
        .fine_therm  (fine_therm)
    );

    // re-centring carry, C and node codes
    ctrl_carry #(.PW(PW)) u_carry (
        .clk           (clk_ref),
        .rst_n         (rst_sync_n),
        .restart       (load),
        .open          (open),
        .target        (target),
        .locked        (locked),
        .pinned        (pinned),
        .walk_up       (walk_up),
        .walk_dn       (walk_dn),
        .walking       (walking),
        .loss          (loss),
        .preset_coarse (load_coarse),
        .span          (span),
        .u_int         (u_int),
        .pf            (pf),
        .code          (code),
        .coarse        (coarse),
        .move          (move),
        .steps         (steps),
        .carry_up      (carry_up),
        .carry_dn      (carry_dn),
        .carry_fail    (carry_fail)
    );

    // lock detector
    ctrl_lock #(.PW(PW)) u_lock (
        .clk        (clk_ref),
        .rst_n      (rst_sync_n),
        .restart    (load),
        .enable     (!open),
        .target     (target),
        .c          (c),
        .pf         (pf),
        .pinned     (pinned),
        .at_bound   (at_bound),
        .carry      (carry_up || carry_dn),
        .carry_fail (carry_fail),
        .locked     (locked),
        .int_hold   (int_hold),
        .walk_up    (walk_up),
        .walk_dn    (walk_dn),
        .walking    (walking),
        .loss       (loss),
        .loss_count (loss_count)
    );
endmodule
