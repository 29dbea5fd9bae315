// ----------------------------------------------------------------------------
// logic_tb.sv  Self-checking logic testbench around the real-number model
// ----------------------------------------------------------------------------
`timescale 1ps/1fs
module logic_tb;
    // ---- Constants ---------------------------------------------------------
    localparam real REF_PS   = 4000.0;        // 250 MHz reference
    localparam real EDGE_PS  = 1000.0;        // supply fall and rise
    localparam int  LOCK_MAX = 6250;          // 25 us in reference cycles

    // sequencer states
    localparam int S_WAIT     = 0;
    localparam int S_SEARCH   = 1;
    localparam int S_TRIM     = 2;
    localparam int S_ACQUIRE  = 3;
    localparam int S_LOCKED   = 4;
    localparam int S_RETARGET = 5;
    localparam int S_CALFAIL  = 6;

    // registers
    localparam logic [3:0] A_TARGET = 4'd0;
    localparam logic [3:0] A_PRESET = 4'd1;
    localparam logic [3:0] A_KP     = 4'd2;
    localparam logic [3:0] A_KI     = 4'd3;
    localparam logic [3:0] A_STATUS = 4'd5;
    localparam logic [3:0] A_STATE  = 4'd7;
    localparam logic [3:0] A_GAIN   = 4'd8;

    // ---- Model -------------------------------------------------------------
    logic        ref_in    = 1'b0;
    real         vdd       = 0.0;
    logic        rst_n     = 1'b0;
    logic [3:0]  reg_addr  = 4'd0;
    logic [15:0] reg_wdata = 16'd0;
    logic        reg_write = 1'b0;
    logic [15:0] reg_rdata;
    logic        locked, cal_fail;
    logic        clk_ref, osc, leaf, div4;
    logic [7:0]  count_gray;
    logic [39:0] nodes;
    logic [10:0] coarse;
    logic [30:0] fine_therm;

    always #(REF_PS / 2.0) ref_in = ~ref_in;

    // C, the sum of the node codes
    assign coarse = 11'(nodes[7:0]) + 11'(nodes[15:8]) + 11'(nodes[23:16]) +
                    11'(nodes[31:24]) + 11'(nodes[39:32]);

    clockgen_model u_model (
        .ref_in     (ref_in),
        .vdd        (vdd),
        .rst_n      (rst_n),
        .reg_addr   (reg_addr),
        .reg_wdata  (reg_wdata),
        .reg_write  (reg_write),
        .reg_rdata  (reg_rdata),
        .locked     (locked),
        .cal_fail   (cal_fail),
        .clk_ref    (clk_ref),
        .osc        (osc),
        .leaf       (leaf),
        .div4       (div4),
        .count_gray (count_gray),
        .coarse     (nodes),
        .fine_therm (fine_therm)
    );

    // ---- Ring expected from the parameter file -----------------------------
    // The testbench reads the file the model reads, to know which code holds
    // the target and what fine gain the trim should find.
    real vnom, t0_ps, kf_ps, ks;
    real w_ps [0:7];
    real scale = 1.0;

    task automatic read_params(input string file);
        integer fd;
        string  line, name;
        real    value;
        int     found;
        fd = $fopen(file, "r");
        if (fd == 0)
            $fatal(1, "logic_tb: cannot open %s", file);
        found = 0;
        while ($fgets(line, fd)) begin
            if ($sscanf(line, "%s %f", name, value) != 2 || name.substr(0, 0) == "#")
                continue;
            if (name == "vnom")  vnom  = value;
            if (name == "t0_ps") t0_ps = value;
            if (name == "kf_ps") kf_ps = value;
            if (name == "ks")    ks    = value;
            for (int k = 0; k < 8; k++)
                if (name == $sformatf("w%0d_ps", k))
                    w_ps[k] = value;
            if (name == "vnom" || name == "t0_ps" || name == "kf_ps" || name == "ks" ||
                (name.len() == 5 && name.substr(0, 0) == "w" && name.substr(2, 4) == "_ps"))
                found++;
        end
        $fclose(fd);
        if (found != 12)
            $fatal(1, "logic_tb: %s holds %0d of the 12 ring parameters", file, found);
    endtask

    // ring frequency at C = code, Hz, node i on floor((C + i)/5) and each
    // node's bit a fifth of its all-node weight
    function automatic real ring_hz_at(input int code, input int fine_code, input real supply);
        real period = t0_ps + kf_ps * fine_code;
        int  node;
        for (int i = 0; i < 5; i++) begin
            node = (code + i) / 5;
            for (int k = 0; k < 8; k++)
                if (node[k])
                    period += 0.2 * w_ps[k];
        end
        period *= (1.0 + ks * (vnom - supply) / vnom) * scale;
        return 1.0e12 / period;
    endfunction

    // fine gain, prescaled edges per reference cycle per fine code
    function automatic real gain_at(input int code, input real supply);
        return (ring_hz_at(code, 0, supply) - ring_hz_at(code, 31, supply))
               / 31.0 / 4.0 * REF_PS * 1.0e-12;
    endfunction

    function automatic real target_hz(input int word);
        return word / 256.0 * 4.0 * 1.0e12 / REF_PS;
    endfunction

    // target inside the fine span of a code
    function automatic bit spans(input int code, input int word, input real supply);
        return ring_hz_at(code, 31, supply) <= target_hz(word) &&
               ring_hz_at(code, 0, supply) >= target_hz(word);
    endfunction

    // ---- Monitor -----------------------------------------------------------
    // Sampled 1 ps after each clk_ref edge. Frequencies are averages over the
    // reference cycle just ended.
    int         cycle = 0;
    real        t_now = 0.0, t_prev = 0.0;
    real        ring_now = 0.0, ring_prev = 0.0, leaf_now = 0.0, leaf_prev = 0.0;
    real        ring_hz = 0.0, leaf_hz = 0.0;
    int         state = 0, state_prev = 0;
    int         fine = 16, fine_prev = 16;
    logic [10:0] coarse_prev = 11'd640;

    // node codes and carries over the whole run
    int node_cycles = 0, node_bad = 0, carries = 0, carries_off = 0, landed = 0;

    // scenario trackers
    int  searches, trims, fine_up_in_trim, trial_count, slip_count, search_end_wait;
    int  search_end_code [0:3];
    bit  locked_seen, watch;
    real ring_max_hz, leaf_max_hz;
    int  slip_n = 0;

    task automatic clear_trackers();
        searches        = 0;
        trims           = 0;
        fine_up_in_trim = 0;
        trial_count     = 0;
        slip_count      = 0;
        search_end_wait = 0;
        for (int i = 0; i < 4; i++)
            search_end_code[i] = -1;
        locked_seen = 1'b0;
        watch       = 1'b0;
        ring_max_hz = 0.0;
        leaf_max_hz = 0.0;
    endtask

    // The slip lands 3.5 cycles after a trial moves the code, so it falls
    // inside the window whether or not the window waits for the settling
    // cycles first.
    task automatic slip_later();
        #(3.0 * REF_PS + REF_PS / 2.0);
        u_model.u_pre.slip(slip_n);
        slip_count++;
    endtask

    always @(posedge clk_ref) begin
        #1;
        t_prev    = t_now;
        ring_prev = ring_now;
        leaf_prev = leaf_now;
        t_now     = $realtime;
        ring_now  = u_model.ring_phase();
        leaf_now  = u_model.leaf_phase();
        ring_hz   = (ring_now - ring_prev) / ((t_now - t_prev) * 1.0e-12);
        leaf_hz   = (leaf_now - leaf_prev) / ((t_now - t_prev) * 1.0e-12);
        cycle++;

        state_prev  = state;
        state       = u_model.u_ctrl.u_seq.state;
        fine_prev   = fine;
        fine        = $countones(fine_therm);

        if (locked)
            locked_seen = 1'b1;
        if (watch && ring_hz > ring_max_hz)
            ring_max_hz = ring_hz;
        if (watch && leaf_hz > leaf_max_hz)
            leaf_max_hz = leaf_hz;

        // search and trim events
        if (state == S_SEARCH && state_prev != S_SEARCH)
            searches++;
        // the last search step reaches coarse a cycle after the state moves on
        if (state != S_SEARCH && state_prev == S_SEARCH)
            search_end_wait = 2;
        else if (search_end_wait > 0) begin
            search_end_wait--;
            if (search_end_wait == 0 && searches <= 4)
                search_end_code[searches - 1] = coarse;
        end
        if (state == S_TRIM && state_prev != S_TRIM)
            trims++;
        if (state == S_TRIM && fine == 31 && fine_prev != 31)
            fine_up_in_trim++;

        // one slip in every search trial
        if (state == S_SEARCH && (state_prev != S_SEARCH || coarse != coarse_prev)) begin
            trial_count++;
            if (slip_n != 0)
                fork
                    slip_later();
                join_none
        end
        coarse_prev = coarse;

        // node codes against C in every cycle
        node_cycles++;
        for (int i = 0; i < 5; i++)
            if (nodes[8 * i +: 8] !== 8'((u_model.u_ctrl.code + i) / 5))
                node_bad++;

        // Every carry outside a supply walk must land the integrator in the
        // middle half of the bank, with a code of margin (design review
        // R16). A carry in a supply walk moves C by one step and sets the
        // bank itself a step and a quarter back from its rail, so it must
        // be one step and land the bank at least one code inside its rails
        // (doc/failures.rst note 73).
        if (u_model.u_ctrl.u_carry.pend_up || u_model.u_ctrl.u_carry.pend_dn) begin
            landed = u_model.u_ctrl.int_hold ? u_model.u_ctrl.u : u_model.u_ctrl.u_int;
            carries++;
            if (u_model.u_ctrl.int_hold ? (u_model.u_ctrl.u_carry.pend_steps != 1 ||
                                           landed < 32 || landed > 30 * 32)
                                        : (landed < 7 * 32 || landed > 25 * 32)) begin
                carries_off++;
                $display("info: carry of %0d steps at C = %0d lands the %s on %.2f codes",
                         u_model.u_ctrl.u_carry.pend_steps, u_model.u_ctrl.code,
                         u_model.u_ctrl.int_hold ? "bank" : "integrator", landed / 32.0);
            end
        end
    end

    task automatic tick(input int n = 1);
        repeat (n) begin
            @(posedge clk_ref);
            #2;
        end
    endtask

    // ---- Register port -----------------------------------------------------
    task automatic wr(input logic [3:0] addr, input logic [15:0] data);
        @(negedge clk_ref);
        reg_addr  = addr;
        reg_wdata = data;
        reg_write = 1'b1;
        @(negedge clk_ref);
        reg_write = 1'b0;
    endtask

    task automatic rd(input logic [3:0] addr, output logic [15:0] data);
        @(negedge clk_ref);
        reg_addr = addr;
        #1;
        data = reg_rdata;
    endtask

    // KP and KI scale as m * 2^(3 - s) fine codes per prescaled cycle of
    // phase, the proportional path acting on 1/256 cycles through 1/32 codes.
    function automatic real gain_word(input logic [15:0] word);
        return word[5:0] * (2.0 ** (3 - int'(word[11:8])));
    endfunction

    // |a/b - 1| within tolerance
    function automatic bit near(input real a, input real b, input real tolerance);
        real ratio = a / b - 1.0;
        return b != 0.0 && ratio <= tolerance && ratio >= -tolerance;
    endfunction

    // ---- Supply ------------------------------------------------------------
    bit drooping = 1'b0;

    task automatic ramp(input real to_v);
        real from_v = vdd;
        for (int i = 1; i < 20; i++) begin
            #(EDGE_PS / 20.0);
            vdd = from_v + (to_v - from_v) * i / 20.0;
        end
        #(EDGE_PS / 20.0);
        vdd = to_v;
    endtask

    // drop by mv with 1 ns edges, held for hold reference cycles
    task automatic droop(input real mv, input int hold);
        real level = vdd;
        drooping = 1'b1;
        ramp(level - 1.0e-3 * mv);
        repeat (hold) @(posedge clk_ref);
        ramp(level);
        drooping = 1'b0;
    endtask

    // ---- Scenario bookkeeping ----------------------------------------------
    string scenario_name, first_reason;
    int    scenario_fails = 0;
    int    failures       = 0;
    int    scenarios      = 0;

    task automatic begin_scenario(input string name);
        scenario_name  = name;
        scenario_fails = 0;
        first_reason   = "";
        $display("---- %s", name);
    endtask

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            scenario_fails++;
            if (first_reason == "")
                first_reason = what;
            $display("check failed: %s: %s", scenario_name, what);
        end
    endtask

    task automatic end_scenario();
        scenarios++;
        if (scenario_fails == 0)
            $display("scenario %s: pass", scenario_name);
        else
            $display("scenario %s: FAIL (%s)", scenario_name, first_reason);
    endtask

    // ---- Steps shared by the scenarios -------------------------------------
    string file_typical, file_typical_like, file_fast, file_miss;
    string file_now = "";
    int    target_now = 0;

    // reset, parameters, reset release, TARGET write after two cycles
    task automatic start(input string file, input int word, input real ring_scale,
                         input int extra = 0);
        rst_n = 1'b0;
        read_params(file);
        scale = ring_scale;
        u_model.ring_scale = ring_scale;
        vdd = vnom;
        u_model.load(file);
        file_now   = file;
        target_now = word;
        tick(4 + extra);
        @(negedge clk_ref);
        rst_n = 1'b1;
        cycle = 0;
        clear_trackers();
        tick(2);
        wr(A_TARGET, 16'(word));
    endtask

    // cycles from reset release to lock, -1 when not locked by limit
    task automatic wait_lock(input int limit, output int at);
        at = -1;
        while (cycle < limit) begin
            tick();
            if (locked) begin
                at = cycle;
                break;
            end
        end
    endtask

    // mean ring frequency error over n cycles, in %, and cycles unlocked
    task automatic freq_error(input int n, output real error_pct, output int unlocked);
        real phase0, time0;
        unlocked = 0;
        tick();
        phase0 = ring_now;
        time0  = t_now;
        for (int i = 0; i < n; i++) begin
            tick();
            if (!locked)
                unlocked++;
        end
        error_pct = 100.0 * ((ring_now - phase0) / ((t_now - time0) * 1.0e-12)
                             / target_hz(target_now) - 1.0);
    endtask

    // cold start, then lock within 25 us and a small mean error in lock
    task automatic cold_start(input string file, input int word, output bit ok);
        int  at, unlocked;
        real error_pct;
        start(file, word, 1.0);
        wait_lock(LOCK_MAX, at);
        check(at > 0, $sformatf("no lock within 25 us at T = %0d", word));
        ok = at > 0;
        if (!ok)
            return;
        tick(100);
        freq_error(2000, error_pct, unlocked);
        check(unlocked == 0, $sformatf("%0d unlocked cycles in lock", unlocked));
        check(error_pct < 0.1 && error_pct > -0.1,
              $sformatf("frequency error %.4f %% in lock", error_pct));
        $display("info: T = %0d locked at %.2f us, coarse %0d, error %.4f %%",
                 word, at * REF_PS * 1.0e-6, coarse, error_pct);
    endtask

    // in lock at this target with this file, from an earlier scenario or anew
    task automatic ensure_lock(input string file, input int word, output bit ok);
        int at;
        if (file_now == file && target_now == word && locked && state == S_LOCKED
            && scale == 1.0 && vdd == vnom) begin
            ok = 1'b1;
            clear_trackers();
            return;
        end
        start(file, word, 1.0);
        wait_lock(LOCK_MAX, at);
        ok = at > 0;
        check(ok, $sformatf("no lock within 25 us at T = %0d before the scenario", word));
        tick(100);
    endtask

    // trimmed gain against the ring and KP, KI against the gain
    task automatic check_gain(input int code, input real supply);
        logic [15:0] gain, kp, ki;
        real g_read, g_true, kp_want, ki_want;
        rd(A_GAIN, gain);
        rd(A_KP, kp);
        rd(A_KI, ki);
        g_read  = gain / (31.0 * 896.0);
        g_true  = gain_at(code, supply);
        kp_want = 0.015 / g_read;
        ki_want = gain_word(kp) * 6.283185307 * 0.2e6 * REF_PS * 1.0e-12;
        $display("info: GAIN %0d (G %.6f, ring %.6f), KP %0d/%0d (%.3f, want %.3f), KI %0d/%0d",
                 gain, g_read, g_true, kp[5:0], kp[11:8], gain_word(kp), kp_want,
                 ki[5:0], ki[11:8]);
        check(near(g_read, g_true, 0.3),
              $sformatf("trimmed gain %.6f against %.6f of the ring at code %0d",
                        g_read, g_true, code));
        // one mantissa step of resolution
        check(gain != 0 && kp[5:0] != 0 && near(gain_word(kp), kp_want, 1.0 / kp[5:0]),
              $sformatf("KP %.4f against 0.015/G = %.4f", gain_word(kp), kp_want));
        check(ki[5:0] != 0 && near(gain_word(ki), ki_want, 1.0 / ki[5:0]),
              $sformatf("KI %.6f against a 0.2 MHz zero, %.6f", gain_word(ki), ki_want));
    endtask

    // ---- Scenarios ---------------------------------------------------------
    // cold start at each target
    task automatic scenario_cold(input string name, input int word);
        bit ok;
        begin_scenario(name);
        cold_start(file_typical, word, ok);
        $display("info: %0d searches, %0d trims", searches, trims);
        end_scenario();
    endtask

    // One slip in every search window, from several starts. Each start holds
    // the reset 9 cycles longer, so the search meets the prescaled count at
    // another phase. Each lock is then held for 600 cycles, longer than a
    // loss takes to be declared.
    task automatic scenario_slip(input string name, input string file, input int word,
                                 input int n, input int starts);
        int at, unlocked;
        begin_scenario(name);
        for (int run = 0; run < starts; run++) begin
            slip_n = n;
            start(file, word, 1.0, 9 * run);
            wait_lock(LOCK_MAX, at);
            slip_n = 0;
            unlocked = 0;
            if (at > 0)
                repeat (600) begin
                    tick();
                    if (!locked)
                        unlocked++;
                end
            $display("info: start %0d: %0d searches, %0d slips in %0d trials, first search at code %0d, lock at %.2f us",
                     run, searches, slip_count, trial_count, search_end_code[0],
                     at * REF_PS * 1.0e-6);
            check(trial_count >= 9 && slip_count == trial_count,
                  $sformatf("start %0d: %0d slips in %0d trials", run, slip_count, trial_count));
            check(search_end_code[0] >= 0 && spans(search_end_code[0], word, vnom),
                  $sformatf("start %0d: search ended at code %0d, outside the fine span of T = %0d",
                            run, search_end_code[0], word));
            check(at > 0, $sformatf("start %0d: no lock within 25 us", run));
            check(unlocked == 0, $sformatf("start %0d: %0d cycles unlocked after lock", run, unlocked));
        end
        end_scenario();
    endtask

    // Target change in lock. The walk takes one trial of about 70 cycles for
    // five steps of C, so 1.5 to 3.0 GHz (375 steps of C at typical) needs
    // some 25 us, and the relock is given 100 us.
    task automatic scenario_retarget(input string name, input int from_word, input int to_word);
        bit ok;
        int at, unlocked, higher, searches_before;
        real error_pct;
        begin_scenario(name);
        ensure_lock(file_typical, from_word, ok);
        higher = (to_word > from_word) ? to_word : from_word;
        if (ok) begin
            searches_before = searches;
            watch = 1'b1;
            wr(A_TARGET, 16'(to_word));
            target_now = to_word;
            at = cycle;
            while (cycle - at < 100 && state == S_LOCKED)
                tick();
            check(state == S_RETARGET, $sformatf("state %0d after the change", state));
            while (cycle - at < 4 * LOCK_MAX && !(locked && state == S_LOCKED))
                tick();
            check(locked, "no lock within 100 us of the change");
            watch = 1'b0;
            $display("info: locked %.2f us after the change, highest ring frequency %.4f GHz",
                     (cycle - at) * REF_PS * 1.0e-6, ring_max_hz * 1.0e-9);
            check(ring_max_hz <= 1.01 * target_hz(higher),
                  $sformatf("ring at %.4f GHz, over 1 %% above %.4f GHz", ring_max_hz * 1.0e-9,
                            target_hz(higher) * 1.0e-9));
            check(searches == searches_before, "full search after a change in lock");
            check_gain(coarse, vdd);
            freq_error(2000, error_pct, unlocked);
            check(unlocked == 0 && error_pct < 0.1 && error_pct > -0.1,
                  $sformatf("after the change: error %.4f %%, %0d unlocked", error_pct, unlocked));
        end
        end_scenario();
    endtask

    // out-of-range TARGET writes refused in lock
    task automatic scenario_refused();
        bit ok;
        logic [15:0] data;
        logic [15:0] bad [0:5];
        int word;
        begin_scenario("target_refused");
        ensure_lock(file_typical, 768, ok);
        bad[0] = 16'd383;
        bad[1] = 16'd769;
        bad[2] = 16'h8000 | 16'd576;
        bad[3] = 16'h0400 | 16'd384;
        bad[4] = 16'd0;
        bad[5] = 16'hffff;
        rd(A_TARGET, data);
        word = data;
        check(word == 768, $sformatf("TARGET %0d before the writes", word));
        foreach (bad[i]) begin
            wr(A_TARGET, bad[i]);
            tick(4);
            rd(A_TARGET, data);
            check(data == 16'(word), $sformatf("TARGET %h after a write of %h", data, bad[i]));
        end
        tick(100);
        rd(A_STATE, data);
        check(locked && data[3:0] == S_LOCKED && data[4] == 1'b0,
              $sformatf("STATE %h, locked %b after refused writes", data, locked));
        end_scenario();
    endtask

    // Droop inside the trim window. A repeated trim or search may take the
    // lock past 25 us, so it is given 75 us.
    task automatic scenario_trim_droop();
        int at;
        begin_scenario("droop_in_trim");
        start(file_fast, 384, 1.0);
        while (cycle < LOCK_MAX && state != S_TRIM)
            tick();
        check(state == S_TRIM, "no trim");
        tick(200);
        droop(35.0, 100);
        wait_lock(3 * LOCK_MAX, at);
        $display("info: %0d fine-31 counts, lock at %.2f us", fine_up_in_trim,
                 at * REF_PS * 1.0e-6);
        // cold-start time with the droop, a project row of the logic bench
        if (at > 0)
            $display("droop_trim_lock_us = %.3f", at * REF_PS * 1.0e-6);
        else
            $display("droop_trim_lock_us = none");
        check(!cal_fail, "cal_fail after a droop in the trim");
        check(at > 0, "no lock after a droop in the trim");
        check(fine_up_in_trim >= 2, "trim not repeated after the droop");
        if (at > 0)
            check_gain(coarse, vdd);
        end_scenario();
    endtask

    // Shadow register B held at zero for 20 reference cycles in lock, a
    // disagreement with counter A (design review R14). The logic counts it
    // in STATUS[7:2] in the settled states of j, the count stops when B
    // is released (but for the two samples still in the synchroniser), and
    // the loop is locked again by the end.
    task automatic scenario_ab_disagree();
        bit ok;
        logic [15:0] status;
        int n_before, n_during, n_after;
        begin_scenario("ab_disagree");
        ensure_lock(file_typical, 576, ok);
        if (ok) begin
            rd(A_STATUS, status);
            n_before = status[7:2];
            force u_model.u_shd.shadow = 3'd0;
            tick(20);
            release u_model.u_shd.shadow;
            rd(A_STATUS, status);
            n_during = status[7:2] - n_before;
            tick(1500);
            rd(A_STATUS, status);
            n_after = status[7:2] - n_before - n_during;
            $display("info: %0d disagreements before, %0d while B was held, %0d after, locked %b",
                     n_before, n_during, n_after, locked);
            check(n_before == 0, $sformatf("%0d disagreements in lock before B was held", n_before));
            check(n_during >= 3 && n_during <= 20,
                  $sformatf("%0d disagreements counted while B was held 20 cycles", n_during));
            check(n_after <= 2, $sformatf("%0d disagreements after B was released", n_after));
            check(locked, "not locked 1500 cycles after B was released");
        end
        end_scenario();
    endtask

    // 7 mV rise between the fine-0 and fine-31 counts
    task automatic scenario_trim_step();
        int at;
        begin_scenario("step_in_trim");
        start(file_fast, 384, 1.0);
        while (cycle < LOCK_MAX && fine_up_in_trim == 0)
            tick();
        check(fine_up_in_trim == 1, "no fine-31 count in the trim");
        vdd = vnom + 0.007;
        wait_lock(3 * LOCK_MAX, at);
        $display("info: %0d fine-31 counts, lock at %.2f us", fine_up_in_trim, at * REF_PS * 1.0e-6);
        check(fine_up_in_trim >= 2, "trim not repeated after the step");
        check(!cal_fail, "cal_fail after a step in the trim");
        check(at > 0, "no lock after a step in the trim");
        if (at > 0)
            check_gain(coarse, vdd);
        end_scenario();
    endtask

    // long droops in lock at the fast corner near 1.5 GHz
    task automatic droop_in_lock(input real mv, input int hold);
        logic [15:0] status;
        logic [7:0]  losses;
        logic [10:0] code;
        int          drops, carries;
        rd(A_STATUS, status);
        losses  = status[15:8];
        drops   = 0;
        carries = 0;
        fork
            droop(mv, hold);
            begin
                #1;
                while (drooping) begin
                    tick();
                    if (!locked)
                        drops++;
                end
            end
        join

        // from the end of the supply rise
        code        = coarse;
        watch       = 1'b1;
        leaf_max_hz = 0.0;
        for (int i = 0; i < 1500; i++) begin
            tick();
            if (!locked)
                drops++;
            if (coarse != code)
                carries++;
            code = coarse;
        end
        watch = 1'b0;
        rd(A_STATUS, status);
        $display("info: %0.0f mV for %0d cycles: leaves at most %.3f %% above target",
                 mv, hold, 100.0 * (leaf_max_hz / target_hz(target_now) - 1.0));
        check(drops == 0 && status[15:8] == losses,
              $sformatf("%0.0f mV droop: %0d cycles unlocked, losses %0d to %0d",
                        mv, drops, losses, status[15:8]));
        check(carries == 0, $sformatf("%0.0f mV droop: %0d carries after the droop", mv, carries));
        check(leaf_max_hz <= 1.01 * target_hz(target_now),
              $sformatf("%0.0f mV droop: leaves %.3f %% above target after it", mv,
                        100.0 * (leaf_max_hz / target_hz(target_now) - 1.0)));
    endtask

    task automatic scenario_lock_droop();
        bit ok;
        int unlocked;
        begin_scenario("droop_in_lock");
        ensure_lock(file_fast, 384, ok);
        if (ok) begin
            // the same window in steady lock, for comparison
            leaf_max_hz = 0.0;
            unlocked    = 0;
            watch       = 1'b1;
            repeat (1500) begin
                tick();
                if (!locked)
                    unlocked++;
            end
            watch = 1'b0;
            $display("info: steady lock: leaves at most %.3f %% above target",
                     100.0 * (leaf_max_hz / target_hz(target_now) - 1.0));
            check(unlocked == 0, $sformatf("%0d cycles unlocked in steady lock", unlocked));
            droop_in_lock(35.0, 250);
            droop_in_lock(22.0, 50);
        end
        end_scenario();
    endtask

    // A ring step beyond the coarse walk's reach in the 2048 cycles that a
    // loss needs, inside the ring's range: lock is lost, the coarse code
    // keeps what the walk reached (design review R20), and the loop locks
    // again in ACQUIRE from there, with no new search. At 0.18% a step
    // every 8 cycles the walk covers about 34% of frequency in the 1536
    // cycles after the hold, and a ring 1.6 times slower needs 47%.
    task automatic scenario_loss(input string name, input real jump_scale);
        bit ok;
        int at, jump, lost;
        int code0, code_lost, code_after;
        bit searched;
        real error_pct;
        int unlocked;
        logic [15:0] status;
        begin_scenario(name);
        ensure_lock(file_typical, 576, ok);
        if (ok) begin
            code0 = coarse;
            scale = jump_scale;
            u_model.ring_scale = jump_scale;
            jump       = cycle;
            lost       = -1;
            at         = -1;
            code_lost  = -1;
            code_after = -1;
            searched   = 1'b0;
            while (cycle - jump < 2048 + LOCK_MAX) begin
                if (lost < 0)
                    code_lost = coarse;
                tick();
                if (state == S_SEARCH || state == S_WAIT)
                    searched = 1'b1;
                if (lost < 0 && !locked) begin
                    lost = cycle - jump;
                    tick();
                    code_after = coarse;
                end
                if (lost >= 0 && locked) begin
                    at = cycle - jump;
                    break;
                end
            end
            rd(A_STATUS, status);
            $display("info: ring scale %.2f: lock lost after %0d cycles, coarse %0d to %0d by the walk, %0d after the loss, regained %.2f us after the jump at coarse %0d, losses %0d",
                     jump_scale, lost, code0, code_lost, code_after,
                     at * REF_PS * 1.0e-6, coarse, status[15:8]);
            check(lost >= 2048 && lost < 2200, $sformatf("lock lost after %0d cycles, want 2048 to 2200", lost));
            check(code_lost <= code0 - 40, $sformatf("the walk moved the coarse code by %0d only", code_lost - code0));
            check(code_after == code_lost, $sformatf("coarse %0d after the loss, %0d reached by the walk",
                                                     code_after, code_lost));
            check(at > 0 && at - lost < LOCK_MAX, "no relock within 25 us of the loss");
            check(!searched, "new search after a single loss");
            check(status[15:8] == 8'd1, $sformatf("loss count %0d, want 1", status[15:8]));
            if (at > 0) begin
                tick(100);
                freq_error(2000, error_pct, unlocked);
                check(unlocked == 0 && error_pct < 0.1 && error_pct > -0.1,
                      $sformatf("after relock: error %.4f %%, %0d unlocked", error_pct, unlocked));
            end
        end
        end_scenario();
    endtask

    // A persistent ring step in lock, as of a supply step: after the hold
    // the held integrator walks, carrying at its rails, until p leaves its
    // bound, with lock held and no loss (design review R15).
    task automatic scenario_walk(input string name, input real jump_scale);
        bit ok;
        int jump, unlocked, unlocked_after, moved;
        int code0, losses0;
        real error_pct;
        logic [15:0] status;
        begin_scenario(name);
        ensure_lock(file_typical, 576, ok);
        if (ok) begin
            code0 = coarse;
            rd(A_STATUS, status);
            losses0 = status[15:8];
            scale = jump_scale;
            u_model.ring_scale = jump_scale;
            jump     = cycle;
            unlocked = 0;
            while (cycle - jump < 3000) begin
                tick();
                if (!locked)
                    unlocked++;
            end
            moved = int'(coarse) - code0;
            freq_error(2000, error_pct, unlocked_after);
            rd(A_STATUS, status);
            $display("info: ring scale %.2f: coarse %0d to %0d, %0d unlocked cycles, error %.4f %% after, losses %0d",
                     jump_scale, code0, coarse, unlocked, error_pct, status[15:8] - losses0);
            check(status[15:8] == losses0, $sformatf("%0d losses during the walk", status[15:8] - losses0));
            check(unlocked == 0 && unlocked_after == 0,
                  $sformatf("%0d unlocked cycles in the walk, %0d after", unlocked, unlocked_after));
            check((jump_scale > 1.0) ? (moved <= -10) : (moved >= 10),
                  $sformatf("coarse moved by %0d", moved));
            check(error_pct < 0.1 && error_pct > -0.1, $sformatf("error %.4f %% after the walk", error_pct));
        end
        end_scenario();
    endtask

    // Slow drift in lock, as of temperature: the ring period moves by 3 %
    // over 20 us, more than the fine span, so the loop must carry.
    task automatic drift_in_lock(input int word, input real to_scale);
        bit          ok;
        int          unlocked, moved;
        real         error_pct;
        logic [15:0] status;
        logic [10:0] code;
        ensure_lock(file_typical, word, ok);
        if (!ok)
            return;
        code     = coarse;
        unlocked = 0;
        for (int i = 1; i <= 5000; i++) begin
            scale = 1.0 + (to_scale - 1.0) * i / 5000.0;
            u_model.ring_scale = scale;
            tick();
            if (!locked)
                unlocked++;
        end
        moved = coarse - code;
        freq_error(2000, error_pct, unlocked);
        rd(A_STATUS, status);
        $display("info: T = %0d, ring scale to %.3f: coarse moved by %0d, error %.4f %% after",
                 word, to_scale, moved, error_pct);
        check(unlocked == 0 && status[15:8] == 8'd0,
              $sformatf("T = %0d: %0d cycles unlocked, %0d losses in the drift", word, unlocked,
                        status[15:8]));
        check(error_pct < 0.1 && error_pct > -0.1,
              $sformatf("T = %0d: error %.4f %% after the drift", word, error_pct));
    endtask

    task automatic scenario_drift();
        begin_scenario("drift_in_lock");
        drift_in_lock(384, 1.03);
        drift_in_lock(768, 0.97);
        end_scenario();
    endtask

    // calibration that cannot succeed
    task automatic scenario_cal_fail(input string name, input string file, input int word,
                                     input real ring_scale);
        logic [15:0] data;
        logic [10:0] code;
        logic [4:0]  fine_code;
        int          moved;
        begin_scenario(name);
        start(file, word, ring_scale);
        while (cycle < 4 * LOCK_MAX && !cal_fail)
            tick();
        $display("info: cal_fail at %.2f us after %0d searches, code %0d",
                 cycle * REF_PS * 1.0e-6, searches, coarse);
        check(cal_fail, "no cal_fail within 100 us");
        check(searches >= 2, $sformatf("%0d searches, want a repeat", searches));
        code      = coarse;
        fine_code = fine;
        moved     = 0;
        for (int i = 0; i < 1000; i++) begin
            tick();
            if (coarse != code || fine != fine_code)
                moved++;
        end
        rd(A_STATE, data);
        check(moved == 0, $sformatf("codes moved in %0d cycles after cal_fail", moved));
        check(data[3:0] == S_CALFAIL && cal_fail, $sformatf("STATE %h after cal_fail", data));
        check(!locked_seen, "locked asserted");
        end_scenario();
    endtask

    // A lock moved along the bank by a PRESET, from an earlier lock at this
    // target: the C whose balance lies nearest to fine code want, with the
    // fine code at balance, from the parameter file.
    task automatic lock_at_fine(input real want, output bit ok, output real fine_mean);
        real period_want, period0, balance, best_balance;
        int  best_code, at, lock_cycles;
        period_want  = 1.0e12 / target_hz(target_now);
        best_code    = coarse;
        best_balance = 99.0;
        for (int code = int'(coarse) - 80; code <= int'(coarse) + 80; code++)
            if (code >= 0 && code <= 1275) begin
                period0 = 1.0e12 / ring_hz_at(code, 0, vdd);
                balance = (period_want - period0) / (kf_ps * scale);
                if ((balance - want) ** 2 < (best_balance - want) ** 2) begin
                    best_balance = balance;
                    best_code    = code;
                end
            end
        wr(A_PRESET, {5'(int'(best_balance + 0.5)), 11'(best_code)});
        tick(2);
        at = cycle;
        while (cycle - at < LOCK_MAX && !(locked && state == S_LOCKED))
            tick();
        ok = locked;
        lock_cycles = cycle - at;
        tick(300);
        fine_mean = 0.0;
        for (int i = 0; i < 256; i++) begin
            tick();
            fine_mean += fine / 256.0;
        end
        $display("info: PRESET C = %0d for balance at fine %.2f, lock %.2f us later at C = %0d, fine mean %.2f",
                 best_code, best_balance, lock_cycles * REF_PS * 1.0e-6, coarse, fine_mean);
    endtask

    // Droops in lock at the fast corner near 1.5 GHz with the fine code near
    // an end of the bank, where a carry after the droop once took a loss
    // (design review R16).
    task automatic scenario_droop_near_rail(input string name, input real want);
        bit  ok;
        real fine_mean;
        begin_scenario(name);
        ensure_lock(file_fast, 384, ok);
        if (ok) begin
            lock_at_fine(want, ok, fine_mean);
            check(ok, $sformatf("no lock within 25 us of a PRESET for fine %.0f", want));
            check(fine_mean > want - 2.5 && fine_mean < want + 2.5,
                  $sformatf("lock at fine mean %.2f, not near %.0f", fine_mean, want));
            if (ok) begin
                droop_in_lock(35.0, 250);
                droop_in_lock(22.0, 50);
            end
        end
        end_scenario();
    endtask

    // Carries from a PRESET 30 steps of C either side of the lock: every
    // carry lands the integrator in the middle half of the bank, and the
    // loop locks within 25 us with no loss. The phase that p gathers on the
    // way, unbounded after a PRESET, takes the carries past the lock code
    // and back before the loop settles.
    task automatic scenario_recentre();
        bit ok;
        int code0, at, unlocked, carries0, off0;
        real error_pct;
        logic [15:0] status;
        begin_scenario("recentre_carry");
        ensure_lock(file_typical, 576, ok);
        if (ok) begin
            code0 = coarse;
            for (int dir = -1; dir <= 1; dir += 2) begin
                carries0 = carries;
                off0     = carries_off;
                wr(A_PRESET, {5'd16, 11'(code0 + 30 * dir)});
                tick(2);
                at = cycle;
                while (cycle - at < LOCK_MAX && !(locked && state == S_LOCKED))
                    tick();
                check(locked, $sformatf("no lock within 25 us of a PRESET %0d steps off", 30 * dir));
                freq_error(2000, error_pct, unlocked);
                rd(A_STATUS, status);
                $display("info: PRESET %0d steps of C off: %0d carries, lock %.2f us later at C = %0d, error %.4f %%",
                         30 * dir, carries - carries0, (cycle - at - 2001) * REF_PS * 1.0e-6, coarse, error_pct);
                check(carries > carries0, $sformatf("no carry from a PRESET %0d steps off", 30 * dir));
                check(carries_off == off0, $sformatf("%0d carries land outside the middle half", carries_off - off0));
                check(unlocked == 0 && error_pct < 0.1 && error_pct > -0.1,
                      $sformatf("after the carries: error %.4f %%, %0d unlocked", error_pct, unlocked));
                check(status[15:8] == 8'd0, $sformatf("%0d losses", status[15:8]));
            end
        end
        end_scenario();
    endtask

    // Node codes against C over every cycle of the run so far, after a cold
    // start of its own, and no carry of the run outside its landing band.
    task automatic scenario_node_codes();
        bit ok;
        begin_scenario("node_codes");
        cold_start(file_typical, 480, ok);
        $display("info: node codes checked in %0d cycles, %0d wrong; %0d carries, %0d outside their landing band",
                 node_cycles, node_bad, carries, carries_off);
        check(node_cycles > 5000 && node_bad == 0,
              $sformatf("%0d wrong node codes in %0d cycles", node_bad, node_cycles));
        check(carries_off == 0, $sformatf("%0d of %0d carries outside their landing band", carries_off, carries));
        end_scenario();
    endtask

    // ---- Run ---------------------------------------------------------------
    string only = "";

    function automatic bit wanted(input string name);
        return only == "" || only == name;
    endfunction

    initial begin
        if (!$value$plusargs("typical=%s", file_typical) ||
            !$value$plusargs("typical_like=%s", file_typical_like) ||
            !$value$plusargs("fast=%s", file_fast) ||
            !$value$plusargs("miss=%s", file_miss))
            $fatal(1, "logic_tb: +typical=, +typical_like=, +fast= and +miss= parameter files are required");

        // +only=NAME runs one scenario
        void'($value$plusargs("only=%s", only));

        if (wanted("cold_1500"))          scenario_cold("cold_1500", 384);
        if (wanted("retarget_1500_3000")) scenario_retarget("retarget_1500_3000", 384, 768);
        if (wanted("cold_2250"))          scenario_cold("cold_2250", 576);
        if (wanted("loss_relock"))        scenario_loss("loss_relock", 1.6);
        if (wanted("walk_slower"))        scenario_walk("walk_slower", 1.06);
        if (wanted("walk_faster"))        scenario_walk("walk_faster", 0.94);
        if (wanted("cold_3000"))          scenario_cold("cold_3000", 768);
        if (wanted("target_refused"))     scenario_refused();
        if (wanted("retarget_767_768"))   scenario_retarget("retarget_767_768", 767, 768);
        if (wanted("cold_1574"))          scenario_cold("cold_1574", 403);
        if (wanted("drift_in_lock"))      scenario_drift();
        if (wanted("slip_plus"))          scenario_slip("slip_plus", file_typical, 403, 1, 6);
        if (wanted("slip_minus"))         scenario_slip("slip_minus", file_fast, 384, -1, 6);
        if (wanted("droop_in_lock"))      scenario_lock_droop();
        if (wanted("droop_in_trim"))      scenario_trim_droop();
        if (wanted("step_in_trim"))       scenario_trim_step();
        if (wanted("cal_fail_range"))     scenario_cal_fail("cal_fail_range", file_miss, 384, 1.0);
        if (wanted("cal_fail_scale"))     scenario_cal_fail("cal_fail_scale", file_typical_like, 384, 0.4);
        if (wanted("ab_disagree"))        scenario_ab_disagree();
        if (wanted("recentre_carry"))     scenario_recentre();
        if (wanted("droop_fine_3"))       scenario_droop_near_rail("droop_fine_3", 3.0);
        if (wanted("droop_fine_28"))      scenario_droop_near_rail("droop_fine_28", 28.0);
        if (wanted("node_codes"))         scenario_node_codes();

        $display("failures = %0d", failures);
        $display("scenarios = %0d", scenarios);
        $finish(0);
    end
endmodule
