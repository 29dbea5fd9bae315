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
    logic [2:0]  count_gray;
    logic [7:0]  coarse;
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
        .coarse     (coarse),
        .fine_therm (fine_therm),
        .locked     (locked),
        .cal_fail   (cal_fail),
        .reg_addr   (reg_addr),
        .reg_wdata  (reg_wdata),
        .reg_write  (reg_write),
        .reg_rdata  (reg_rdata)
    );

    // ring, prescaler, Gray count, synchroniser
    real tmin = 1.0 / 4.3;                         // ns
    real kc   = (1.0 / 0.95 - 1.0 / 4.3) / 255.0;  // ns per coarse code
    real kf   = 0.00033;                           // ns per fine code
    real tring = 0.3;
    logic pclk = 1'b0;
    logic ring_en = 1'b1;
    logic [2:0] bcnt = 3'd0, man_gray = 3'd0, man_bin = 3'd0;
    logic [2:0] sync1 = 3'd0, sync2 = 3'd0;
    longint pedges = 0;
    realtime pedge_t = 0.0;
    int man_step = 0;

    // ring and prescaled edge count
    always @* tring = tmin + kc * coarse + kf * $countones(fine_therm);
    always begin
        #(2.0 * tring);
        pclk = ~pclk;
    end
    always @(posedge pclk) begin
        bcnt    <= bcnt + 3'd1;
        pedges  <= pedges + 1;
        pedge_t <= $realtime;
    end
    // count by hand while ring_en is low
    always @(negedge clk_ref)
        if (!ring_en) begin
            man_bin  = man_bin + 3'(man_step);
            man_gray = man_bin ^ (man_bin >> 1);
        end
    // two-flop synchroniser
    always @(posedge clk_ref) begin
        sync1 <= ring_en ? (bcnt ^ (bcnt >> 1)) : man_gray;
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

    task automatic preset(input logic [7:0] c, input logic [4:0] f);
        wr(4'd1, {3'd0, f, c});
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
    wire outs_known = ((^{coarse, fine_therm, locked, cal_fail, reg_rdata}) !== 1'bx);
    function automatic bit no_x();
        return outs_known;
    endfunction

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

    // ---- Scenarios ---------------------------------------------------------
    logic [15:0] d;
    int n, unl, l0;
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
        check(coarse == 8'd128 && fine_code() == 16 && fine_therm == 31'h0000ffff,
              $sformatf("reset codes coarse %0d fine %b", coarse, fine_therm));
        check(!locked && !cal_fail, "reset status");
        rd(4'd6, d); check(d == 16'h1080, $sformatf("CODES in reset %h", d));
        cycles(2);
        @(negedge clk_ref);
        rst_n = 1'b1;
        cycles(3);
        rd(4'd0, d); check(d == 16'd768,  $sformatf("TARGET reset %h", d));
        rd(4'd1, d); check(d == 16'h1080, $sformatf("PRESET reset %h", d));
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
        $display("scenario 1-2: reset and registers done");

        // 3: detector sign, count by hand
        man_step = 3;
        ring_en  = 1'b0;
        cycles(4);
        preset(8'd30, 5'd16);
        cycles(8);
        #0.1;
        check(dut.p == 0, $sformatf("p stays 0 at 3 edges a cycle, %0d", dut.p));
        check(dut.c == 3'd3, $sformatf("c = %0d, want 3", dut.c));
        man_step = 4;                               // ring fast
        cycles(20);
        #0.1;
        check(dut.c == 3'd4, $sformatf("c = %0d, want 4", dut.c));
        check(dut.p > 0, $sformatf("fast ring gives positive p (%0d)", dut.p));
        check(fine_code() > 16, $sformatf("positive p raises fine (%0d)", fine_code()));
        l0 = dut.p;
        cycles(1);
        #0.1;
        check(dut.p - l0 == 256, $sformatf("p step %0d, want 256", dut.p - l0));
        man_step = 2;                               // ring slow
        cycles(80);
        #0.1;
        check(dut.c == 3'd2, $sformatf("c = %0d, want 2", dut.c));
        check(dut.p < 0, $sformatf("slow ring gives negative p (%0d)", dut.p));
        check(fine_code() < 16, $sformatf("negative p lowers fine (%0d)", fine_code()));
        man_step = 7;                               // modulo-8 wrap
        cycles(6);
        #0.1;
        check(dut.c == 3'd7, $sformatf("c = %0d, want 7", dut.c));
        man_step = 4;
        cycles(60);                                 // saturation
        #0.1;
        check(dut.p == 14'sd8191, $sformatf("p saturates high (%0d)", dut.p));
        man_step = 2;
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
        preset(8'd30, 5'd19);
        wait_lock(4000, n);
        check(n >= 0, "lock at 3.0 GHz with 6-code offset");
        $display("scenario 5: locked after %0d cycles", n);
        hold(400, unl, fm, fe);
        check(unl == 0, $sformatf("%0d unlocked cycles in hold", unl));
        check(fe < 1000.0 && fe > -1000.0, $sformatf("frequency error %0.1f ppm", fe));
        check(fm > 12.0 && fm < 14.0, $sformatf("fine mean %0.2f", fm));
        check(coarse == 8'd30, $sformatf("coarse %0d, want 30", coarse));
        $display("scenario 5: fine mean %0.2f, error %0.1f ppm", fm, fe);

        // 6: carry up
        rd(4'd5, d); l0 = d[15:8];
        preset(8'd26, 5'd16);
        wait_lock(6000, n);
        check(n >= 0, "lock after carries up");
        hold(300, unl, fm, fe);
        check(unl == 0 && coarse > 8'd26 && coarse <= 8'd30,
              $sformatf("carry up: coarse %0d, unlocked %0d", coarse, unl));
        check(fe < 1000.0 && fe > -1000.0, $sformatf("carry up frequency error %0.1f ppm", fe));
        rd(4'd5, d); check(d[15:8] == l0, "no loss in carry up");
        $display("scenario 6: carry up to coarse %0d, lock after %0d", coarse, n);

        // 7: carry down
        preset(8'd34, 5'd16);
        wait_lock(6000, n);
        check(n >= 0, "lock after carries down");
        hold(300, unl, fm, fe);
        check(unl == 0 && coarse < 8'd34 && coarse >= 8'd29,
              $sformatf("carry down: coarse %0d, unlocked %0d", coarse, unl));
        check(fe < 1000.0 && fe > -1000.0, $sformatf("carry down frequency error %0.1f ppm", fe));
        $display("scenario 7: carry down to coarse %0d, lock after %0d", coarse, n);

        // 8: ring step, loss, relock
        rd(4'd5, d); l0 = d[15:8];
        tmin = 1.0 / 4.3 + 0.02;                 // 6% slower ring
        cycles(300);
        rd(4'd5, d);
        check(d[15:8] == l0 + 1, $sformatf("loss count %0d after step, want %0d", d[15:8], l0 + 1));
        wait_lock(6000, n);
        check(n >= 0, "relock after ring step");
        $display("scenario 8: relock after %0d", n);
        tmin = 1.0 / 4.3;

        // 9: carry beyond 255, ring too fast
        wr(4'd0, 16'd384);
        tmin = 0.1; kc = 0.0005;
        rd(4'd5, d); l0 = d[15:8];
        preset(8'd255, 5'd16);
        cycles(200);
        rd(4'd5, d);
        check(d[15:8] > l0 && !locked && coarse == 8'd255,
              $sformatf("beyond 255: loss %0d->%0d coarse %0d", l0, d[15:8], coarse));
        $display("scenario 9: beyond 255, loss count %0d", d[15:8]);

        // 10: carry beyond 0, ring too slow
        wr(4'd0, 16'd768);
        tmin = 0.5; kc = (1.0 / 0.95 - 1.0 / 4.3) / 255.0;
        rd(4'd5, d); l0 = d[15:8];
        preset(8'd0, 5'd16);
        cycles(200);
        rd(4'd5, d);
        check(d[15:8] > l0 && !locked && coarse == 8'd0,
              $sformatf("beyond 0: loss %0d->%0d coarse %0d", l0, d[15:8], coarse));
        $display("scenario 10: beyond 0, loss count %0d", d[15:8]);

        // 11: mid-cycle asynchronous reset
        tmin = 1.0 / 4.3;
        preset(8'd30, 5'd19);
        cycles(50);
        #1.3;
        rst_n = 1'b0;
        #0.2;
        check(no_x() && coarse == 8'd128 && fine_code() == 16 && !locked,
              $sformatf("asynchronous reset: coarse %0d fine %0d locked %b", coarse, fine_code(), locked));
        rd(4'd5, d); check(d == 16'd0, "reset clears status");
        cycles(2);
        @(negedge clk_ref);
        rst_n = 1'b1;
        cycles(3);
        $display("scenario 11: asynchronous reset done");

        // summary
        $display("ctrl_tb: %0d passed, %0d failed", n_pass, n_fail);
        if (n_fail > 0)
            $stop(0);        // exit status 1 under vvp -N, nothing printed
        $finish(0);
    end
endmodule
