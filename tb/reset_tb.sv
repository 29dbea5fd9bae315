// ----------------------------------------------------------------------------
// reset_tb.sv  Unknown outputs of clockgen_ctrl after reset
// ----------------------------------------------------------------------------
`timescale 1ns/1ps
module reset_tb;
    // ---- DUT ---------------------------------------------------------------
    logic        clk_ref    = 1'b0;
    logic        rst_n      = 1'b1;
    logic [7:0]  count_gray = 8'd0;
    logic [3:0]  reg_addr   = 4'd0;
    logic [15:0] reg_wdata  = 16'd0;
    logic        reg_write  = 1'b0;
    logic [39:0] coarse;
    logic [30:0] fine_therm;
    logic        locked, cal_fail;
    logic [15:0] reg_rdata;

    always #2.0 clk_ref = ~clk_ref;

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

    // ---- Count input -------------------------------------------------------
    // twelve ring edges a cycle once counting, as a ring near 3 GHz, given
    // as the eight count bits {B, A, j} of ring-cycle index n: j steps 00,
    // 01, 11, 10 with r = (n + 2) mod 4, A counts rises of j1 and B loads A
    // at its falls
    int index   = 0;
    bit running = 1'b0;

    function automatic logic [7:0] count_word(input int n);
        int r, q, a;
        logic [1:0] j;
        r = (n + 2) & 3;
        j = (r == 0) ? 2'b00 : (r == 1) ? 2'b01 : (r == 2) ? 2'b11 : 2'b10;
        q = ((n - r - 2) & 31) >> 2;
        a = (q + ((r >= 2) ? 1 : 0)) & 7;
        return {3'(q ^ (q >> 1)), 3'(a ^ (a >> 1)), j};
    endfunction

    always @(negedge clk_ref)
        if (running) begin
            index      = index + 12;
            count_gray = count_word(index);
        end

    // ---- Unknown bits ------------------------------------------------------
    int unknown = 0;
    int checked = 0;

    task automatic tally(input string when, input string name, input logic [63:0] value,
                         input int width);
        for (int i = 0; i < width; i++) begin
            checked++;
            if (value[i] === 1'bx || value[i] === 1'bz) begin
                unknown++;
                $display("unknown: %s %s[%0d] = %b", when, name, i, value[i]);
            end
        end
    endtask

    // Each address is held for a whole cycle, so a registered read is
    // counted as well as a combinational one.
    task automatic sweep(input string when);
        tally(when, "coarse", 64'(coarse), 40);
        tally(when, "fine_therm", 64'(fine_therm), 31);
        tally(when, "locked", 64'(locked), 1);
        tally(when, "cal_fail", 64'(cal_fail), 1);
        for (int addr = 0; addr < 16; addr++) begin
            @(negedge clk_ref);
            reg_addr = 4'(addr);
            @(negedge clk_ref);
            tally(when, $sformatf("reg_rdata@%0d", addr), 64'(reg_rdata), 16);
        end
    endtask

    // ---- Sequence ----------------------------------------------------------
    initial begin
        // asynchronous assert with the clock running
        #1.0;
        rst_n = 1'b0;
        repeat (4) @(posedge clk_ref);
        sweep("in reset");

        // release, count running
        @(negedge clk_ref);
        running = 1'b1;
        rst_n   = 1'b1;
        repeat (8) @(posedge clk_ref);
        sweep("after release");

        $display("checked_bits = %0d", checked);
        $display("unknown_outputs = %0d", unknown);
        $finish(0);
    end
endmodule
