// ----------------------------------------------------------------------------
// clockgen_ctrl.sv  Digital loop of the adaptive ring clock
// ----------------------------------------------------------------------------
`timescale 1ns/1ps
module clockgen_ctrl (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic [2:0]  count_gray,
    output logic [7:0]  coarse,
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
    logic [9:0]           target;
    logic [7:0]           preset_coarse;
    logic [4:0]           preset_fine;
    logic                 restart;
    logic [5:0]           kp_mant, ki_mant;
    logic [3:0]           kp_shift, ki_shift;
    logic [4:0]           span;
    logic [7:0]           loss_count;
    logic [2:0]           gray_q, c;
    logic signed [PW-1:0] p, pf;
    logic signed [15:0]   u_int, u;
    logic [4:0]           fine;
    logic                 carry_up, carry_dn, carry_fail;

    // calibration flag tied low
    assign cal_fail = 1'b0;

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
        .coarse        (coarse),
        .fine          (fine),
        .target        (target),
        .preset_coarse (preset_coarse),
        .preset_fine   (preset_fine),
        .restart       (restart),
        .kp_mant       (kp_mant),
        .kp_shift      (kp_shift),
        .ki_mant       (ki_mant),
        .ki_shift      (ki_shift),
        .span          (span)
    );

    // phase detector
    ctrl_phase #(.PW(PW)) u_phase (
        .clk        (clk_ref),
        .rst_n      (rst_sync_n),
        .restart    (restart),
        .count_gray (count_gray),
        .target     (target),
        .gray_q     (gray_q),
        .c          (c),
        .p          (p)
    );

    // loop filter
    ctrl_filter #(.PW(PW), .IF(IF)) u_filt (
        .clk         (clk_ref),
        .rst_n       (rst_sync_n),
        .restart     (restart),
        .preset_fine (preset_fine),
        .p           (p),
        .kp_mant     (kp_mant),
        .kp_shift    (kp_shift),
        .ki_mant     (ki_mant),
        .ki_shift    (ki_shift),
        .span        (span),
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
        .restart     (restart),
        .preset_fine (preset_fine),
        .u           (u),
        .fine        (fine),
        .fine_therm  (fine_therm)
    );

    // coarse carry
    ctrl_carry u_carry (
        .clk           (clk_ref),
        .rst_n         (rst_sync_n),
        .restart       (restart),
        .preset_coarse (preset_coarse),
        .fine          (fine),
        .coarse        (coarse),
        .carry_up      (carry_up),
        .carry_dn      (carry_dn),
        .carry_fail    (carry_fail)
    );

    // lock detector
    ctrl_lock #(.PW(PW)) u_lock (
        .clk        (clk_ref),
        .rst_n      (rst_sync_n),
        .restart    (restart),
        .pf         (pf),
        .carry_fail (carry_fail),
        .locked     (locked),
        .loss_count (loss_count)
    );
endmodule
