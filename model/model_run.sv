// ----------------------------------------------------------------------------
// model_run.sv  Run harness of the real-number clock generator
// ----------------------------------------------------------------------------
`timescale 1ps/1fs
module model_run;
    localparam real FREF_HZ = 250.0e6;
    localparam real EDGE_PS = 1000.0;   // supply fall and rise
    localparam real RAMP_PS = 10.0;     // supply update step on an edge

    // register addresses
    localparam logic [3:0] A_TARGET = 4'd0;
    localparam logic [3:0] A_PRESET = 4'd1;
    localparam logic [3:0] A_KP     = 4'd2;
    localparam logic [3:0] A_KI     = 4'd3;
    localparam logic [3:0] A_SPAN   = 4'd4;
    localparam logic [3:0] A_STATUS = 4'd5;
    localparam logic [3:0] A_STATE  = 4'd7;
    localparam logic [3:0] A_GAIN   = 4'd8;
    localparam logic [3:0] S_LOCKED = 4'd4;   // sequencer state

    // ---- Model -------------------------------------------------------------
    logic        ref_in    = 1'b0;
    real         vdd       = 0.0;
    logic        rst_n     = 1'b0;
    logic [3:0]  reg_addr  = A_STATE;
    logic [15:0] reg_wdata = 16'd0;
    logic        reg_write = 1'b0;
    logic [15:0] reg_rdata;
    logic        locked, cal_fail, clk_ref, osc, leaf, div4;
    logic [7:0]  count_gray;
    logic [39:0] coarse;
    logic [30:0] fine_therm;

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
        .coarse     (coarse),
        .fine_therm (fine_therm)
    );

    // ---- Settings ----------------------------------------------------------
    string  params_file, log_file, text;
    integer target = 768, cycles = 20000;
    bit     preset = 1'b0;
    integer preset_coarse = 0, preset_fine = 0, p0 = 0, preset_at = 16, phase_at = -1;
    integer kp_m = 40, kp_s = 6, ki_m = 51, ki_s = 14, span = 12;
    real    droop_mv = 0.0, step_mv = 0.0, fstep_ppm = 0.0, ring_scale = 1.0;
    real    step_edge_ps = EDGE_PS;
    integer droop_at = 0, droop_hold = 0, step_at = 0;
    integer fstep_period = 0, fstep_at = 0;
    integer n_retarget = 0;
    integer retarget_at [0:3], retarget_to [0:3];
    integer stop_relocked = -1;
    integer log_fd;
    string  branch_file;

    // integer plusarg that must parse whole
    task automatic int_arg(input string key, inout integer value);
        string  arg, extra;
        integer fields;
        if ($value$plusargs({key, "=%s"}, arg)) begin
            fields = $sscanf(arg, "%d%s", value, extra);
            if (fields != 1)
                $fatal(1, "model_run: +%s=%s is not an integer", key, arg);
        end
    endtask

    task automatic real_arg(input string key, inout real value);
        string  arg, extra;
        integer fields;
        if ($value$plusargs({key, "=%s"}, arg)) begin
            fields = $sscanf(arg, "%f%s", value, extra);
            if (fields != 1)
                $fatal(1, "model_run: +%s=%s is not a number", key, arg);
        end
    endtask

    task automatic pair_arg(input string key, inout integer first, inout integer second);
        string  arg, extra;
        integer fields;
        if ($value$plusargs({key, "=%s"}, arg)) begin
            fields = $sscanf(arg, "%d,%d%s", first, second, extra);
            if (fields != 2)
                $fatal(1, "model_run: +%s=%s is not two integers", key, arg);
        end
    endtask

    initial begin
        if (!$value$plusargs("params=%s", params_file))
            $fatal(1, "model_run: +params=FILE is required");
        if (!$value$plusargs("log=%s", log_file))
            $fatal(1, "model_run: +log=FILE is required");
        int_arg("target", target);
        int_arg("cycles", cycles);
        if ($value$plusargs("preset=%s", text)) begin
            string  extra;
            if ($sscanf(text, "%d,%d,%d%s", preset_coarse, preset_fine, p0, extra) != 3)
                $fatal(1, "model_run: +preset=%s is not C,F,P0", text);
            if (preset_coarse < 0 || preset_coarse > 1275 || preset_fine < 0 || preset_fine > 31)
                $fatal(1, "model_run: +preset=%s: C must lie in 0..1275 and F in 0..31", text);
            preset = 1'b1;
        end
        int_arg("preset_at", preset_at);
        int_arg("phase_at", phase_at);
        pair_arg("kp", kp_m, kp_s);
        pair_arg("ki", ki_m, ki_s);
        int_arg("span", span);
        real_arg("droop_mv", droop_mv);
        int_arg("droop_at", droop_at);
        int_arg("droop_hold", droop_hold);
        real_arg("step_mv", step_mv);
        int_arg("step_at", step_at);
        real_arg("step_edge_ps", step_edge_ps);
        real_arg("fstep_ppm", fstep_ppm);
        int_arg("fstep_period", fstep_period);
        int_arg("fstep_at", fstep_at);
        real_arg("ring_scale", ring_scale);
        int_arg("stop_relocked", stop_relocked);
        if ($value$plusargs("retarget=%s", text)) begin
            n_retarget = $sscanf(text, "%d:%d,%d:%d,%d:%d,%d:%d",
                                 retarget_at[0], retarget_to[0], retarget_at[1], retarget_to[1],
                                 retarget_at[2], retarget_to[2], retarget_at[3], retarget_to[3]);
            if (n_retarget < 2 || n_retarget % 2 != 0)
                $fatal(1, "model_run: +retarget=%s is not N:T,N:T,...", text);
            n_retarget = n_retarget / 2;
        end
        if (cycles < 1)
            $fatal(1, "model_run: +cycles=%0d", cycles);
        if (fstep_ppm != 0.0 && fstep_period < 1)
            $fatal(1, "model_run: +fstep_ppm needs +fstep_period of at least 1");
        if (droop_mv != 0.0 && droop_hold < 1)
            $fatal(1, "model_run: +droop_mv needs +droop_hold of at least 1");
        if (!(step_edge_ps >= RAMP_PS))
            $fatal(1, "model_run: +step_edge_ps=%g is under %g", step_edge_ps, RAMP_PS);
        if (!(ring_scale > 0.0))
            $fatal(1, "model_run: +ring_scale=%g", ring_scale);

        if ($value$plusargs("branches=%s", branch_file))
            read_branches(branch_file);

        u_model.ring_scale = ring_scale;
        open_log(log_file);
    end

    task automatic open_log(input string file);
        log_fd = $fopen(file, "w");
        if (log_fd == 0)
            $fatal(1, "model_run: cannot write %s", file);
        $fdisplay(log_fd, "cycle time_ps state locked cal_fail coarse fine p pf u_int ring_phase leaf_phase fref_hz");
    endtask

    // ---- Branches ----------------------------------------------------------
    // A branch file holds one line per branch, in order of cycle:
    //   at cycles fstep_ppm fstep_period droop_mv droop_hold log
    // At cycle at - 1 the run forks. The child takes the branch's reference
    // modulation and droop from cycle at on, runs to cycles and writes its own
    // log from cycle at, while the parent waits for it and goes on. The start
    // that the runs share is simulated once, and each branch logs exactly what
    // a lone run with the same settings logs from cycle at on.
    localparam int MAX_BRANCHES = 64;

    integer n_branch = 0, next_branch = 0;
    integer branch_at     [0:MAX_BRANCHES-1];
    integer branch_cycles [0:MAX_BRANCHES-1];
    integer branch_period [0:MAX_BRANCHES-1];
    integer branch_hold   [0:MAX_BRANCHES-1];
    real    branch_ppm    [0:MAX_BRANCHES-1];
    real    branch_mv     [0:MAX_BRANCHES-1];
    string  branch_log    [$];

    task automatic read_branches(input string file);
        integer fd, fields, line_no, at, stop, period, hold;
        real    ppm, mv;
        string  line, name, extra;
`ifndef BRANCHES
        $fatal(1, "model_run: +branches needs a build with the branch module");
`endif
        fd = $fopen(file, "r");
        if (fd == 0)
            $fatal(1, "model_run: cannot open branch file %s", file);
        line_no = 0;
        while ($fgets(line, fd)) begin
            line_no++;
            fields = $sscanf(line, "%d %d %f %d %f %d %s %s", at, stop, ppm, period, mv, hold,
                             name, extra);
            if (fields != 7)
                $fatal(1, "model_run: %s line %0d garbled: %s", file, line_no, line);
            if (n_branch == MAX_BRANCHES)
                $fatal(1, "model_run: more than %0d branches in %s", MAX_BRANCHES, file);
            if (at < 1 || stop <= at || (n_branch > 0 && at < branch_at[n_branch - 1]))
                $fatal(1, "model_run: %s line %0d: branch at %0d to %0d is out of order",
                       file, line_no, at, stop);
            if ((ppm != 0.0 && period < 1) || (mv != 0.0 && hold < 1))
                $fatal(1, "model_run: %s line %0d: a modulation or droop without its length",
                       file, line_no);
            branch_at[n_branch]     = at;
            branch_cycles[n_branch] = stop;
            branch_ppm[n_branch]    = ppm;
            branch_period[n_branch] = period;
            branch_mv[n_branch]     = mv;
            branch_hold[n_branch]   = hold;
            branch_log.push_back(name);
            n_branch++;
        end
        $fclose(fd);
        if (n_branch == 0)
            $fatal(1, "model_run: no branches in %s", file);
        if (cycles < branch_at[n_branch - 1])
            $fatal(1, "model_run: +cycles=%0d ends before the last branch", cycles);
    endtask

    // the fork returns 0 in the child and, once the child has ended, 1 in the
    // parent if the child ran to its end
    task automatic take_branch();
        integer forked;
`ifdef BRANCHES
        forked = $branch_fork();
`else
        forked = -1;
`endif
        if (forked < 0)
            $fatal(1, "model_run: branch to %s failed", branch_log[next_branch]);
        if (forked == 0) begin
            fstep_at     = branch_at[next_branch];
            fstep_ppm    = branch_ppm[next_branch];
            fstep_period = branch_period[next_branch];
            droop_at     = branch_at[next_branch];
            droop_mv     = branch_mv[next_branch];
            droop_hold   = branch_hold[next_branch];
            cycles       = branch_cycles[next_branch];
            $fclose(log_fd);
            open_log(branch_log[next_branch]);
            n_branch = 0;
        end else
            next_branch++;
    endtask

    // ---- Reference ---------------------------------------------------------
    // Edge e of ref_in leads clk_ref edge e by t_rx, and cycle n of the log
    // is edge n + 2, the first edge after reset release being cycle 0. From
    // cycle fstep_at on, the frequency is raised and lowered by fstep_ppm in
    // turn every fstep_period cycles.
    longint ref_edge = 0;

    function automatic real fref_at(input longint cycle);
        if (fstep_ppm == 0.0 || cycle < fstep_at)
            return FREF_HZ;
        if (((cycle - fstep_at) / fstep_period) % 2 == 0)
            return FREF_HZ * (1.0 + 1.0e-6 * fstep_ppm);
        return FREF_HZ * (1.0 - 1.0e-6 * fstep_ppm);
    endfunction

    initial begin
        real t_rise, half_ps;
        #0;
        t_rise = 1000.0;
        forever begin
            half_ps = 0.5e12 / fref_at(ref_edge - 2);
            #(t_rise - $realtime);
            ref_in = 1'b1;
            #(t_rise + half_ps - $realtime);
            ref_in = 1'b0;
            t_rise   = t_rise + 2.0 * half_ps;
            ref_edge = ref_edge + 1;
        end
    end

    // ---- Supply ------------------------------------------------------------
    // droop: fall over 1 ns from the edge of cycle droop_at, rise over 1 ns
    // from the edge of cycle droop_at + droop_hold
    // step: moves by step_mv over step_edge_ps (1 ns unless given) from the
    // edge of cycle step_at, and stays
    real v_droop = 0.0, v_step = 0.0;

    task automatic ramp(input bit step, input real to_mv, input real edge_ps);
        real from_mv, level;
        from_mv = step ? v_step : v_droop;
        for (int i = 1; i * RAMP_PS <= edge_ps; i++) begin
            #(RAMP_PS);
            level = from_mv + (to_mv - from_mv) * i * RAMP_PS / edge_ps;
            if (step) v_step  = level;
            else      v_droop = level;
        end
    endtask

    always @(v_droop, v_step, u_model.u_ring.vnom)
        vdd = u_model.u_ring.vnom + 1.0e-3 * (v_step - v_droop);

    // ---- Cycles ------------------------------------------------------------
    // rst_n rises between the second and the third clk_ref edge. At 0.5 ps
    // after an edge the last write is taken down and STATE is addressed, the
    // log line is taken at 1 ps, and the write of the cycle goes up at 2 ps.
    integer cycle      = -1;
    integer n_edges    = 0;
    integer deposit_at = -1;
    integer write_addr [$];
    integer write_data [$];

    task automatic queue_write(input integer addr, input integer data);
        write_addr.push_back(addr);
        write_data.push_back(data);
    endtask

    always @(posedge clk_ref) begin
        n_edges = n_edges + 1;
        if (n_edges == 2)
            rst_n <= #(1000) 1'b1;
        if (rst_n) begin
            cycle = cycle + 1;
            #0.5;
            reg_write = 1'b0;
            reg_addr  = A_STATE;
            #0.5;
            log_line();
            while (next_branch < n_branch && branch_at[next_branch] == cycle + 1)
                take_branch();
            if (cycle == cycles - 1)
                finish_run();
            if (stop_relocked >= 0)
                watch_relock();

            // The restart of a PRESET write clears p at the second edge after
            // the write went up, so p0 goes in just after that edge.
            // +phase_at moves p0 to a later cycle, where it is added to p
            // as a phase step on a settled loop
            if (cycle == (phase_at >= 0 ? phase_at : deposit_at))
                u_model.u_ctrl.u_phase.p = u_model.u_ctrl.u_phase.p + p0;

            // writes
            if (cycle == 2)
                queue_write(A_TARGET, target);
            if (preset && cycle == preset_at) begin
                queue_write(A_KP,     (kp_s << 8) | kp_m);
                queue_write(A_KI,     (ki_s << 8) | ki_m);
                queue_write(A_SPAN,   span);
                queue_write(A_PRESET, (preset_fine << 11) | preset_coarse);
            end
            for (int i = 0; i < n_retarget; i++)
                if (cycle == retarget_at[i])
                    queue_write(A_TARGET, retarget_to[i]);

            // supply events
            if (droop_mv != 0.0 && cycle == droop_at)
                fork
                    ramp(1'b0, droop_mv, EDGE_PS);
                join_none
            if (droop_mv != 0.0 && cycle == droop_at + droop_hold)
                fork
                    ramp(1'b0, 0.0, EDGE_PS);
                join_none
            if (step_mv != 0.0 && cycle == step_at)
                fork
                    ramp(1'b1, step_mv, step_edge_ps);
                join_none

            // one write a cycle, taken at the next edge
            #1;
            if (write_addr.size() > 0) begin
                reg_addr  = 4'(write_addr.pop_front());
                reg_wdata = 16'(write_data.pop_front());
                reg_write = 1'b1;
                if (reg_addr == A_PRESET)
                    deposit_at = cycle + 2;
            end
        end
    end

    // ---- Relock stop -------------------------------------------------------
    // +stop_relocked=N ends the run N cycles after the sequencer, having left
    // LOCKED after the last TARGET write, is back in LOCKED with the lock flag
    bit     left_lock = 1'b0;
    integer relock_at = -1;

    task automatic watch_relock();
        if (n_retarget == 0 || cycle < retarget_at[n_retarget - 1])
            return;
        if (reg_rdata[3:0] != S_LOCKED)
            left_lock = 1'b1;
        else if (left_lock && locked && relock_at < 0)
            relock_at = cycle;
        if (relock_at >= 0 && cycle == relock_at + stop_relocked)
            finish_run();
    endtask

    // ---- Log ---------------------------------------------------------------
    // the coarse column is C, the sum of the five node codes
    function automatic integer code_sum(input logic [39:0] nodes);
        code_sum = 0;
        for (int i = 0; i < 5; i++)
            code_sum += nodes[8 * i +: 8];
    endfunction

    task automatic log_line();
        $fdisplay(log_fd, "%0d %.3f %0d %0b %0b %0d %0d %0d %0d %0d %.6f %.6f %.3f",
                  cycle, $realtime, reg_rdata[3:0], locked, cal_fail, code_sum(coarse),
                  u_model.u_ctrl.u_sdm.fine, u_model.u_ctrl.u_phase.p,
                  u_model.u_ctrl.u_filt.pf, u_model.u_ctrl.u_filt.u_int,
                  u_model.ring_phase(), u_model.leaf_phase(), fref_at(cycle));
    endtask

    // register read through the port, combinational
    task automatic read_reg(input logic [3:0] addr, output logic [15:0] data);
        reg_write = 1'b0;
        reg_addr  = addr;
        #0.1;
        data = reg_rdata;
    endtask

    task automatic finish_run();
        logic [15:0] kp, ki, span_q, status, state, gain, target_q;
        read_reg(A_KP,     kp);
        read_reg(A_KI,     ki);
        read_reg(A_SPAN,   span_q);
        read_reg(A_STATUS, status);
        read_reg(A_STATE,  state);
        read_reg(A_GAIN,   gain);
        read_reg(A_TARGET, target_q);
        $fdisplay(log_fd, "# end kp_m=%0d kp_s=%0d ki_m=%0d ki_s=%0d span=%0d gain=%0d target=%0d losses=%0d state=%0d",
                  kp[5:0], kp[11:8], ki[5:0], ki[11:8], span_q[6:0], gain, target_q[9:0],
                  status[15:8], state[3:0]);
        $fclose(log_fd);
        $finish;
    endtask
endmodule
