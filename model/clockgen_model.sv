// ----------------------------------------------------------------------------
// clockgen_model.sv  Real-number clock generator around the loop logic
// ----------------------------------------------------------------------------
`timescale 1ps/1fs
module clockgen_model (
    input  logic        ref_in,
    input  real         vdd,
    input  logic        rst_n,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_write,
    output logic [15:0] reg_rdata,
    output logic        locked, cal_fail,
    output logic        clk_ref, osc, leaf, div4,
    output logic [7:0]  count_gray,
    output logic [39:0] coarse,
    output logic [30:0] fine_therm
);
    real ring_scale = 1.0;

    logic [1:0] j;
    logic [2:0] gray, shadow;

    // ---- Blocks ------------------------------------------------------------
    refrx_model u_refrx (
        .ref_in  (ref_in),
        .clk_ref (clk_ref)
    );

    ring_model u_ring (
        .coarse     (coarse),
        .fine_therm (fine_therm),
        .vdd        (vdd),
        .scale      (ring_scale),
        .osc        (osc)
    );

    spine_model u_spine (
        .osc  (osc),
        .leaf (leaf)
    );

    prescaler_model u_pre (
        .osc  (osc),
        .j    (j),
        .div4 (div4)
    );

    graycnt_model u_cnt (
        .div4 (div4),
        .gray (gray)
    );

    shadow_model u_shd (
        .div4   (div4),
        .gray   (gray),
        .shadow (shadow)
    );

    // count bits {B, A, j}, in the order of the logic's count_gray
    sync2_model u_sync (
        .clk_ref    (clk_ref),
        .bits       ({shadow, gray, j}),
        .count_gray (count_gray)
    );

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

    // ---- Phase -------------------------------------------------------------
    function automatic real ring_phase();
        return u_ring.phase_at($realtime);
    endfunction

    function automatic real leaf_phase();
        return u_ring.phase_at($realtime - u_spine.t_leaf_ps);
    endfunction

    // ---- Parameters --------------------------------------------------------
    // One "name value" line per parameter, '#' lines are comments. Every
    // name must appear exactly once, and anything else ends the run. Only
    // the setup time may be zero or negative, because a flop can sample
    // after its clock edge.
    localparam int NPAR = 20;

    function automatic string par_name(input int index);
        case (index)
            0:  return "vnom";
            1:  return "t0_ps";
            10: return "kf_ps";
            11: return "ks";
            12: return "t_rx_ps";
            13: return "t_pre_ps";
            14: return "t_j_ps";
            15: return "t_cnt_ps";
            16: return "t_shd_ps";
            17: return "t_sync_ps";
            18: return "t_setup_ps";
            19: return "t_leaf_ps";
            default: return $sformatf("w%0d_ps", index - 2);
        endcase
    endfunction

    task automatic load(input string file);
        integer fd, fields, line_no, index;
        string  line, name, extra;
        real    value;
        real    values [0:NPAR-1];
        bit     seen   [0:NPAR-1];

        for (int i = 0; i < NPAR; i++)
            seen[i] = 1'b0;
        fd = $fopen(file, "r");
        if (fd == 0)
            $fatal(1, "clockgen_model: cannot open parameter file %s", file);

        line_no = 0;
        while ($fgets(line, fd)) begin
            line_no++;
            fields = $sscanf(line, "%s %f %s", name, value, extra);
            if (fields <= 0 || name.len() == 0 || name.substr(0, 0) == "#")
                continue;
            if (fields != 2)
                $fatal(1, "clockgen_model: %s line %0d garbled: %s", file, line_no, line);
            index = -1;
            for (int i = 0; i < NPAR; i++)
                if (name == par_name(i))
                    index = i;
            if (index < 0)
                $fatal(1, "clockgen_model: %s line %0d: unknown name %s", file, line_no, name);
            if (seen[index])
                $fatal(1, "clockgen_model: %s line %0d: %s given twice", file, line_no, name);
            if (name != "t_setup_ps" && !(value > 0.0))
                $fatal(1, "clockgen_model: %s line %0d: %s = %g is not positive",
                       file, line_no, name, value);
            values[index] = value;
            seen[index]   = 1'b1;
        end
        $fclose(fd);
        for (int i = 0; i < NPAR; i++)
            if (!seen[i])
                $fatal(1, "clockgen_model: %s has no %s", file, par_name(i));

        // ring
        u_ring.vnom  = values[0];
        u_ring.t0_ps = values[1];
        for (int k = 0; k < 8; k++)
            u_ring.w_ps[k] = values[2 + k];
        u_ring.kf_ps = values[10];
        u_ring.ks    = values[11];

        // delays
        u_refrx.t_rx_ps   = values[12];
        u_pre.t_pre_ps    = values[13];
        u_pre.t_j_ps      = values[14];
        u_cnt.t_cnt_ps    = values[15];
        u_shd.t_shd_ps    = values[16];
        u_sync.t_sync_ps  = values[17];
        u_sync.t_setup_ps = values[18];
        u_spine.t_leaf_ps = values[19];

        $display("clockgen_model: parameters from %s", file);
        u_ring.update_bank();
        u_ring.ready = 1'b1;
    endtask

    initial begin
        string file;
        if ($value$plusargs("params=%s", file))
            load(file);
    end
endmodule
