// ----------------------------------------------------------------------------
// ctrl_tb.sv  Self-checking testbench of clockgen_ctrl
// ----------------------------------------------------------------------------
`timescale 1ns/1fs
module ctrl_tb;
    // ---- DUT and ring model ------------------------------------------------
    // reference
    logic clk_ref = 1'b0;
    always #2.0 clk_ref = ~clk_ref;

    // DUT
    logic        rst_n = 1'b1;
    logic [7:0]  count_gray;
    logic [39:0] nodes;
    logic [10:0] coarse;
    logic [30:0] fine_therm;
    logic        locked, cal_fail;
    logic [3:0]  reg_addr = 4'd0;
    logic [15:0] reg_wdata = 16'd0;
    logic        reg_write = 1'b0;
    logic [15:0] reg_rdata;

    clockgen_ctrl dut (
        .clk_ref    (clk_ref),
        .rst_n      (rst_n),
        .count_gray (count_gray),
        .coarse     (nodes),
        .fine_therm (fine_therm),
        .locked     (locked),
        .cal_fail   (cal_fail),
        .reg_addr   (reg_addr),
        .reg_wdata  (reg_wdata),
        .reg_write  (reg_write),
        .reg_rdata  (reg_rdata)
    );

    // ring, Johnson prescaler, counter A, shadow B, synchroniser
    real tmin = 1.0 / 4.3;                         // ns
    real kc   = (1.0 / 0.95 - 1.0 / 4.3) / 255.0;  // ns per code on every node
    real kf   = 0.00033;                           // ns per fine code
    real tring = 0.3;
    // Bit weights of a node code against its LSB. With wired set they are
    // those of the fast corner with doubled wires, where a carry into bit 6
    // on one node is 4.4 LSB.
    bit  wired = 1'b0;
    real gain_bit [0:7] = '{1.0, 1.096, 1.178, 1.241, 1.288, 1.313, 1.326, 1.332};
    logic rclk = 1'b0, pclk = 1'b0;
    logic ring_en = 1'b1;
    int ridx = 0, man_idx = 0, a_off = 0;
    logic [7:0] sync1 = 8'd0, sync2 = 8'd0;
    longint pedges = 0;
    realtime pedge_t = 0.0;
    int man_step = 0;

    // The eight count bits {B, A, j} at ring-cycle index n modulo 32, as
    // the cells hold them: j steps 00, 01, 11, 10 with r = (n + 2) mod 4,
    // A counts rises of j1 and B loads A at its falls. a_add moves A alone,
    // an A/B disagreement.
    function automatic logic [7:0] count_word(input int n, input int a_add);
        int r, q, a, b;
        logic [1:0] j;
        r = (n + 2) & 3;
        j = (r == 0) ? 2'b00 : (r == 1) ? 2'b01 : (r == 2) ? 2'b11 : 2'b10;
        q = ((n - r - 2) & 31) >> 2;
        b = q & 7;
        a = (q + ((r >= 2) ? 1 : 0) + a_add) & 7;
        return {3'(b ^ (b >> 1)), 3'(a ^ (a >> 1)), j};
    endfunction

    // ring edges, and the prescaled edge count every fourth one
    // The ring runs on the sum of its node codes, C, kc/5 a step.
    assign coarse = 11'(nodes[7:0]) + 11'(nodes[15:8]) + 11'(nodes[23:16]) +
                    11'(nodes[31:24]) + 11'(nodes[39:32]);
    function automatic real node_weight(input int k);
        real w = 0.0;
        if (!wired)
            return k;
        for (int b = 0; b < 8; b++)
            if (k[b])
                w += gain_bit[b] * (1 << b);
        return w;
    endfunction

    always @* tring = tmin + kf * $countones(fine_therm) + 0.2 * kc *
                      (node_weight(nodes[7:0]) + node_weight(nodes[15:8]) + node_weight(nodes[23:16]) +
                       node_weight(nodes[31:24]) + node_weight(nodes[39:32]));
    always begin
        #(0.5 * tring);
        rclk = ~rclk;
    end
    always @(posedge rclk) begin
        ridx = ridx + 1;
        if (ridx[0] == 1'b0)
            pclk = ~pclk;
    end
    always @(posedge pclk) begin
        pedges  <= pedges + 1;
        pedge_t <= $realtime;
    end
    // count by hand while ring_en is low, ring edges per cycle
    always @(negedge clk_ref)
        if (!ring_en)
            man_idx = man_idx + man_step;
    // two-flop synchroniser
    always @(posedge clk_ref) begin
        sync1 <= count_word(ring_en ? ridx : man_idx, a_off);
        sync2 <= sync1;
    end
    assign count_gray = sync2;

    // ---- Checks and helpers ------------------------------------------------
    // pass and fail count
    int n_pass = 0, n_fail = 0;
    task automatic check(input bit ok, input string what);
        if (ok) n_pass++;
        else begin
            n_fail++;
            $display("FAIL at %0t: %s", $time, what);
        end
    endtask

    // register access
    task automatic wr(input logic [3:0] a, input logic [15:0] d);
        @(negedge clk_ref);
        reg_addr  = a;
        reg_wdata = d;
        reg_write = 1'b1;
        @(negedge clk_ref);
        reg_write = 1'b0;
    endtask

    task automatic rd(input logic [3:0] a, output logic [15:0] d);
        @(negedge clk_ref);
        reg_addr = a;
        #0.1;
        d = reg_rdata;
    endtask

    // waits and presets
    task automatic cycles(input int n);
        repeat (n) @(posedge clk_ref);
    endtask

    task automatic preset(input logic [10:0] c, input logic [4:0] f);
        wr(4'd1, {f, c});
    endtask

    // integer fine code
    function automatic int fine_code();
        return $countones(fine_therm);
    endfunction

    // wait for lock, -1 on timeout
    task automatic wait_lock(input int limit, output int n);
        n = -1;
        for (int i = 0; i < limit; i++) begin
            @(posedge clk_ref);
            #0.1;
            if (locked) begin
                n = i;
                break;
            end
        end
    endtask

    // wait for the loss count to pass l, -1 on timeout
    task automatic wait_loss(input int l, input int limit, output int n);
        n = -1;
        for (int i = 0; i < limit; i++) begin
            @(posedge clk_ref);
            #0.1;
            if (dut.loss_count > l) begin
                n = i;
                break;
            end
        end
    endtask

    // wait for a sequencer state, -1 on timeout
    task automatic wait_state(input logic [3:0] s, input int limit, output int n);
        n = -1;
        for (int i = 0; i < limit; i++) begin
            @(posedge clk_ref);
            #0.1;
            if (dut.u_seq.state == s) begin
                n = i;
                break;
            end
        end
    endtask

    // hold window figures
    // The frequency is taken from the first and last prescaled edges of the
    // window, and the error is in ppm.
    task automatic hold(input int n, output int unl, output real fmean, output real ferr_ppm);
        longint e0;
        realtime t0;
        real fsum, fpre;
        int tw;
        unl  = 0;
        fsum = 0.0;
        @(posedge pclk);
        #0.001;
        e0 = pedges;
        t0 = pedge_t;
        tw = dut.target;
        for (int i = 0; i < n; i++) begin
            @(posedge clk_ref);
            #0.1;
            if (!locked) unl++;
            fsum += fine_code();
        end
        fmean    = fsum / n;
        fpre     = (pedges - e0) / (pedge_t - t0);       // GHz
        ferr_ppm = 1.0e6 * (fpre / (0.25 * tw / 256.0) - 1.0);
    endtask

    // unknown outputs
    wire outs_known = ((^{nodes, fine_therm, locked, cal_fail, reg_rdata}) !== 1'bx);
    function automatic bit no_x();
        return outs_known;
    endfunction

    // cycles per sequencer state, highest ring frequency in the search
    // and above a limit during a retarget
    int  n_search = 0, n_trim = 0, ret_over = 0;
    real f_now, f_max_search = 0.0, f_max_ret = 0.0, ret_limit = 0.0;
    // Every search trial and trim sub-count against the ring, within the
    // one-edge uncertainty of a count, while check_counts is set.
    bit  check_counts = 1'b0;
    int  n_counts = 0, bad_counts = 0;
    real want;
    always @(posedge clk_ref) begin
        if (check_counts && dut.u_seq.sub_end && dut.u_seq.part != 4'd9 &&
            (dut.u_seq.state == 4'd1 || dut.u_seq.state == 4'd2)) begin
            want = 4.0 * dut.u_seq.wlen * fring(coarse, $countones(dut.fine_therm));
            n_counts++;
            if (dut.u_seq.count > want + 1.0 || dut.u_seq.count < want - 1.0) begin
                bad_counts++;
                $display("count %0d at coarse %0d fine %0d over %0d cycles, ring gives %0.2f",
                         dut.u_seq.count, coarse, $countones(dut.fine_therm), dut.u_seq.wlen, want);
            end
        end
    end

    always @(posedge clk_ref) begin
        f_now = 1.0 / tring;
        if (dut.u_seq.state == 4'd1) begin
            n_search++;
            if (f_now > f_max_search) f_max_search = f_now;
        end
        if (dut.u_seq.state == 4'd2) n_trim++;
        if (ret_limit > 0.0) begin
            if (f_now > f_max_ret) f_max_ret = f_now;
            if (f_now > ret_limit) ret_over++;
        end
    end

    // reset and target write, then wait for lock
    task automatic cold_begin(input int t);
        @(negedge clk_ref);
        rst_n = 1'b0;
        #0.5;
        rst_n = 1'b1;
        cycles(3);
        wr(4'd0, 16'(t));
        n_search     = 0;
        n_trim       = 0;
        f_max_search = 0.0;
    endtask

    task automatic cold_start(input int t, output int n);
        cold_begin(t);
        wait_lock(12000, n);
    endtask

    // lock at target t, then count by hand at edges a cycle for hold cycles
    task automatic count_by_hand(input int t, input int edges, input int hold, input string what);
        int n_lock;
        cold_start(t, n_lock);
        check(n_lock >= 0, $sformatf("lock at T = %0d before %s", t, what));
        @(posedge clk_ref);
        man_idx  = ridx;
        man_step = edges;
        ring_en  = 1'b0;
        cycles(hold);
    endtask

    // ring settings, typical and fast corner
    task automatic ring_typical();
        wired = 1'b0;
        tmin = 1.0 / 4.3;
        kc   = (1.0 / 0.95 - 1.0 / 4.3) / 255.0;
        kf   = 0.00033;
    endtask

    task automatic ring_fast();
        wired = 1'b0;
        tmin = 1.0 / 7.58;
        kc   = (1.0 / 1.25 - 1.0 / 7.58) / 255.0;
        kf   = 2.5 * kc / 31.0;
    endtask

    // fast corner with doubled wires, 3.0 GHz near C = 320
    task automatic ring_wired();
        tmin  = 0.150;
        kc    = 0.002115;
        kf    = 0.000118;
        wired = 1'b1;
    endtask

    // slow corner near 3.0 GHz, all-node step 2.5% and 13 fine codes
    task automatic ring_slow();
        tmin = 1.0 / 3.4;
        kc   = 0.025 / 3.0;
        kf   = kc / 13.0;
    endtask

    // ring frequency in GHz at C = cc, equal to prescaled edges per
    // reference cycle
    function automatic real fring(input int cc, input int ff);
        real sum = 0.0;
        for (int i = 0; i < 5; i++)
            sum += node_weight((cc + i) / 5);
        return 1.0 / (tmin + 0.2 * kc * sum + kf * ff);
    endfunction

    // A slip moves the ring-cycle count by n edges at once, as a missed or
    // doubled ring edge would.
    task automatic slip(input int n);
        ridx = ridx + n;
    endtask

    // wait for an open window of search trial k, -1 on timeout
    task automatic wait_trial(input int k, input int limit, output int n);
        n = -1;
        for (int i = 0; i < limit; i++) begin
            @(posedge clk_ref);
            #0.1;
            if (dut.u_seq.state == 4'd1 && dut.u_seq.trial == 4'(k) &&
                dut.u_seq.measuring && dut.u_seq.settle == 3'd0) begin
                n = i;
                break;
            end
        end
    endtask

    // the fine span of a code holds the target
    function automatic bit spans(input int cc, input int t);
        return fring(cc, 31) <= t / 256.0 && fring(cc, 0) >= t / 256.0;
    endfunction

    // wait for a trim part of the sequencer, -1 on timeout
    task automatic wait_part(input logic [3:0] p, input int limit, output int n);
        n = -1;
        for (int i = 0; i < limit; i++) begin
            @(posedge clk_ref);
            #0.1;
            if (dut.u_seq.part == p) begin
                n = i;
                break;
            end
        end
    endtask

    // Trimmed gains against the formula, GAIN against the ring, and SPAN
    // against the ring at the last two search codes when cold.
    function automatic real mval(input logic [15:0] w);
        return w[5:0] * (2.0 ** (-1.0 * w[11:8]));
    endfunction

    task automatic check_gains(input string tag, input bit cold);
        logic [15:0] g, kp, ki, sp;
        real kp_want, ki_want, g_want, span_want, err;
        int ct;
        rd(4'd8, g); rd(4'd2, kp); rd(4'd3, ki); rd(4'd4, sp);
        ct      = dut.u_seq.code_trim;
        g_want  = 896.0 * (fring(ct, 0) - fring(ct, 31));
        kp_want = 52.08 / g;
        ki_want = kp_want * 2.0 * 3.14159265 * 0.2e6 / 250.0e6;
        check(g > 0 && g - g_want <= 3.0 && g_want - g <= 3.0,
              $sformatf("%s: GAIN %0d, ring gives %0.1f", tag, g, g_want));
        err = mval(kp) - kp_want;
        check(kp[5:0] >= 6'd32 && err <= 2.0 ** (-1.0 * kp[11:8]) && -err <= 2.0 ** (-1.0 * kp[11:8]),
              $sformatf("%s: KP %0d/2^%0d for %0.4f", tag, kp[5:0], kp[11:8], kp_want));
        err = mval(ki) - ki_want;
        check((ki[5:0] >= 6'd32 || ki[11:8] == 4'd15) && err <= 2.0 ** (-1.0 * ki[11:8]) && -err <= 2.0 ** (-1.0 * ki[11:8]),
              $sformatf("%s: KI %0d/2^%0d for %0.6f", tag, ki[5:0], ki[11:8], ki_want));
        if (cold) begin
            span_want = fring(dut.u_seq.c_last, 16) - fring(dut.u_seq.c_prev, 16);
            if (span_want < 0.0) span_want = -span_want;
            // quarter fine codes per step of C, from a pair five steps apart
            span_want = 0.8 * span_want * 31.0 / (fring(ct, 0) - fring(ct, 31));
            err = sp - span_want;
            if (err < 0.0) err = -err;
            check(err <= 1.5 || err <= 0.3 * span_want,
                  $sformatf("%s: SPAN %0d, ring gives %0.1f", tag, sp, span_want));
        end
    endtask

    // ---- Sigma-delta unit --------------------------------------------------
    // unit instance
    logic               sdm_restart = 1'b0;
    logic signed [15:0] sdm_u = 16'sd0;
    logic [4:0]         sdm_fine;
    logic [30:0]        sdm_therm;
    ctrl_sdm u_sdm_unit (
        .clk         (clk_ref),
        .rst_n       (rst_n),
        .restart     (sdm_restart),
        .open        (1'b0),
        .preset_fine (5'd0),
        .u           (sdm_u),
        .fine        (sdm_fine),
        .fine_therm  (sdm_therm)
    );

    // 32-cycle sum against clamped u
    task automatic sdm_case(input int uval);
        int sum, lo, hi, want;
        sdm_u = 16'(uval);
        @(negedge clk_ref);
        sdm_restart = 1'b1;
        @(negedge clk_ref);
        sdm_restart = 1'b0;
        @(posedge clk_ref);          // first code from u
        sum = 0; lo = 99; hi = -1;
        want = (uval < 0) ? 0 : (uval > 992) ? 992 : uval;
        for (int i = 0; i < 32; i++) begin
            @(posedge clk_ref);
            #0.1;
            sum += sdm_fine;
            if (sdm_fine < lo) lo = sdm_fine;
            if (sdm_fine > hi) hi = sdm_fine;
            if ($countones(sdm_therm) != sdm_fine) begin
                check(0, $sformatf("sdm thermometer %b for code %0d", sdm_therm, sdm_fine));
            end
        end
        check(sum == want, $sformatf("sdm u=%0d: 32-cycle sum %0d, want %0d", uval, sum, want));
        check(hi - lo <= 1 && hi <= 31, $sformatf("sdm u=%0d: codes %0d..%0d", uval, lo, hi));
    endtask

    // ---- Node codes and carries ---------------------------------------------
    // Node i must run on floor((C + i)/5) in every cycle, for every C the
    // design visits, and C must stay within 0 .. 1275.
    int n_node_cycles = 0, n_node_bad = 0;
    int fail_at_top = 0, fail_at_bottom = 0;
    bit c_seen [0:1275];
    always @(posedge clk_ref) begin
        if (dut.carry_fail && dut.code == 11'd1275) fail_at_top++;
        if (dut.carry_fail && dut.code == 11'd0)    fail_at_bottom++;
        #0.05;
        if (rst_n) begin
            n_node_cycles++;
            if (dut.code > 11'd1275) begin
                n_node_bad++;
                $display("C = %0d beyond 1275", dut.code);
            end else begin
                c_seen[dut.code] = 1'b1;
                for (int i = 0; i < 5; i++)
                    if (nodes[8 * i +: 8] !== 8'((dut.code + i) / 5)) begin
                        n_node_bad++;
                        if (n_node_bad < 5)
                            $display("node %0d code %0d at C = %0d", i, nodes[8 * i +: 8], dut.code);
                    end
            end
        end
    end

    // carry size for SPAN s quarter codes: the count of steps, at least
    // one, whose s/4 codes each come nearest to 15 codes, a tie to the larger
    function automatic int carry_steps(input int s);
        int n = (120 + s) / (2 * s);
        return (n < 1) ? 1 : n;
    endfunction

    // The newest accepted carry, in a supply walk or not: its direction,
    // whether it came in a walk, C before it and two cycles
    // later, the integrator before and one cycle later, its size (the walk
    // carry's in a walk), the
    // integration of p that came with it and the proportional term's size,
    // in 1/32 codes, and the fine code one, two and three cycles later.
    int cy_count = 0, cy_dir = 0, cy_c0 = 0, cy_c1 = 0, cy_u0 = 0, cy_u1 = 0, cy_prop = 0;
    int cy_steps = 0, cy_move = 0, cy_inc = 0, cy_f1 = 0, cy_f2 = 0, cy_f3 = 0;
    bit cy_walk = 1'b0;
    always @(posedge clk_ref)
        if (rst_n && (dut.carry_up || dut.carry_dn)) begin
            cy_dir   = dut.carry_up ? 1 : -1;
            cy_walk  = dut.int_hold;
            cy_c0    = dut.code;
            cy_u0    = dut.u_int;
            cy_steps = dut.u_carry.steps;
            cy_move  = dut.int_hold ? dut.u_carry.span : dut.move;
            cy_inc   = dut.u_filt.inc >>> 10;
            cy_prop  = dut.u_filt.prop_size;
            fork
                begin
                    #0.05;
                    cy_u1 = dut.u_int;
                    cy_f1 = fine_code();
                    @(posedge clk_ref);
                    #0.05;
                    cy_c1 = dut.code;
                    cy_f2 = fine_code();
                    @(posedge clk_ref);
                    #0.05;
                    cy_f3 = fine_code();
                    cy_count++;
                end
            join_none
        end

    // Proportional term against pf8 and the KP in force, every cycle. The
    // logic registers the term from the next values, so a lag after a KP
    // write, a wrong shift or sign shows here.
    int  n_prop = 0, n_prop_live = 0, bad_prop = 0;
    longint prop_want;
    always @(negedge clk_ref)
        if (rst_n) begin
            prop_want = (longint'(dut.u_filt.pf8) * longint'(dut.kp_mant)) >>> (dut.kp_shift + 3);
            if (prop_want > 32767)  prop_want = 32767;
            if (prop_want < -32768) prop_want = -32768;
            n_prop++;
            if (prop_want != 0) n_prop_live++;
            if (dut.u_filt.prop_c !== 17'(prop_want)) begin
                bad_prop++;
                if (bad_prop <= 5)
                    $display("proportional term %0d, pf8 %0d with KP %0d, %0d gives %0d",
                             dut.u_filt.prop_c, dut.u_filt.pf8, dut.kp_mant, dut.kp_shift, prop_want);
            end
        end

    // ---- Scenarios ---------------------------------------------------------
    logic [15:0] d;
    int n, unl, l0, l1, l2, kp_keep, ki_keep;
    int cold_targets[4] = '{384, 576, 768, 403};
    int fast_targets[3] = '{384, 403, 768};
    int ret_from[4]     = '{576, 768, 767, 400};
    int ret_to[4]       = '{768, 420, 768, 700};
    bit ret_fast[4]     = '{1'b0, 1'b0, 1'b0, 1'b1};
    int wired_from[4]   = '{767, 704, 512, 384};
    // ring cycles a reference cycle of a count pattern of period 8 (scenario 34)
    int pattern8[8]     = '{11, 11, 10, 11, 10, 11, 10, 11};
    int slip_targets[5] = '{384, 406, 485, 562, 440};
    bit slip_fast[5]    = '{1'b1, 1'b1, 1'b1, 1'b1, 1'b0};
    int slip_runs, slip_misses;
    int round_c[11]     = '{0, 1, 4, 5, 639, 640, 641, 1274, 1275, 1276, 2047};
    int spans_list[5]   = '{4, 8, 12, 20, 40};
    real fm, fe;

    initial begin
        // waveforms on +vcd
        if ($test$plusargs("vcd")) begin
            $dumpfile("ctrl_tb.vcd");
            $dumpvars(0, ctrl_tb);
        end

        // 1: reset values, no unknown outputs
        #0.5;
        rst_n = 1'b0;
        #0.5;
        check(no_x(), "unknown output in reset");
        check(nodes == {5{8'd128}} && fine_code() == 16 && fine_therm == 31'h0000ffff,
              $sformatf("reset codes nodes %h fine %b", nodes, fine_therm));
        check(!locked && !cal_fail, "reset status");
        rd(4'd6, d); check(d == 16'h8280, $sformatf("CODES in reset %h", d));
        cycles(2);
        @(negedge clk_ref);
        rst_n = 1'b1;
        cycles(3);
        rd(4'd0, d); check(d == 16'd768,  $sformatf("TARGET reset %h", d));
        rd(4'd1, d); check(d == 16'h8280, $sformatf("PRESET reset %h", d));
        rd(4'd2, d); check(d == 16'h0628, $sformatf("KP reset %h", d));
        rd(4'd3, d); check(d == 16'h0e33, $sformatf("KI reset %h", d));
        rd(4'd4, d); check(d == 16'd12,   $sformatf("SPAN reset %h", d));
        rd(4'd5, d); check(d == 16'd0,    $sformatf("STATUS reset %h", d));
        rd(4'd9, d); check(d == 16'd0,    $sformatf("unmapped read %h", d));

        // 2: target refusal, register access
        wr(4'd0, 16'd383); rd(4'd0, d); check(d == 16'd768, "target 383 refused");
        wr(4'd0, 16'd769); rd(4'd0, d); check(d == 16'd768, "target 769 refused");
        wr(4'd0, 16'h8300); rd(4'd0, d); check(d == 16'd768, "target with high bits refused");
        wr(4'd0, 16'd384); rd(4'd0, d); check(d == 16'd384, "target 384 accepted");
        wr(4'd0, 16'd768); rd(4'd0, d); check(d == 16'd768, "target 768 accepted");
        wr(4'd2, 16'h0a3f); rd(4'd2, d); check(d == 16'h0a3f, "KP write");
        wr(4'd2, 16'h0628);
        wr(4'd5, 16'hffff); rd(4'd5, d); check(d == 16'd0, "STATUS is read only");
        wr(4'd4, 16'hff80); rd(4'd4, d); check(d == 16'd1, $sformatf("SPAN of 0 reads %h, want 1", d));
        wr(4'd4, 16'h007f); rd(4'd4, d); check(d == 16'd127, $sformatf("SPAN of 127 reads %h", d));
        wr(4'd4, 16'd12);
        $display("scenario 1-2: reset and registers done");

        // 3: detector sign, count by hand
        man_step = 12;
        ring_en  = 1'b0;
        cycles(4);
        preset(11'd150, 5'd16);
        cycles(8);
        #0.1;
        check(dut.p == 0, $sformatf("p stays 0 at 12 edges a cycle, %0d", dut.p));
        check(dut.c == 5'd12, $sformatf("c = %0d, want 12", dut.c));
        man_step = 13;                              // ring fast
        cycles(20);
        #0.1;
        check(dut.c == 5'd13, $sformatf("c = %0d, want 13", dut.c));
        check(dut.p > 0, $sformatf("fast ring gives positive p (%0d)", dut.p));
        check(fine_code() > 16, $sformatf("positive p raises fine (%0d)", fine_code()));
        l0 = dut.p;
        cycles(1);
        #0.1;
        check(dut.p - l0 == 64, $sformatf("p step %0d, want 64", dut.p - l0));
        man_step = 11;                              // ring slow
        cycles(80);
        #0.1;
        check(dut.c == 5'd11, $sformatf("c = %0d, want 11", dut.c));
        check(dut.p < 0, $sformatf("slow ring gives negative p (%0d)", dut.p));
        check(fine_code() < 16, $sformatf("negative p lowers fine (%0d)", fine_code()));
        man_step = 31;                              // modulo-32 wrap
        cycles(6);
        #0.1;
        check(dut.c == 5'd31, $sformatf("c = %0d, want 31", dut.c));
        man_step = 16;
        cycles(60);                                 // saturation
        #0.1;
        check(dut.p == 14'sd8191, $sformatf("p saturates high (%0d)", dut.p));
        man_step = 8;
        cycles(100);
        #0.1;
        check(dut.p == -14'sd8192, $sformatf("p saturates low (%0d)", dut.p));
        ring_en = 1'b1;
        $display("scenario 3: detector sign done");

        // 4: sigma-delta mean and clamps
        sdm_case(16 * 32 + 5);
        sdm_case(0 * 32 + 31);
        sdm_case(30 * 32 + 17);
        sdm_case(31 * 32);
        sdm_case(-50);
        sdm_case(2000);
        $display("scenario 4: sigma-delta done");

        // 5: lock at 3.0 GHz, 6-code offset
        preset(11'd150, 5'd19);
        wait_lock(4000, n);
        check(n >= 0, "lock at 3.0 GHz with 6-code offset");
        $display("scenario 5: locked after %0d cycles", n);
        hold(400, unl, fm, fe);
        check(unl == 0, $sformatf("%0d unlocked cycles in hold", unl));
        check(fe < 1000.0 && fe > -1000.0, $sformatf("frequency error %0.1f ppm", fe));
        check(fm > 12.0 && fm < 14.0, $sformatf("fine mean %0.2f", fm));
        check(coarse == 11'd150, $sformatf("coarse %0d, want 150", coarse));
        $display("scenario 5: fine mean %0.2f, error %0.1f ppm", fm, fe);

        // 6: carry up
        rd(4'd5, d); l0 = d[15:8];
        preset(11'd140, 5'd16);
        wait_lock(6000, n);
        check(n >= 0, "lock after carries up");
        hold(300, unl, fm, fe);
        check(unl == 0 && coarse > 11'd140 && coarse <= 11'd150,
              $sformatf("carry up: coarse %0d, unlocked %0d", coarse, unl));
        check(fe < 1000.0 && fe > -1000.0, $sformatf("carry up frequency error %0.1f ppm", fe));
        rd(4'd5, d); check(d[15:8] == l0, "no loss in carry up");
        $display("scenario 6: carry up to coarse %0d, lock after %0d", coarse, n);

        // 7: carry down
        preset(11'd160, 5'd16);
        wait_lock(6000, n);
        check(n >= 0, "lock after carries down");
        hold(300, unl, fm, fe);
        check(unl == 0 && coarse < 11'd160 && coarse >= 11'd145,
              $sformatf("carry down: coarse %0d, unlocked %0d", coarse, unl));
        check(fe < 1000.0 && fe > -1000.0, $sformatf("carry down frequency error %0.1f ppm", fe));
        rd(4'd5, d); check(d[15:8] == l0, "no loss in carry down");
        $display("scenario 7: carry down to coarse %0d, lock after %0d", coarse, n);

        // 8: a persistent ring step in lock, as of the supply, is walked by
        // the coarse code with lock held, both ways
        rd(4'd5, d); l0 = d[15:8];
        n = coarse;
        tmin = 1.0 / 4.3 + 0.02;                 // 6% slower ring
        hold(1500, unl, fm, fe);
        rd(4'd5, d);
        check(d[15:8] == l0 && unl == 0 && coarse + 10 <= n,
              $sformatf("slower ring: losses %0d, %0d unlocked, coarse %0d -> %0d", d[15:8] - l0, unl, n, coarse));
        hold(300, unl, fm, fe);
        check(fe < 1000.0 && fe > -1000.0, $sformatf("after the walk to a slower ring: error %0.1f ppm", fe));
        l1 = coarse;
        tmin = 1.0 / 4.3;
        hold(1500, unl, fm, fe);
        rd(4'd5, d);
        check(d[15:8] == l0 && unl == 0 && coarse >= l1 + 10,
              $sformatf("ring back: losses %0d, %0d unlocked, coarse %0d -> %0d", d[15:8] - l0, unl, l1, coarse));
        $display("scenario 8: ring step walked from coarse %0d to %0d and back to %0d, no loss", n, l1, coarse);

        // 9: carry beyond 1275, two losses restart the sequence, then the
        // search ends at 255 and calibration fails
        wr(4'd0, 16'd384);
        tmin = 0.1; kc = 0.0005;
        rd(4'd5, d); l0 = d[15:8];
        preset(11'd1275, 5'd16);
        wait_loss(l0, 1000, n);
        check(n >= 0 && !locked && coarse == 11'd1275,
              $sformatf("beyond 1275: loss after %0d cycles, coarse %0d", n, coarse));
        wait_state(4'd0, 1000, n);
        rd(4'd5, d);
        check(n >= 0 && d[15:8] >= l0 + 1, $sformatf("second loss restarts from WAIT (%0d, losses %0d)", n, d[15:8] - l0));
        wait_state(4'd6, 12000, n);
        check(n >= 0 && cal_fail && !locked && coarse == 11'd1275,
              $sformatf("ring too fast: cal_fail %b coarse %0d", cal_fail, coarse));
        rd(4'd5, d); check(d[1] == 1'b1 && d[0] == 1'b0, $sformatf("STATUS in cal_fail %h", d));
        $display("scenario 9: beyond 1275, cal_fail at code %0d", coarse);

        // 10: carry beyond 0, ring too slow
        wr(4'd0, 16'd768);
        tmin = 0.5; kc = (1.0 / 0.95 - 1.0 / 4.3) / 255.0;
        rd(4'd5, d); l0 = d[15:8];
        preset(11'd0, 5'd16);
        wait_loss(l0, 1000, n);
        check(n >= 0 && !locked && coarse == 11'd0,
              $sformatf("beyond 0: loss after %0d cycles, coarse %0d", n, coarse));
        wait_state(4'd6, 14000, n);
        check(n >= 0 && cal_fail && !locked && coarse == 11'd0,
              $sformatf("ring too slow: cal_fail %b coarse %0d", cal_fail, coarse));
        l0 = coarse;
        cycles(300);
        check(cal_fail && coarse == l0 && fine_code() == 0, "loop open in cal_fail");
        ring_typical();
        wr(4'd0, 16'd700);
        cycles(2);
        #0.1;
        check(dut.u_seq.state == 4'd0 && !cal_fail, $sformatf("TARGET write in cal_fail starts WAIT (%0d)", dut.u_seq.state));
        wait_lock(12000, n);
        check(n >= 0, "lock after cal_fail and a TARGET write");
        $display("scenario 10: beyond 0, cal_fail, then lock at T = 700 after %0d", n);

        // 11: mid-cycle asynchronous reset
        tmin = 1.0 / 4.3;
        preset(11'd150, 5'd19);
        cycles(50);
        #1.3;
        rst_n = 1'b0;
        #0.2;
        check(no_x() && nodes == {5{8'd128}} && fine_code() == 16 && !locked,
              $sformatf("asynchronous reset: coarse %0d fine %0d locked %b", coarse, fine_code(), locked));
        rd(4'd5, d); check(d == 16'd0, "reset clears status");
        cycles(2);
        @(negedge clk_ref);
        rst_n = 1'b1;
        cycles(3);
        $display("scenario 11: asynchronous reset done");

        // 12: cold start at four targets, typical ring
        check_counts = 1'b1;
        foreach (cold_targets[i]) begin
            cold_start(cold_targets[i], n);
            check(n >= 0, $sformatf("cold start to lock at T = %0d", cold_targets[i]));
            hold(400, unl, fm, fe);
            check(unl == 0 && fe < 1000.0 && fe > -1000.0,
                  $sformatf("T = %0d: %0d unlocked cycles, error %0.1f ppm", cold_targets[i], unl, fe));
            check_gains($sformatf("T = %0d", cold_targets[i]), 1'b1);
            check(dut.u_seq.trims == 0, $sformatf("T = %0d: %0d trim repeats", cold_targets[i], dut.u_seq.trims));
            $display("scenario 12: T = %0d locked after %0d cycles (search %0d, trim %0d), coarse %0d, fine mean %0.2f, error %0.1f ppm, search max %0.2f GHz",
                     cold_targets[i], n, n_search, n_trim, coarse, fm, fe, f_max_search);
        end

        // 13: cold start on a fast-corner ring, search below 5 GHz
        ring_fast();
        foreach (fast_targets[i]) begin
            cold_start(fast_targets[i], n);
            check(n >= 0, $sformatf("fast ring: lock at T = %0d", fast_targets[i]));
            check(f_max_search <= 5.0, $sformatf("fast ring, T = %0d: search visits %0.2f GHz", fast_targets[i], f_max_search));
            hold(400, unl, fm, fe);
            check(unl == 0 && fe < 1000.0 && fe > -1000.0,
                  $sformatf("fast ring, T = %0d: %0d unlocked cycles, error %0.1f ppm", fast_targets[i], unl, fe));
            check_gains($sformatf("fast ring, T = %0d", fast_targets[i]), 1'b1);
            $display("scenario 13: fast ring, T = %0d locked after %0d cycles, coarse %0d, search max %0.2f GHz",
                     fast_targets[i], n, coarse, f_max_search);
        end
        ring_typical();
        check_counts = 1'b0;
        check(n_counts > 100 && bad_counts == 0,
              $sformatf("%0d of %0d search and trim counts off the ring", bad_counts, n_counts));
        $display("scenario 12-13: %0d search and trim counts within one edge of the ring", n_counts);

        // 14: a short droop inside the fine-31 count repeats the trim
        cold_begin(576);
        wait_part(4'd2, 6000, n);
        cycles(150);
        tmin = tmin + 0.1 * (tmin + 0.2 * kc * coarse);
        cycles(40);
        tmin = 1.0 / 4.3;
        wait_lock(8000, n);
        check(n >= 0 && dut.u_seq.trims == 1, $sformatf("trim repeats after a droop: lock %0d, repeats %0d", n, dut.u_seq.trims));
        check_gains("after a trim repeat", 1'b1);
        $display("scenario 14: droop in the trim, %0d repeat, trim %0d cycles", dut.u_seq.trims, n_trim);

        // 15: a supply step between the fine-0 halves repeats the trim
        cold_begin(403);
        wait_part(4'd2, 6000, n);
        cycles(200);
        tmin = tmin + 0.005 * (tmin + 0.2 * kc * coarse);
        wait_part(4'd4, 2000, n);
        #0.1;
        l0 = dut.u_seq.half_a - dut.u_seq.half_b;
        check(n >= 0 && l0 > 2 && dut.u_seq.max0 - dut.u_seq.min0 <= 2 && dut.u_seq.max31 - dut.u_seq.min31 <= 2,
              $sformatf("fine-0 halves differ by %0d, sub-counts by %0d and %0d", l0,
                        dut.u_seq.max0 - dut.u_seq.min0, dut.u_seq.max31 - dut.u_seq.min31));
        wait_lock(8000, n);
        check(n >= 0 && dut.u_seq.trims >= 1, $sformatf("trim repeats after a step: lock %0d, repeats %0d", n, dut.u_seq.trims));
        check_gains("after a step in the trim", 1'b1);
        $display("scenario 15: step between the fine-0 halves, %0d repeat", dut.u_seq.trims);
        tmin = 1.0 / 4.3;

        // 16: a TARGET write during the search is held for a new calibration
        cold_begin(768);
        wait_state(4'd1, 100, n);
        cycles(200);
        wr(4'd0, 16'd500);
        rd(4'd7, d);
        check(d == 16'h0011, $sformatf("STATE during the search with a held target %h", d));
        check(dut.u_seq.target == 10'd768, "the search keeps the latched target");
        wait_state(4'd0, 6000, n);
        check(n >= 0, "held target starts a new calibration");
        wait_lock(8000, n);
        cycles(2);
        rd(4'd7, d);
        check(n >= 0 && d == 16'h0004 && dut.u_seq.target == 10'd500,
              $sformatf("lock at the held target, STATE %h target %0d", d, dut.u_seq.target));
        hold(300, unl, fm, fe);
        check(unl == 0 && fe < 1000.0 && fe > -1000.0, $sformatf("held target: error %0.1f ppm", fe));
        $display("scenario 16: held target, locked at T = %0d", dut.u_seq.target);

        // 17: a PRESET write during the search takes over
        cold_begin(768);
        wait_state(4'd1, 100, n);
        cycles(100);
        rd(4'd2, d); l0 = d;
        preset(11'd150, 5'd16);
        cycles(1);
        #0.1;
        check(dut.u_seq.state == 4'd3 && coarse == 11'd150, $sformatf("PRESET in the search: state %0d coarse %0d", dut.u_seq.state, coarse));
        wait_lock(4000, n);
        rd(4'd2, d);
        check(n >= 0 && d == l0, $sformatf("lock from PRESET, KP %h kept", d));
        $display("scenario 17: PRESET in the search, locked after %0d", n);

        // 18: retarget in lock without running above 1.01 x the higher target
        foreach (ret_from[i]) begin
            if (ret_fast[i]) ring_fast();
            else             ring_typical();
            cold_start(ret_from[i], n);
            check(n >= 0, $sformatf("lock at T = %0d before a retarget", ret_from[i]));
            hold(200, unl, fm, fe);
            l0 = (ret_from[i] > ret_to[i]) ? ret_from[i] : ret_to[i];
            ret_limit = 1.01 * l0 / 256.0;
            f_max_ret = 0.0;
            ret_over  = 0;
            wr(4'd0, 16'(ret_to[i]));
            cycles(2);
            #0.1;
            check(dut.u_seq.state == 4'd5, $sformatf("TARGET write in lock starts RETARGET (%0d)", dut.u_seq.state));
            wait_lock(40000, n);
            check(n >= 0, $sformatf("retarget %0d -> %0d locks", ret_from[i], ret_to[i]));
            hold(300, unl, fm, fe);
            ret_limit = 0.0;
            check(ret_over == 0, $sformatf("retarget %0d -> %0d: %0d cycles above %0.3f GHz, max %0.3f GHz",
                                           ret_from[i], ret_to[i], ret_over, 1.01 * l0 / 256.0, f_max_ret));
            check(unl == 0 && fe < 1000.0 && fe > -1000.0,
                  $sformatf("retarget %0d -> %0d: %0d unlocked, error %0.1f ppm", ret_from[i], ret_to[i], unl, fe));
            check_gains($sformatf("after retarget to %0d", ret_to[i]), 1'b0);
            $display("scenario 18: retarget %0d -> %0d%s locked after %0d cycles, max %0.3f GHz (limit %0.3f)",
                     ret_from[i], ret_to[i], ret_fast[i] ? " (fast ring)" : "", n, f_max_ret, 1.01 * l0 / 256.0);
        end
        ring_typical();

        // 19: out-of-range TARGET in lock is refused and changes nothing
        cold_start(640, n);
        wr(4'd0, 16'd1000);
        cycles(4);
        rd(4'd0, d);
        check(d == 16'd640 && dut.u_seq.state == 4'd4 && locked,
              $sformatf("TARGET 1000 in lock: TARGET %0d state %0d", d, dut.u_seq.state));
        $display("scenario 19: out-of-range TARGET in lock refused");

        // 20: a droop of 250 cycles in lock is no loss and takes no carry
        rd(4'd5, d); l0 = d[15:8];
        n = coarse;
        tmin = tmin + 0.04 * (tmin + 0.2 * kc * coarse);
        cycles(250);
        tmin = 1.0 / 4.3;
        ret_limit = 1.01 * 640.0 / 256.0;
        f_max_ret = 0.0;
        ret_over  = 0;
        cycles(600);
        ret_limit = 0.0;
        rd(4'd5, d);
        check(d[15:8] == l0 && locked && coarse == n,
              $sformatf("droop in lock: losses %0d, locked %b, coarse %0d -> %0d", d[15:8] - l0, locked, n, coarse));
        check(ret_over == 0, $sformatf("after the droop %0d cycles above 1.01 x target, max %0.3f GHz", ret_over, f_max_ret));
        $display("scenario 20: droop in lock, no loss, max after %0.3f GHz", f_max_ret);

        // 21: a ring step beyond the walk's reach is a loss after 2048
        // cycles that keeps the code the walk reached (design review R20);
        // ACQUIRE carries back to the restored ring, and a second loss
        // restarts from WAIT
        rd(4'd5, d); l0 = d[15:8];
        l1 = coarse;
        tmin = 1.0 / 4.3 + 0.4;                  // slower than code 0 reaches
        wait_loss(l0, 3000, n);
        l2 = coarse;
        check(n >= 2048 && n < 2200, $sformatf("loss after %0d cycles at the bound", n));
        cycles(2);
        check(dut.u_seq.state == 4'd3 && coarse == l2 && l2 + 50 < l1,
              $sformatf("loss restarts ACQUIRE (%0d) at the code the walk reached (%0d, %0d at the loss, %0d before the walk)",
                        dut.u_seq.state, coarse, l2, l1));
        tmin = 1.0 / 4.3;
        wait_lock(20000, n);
        check(n >= 0 && dut.loss_count == l0 + 1 && coarse > l2 + 50,
              $sformatf("re-acquire after a loss (%0d cycles, C %0d from %0d)", n, coarse, l2));
        tmin = 1.0 / 4.3 + 0.4;
        wait_loss(l0 + 1, 3000, n);
        cycles(2);
        check(n >= 0 && dut.u_seq.state == 4'd0, $sformatf("second loss restarts from WAIT (state %0d)", dut.u_seq.state));
        tmin = 1.0 / 4.3;
        wait_lock(8000, n);
        check(n >= 0, "lock after the restart");
        $display("scenario 21: two losses, restart and lock after %0d", n);

        // 22: a TARGET write during a retarget is held for a second one, and
        // a PRESET write takes a retarget over
        cold_start(600, n);
        hold(100, unl, fm, fe);
        ret_limit = 1.01 * 700.0 / 256.0;
        f_max_ret = 0.0;
        ret_over  = 0;
        wr(4'd0, 16'd700);
        cycles(300);
        wr(4'd0, 16'd650);
        rd(4'd7, d);
        check(d == 16'h0015 && dut.u_seq.target == 10'd700, $sformatf("held target in RETARGET, STATE %h", d));
        wait_lock(40000, n);
        hold(300, unl, fm, fe);
        ret_limit = 0.0;
        check(n >= 0 && dut.u_seq.target == 10'd650 && unl == 0 && fe < 1000.0 && fe > -1000.0,
              $sformatf("second retarget to %0d: lock %0d, error %0.1f ppm", dut.u_seq.target, n, fe));
        check(ret_over == 0, $sformatf("two retargets: %0d cycles above 1.01 x 700, max %0.3f GHz", ret_over, f_max_ret));
        wr(4'd0, 16'd768);
        cycles(100);
        rd(4'd2, d); l0 = d;
        preset(11'd150, 5'd16);
        cycles(1);
        #0.1;
        check(dut.u_seq.state == 4'd3 && coarse == 11'd150 && dut.u_seq.target == 10'd768,
              $sformatf("PRESET in RETARGET: state %0d coarse %0d", dut.u_seq.state, coarse));
        wait_lock(4000, n);
        rd(4'd2, d);
        check(n >= 0 && d == l0, "lock from PRESET after a retarget, KP kept");
        $display("scenario 22: held retarget, then PRESET in RETARGET, locked after %0d", n);

        // 23: a one-edge slip in any one search trial, either sign, still
        // ends the search inside the fine span of the target
        slip_runs   = 0;
        slip_misses = 0;
        foreach (slip_targets[i]) begin
            if (slip_fast[i]) ring_fast();
            else              ring_typical();
            for (int k = 0; k < 9; k++) begin
                for (int sign = -1; sign <= 1; sign += 2) begin
                    cold_begin(slip_targets[i]);
                    wait_trial(k, 4000, n);
                    check(n >= 0, $sformatf("T = %0d: no window of trial %0d", slip_targets[i], k));
                    cycles(dut.u_seq.wlen / 2);
                    slip(sign);
                    wait_state(4'd2, 4000, n);
                    check(n >= 0, $sformatf("T = %0d: search with a slip in trial %0d does not end", slip_targets[i], k));
                    slip_runs++;
                    if (!spans(dut.u_seq.code_fin, slip_targets[i])) begin
                        slip_misses++;
                        $display("slip %0d in trial %0d at T = %0d: search ends at code %0d, outside the fine span",
                                 sign, k, slip_targets[i], dut.u_seq.code_fin);
                    end
                end
            end
        end
        ring_typical();
        check(slip_misses == 0, $sformatf("%0d of %0d searches with a slip end outside the fine span",
                                          slip_misses, slip_runs));
        $display("scenario 23: %0d searches with a one-edge slip, %0d outside the fine span", slip_runs, slip_misses);

        // 24: counter A one step off its shadow B. The decode checks B
        // against A in the two settled states of j, and counts each
        // disagreement in STATUS[7:2], saturating at 63; a reset clears it.
        rd(4'd5, d);
        check(d[7:2] == 6'd0, $sformatf("A/B disagreements before scenario 24: %0d", d[7:2]));
        a_off = 1;
        cycles(20);
        rd(4'd5, d);
        l0 = d[7:2];
        check(l0 >= 2 && l0 <= 20, $sformatf("A one step off B: %0d disagreements in 20 cycles", l0));
        cycles(400);
        rd(4'd5, d);
        check(d[7:2] == 6'd63, $sformatf("disagreements saturate at 63 (%0d)", d[7:2]));
        a_off = 0;
        cycles(50);
        rd(4'd5, d);
        check(d[7:2] == 6'd63, $sformatf("disagreement count holds after A/B agree (%0d)", d[7:2]));
        rst_n = 1'b0;
        cycles(2);
        @(negedge clk_ref);
        rst_n = 1'b1;
        cycles(3);
        rd(4'd5, d);
        check(d[7:2] == 6'd0, $sformatf("reset clears the disagreement count (%0d)", d[7:2]));
        $display("scenario 24: A/B disagreement, %0d counted in 20 cycles, saturates at 63", l0);

        // 25: at the slow corner, a ring step that moves balance just past
        // the fine rail of the lock code is walked with carries of one walk
        // step, no more than a re-centring carry in all, and the ring never
        // runs more than 1% above target
        ring_slow();
        cold_start(768, n);
        check(n >= 0, "lock at T = 768 before the ring step");
        hold(200, unl, fm, fe);
        rd(4'd5, d); l0 = d[15:8];
        l1 = coarse;
        tmin = 256.0 / 768.0 - 0.2 * kc * l1 + kf;   // balance at fine -1 of C = l1
        ret_limit = 1.01 * 768.0 / 256.0;
        f_max_ret = 0.0;
        ret_over  = 0;
        hold(1500, unl, fm, fe);
        ret_limit = 0.0;
        rd(4'd5, d);
        check(d[15:8] == l0 && unl == 0 && coarse < l1 && coarse >= l1 - dut.u_carry.steps,
              $sformatf("step past the fine rail: losses %0d, %0d unlocked, coarse %0d -> %0d",
                        d[15:8] - l0, unl, l1, coarse));
        check(ret_over == 0, $sformatf("walk with a carry: %0d cycles above 1.01 x target, max %0.4f GHz",
                                       ret_over, f_max_ret));
        hold(300, unl, fm, fe);
        check(fe < 1000.0 && fe > -1000.0, $sformatf("after the walk with a carry: error %0.1f ppm", fe));
        ring_typical();
        $display("scenario 25: ring step walked from coarse %0d to %0d, max %0.4f GHz",
                 l1, coarse, f_max_ret);

        // 26: node codes at every C, and PRESET and CODES near the ends and
        // the middle of C
        ring_typical();
        l1 = 0;
        for (int cc = 0; cc <= 1275; cc++) begin
            preset(11'(cc), 5'd16);
            cycles(1);
            #0.1;
            if (coarse != 11'(cc)) begin
                l1++;
                $display("PRESET of C = %0d gives a node sum of %0d", cc, coarse);
            end
        end
        l0 = 0;
        for (int cc = 0; cc <= 1275; cc++)
            if (!c_seen[cc]) l0++;
        check(l1 == 0, $sformatf("%0d PRESET values of C not on the nodes", l1));
        check(l0 == 0 && n_node_bad == 0,
              $sformatf("node codes: %0d of %0d cycles wrong, %0d values of C never seen", n_node_bad, n_node_cycles, l0));
        begin
            int want_c;
            foreach (round_c[i]) begin
                want_c = (round_c[i] > 1275) ? 1275 : round_c[i];
                preset(11'(round_c[i]), 5'(i + 3));
                rd(4'd1, d);
                check(d == {5'(i + 3), 11'(want_c)}, $sformatf("PRESET of C = %0d reads %h", round_c[i], d));
                rd(4'd6, d);
                check(d == {5'(i + 3), 11'(want_c)} && coarse == 11'(want_c),
                      $sformatf("CODES after a PRESET of C = %0d, fine %0d: %h, node sum %0d", round_c[i], i + 3, d, coarse));
                check(nodes == {8'((want_c + 4) / 5), 8'((want_c + 3) / 5), 8'((want_c + 2) / 5),
                                8'((want_c + 1) / 5), 8'(want_c / 5)},
                      $sformatf("node codes %h at C = %0d", nodes, want_c));
            end
        end
        $display("scenario 26: node codes at all 1276 values of C, PRESET and CODES round trips");

        // 27: carry size at every SPAN, and the carry itself at five SPANs in
        // both directions, C 50 steps fast or slow of the lock near 150 at
        // T = 768
        l0 = 0;
        for (int sp = 1; sp <= 127; sp++) begin
            wr(4'd4, 16'(sp));
            cycles(70);
            if (dut.u_carry.steps != carry_steps(sp) || dut.move != carry_steps(sp) * sp) begin
                l0++;
                $display("SPAN %0d: %0d steps moving %0d quarter codes, want %0d", sp,
                         dut.u_carry.steps, dut.move, carry_steps(sp));
            end
        end
        check(l0 == 0, $sformatf("carry size wrong at %0d of 127 SPAN values", l0));
        wr(4'd0, 16'd768);
        begin
            foreach (spans_list[j])
                for (int dir = -1; dir <= 1; dir += 2) begin
                    wr(4'd4, 16'(spans_list[j]));
                    l1 = cy_count;
                    preset((dir > 0) ? 11'd100 : 11'd200, 5'd16);
                    for (int i = 0; i < 3000 && cy_count == l1; i++)
                        cycles(1);
                    cycles(1);
                    n = carry_steps(spans_list[j]);
                    check(cy_count > l1 && !cy_walk && cy_dir == dir && cy_steps == n && cy_c1 - cy_c0 == dir * n,
                          $sformatf("SPAN %0d, carry %0d: C %0d -> %0d, want %0d steps",
                                    spans_list[j], dir, cy_c0, cy_c1, dir * n));
                    l0 = cy_u0 - cy_u1 + cy_inc - dir * 8 * n * spans_list[j];
                    check(cy_move == n * spans_list[j] && l0 >= -1 && l0 <= 1,
                          $sformatf("SPAN %0d, carry %0d: integrator %0d -> %0d, integration %0d, want a move of %0d",
                                    spans_list[j], dir, cy_u0, cy_u1, cy_inc, 8 * n * spans_list[j]));
                    check(cy_u1 >= 7 * 32 && cy_u1 <= 25 * 32,
                          $sformatf("SPAN %0d, carry %0d: integrator lands on %0.2f codes", spans_list[j], dir, cy_u1 / 32.0));
                    $display("scenario 27: SPAN %0d, carry %0d: C %0d -> %0d, integrator %0.2f -> %0.2f codes, fine %0d, %0d, %0d",
                             spans_list[j], dir, cy_c0, cy_c1, cy_u0 / 32.0, cy_u1 / 32.0, cy_f1, cy_f2, cy_f3);
                end
        end

        // 28: after p was pinned by a droop for less than the hold, no carry
        // goes until p has come back within a quarter ring cycle of zero and
        // the integrator has then left its rail. On the fast ring at T = 384
        // a slow drift first moves the lock to fine code 2. With the fine
        // code clipped at 0 after the droop, p comes back from its bound in
        // about 360 cycles and the integrator leaves its rail about 300
        // cycles later, and a fixed wait of 500 cycles took a carry before.
        rd(4'd2, d); kp_keep = d;
        rd(4'd3, d); ki_keep = d;
        ring_fast();
        cold_start(384, n);
        check(n >= 0, "fast ring: lock at T = 384 before the droop");
        begin
            real t_from, t_to, t_lock;
            t_from = tmin;
            t_to   = 256.0 / 384.0 - 0.2 * kc * coarse - 2.2 * kf;
            for (int i = 1; i <= 1000; i++) begin
                tmin = t_from + (t_to - t_from) * i / 1000.0;
                cycles(1);
            end
            hold(500, unl, fm, fe);
            check(unl == 0 && fm > 1.0 && fm < 4.0, $sformatf("lock near the low rail: fine mean %0.2f", fm));
            t_lock = tmin;
        begin
            int pin_end, back_at, free_at, first_carry, asked, cycle_no;
            logic was_pinned;
            rd(4'd5, d); l0 = d[15:8];
            tmin = tmin + 0.04 * (tmin + 0.2 * kc * coarse);
            cycles(250);
            tmin = t_lock;
            pin_end     = -1;
            back_at     = -1;
            free_at     = -1;
            first_carry = -1;
            asked       = 0;
            was_pinned  = 1'b1;
            for (cycle_no = 0; cycle_no < 2000; cycle_no++) begin
                @(posedge clk_ref);
                if (free_at < 0 && dut.u_carry.enable && dut.u_carry.int_lo && dut.pf < -14'sd16 &&
                    dut.u_carry.lo_cnt == 4'd15)
                    asked++;
                if (first_carry < 0 && (dut.carry_up || dut.carry_dn))
                    first_carry = cycle_no;
                #0.1;
                if (was_pinned && !dut.pinned && pin_end < 0)
                    pin_end = cycle_no;
                was_pinned = dut.pinned;
                if (pin_end >= 0 && back_at < 0 && dut.pf <= 14'sd16 && dut.pf >= -14'sd16)
                    back_at = cycle_no;
                if (back_at >= 0 && free_at < 0 && first_carry < 0 &&
                    dut.u_int >= 16'sd32 && dut.u_int < 16'sd992)
                    free_at = cycle_no;
            end
            rd(4'd5, d);
            check(pin_end >= 0 && pin_end < 134, $sformatf("droop pin ended %0d cycles after the droop", pin_end));
            check(asked > 0, "the integrator never asked for a carry before it came back");
            check(first_carry < 0 || (free_at >= 0 && first_carry > free_at) || first_carry >= pin_end + 2048,
                  $sformatf("carry %0d cycles after the pin ended, p back after %0d, integrator off its rail after %0d",
                            first_carry - pin_end, back_at - pin_end, free_at - pin_end));
            check(d[15:8] == l0 && locked, $sformatf("droop near the low rail: losses %0d, locked %b", d[15:8] - l0, locked));
            $display("scenario 28: pin ended %0d cycles after the droop, p back %0d and the integrator off its rail %0d cycles after, %0d requests held, first carry %0d cycles after",
                     pin_end, back_at - pin_end, free_at - pin_end, asked, (first_carry < 0) ? -1 : first_carry - pin_end);
        end
        end
        ring_typical();
        wr(4'd0, 16'd768);
        wr(4'd2, 16'(kp_keep));
        wr(4'd3, 16'(ki_keep));

        // 29: a slow ring drift takes the lock past each rail of the bank in
        // turn. The carry up lowers the fine code on the edge on which C
        // rises, and the carry down raises it with C.
        wr(4'd4, 16'd8);
        preset(11'd150, 5'd13);
        wait_lock(4000, n);
        check(n >= 0, "lock before the drifts");
        for (int dir = 1; dir >= -1; dir -= 2) begin
            real t_from, t_to;
            l1 = cy_count;
            t_from = tmin;
            t_to   = 256.0 / 768.0 - 0.2 * kc * coarse - ((dir > 0) ? 34.0 : -3.0) * kf;
            for (int i = 1; i <= 2000 && cy_count == l1; i++) begin
                tmin = t_from + (t_to - t_from) * ((i < 1500) ? i / 1500.0 : 1.0);
                cycles(1);
            end
            cycles(3);
            check(cy_count == l1 + 1 && cy_dir == dir,
                  $sformatf("drift past the rail: %0d carries, direction %0d, want one %0d", cy_count - l1, cy_dir, dir));
            check((dir > 0) ? (cy_f2 <= cy_f1 - cy_move / 4 + 1) : (cy_f2 >= cy_f1 + cy_move / 4 - 1),
                  $sformatf("carry %0d: fine %0d, %0d as C moves, then %0d, carry of %0d quarter codes",
                            dir, cy_f1, cy_f2, cy_f3, cy_move));
            wait_lock(2000, n);
            cycles(500);
            hold(300, unl, fm, fe);
            check(n >= 0 && unl == 0 && fe < 1000.0 && fe > -1000.0,
                  $sformatf("after the carry %0d: %0d unlocked, error %0.1f ppm", dir, unl, fe));
            $display("scenario 29: drift carry %0d%s, C %0d -> %0d, fine %0d, %0d as C moves, then %0d, fine mean after %0.2f",
                     dir, cy_walk ? " in a walk" : "", cy_c0, cy_c1, cy_f1, cy_f2, cy_f3, fm);
        end
        ring_typical();

        // 30: carries refused at both ends of C (scenarios 9 and 10)
        check(fail_at_top > 0 && fail_at_bottom > 0,
              $sformatf("refused carries: %0d at C = 1275, %0d at C = 0", fail_at_top, fail_at_bottom));
        check(n_node_bad == 0, $sformatf("%0d wrong node codes in %0d cycles", n_node_bad, n_node_cycles));
        $display("scenario 30: %0d refused carries at C = 1275, %0d at C = 0, node codes right in %0d cycles",
                 fail_at_top, fail_at_bottom, n_node_cycles);

        // 31: on the fast ring at T = 384 the bound's proportional term holds
        // the bank beside its rail, so the integrator cannot take back a
        // re-centring carry. A 3% ring step each way is walked with carries
        // of the steps nearest one walk step, a quarter of that term, and
        // the ring never runs more than 1% above target.
        ring_fast();
        cold_start(384, n);
        check(n >= 0, "fast ring: lock at T = 384 before the walk");
        hold(200, unl, fm, fe);
        for (int dir = -1; dir <= 1; dir += 2) begin
            int walk_carries, too_large, full_size;
            rd(4'd5, d); l0 = d[15:8];
            l1 = coarse;
            n  = cy_count;
            walk_carries = 0;
            too_large    = 0;
            full_size    = 0;
            // A faster ring runs above target until the walk has brought it
            // back, so the limit holds from the first cycle at or below it.
            tmin = tmin - dir * 0.03 * (tmin + 0.2 * kc * coarse);
            f_max_ret = 0.0;
            ret_over  = 0;
            for (int i = 0; i < 2000; i++) begin
                cycles(1);
                #0.2;
                if (ret_limit == 0.0 && f_now <= 384.0 / 256.0)
                    ret_limit = 1.01 * 384.0 / 256.0;
                if (cy_count != n) begin
                    n = cy_count;
                    if (cy_walk) begin
                        walk_carries++;
                        if ((cy_c1 - cy_c0) * cy_dir > 1 &&
                            (2 * (cy_c1 - cy_c0) * cy_dir - 1) * dut.span * 16 > cy_prop) begin
                            too_large++;
                            $display("walk carry of %0d steps, SPAN %0d, proportional term %0.2f codes",
                                     (cy_c1 - cy_c0) * cy_dir, dut.span, cy_prop / 32.0);
                        end
                        if ((cy_c1 - cy_c0) * cy_dir == dut.u_carry.steps)
                            full_size++;
                    end
                end
            end
            hold(300, unl, fm, fe);
            ret_limit = 0.0;
            rd(4'd5, d);
            check(walk_carries >= 3 && too_large == 0 && full_size < walk_carries,
                  $sformatf("walk %0d: %0d carries, %0d beyond one walk step, %0d of the full size",
                            dir, walk_carries, too_large, full_size));
            check(ret_over == 0, $sformatf("walk %0d: %0d cycles above 1.01 x target, max %0.4f GHz",
                                           dir, ret_over, f_max_ret));
            check(d[15:8] == l0 && unl == 0 && fe < 1000.0 && fe > -1000.0,
                  $sformatf("walk %0d: losses %0d, %0d unlocked, error %0.1f ppm", dir, d[15:8] - l0, unl, fe));
            $display("scenario 31: fast ring, 3%% step %0d walked from C %0d to %0d with %0d carries, %0d of the full size, max %0.4f GHz",
                     dir, l1, coarse, walk_carries, full_size, f_max_ret);
        end
        ring_typical();

        // 32: KP written in lock acts on the proportional term from the next
        // cycle, at a doubled and then the trimmed gain, and the term has
        // matched pf8 and KP in every cycle of the run
        cold_start(768, n);
        check(n >= 0, "lock at T = 768 before the KP writes");
        rd(4'd2, d);
        l0 = n_prop_live;
        wr(4'd2, {4'd0, d[11:8], 2'd0, 6'(d[5:0] * 2 > 63 ? 63 : d[5:0] * 2)});
        cycles(50);
        wr(4'd2, {4'd0, d[11:8] - 4'd1, 2'd0, d[5:0]});
        cycles(50);
        wr(4'd2, d);
        hold(200, unl, fm, fe);
        check(bad_prop == 0 && n_prop_live - l0 > 50,
              $sformatf("proportional term: %0d of %0d cycles wrong, %0d nonzero around the KP writes",
                        bad_prop, n_prop, n_prop_live - l0));
        check(unl == 0, $sformatf("KP writes in lock: %0d unlocked cycles", unl));
        $display("scenario 32: KP writes in lock, proportional term right in %0d cycles, %0d nonzero",
                 n_prop, n_prop_live);

        // 33: retargets to 3.0 GHz across the carry into bit 6 of every
        // node, with the carries of doubled wires, within 1.01 x the target
        ring_wired();
        foreach (wired_from[i]) begin
            cold_start(wired_from[i], n);
            check(n >= 0, $sformatf("wired ring: lock at T = %0d before a retarget", wired_from[i]));
            hold(200, unl, fm, fe);
            ret_limit = 1.01 * 768.0 / 256.0;
            f_max_ret = 0.0;
            ret_over  = 0;
            wr(4'd0, 16'd768);
            cycles(2);
            #0.1;
            check(dut.u_seq.state == 4'd5, $sformatf("wired ring: TARGET write in lock starts RETARGET (%0d)", dut.u_seq.state));
            wait_lock(40000, n);
            check(n >= 0, $sformatf("wired ring: retarget %0d -> 768 locks", wired_from[i]));
            hold(300, unl, fm, fe);
            ret_limit = 0.0;
            check(ret_over == 0, $sformatf("wired ring: retarget %0d -> 768: %0d cycles above %0.3f GHz, max %0.4f GHz",
                                           wired_from[i], ret_over, 1.01 * 3.0, f_max_ret));
            check(unl == 0 && fe < 1000.0 && fe > -1000.0,
                  $sformatf("wired ring: retarget %0d -> 768: %0d unlocked, error %0.1f ppm", wired_from[i], unl, fe));
            $display("scenario 33: wired ring, retarget %0d -> 768 locked after %0d cycles at C %0d, max %0.4f GHz",
                     wired_from[i], n, coarse, f_max_ret);
        end
        ring_typical();

        // 34: a count pattern of period 8 below balance, five 11s and three
        // 10s a window (10.625 ring cycles a cycle at T = 691, 1.6% slow),
        // counted by hand from lock: p is on its bound in three cycles of
        // every window, and the walk steps in every window after the hold,
        // at each of the eight offsets of the pattern against the walk's
        // window (design review R19). Ten a cycle pins p first, and the
        // pattern starts ph cycles after the pin.
        for (int ph = 0; ph < 8; ph++) begin
            int steps_seen, windows, align, k0;
            cold_start(691, n);
            check(n >= 0, $sformatf("pattern offset %0d: lock at T = 691", ph));
            @(posedge clk_ref);
            man_idx  = ridx;
            man_step = 10;
            ring_en  = 1'b0;
            steps_seen = 0;
            windows    = 0;
            align      = -1;
            k0         = -1;
            for (int k = 1; k < 1800; k++) begin
                @(posedge clk_ref);
                if (k0 < 0 && dut.pinned)
                    k0 = k + ph;
                if (k0 >= 0 && k >= k0)
                    man_step = pattern8[(k - k0) & 7];
                #0.1;
                if (dut.walking && align < 0)
                    align = (dut.u_lock.bound_cnt - (k - k0)) & 7;
                if (dut.walking && dut.u_lock.bound_cnt < 11'd1024) begin
                    if (dut.u_lock.bound_cnt[2:0] == 3'd7)
                        windows++;
                    if (dut.walk_dn)
                        steps_seen++;
                end
            end
            check(windows == 64 && steps_seen == windows,
                  $sformatf("pattern offset %0d: walk stepped in %0d of %0d windows", ph, steps_seen, windows));
            $display("scenario 34: pattern started %0d cycles after the pin (bound count %0d at its start): walk stepped in %0d of %0d windows",
                     ph, align, steps_seen, windows);
            ring_en = 1'b1;
        end

        // 35: a lock a little fast with p a count edge inside its bound,
        // counted by hand at T = 384 (balance 6 edges a cycle). Seven a
        // cycle pins p for 700 cycles, so the supply walk starts and takes
        // the integrator to its top rail. Then a pattern of period 44, two
        // 7s and a 5, takes p to its bound of 192 and back to 128 in every
        // period whatever the phase sweep adds: p stays pinned for 32
        // cycles after each touch, so it is never off the bound for 16
        // cycles running, and never within half its bound of zero, so no
        // droop wait starts. The rail counter counts the cycles off the
        // bound, so the integrator still reaches its rail and carries up,
        // and no carry goes while p is pinned.
        begin
            int free_carries, pinned_carries, max_free, free_run;
            count_by_hand(384, 7, 700, "the rail pattern");
            #0.1;
            check(dut.walking, "no supply walk after 700 cycles at 7 edges a cycle");
            free_carries   = 0;
            pinned_carries = 0;
            max_free       = 0;
            free_run       = 0;
            for (int k = 0; k < 6000; k++) begin
                @(posedge clk_ref);
                man_step = (k % 44 < 2) ? 7 : (k % 44 == 2) ? 5 : 6;
                #0.1;
                if (dut.pinned)
                    free_run = 0;
                else begin
                    free_run++;
                    if (free_run > max_free)
                        max_free = free_run;
                end
                if (!dut.walking && dut.carry_up) begin
                    if (dut.pinned)
                        pinned_carries++;
                    else
                        free_carries++;
                end
            end
            check(max_free < 16, $sformatf("p was off its bound for %0d cycles running", max_free));
            check(free_carries >= 1 && pinned_carries == 0,
                  $sformatf("%0d carries up off the bound, %0d while pinned", free_carries, pinned_carries));
            check(locked, "lock lost under the rail pattern");
            $display("scenario 35: p off its bound at most %0d cycles running, %0d carries up off the bound, %0d while pinned",
                     max_free, free_carries, pinned_carries);
            ring_en = 1'b1;
        end

        // 36: the walk's pace, counted by hand at T = 384 (48 edges a
        // window at balance). Seven a cycle pins p on its high bound, and
        // then six a cycle, with a seventh edge whenever the phase sweep has
        // taken p below its bound, keeps it pinned with the count at
        // balance in most windows and one edge fast in some. The walk must
        // step in every fast window and, in the windows at balance, only in
        // those of the second half of each 16 cycles of the bound count.
        begin
            int fast_w, fast_s, hi_w, hi_s, lo_w, lo_s;
            count_by_hand(384, 7, 8, "the pace count");
            {fast_w, fast_s, hi_w, hi_s, lo_w, lo_s} = '0;
            for (int k = 0; k < 2000; k++) begin
                @(posedge clk_ref);
                man_step = (dut.p < 14'sd192) ? 7 : 6;
                #0.1;
                if (dut.walking && dut.u_lock.win_end && dut.u_lock.seen_now) begin
                    if (dut.u_lock.fast_win) begin
                        fast_w++;
                        fast_s += dut.walk_up;
                    end else if (!dut.u_lock.slow_win) begin
                        if (dut.u_lock.bound_cnt[3]) begin
                            hi_w++;
                            hi_s += dut.walk_up;
                        end else begin
                            lo_w++;
                            lo_s += dut.walk_up;
                        end
                    end
                end
            end
            check(fast_w > 10 && fast_s == fast_w && hi_w > 10 && hi_s == hi_w && lo_w > 10 && lo_s == 0,
                  $sformatf("walk steps: %0d of %0d fast windows, %0d of %0d balanced in the second half, %0d of %0d in the first",
                            fast_s, fast_w, hi_s, hi_w, lo_s, lo_w));
            $display("scenario 36: walk steps in %0d of %0d fast windows, %0d of %0d balanced windows of the second half, %0d of %0d of the first",
                     fast_s, fast_w, hi_s, hi_w, lo_s, lo_w);
            ring_en = 1'b1;
        end

        // summary
        $display("ctrl_tb: %0d passed, %0d failed", n_pass, n_fail);
        if (n_fail > 0)
            $stop(0);        // exit status 1 under vvp -N, nothing printed
        $finish(0);
    end
endmodule
