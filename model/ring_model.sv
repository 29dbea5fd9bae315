// ----------------------------------------------------------------------------
// ring_model.sv  Real-number ring oscillator with coarse and fine banks
// ----------------------------------------------------------------------------
`timescale 1ps/1fs
module ring_model (
    input  logic [39:0] coarse,
    input  logic [30:0] fine_therm,
    input  real         vdd,
    input  real         scale,
    output logic        osc
);
    // ---- Parameters --------------------------------------------------------
    // set by clockgen_model.load before ready rises
    real vnom       = 0.0;
    real t0_ps      = 0.0;
    real w_ps [0:7];
    real kf_ps      = 0.0;
    real ks         = 0.0;
    bit  ready      = 1'b0;

    // ---- Period ------------------------------------------------------------
    // T = (t0 + sum_i sum_k w_k*bit(i,k)/5 + kf*nfine) * (1 + ks*(vnom - vdd)/vnom)
    // Node i's code is coarse[8i+7:8i], and w_k is the weight of bit k
    // switched on all five nodes, so the period depends on the sum of the
    // node codes. The half period is rounded to the 1 fs time step, so every
    // edge falls exactly on the grid that phase_at assumes.
    real bank_ps  = 0.0;
    real half_ps  = 0.0;                // half period in use
    real half_new = 0.0;                // half period for the next edge
    bit  pending  = 1'b0;

    task update_bank();
        bank_ps = t0_ps + kf_ps * $countones(fine_therm);
        for (int i = 0; i < 5; i++)
            for (int k = 0; k < 8; k++)
                if (coarse[8 * i + k] === 1'b1)
                    bank_ps += 0.2 * w_ps[k];
    endtask

    task update_half();
        real half;
        half = 0.5 * bank_ps * (1.0 + ks * (vnom - vdd) / vnom) * scale;

        // a supply or scale that stops the ring would hang the run
        if (ready && !(half > 0.5))
            $fatal(1, "ring_model: period %g ps at vdd %g V, scale %g", 2.0 * half, vdd, scale);
        half_new = $rtoi(1000.0 * half + 0.5) / 1000.0;
        pending  = 1'b1;
    endtask

    always @(coarse, fine_therm) begin
        update_bank();
        update_half();
    end

    always @(vdd, scale)
        update_half();

    // ---- Edges -------------------------------------------------------------
    // Each run of edges with one half period is a segment, and the newest
    // SEGS segments are kept for phase_at.
    localparam int SEGS = 16;

    bit     running = 1'b0;
    real    t_start = 0.0;              // ring start, ps
    integer segment = 0;                // newest segment
    real    seg_t0   [0:SEGS-1];        // time of its first edge, ps
    real    seg_n0   [0:SEGS-1];        // half periods before it
    real    seg_half [0:SEGS-1];        // its half period, ps

    task start_segment();
        integer last;
        real    halves;
        last    = segment % SEGS;
        halves  = seg_n0[last] + $rtoi(($realtime - seg_t0[last]) / seg_half[last] + 0.5);
        segment = segment + 1;
        seg_t0[segment % SEGS]   = $realtime;
        seg_n0[segment % SEGS]   = halves;
        seg_half[segment % SEGS] = half_new;
        half_ps = half_new;
        pending = 1'b0;
    endtask

    initial begin
        osc = 1'b0;

        // the ring starts once the parameters are in and the supply is up
        wait (ready && vdd > 0.0);
        update_bank();
        update_half();
        t_start     = $realtime;
        seg_t0[0]   = t_start;
        seg_n0[0]   = 0.0;
        seg_half[0] = half_new;
        half_ps     = half_new;
        pending     = 1'b0;
        running     = 1'b1;
        forever begin
            #(half_ps) osc = ~osc;
            if (pending)
                start_segment();
        end
    end

    // ---- Phase -------------------------------------------------------------
    // osc periods since the start at time t, linear between edges. t may lie
    // up to SEGS-1 segments in the past.
    function real phase_at(input real t);
        integer s, k;
        if (!running || t <= t_start)
            return 0.0;
        s = segment;
        for (k = 0; k < SEGS - 1 && s > 0 && seg_t0[s % SEGS] > t; k++)
            s = s - 1;
        s = s % SEGS;
        return 0.5 * (seg_n0[s] + (t - seg_t0[s]) / seg_half[s]);
    endfunction

    function real ring_phase();
        return phase_at($realtime);
    endfunction
endmodule
