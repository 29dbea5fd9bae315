// ----------------------------------------------------------------------------
// loop_cosim.sv  d_cosim wrapper of clockgen_ctrl for ngspice
// ----------------------------------------------------------------------------
`timescale 1ps/1ps

// d_cosim ports in XSPICE order, vectors most significant bit first
//   d_in   clk_ref  count_gray7 .. count_gray0 (ch2 ch1 ch0 cg2 cg1 cg0 cj1 cj0)
//   d_out  coarse_n4[7:0] .. coarse_n0[7:0]  fine_n30 .. fine_n0  locked  done
// coarse_n and fine_n are the inverted codes, and coarse_n4 .. coarse_n0
// are ring nodes 4 to 0, so the list reads as coarse_n[39:0] would, from
// node 4 bit 7 down to node 0 bit 0.
// The coarse code leaves in five 8-bit ports, not one 40-bit vector, because
// the Icarus shim of d_cosim passes a port through one 32-bit word: a
// 40-bit port left ngspice spinning in the shim's output loop at the first
// change of the code.
module loop_cosim (
    input  wire        clk_ref,
    input  wire [7:0]  count_gray,
    output wire [7:0]  coarse_n4,
    output wire [7:0]  coarse_n3,
    output wire [7:0]  coarse_n2,
    output wire [7:0]  coarse_n1,
    output wire [7:0]  coarse_n0,
    output wire [30:0] fine_n,
    output wire        locked,
    output reg         done = 1'b0
);
    localparam int RESTART_EDGE = 5;

    reg         rst_n     = 1'b1;
    reg  [3:0]  reg_addr  = 4'd0;
    reg  [15:0] reg_wdata = 16'd0;
    reg         reg_write = 1'b0;
    wire [15:0] reg_rdata;
    wire [39:0] coarse;
    wire [30:0] fine_therm;
    wire        cal_fail;

    // DUT
    clockgen_ctrl u_ctrl (
        .clk_ref    (clk_ref),
        .rst_n      (rst_n),
        .count_gray (count_gray),
        .coarse     (coarse),
        .fine_therm (fine_therm),
        .locked     (locked),
        .cal_fail   (cal_fail),
        .reg_addr   (reg_addr),
        .reg_wdata  (reg_wdata),
        .reg_write  (reg_write),
        .reg_rdata  (reg_rdata)
    );

    // inverted codes
    assign {coarse_n4, coarse_n3, coarse_n2, coarse_n1, coarse_n0} = ~coarse;
    assign fine_n   = ~fine_therm;

    // ---- Run settings ------------------------------------------------------
    // Settings come from sim_args, and plusargs override the presets file.
    //   +presets+FILE    "name value" lines, target to p0
    //   +target=N        target word
    //   +coarse=N        preset coarse code C, 0 to 1275
    //   +fine=N          preset fine code
    //   +kp_m=N +kp_s=N  KP mantissa and shift
    //   +ki_m=N +ki_s=N  KI mantissa and shift
    //   +span=N          quarter fine codes per step of C
    //   +p0=N            p deposited at the restart, 1/64 ring cycles
    //   +phase_at=N      reference edge of the deposit instead, where p0 is
    //                    added to p as a phase step on a settled loop
    //   +hold=N          cycles from the first lock to done
    //   +log+FILE        per-cycle log, default loop_log.txt
    // File names take '+' or ':' after the key because ngspice's parameter
    // pass breaks "key=name" strings inside a .model line. The '=' form also
    // works from a plain vvp command line, and numbers may use '='.
    // {param} expressions are not substituted inside sim_args strings, so a
    // deck that takes its settings from .param values writes a presets file.
    integer target = 768, coarse0 = 640, fine0 = 16;
    integer kp_m = 40, kp_s = 6, ki_m = 51, ki_s = 14, span = 12, p0 = 0;
    integer phase_at = RESTART_EDGE;
    reg [8*256-1:0] fname;
    reg [8*32-1:0]  key;
    integer fd, logfd, nread, val;

    // one setting by name
    task automatic setting(input reg [8*32-1:0] k, input integer v);
        if      (k == "target") target  = v;
        else if (k == "coarse") coarse0 = v;
        else if (k == "fine")   fine0   = v;
        else if (k == "kp_m")   kp_m    = v;
        else if (k == "kp_s")   kp_s    = v;
        else if (k == "ki_m")   ki_m    = v;
        else if (k == "ki_s")   ki_s    = v;
        else if (k == "span")   span    = v;
        else if (k == "p0")     p0      = v;
        else $display("loop_cosim: unknown setting %0s", k);
    endtask

    initial begin
        // presets file
        if ($value$plusargs("presets=%s", fname) || $value$plusargs("presets+%s", fname) ||
            $value$plusargs("presets:%s", fname)) begin
            fd = $fopen(fname, "r");
            if (fd == 0)
                $display("loop_cosim: cannot open presets file %0s", fname);
            else begin
                while (!$feof(fd)) begin
                    nread = $fscanf(fd, "%s %d\n", key, val);
                    if (nread == 2) setting(key, val);
                    else if (nread <= 0) break;
                end
                $fclose(fd);
            end
        end

        // plusargs
        if ($value$plusargs("target=%d", val)) target  = val;
        if ($value$plusargs("coarse=%d", val)) coarse0 = val;
        if ($value$plusargs("fine=%d", val))   fine0   = val;
        if ($value$plusargs("kp_m=%d", val))   kp_m    = val;
        if ($value$plusargs("kp_s=%d", val))   kp_s    = val;
        if ($value$plusargs("ki_m=%d", val))   ki_m    = val;
        if ($value$plusargs("ki_s=%d", val))   ki_s    = val;
        if ($value$plusargs("span=%d", val))   span    = val;
        if ($value$plusargs("p0=%d", val))     p0      = val;
        if ($value$plusargs("phase_at=%d", val)) phase_at = val;

        // log file
        if (!$value$plusargs("log=%s", fname) && !$value$plusargs("log+%s", fname) &&
            !$value$plusargs("log:%s", fname))
            fname = "loop_log.txt";
        $display("loop_cosim: target %0d coarse %0d fine %0d kp %0d/%0d ki %0d/%0d span %0d p0 %0d log %0s",
                 target, coarse0, fine0, kp_m, kp_s, ki_m, ki_s, span, p0, fname);
        logfd = $fopen(fname, "w");
        $fdisplay(logfd, "cycle time_ps count_gray c mismatches p pf u_int u fine coarse locked node0 node1 node2 node3 node4");
        // The bank runs on the preset codes from the start, not on the reset
        // code, because a large cell that closes at reset and opens at the
        // restart leaves its floating bottom plate settling through the
        // step comparison, which the model does not see.
        force u_ctrl.u_carry.coarse = preset_nodes(coarse0);
        #1 rst_n = 1'b0;                   // asynchronous reset at 1 ps
    end

    function automatic logic [39:0] preset_nodes(input integer code);
        for (int node = 0; node < 5; node++)
            preset_nodes[8*node +: 8] = 8'((code + node) / 5);
    endfunction

    // ---- Reset, register presets and restart --------------------------------
    // rst_n is low for reference edges 0 and 1, and the reset synchroniser
    // lets the register block go at edge 3. 1 ps after edge 3 the wrapper
    // puts TARGET, KP, KI and SPAN straight into the register block, and
    // writes PRESET through the register port, which the block takes at
    // edge 4; the loop restarts from the presets at edge 5 (RESTART_EDGE),
    // where p0 is deposited 1 ps later. The sequencer is still in its
    // 16-cycle WAIT step then, and the PRESET write takes it straight to
    // ACQUIRE, so no search or trim runs. Four register writes through the
    // port would cost four reference cycles of the transistor deck, about
    // 80 CPU-s; the port writes themselves are checked by tb/ctrl_tb.sv.
    integer edge_n = 0;

    always @(posedge clk_ref) begin
        edge_n    <= edge_n + 1;
        reg_write <= 1'b0;
        if (edge_n == 1) rst_n <= 1'b1;
        if (edge_n == 3) begin
            reg_addr  <= 4'd1;
            reg_wdata <= {5'(fine0), 11'(coarse0)};
            reg_write <= 1'b1;
            #1;
            u_ctrl.u_regs.target   = 10'(target);
            u_ctrl.u_regs.kp_mant  = 6'(kp_m);
            u_ctrl.u_regs.kp_shift = 4'(kp_s);
            u_ctrl.u_regs.ki_mant  = 6'(ki_m);
            u_ctrl.u_regs.ki_shift = 4'(ki_s);
            u_ctrl.u_regs.span     = 7'(span);
            // the coarse register takes over the preset codes it was held on
            release u_ctrl.u_carry.coarse;
            u_ctrl.u_carry.code    = 11'(coarse0);
            for (int node = 0; node < 5; node++)
                u_ctrl.u_carry.coarse[8*node +: 8] = 8'((coarse0 + node) / 5);
        end
        if (edge_n == phase_at && p0 != 0) begin
            #1 u_ctrl.u_phase.p = u_ctrl.u_phase.p + 14'(p0);
        end
    end

    // ---- Done flag and log -------------------------------------------------
    // done rises once the hold window after the first lock has passed. The
    // transistor deck stops on it instead of running a fixed length.
    integer hold = 100, lock_edge = -1;
    initial if ($value$plusargs("hold=%d", val)) hold = val;

    always @(posedge clk_ref) begin
        if (lock_edge < 0 && locked) lock_edge <= edge_n;
        if (lock_edge >= 0 && edge_n >= lock_edge + hold + 1) done <= 1'b1;
    end

    // per-cycle log, values 2 ps after the edge; coarse is C, the sum of
    // the node codes, and node0 to node4 are the node codes themselves
    integer t_edge;
    wire [10:0] code_sum = 11'(coarse[7:0]) + 11'(coarse[15:8]) + 11'(coarse[23:16]) +
                           11'(coarse[31:24]) + 11'(coarse[39:32]);
    always @(posedge clk_ref) begin
        t_edge = $time;
        #2 $fdisplay(logfd, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d",
                     edge_n - 1, t_edge, u_ctrl.u_phase.count_q, u_ctrl.u_phase.c,
                     u_ctrl.u_phase.mismatches, u_ctrl.u_phase.p, u_ctrl.u_filt.pf,
                     u_ctrl.u_filt.u_int, u_ctrl.u_filt.u,
                     u_ctrl.u_sdm.fine, code_sum, locked, coarse[7:0], coarse[15:8],
                     coarse[23:16], coarse[31:24], coarse[39:32]);
    end
endmodule
