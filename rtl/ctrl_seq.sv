// ----------------------------------------------------------------------------
// ctrl_seq.sv  Start-up sequencer, band search, trim and retarget
// ----------------------------------------------------------------------------
`timescale 1ns/1ps
module ctrl_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [4:0]  c,
    input  logic [9:0]  target_reg,
    input  logic        target_write,
    input  logic        restart,
    input  logic        locked,
    input  logic        loss,
    input  logic [10:0] coarse,
    input  logic [5:0]  steps,
    output logic [3:0]  state,
    output logic        held,
    output logic [9:0]  target,
    output logic        load,
    output logic [10:0] load_coarse,
    output logic [4:0]  load_fine,
    output logic        open,
    output logic        bound,
    output logic        cal_fail,
    output logic        cal_write,
    output logic        cal_span_write,
    output logic [5:0]  kp_mant,
    output logic [3:0]  kp_shift,
    output logic [5:0]  ki_mant,
    output logic [3:0]  ki_shift,
    output logic [6:0]  span,
    output logic [15:0] gain
);
    // ---- Constants ---------------------------------------------------------
    // sequencer states, read in STATE[3:0]
    localparam logic [3:0] S_WAIT   = 4'd0;
    localparam logic [3:0] S_SEARCH = 4'd1;
    localparam logic [3:0] S_TRIM   = 4'd2;
    localparam logic [3:0] S_ACQ    = 4'd3;
    localparam logic [3:0] S_LOCK   = 4'd4;
    localparam logic [3:0] S_RET    = 4'd5;
    localparam logic [3:0] S_FAIL   = 4'd6;

    // steps inside a state
    localparam logic [3:0] P_NONE   = 4'd0;
    localparam logic [3:0] P_TRIM0A = 4'd1;
    localparam logic [3:0] P_TRIM31 = 4'd2;
    localparam logic [3:0] P_TRIM0B = 4'd3;
    localparam logic [3:0] P_EVAL   = 4'd4;
    localparam logic [3:0] P_KP     = 4'd5;
    localparam logic [3:0] P_KI     = 4'd6;
    localparam logic [3:0] P_SPAN   = 4'd7;
    localparam logic [3:0] P_FINE   = 4'd8;
    localparam logic [3:0] P_WALK   = 4'd9;

    // timing, cycles
    localparam int WAIT_CYCLES = 16;
    localparam int SUB_CYCLES  = 28;      // trim sub-count
    localparam int WALK_CYCLES = 64;      // retarget trial
    localparam int TRIM_TRIES  = 4;
    localparam int LOSS_SPAN   = 25000;   // two losses inside restart from WAIT

    // Gain numerators. Kp = 52.08/GAIN in 2^-16 and Ki = Kp*2*pi*0.2 MHz/fref
    // in 2^-24. SPAN = 4*dcount*6944/(5*300*GAIN) in 2^-8, quarter fine codes
    // per step of C, dcount being the ring-edge count step between the two
    // search trials of 300 cycles five steps of C apart, and GAIN the fine-0
    // minus fine-31 count of 8 sub-counts of 28 cycles.
    localparam logic [27:0] KP_NUM   = 28'd3413115;
    localparam logic [27:0] KI_NUM   = 28'd4391984;
    localparam logic [13:0] SPAN_NUM = 14'd4740;

    // coarse code C
    localparam logic [10:0] C_MAX  = 11'd1275;
    localparam logic [10:0] C_HOME = 11'd640;
    localparam logic [10:0] C_NODE = 11'd5;       // one code on every node

    // search trials, SPAN from the pair at SPAN_TRIAL - 1 and SPAN_TRIAL
    localparam logic [3:0]  LAST_TRIAL = 4'd9;
    localparam logic [3:0]  SPAN_TRIAL = 4'd8;

    // a SPAN of more than 31 fine codes is a step of C wider than the bank
    localparam logic [19:0] SPAN_MAX = 20'd124;

    // Search steps and windows, on C. Up to trial 7 the steps are five times
    // those of the search on one code for every node, with the same windows,
    // so the search keeps its frequency resolution. A count of ring edges
    // can be off by one edge at each end of its window, and at the fast
    // corner near 1.5 GHz one step of C moves the count by only 0.005 ring
    // edges a cycle. Every window is long enough that a wrong step, plus the
    // steps that two edges span, is still undone by the remaining steps.
    // Trials 7 and 8 sit five steps apart, both of 300 cycles, and give
    // SPAN. Steps of 2 and 1 after them, with windows of 300 cycles, bring
    // the target within about one step of C of the middle of the fine bank
    // wherever a step moves the count by an edge or more over the window.
    function automatic logic [10:0] search_step(input logic [3:0] trial);
        case (trial)
            4'd0:    search_step = 11'd360;
            4'd1:    search_step = 11'd200;
            4'd2:    search_step = 11'd110;
            4'd3:    search_step = 11'd60;
            4'd4:    search_step = 11'd35;
            4'd5:    search_step = 11'd20;
            4'd6:    search_step = 11'd10;
            4'd7:    search_step = 11'd5;
            4'd8:    search_step = 11'd2;
            default: search_step = 11'd1;
        endcase
    endfunction

    function automatic logic [9:0] search_window(input logic [3:0] trial);
        case (trial)
            4'd0:    search_window = 10'd3;
            4'd1:    search_window = 10'd10;
            4'd2:    search_window = 10'd14;
            4'd3:    search_window = 10'd21;
            4'd4:    search_window = 10'd43;
            4'd5:    search_window = 10'd75;
            4'd6:    search_window = 10'd75;
            default: search_window = 10'd300;
        endcase
    endfunction

    // Mantissa and shift nearest to q*2^-16, the smallest shift with a
    // mantissa of 32 or more. Gains below 32*2^-15 keep shift 15. The
    // mantissa at shift s rounds q >> (15 - s), which reaches 32 once that
    // value reaches 63, so one shifter serves every shift.
    function automatic logic [9:0] normalise(input logic [27:0] q);
        logic [3:0]  s_best;
        logic [27:0] x;
        s_best = 4'd15;
        for (int s = 14; s >= 0; s--)
            if ((q >> (15 - s)) >= 28'd63)
                s_best = 4'(s);
        x = q >> (4'd15 - s_best);
        normalise = {s_best, (x >= 28'd125) ? 6'd63 : 6'((x + 28'd1) >> 1)};
    endfunction

    // ---- Registers ---------------------------------------------------------
    logic [3:0]  part;
    logic        cold, retry, acq_bounded, recent;
    logic [4:0]  wait_cnt;
    logic [14:0] loss_timer;
    logic [2:0]  trims;

    // measurement engine
    logic        measuring;
    logic [2:0]  settle;
    logic [9:0]  wlen, wleft;
    logic [3:0]  sleft;
    logic [12:0] acc, count;
    logic signed [22:0] lead, excess;
    logic        sub_end, meas_end;

    // search and walk
    logic [3:0]  trial;
    logic [10:0] code, code_fin, code_trim;
    logic [12:0] n_last, n_prev;
    logic [10:0] c_last, c_prev;
    logic        probe, dir_slow, have_prev;
    logic        single;
    logic [12:0] d_five;
    logic [10:0] trim_off;

    // trim
    logic [9:0]  min0, max0, min31, max31;
    logic [11:0] half_a, half_b;
    logic [12:0] n31;
    logic [13:0] n0;
    logic signed [14:0] gain_s;
    logic        spread_bad, outside;
    logic [4:0]  fine_start;
    logic [9:0]  kp_word, ki_word, norm;
    logic        span_valid, span_over;

    // divider
    logic        div_start, div_done;
    logic [27:0] dividend, quotient;
    logic [15:0] divisor, gain2;
    logic [12:0] dcount;
    logic [19:0] span_full;
    logic [20:0] fine_num;
    logic [14:0] target7, fine_diff;

    // walk
    logic [22:0] code_prod;
    logic [7:0]  quot, quot_up, node_down;
    logic [2:0]  rem;
    logic        carry_five, carry_one;

    // ---- Combinational -----------------------------------------------------
    // The retarget trims twice a carry's steps slower than its final code,
    // about one fine span, where fine 0 runs no faster than that code at
    // fine 31, but never less than two or more than four codes on every
    // node, so that the gain is measured near the lock code.
    assign trim_off = (steps < 6'd5)  ? 2 * C_NODE :
                      (steps > 6'd10) ? 4 * C_NODE : 11'({steps, 1'b0});

    // The trim and search run with the loop open. While locked, and in
    // ACQUIRE after a retarget or a loss, p is bounded.
    assign open     = !(state == S_ACQ || state == S_LOCK);
    assign bound    = locked || (state == S_ACQ && acq_bounded);
    assign cal_fail = (state == S_FAIL);

    // count of the current sub-window, including this cycle
    assign count    = acc + 13'(c);

    // Count in 1/64 ring cycles less the target's share of the window so
    // far, kept beside the count, so that a search trial's excess over
    // T times its window needs no multiplier. The target holds through a
    // search trial.
    assign excess   = lead + $signed({12'd0, c, 6'd0}) - $signed(23'(target));
    assign sub_end  = measuring && (settle == 3'd0) && (wleft == 10'd1);
    assign meas_end = sub_end && (sleft == 4'd0);

    // trim results
    assign n0         = 14'(half_a) + 14'(half_b);
    assign gain_s     = $signed({1'b0, n0}) - $signed({2'b0, n31});
    assign spread_bad = (max0 - min0 > 10'd2) || (max31 - min31 > 10'd2) ||
                        (half_a > half_b + 12'd2) || (half_b > half_a + 12'd2);
    assign target7    = 15'(target) * 15'd7;
    assign outside    = ({1'b0, n31, 1'b0} > target7) || ({n0, 1'b0} < target7);

    // Carries of the walk's next move down. Node i runs on floor((C + i)/5),
    // taken as in ctrl_carry. A move of five steps lowers every node by one
    // code and a single step lowers node_down only. A node code that is a
    // multiple of 8 carries into bit 3 or above, a step of two LSB or more
    // on that node with doubled wires.
    assign code_prod  = 23'(code) * 23'd3277;
    assign quot       = code_prod[21:14];
    assign rem        = 3'(code - 11'(quot) * 11'd5);
    assign quot_up    = quot + 8'd1;
    assign node_down  = (rem == 3'd0) ? quot : quot_up;
    assign carry_five = (quot[2:0] == 3'd0) || (rem != 3'd0 && quot_up[2:0] == 3'd0);
    assign carry_one  = (node_down[2:0] == 3'd0);

    // divider operands
    assign dcount   = (n_last > n_prev) ? n_last - n_prev : n_prev - n_last;
    assign fine_diff = {n0, 1'b0} - target7;
    assign fine_num  = ({n0, 1'b0} > target7) ? {1'b0, fine_diff, 5'd0} - 21'(fine_diff) : 21'd0;
    assign gain2    = {gain[14:0], 1'b0};
    always_comb begin
        case (part)
            P_KP:    begin dividend = KP_NUM;                          divisor = gain;          end
            P_KI:    begin dividend = KI_NUM;                          divisor = gain;          end
            P_SPAN:  begin dividend = 28'(dcount) * 28'(SPAN_NUM);     divisor = gain;          end
            default: begin dividend = 28'(fine_num) + 28'(gain);       divisor = gain2;         end
        endcase
    end
    assign span_full  = 20'((quotient + 28'd128) >> 8);
    assign fine_start = (quotient > 28'd31) ? 5'd31 : 5'(quotient);
    // KP in 2^-16 and KI in 2^-24 share the normaliser
    assign norm       = normalise((part == P_KP) ? quotient : quotient >> 8);

    ctrl_div #(.DW(28), .VW(16)) u_div (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (div_start),
        .dividend (dividend),
        .divisor  (divisor),
        .done     (div_done),
        .quotient (quotient)
    );

    // ---- Sequencer ---------------------------------------------------------
    // A measurement: new codes, five cycles until the count shows them,
    // then subs windows of win cycles. The code reaches the ring one cycle
    // after load, and with four cycles the first window cycle would still
    // count part of a ring period at the old code.
    task automatic measure(input logic [10:0] code_in, input logic [4:0] fine_in,
                           input logic [9:0] win, input logic [3:0] subs);
        load        <= 1'b1;
        load_coarse <= code_in;
        load_fine   <= fine_in;
        measuring   <= 1'b1;
        settle      <= 3'd5;
        wlen        <= win;
        wleft       <= win;
        sleft       <= subs - 4'd1;
        acc         <= '0;
        lead        <= '0;
    endtask

    // the trim at code_in
    task automatic trim(input logic [10:0] code_in);
        part      <= P_TRIM0A;
        code_trim <= code_in;
        min0      <= '1;
        max0      <= '0;
        min31     <= '1;
        max31     <= '0;
        half_a    <= '0;
        half_b    <= '0;
        n31       <= '0;
        measure(code_in, 5'd0, 10'(SUB_CYCLES), 4'd4);
    endtask

    // a new calibration from C = 640
    task automatic cold_start(input logic fresh);
        state       <= S_WAIT;
        part        <= P_NONE;
        cold        <= 1'b1;
        wait_cnt    <= '0;
        measuring   <= 1'b0;
        load        <= 1'b1;
        load_coarse <= C_HOME;
        load_fine   <= 5'd16;
        if (fresh)
            retry <= 1'b0;
    endtask

    // A retarget walk from code_in at fine 31, first one code on every node
    // slower to learn the step size. The walk moves C by five steps a
    // trial, and by single steps near the target and across carries.
    task automatic retarget(input logic [10:0] code_in);
        logic probe_in;
        probe_in   = (code_in <= C_MAX - C_NODE);
        state     <= S_RET;
        part      <= P_WALK;
        cold      <= 1'b0;
        retry     <= 1'b0;
        trims     <= '0;
        held      <= 1'b0;
        target    <= target_reg;
        dir_slow  <= 1'b0;
        have_prev <= 1'b0;
        single    <= 1'b0;
        d_five    <= '0;
        probe     <= probe_in;
        code      <= probe_in ? code_in + C_NODE : code_in;
        measure(probe_in ? code_in + C_NODE : code_in, 5'd31, 10'(WALK_CYCLES), 4'd1);
    endtask

    // a failed calibration repeats once
    task automatic cal_failed();
        if (held) begin
            if (cold) cold_start(1'b1);
            else      retarget(code_fin);
        end else if (!retry) begin
            retry <= 1'b1;
            trims <= '0;
            if (cold) cold_start(1'b0);
            else      trim(code_trim);
        end else begin
            state <= S_FAIL;
            part  <= P_NONE;
        end
    endtask

    // calibration done, close the loop
    task automatic cal_done(input logic [4:0] fine_in);
        if (held) begin
            if (cold) cold_start(1'b1);
            else      retarget(code_fin);
        end else begin
            cal_write      <= 1'b1;
            cal_span_write <= cold && span_valid;
            state          <= S_ACQ;
            part           <= P_NONE;
            acq_bounded    <= !cold;
            retry          <= 1'b0;
            load           <= 1'b1;
            load_coarse    <= code_fin;
            load_fine      <= fine_in;
        end
    endtask

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= S_WAIT;
            part           <= P_NONE;
            held           <= 1'b0;
            target         <= 10'd768;
            load           <= 1'b0;
            load_coarse    <= C_HOME;
            load_fine      <= 5'd16;
            cal_write      <= 1'b0;
            cal_span_write <= 1'b0;
            kp_mant        <= 6'd40;
            kp_shift       <= 4'd6;
            ki_mant        <= 6'd51;
            ki_shift       <= 4'd14;
            span           <= 7'd12;
            gain           <= '0;
            cold           <= 1'b1;
            retry          <= 1'b0;
            acq_bounded    <= 1'b0;
            recent         <= 1'b0;
            wait_cnt       <= '0;
            loss_timer     <= '0;
            trims          <= '0;
            measuring      <= 1'b0;
            settle         <= '0;
            wlen           <= '0;
            wleft          <= '0;
            sleft          <= '0;
            acc            <= '0;
            lead           <= '0;
            trial          <= '0;
            code           <= C_HOME;
            code_fin       <= C_HOME;
            code_trim      <= C_HOME;
            n_last         <= '0;
            n_prev         <= '0;
            c_last         <= '0;
            c_prev         <= '0;
            probe          <= 1'b0;
            dir_slow       <= 1'b0;
            have_prev      <= 1'b0;
            single         <= 1'b0;
            d_five         <= '0;
            min0           <= '0;
            max0           <= '0;
            min31          <= '0;
            max31          <= '0;
            half_a         <= '0;
            half_b         <= '0;
            n31            <= '0;
            span_valid     <= 1'b0;
            span_over      <= 1'b0;
            kp_word        <= '0;
            ki_word        <= '0;
            div_start      <= 1'b0;
        end else begin
            load      <= 1'b0;
            cal_write <= 1'b0;
            div_start <= 1'b0;

            // two losses inside LOSS_SPAN cycles
            if (recent) begin
                if (loss_timer == 15'(LOSS_SPAN - 1))
                    recent <= 1'b0;
                else
                    loss_timer <= loss_timer + 15'd1;
            end

            // measurement engine
            if (measuring) begin
                if (settle != 3'd0)
                    settle <= settle - 3'd1;
                else if (wleft != 10'd1) begin
                    acc   <= count;
                    lead  <= excess;
                    wleft <= wleft - 10'd1;
                end else if (sleft != 4'd0) begin
                    acc   <= '0;
                    lead  <= '0;
                    wleft <= wlen;
                    sleft <= sleft - 4'd1;
                end else
                    measuring <= 1'b0;
            end

            // trim sub-counts
            if (sub_end) begin
                case (part)
                    P_TRIM0A, P_TRIM0B: begin
                        if (count[9:0] < min0) min0 <= count[9:0];
                        if (count[9:0] > max0) max0 <= count[9:0];
                        if (part == P_TRIM0A) half_a <= half_a + 12'(count);
                        else                  half_b <= half_b + 12'(count);
                    end
                    P_TRIM31: begin
                        if (count[9:0] < min31) min31 <= count[9:0];
                        if (count[9:0] > max31) max31 <= count[9:0];
                        n31 <= n31 + count;
                    end
                    default: ;
                endcase
            end

            if (restart) begin
                // PRESET write, the loop runs from the written codes
                state       <= S_ACQ;
                part        <= P_NONE;
                measuring   <= 1'b0;
                held        <= 1'b0;
                target      <= target_reg;
                acq_bounded <= 1'b0;
                retry       <= 1'b0;
                cold        <= 1'b1;
            end else if (loss && (state == S_ACQ || state == S_LOCK)) begin
                // a loss restarts ACQUIRE, a second one the whole sequence
                if (recent) begin
                    recent <= 1'b0;
                    cold_start(1'b1);
                end else begin
                    recent      <= 1'b1;
                    loss_timer  <= '0;
                    state       <= S_ACQ;
                    acq_bounded <= acq_bounded || (state == S_LOCK);
                end
            end else if (target_write && state != S_WAIT) begin
                // target change
                case (state)
                    S_SEARCH, S_TRIM, S_RET: held <= 1'b1;
                    S_LOCK:                  retarget(coarse);
                    S_ACQ: begin
                        if (acq_bounded) retarget(coarse);
                        else             cold_start(1'b1);
                    end
                    default:                 cold_start(1'b1);
                endcase
            end else begin
                case (state)
                    // ring start, synchroniser fill
                    S_WAIT: begin
                        if (wait_cnt == 5'(WAIT_CYCLES - 1)) begin
                            state  <= S_SEARCH;
                            held   <= 1'b0;
                            target <= target_reg;
                            trial  <= '0;
                            code   <= C_HOME;
                            measure(C_HOME, 5'd16, search_window(4'd0), 4'd1);
                        end else
                            wait_cnt <= wait_cnt + 5'd1;
                    end

                    // Redundant band search on C, a fast ring moves to a
                    // larger C. The last trial keeps its code when its count
                    // lies within one edge of the target count. The count
                    // of a window is off by less than one edge, so a step
                    // taken is never the wrong way, and a code kept holds
                    // the target within two edges, 1.5 steps of C at the
                    // fast corner near 1.5 GHz.
                    S_SEARCH: begin
                        if (meas_end) begin
                            logic [10:0]        next;
                            if (trial == LAST_TRIAL && excess <= 23'sd64 && excess >= -23'sd64)
                                next = code;
                            else if (excess > 0)
                                next = (code > C_MAX - search_step(trial)) ? C_MAX : code + search_step(trial);
                            else
                                next = (code < search_step(trial)) ? 11'd0 : code - search_step(trial);
                            if (trial == SPAN_TRIAL - 4'd1 || trial == SPAN_TRIAL) begin
                                n_prev <= n_last;
                                n_last <= count;
                                c_prev <= c_last;
                                c_last <= code;
                            end
                            code   <= next;
                            if (trial == LAST_TRIAL) begin
                                state    <= S_TRIM;
                                code_fin <= next;
                                trims    <= '0;
                                trim(next);
                            end else begin
                                trial <= trial + 4'd1;
                                measure(next, 5'd16, search_window(trial + 4'd1), 4'd1);
                            end
                        end
                    end

                    // trim, then gains, in TRIM or RETARGET
                    S_TRIM, S_RET: begin
                        case (part)
                            // Walk at fine 31 from the slow side. A trial of
                            // 64 cycles holds 384 to 768 ring edges, T/64 a
                            // cycle. A faster move is taken only while the
                            // count, the move's predicted rise and 3 edges of
                            // count uncertainty stay under T*(1 + 1/128).
                            // The rise of five steps is predicted from the
                            // last five-step move, with half again for the
                            // carries of bits 1 and 2. Five steps that carry
                            // a node into bit 3 or above rise by up to six
                            // such moves with doubled wires (bit 7 on all
                            // five nodes), and nearer the target than that
                            // they are taken as single steps instead. A
                            // single step moves one node, a quarter of five
                            // steps plus one edge, or half again five steps
                            // where that node carries into bit 3 or above.
                            P_WALK: if (meas_end) begin
                                logic [12:0] rise, delta, up_five, up_one;
                                logic [15:0] up_carry;
                                logic        five_ok, one_ok;
                                rise    = (count > n_last) ? count - n_last : 13'd0;
                                delta   = !have_prev ? count >> 5 : single ? d_five : rise;
                                up_five = delta + (delta >> 1);
                                up_one  = carry_one ? up_five : (delta >> 2) + 13'd1;
                                up_carry = carry_five ? 16'(delta) * 16'd6 : 16'(up_five);
                                five_ok = (code >= C_NODE) &&
                                          (17'(count) + 17'(up_carry) + 17'd3 <=
                                           17'(target) + 17'(target >> 7));
                                one_ok  = (code != 11'd0) &&
                                          (15'(count + up_one + 13'd3) <=
                                           15'(target) + 15'(target >> 7));
                                n_last    <= count;
                                have_prev <= 1'b1;
                                d_five    <= delta;
                                if (probe) begin
                                    // the slower probe done, back to the
                                    // starting code
                                    probe <= 1'b0;
                                    code  <= code - C_NODE;
                                    measure(code - C_NODE, 5'd31, 10'(WALK_CYCLES), 4'd1);
                                end else if (count > 13'(target)) begin
                                    // fast at fine 31, slower by the last move
                                    dir_slow <= 1'b1;
                                    if (code == C_MAX) begin
                                        code_fin <= code;
                                        trim(code);
                                    end else if (single) begin
                                        code <= code + 11'd1;
                                        measure(code + 11'd1, 5'd31, 10'(WALK_CYCLES), 4'd1);
                                    end else begin
                                        code <= (code > C_MAX - C_NODE) ? C_MAX : code + C_NODE;
                                        measure((code > C_MAX - C_NODE) ? C_MAX : code + C_NODE,
                                                5'd31, 10'(WALK_CYCLES), 4'd1);
                                    end
                                end else if (!dir_slow && five_ok) begin
                                    single <= 1'b0;
                                    code   <= code - C_NODE;
                                    measure(code - C_NODE, 5'd31, 10'(WALK_CYCLES), 4'd1);
                                end else if (!dir_slow && one_ok) begin
                                    single <= 1'b1;
                                    code   <= code - 11'd1;
                                    measure(code - 11'd1, 5'd31, 10'(WALK_CYCLES), 4'd1);
                                end else begin
                                    // final code, trim one fine span slower
                                    code_fin <= code;
                                    trim((code > C_MAX - trim_off) ? C_MAX : code + trim_off);
                                end
                            end

                            P_TRIM0A: if (meas_end) begin
                                part <= P_TRIM31;
                                measure(code_trim, 5'd31, 10'(SUB_CYCLES), 4'd8);
                            end

                            P_TRIM31: if (meas_end) begin
                                part <= P_TRIM0B;
                                measure(code_trim, 5'd0, 10'(SUB_CYCLES), 4'd4);
                            end

                            P_TRIM0B: if (meas_end)
                                part <= P_EVAL;

                            P_EVAL: begin
                                gain <= gain_s[14] ? 16'd0 : 16'(gain_s);
                                if (spread_bad) begin
                                    // a disturbed count repeats the trim
                                    if (trims == 3'(TRIM_TRIES - 1))
                                        cal_failed();
                                    else begin
                                        trims <= trims + 3'd1;
                                        trim(code_trim);
                                    end
                                end else if (gain_s <= 0)
                                    cal_failed();
                                else if (cold && outside && (!retry ||
                                         code_trim == 11'd0 || code_trim == C_MAX))
                                    cal_failed();
                                else begin
                                    part      <= P_KP;
                                    div_start <= 1'b1;
                                end
                            end

                            P_KP: if (div_done) begin
                                kp_word   <= norm;
                                part      <= P_KI;
                                div_start <= 1'b1;
                            end

                            P_KI: if (div_done) begin
                                ki_word <= norm;
                                if (cold) begin
                                    part      <= P_SPAN;
                                    div_start <= 1'b1;
                                end else begin
                                    // retarget keeps SPAN
                                    kp_mant  <= kp_word[5:0];
                                    kp_shift <= kp_word[9:6];
                                    ki_mant  <= norm[5:0];
                                    ki_shift <= norm[9:6];
                                    cal_done(5'd31);
                                end
                            end

                            P_SPAN: if (div_done) begin
                                // search codes clamped at an end of C are not
                                // five steps apart and give no SPAN
                                part       <= P_FINE;
                                div_start  <= 1'b1;
                                span_valid <= (c_last == c_prev + C_NODE) || (c_prev == c_last + C_NODE);
                                span_over  <= (span_full > SPAN_MAX);
                                span       <= (span_full == 20'd0) ? 7'd1 :
                                              (span_full > SPAN_MAX) ? 7'(SPAN_MAX) : 7'(span_full);
                            end

                            P_FINE: if (div_done) begin
                                kp_mant    <= kp_word[5:0];
                                kp_shift   <= kp_word[9:6];
                                ki_mant    <= ki_word[5:0];
                                ki_shift   <= ki_word[9:6];
                                // a span over 31 codes is a fine range under one
                                // step of C
                                if (span_valid && span_over)
                                    cal_failed();
                                else
                                    cal_done(fine_start);
                            end

                            default: ;
                        endcase
                    end

                    // acquire until the lock detector is satisfied
                    S_ACQ: if (locked) state <= S_LOCK;

                    default: ;
                endcase
            end
        end
    end
endmodule
