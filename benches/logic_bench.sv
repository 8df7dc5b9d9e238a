// ======================================================================
// logic_bench.sv  Trim search on the model at every code
// ======================================================================

`timescale 1ns/1ps

module logic_bench;

    // ------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------

    localparam real        LSB           = 0.5e-3;   // V
    localparam real        LATCH         = -12.0e-3; // V
    localparam logic [5:0] MID_CODE      = 6'd32;
    localparam int         BITS          = 6;
    localparam int         BIT_CYCLES    = 18;
    localparam int         RESET_CYCLES  = 2;
    localparam int         SEARCH_CYCLES = BITS * BIT_CYCLES;
    localparam int         HELD_CYCLES   = 8;
    localparam realtime    DONE_LIMIT    = 56000.0;  // ns from release

    // Edges are planted 0.2 LSB (100 uV) inside the code. Over the 15.5
    // cycles from p1r low to the strobe the OTA integrates with a gain of
    // about 650 (3162 open loop, 15 MHz), so the -12 mV latch threshold, as
    // large as the latch runs at tt give, moves a decision by only 18 uV.
    localparam real        MARGIN        = 0.2 * LSB;

    // Windows and sampled outputs
    localparam int RESET = 0, SEARCH = 1, HELD = 2;
    localparam int CODE = 0, HALF = 1, DONE = 2, P1 = 3, P1E = 4, P1R = 5, P2 = 6;

    string window_names [3] = '{"reset", "search", "held"};
    string signal_names [7] = '{"code", "half", "done", "p1", "p1e", "p1r", "p2"};
    int    search_signals [5] = '{HALF, DONE, P1, P1E, P2};

    // ------------------------------------------------------------------
    // Bench clock and phases
    // ------------------------------------------------------------------

    logic clk, p1_in, p1e_in, p1r_in, p2_in;
    logic rst_n = 1'b0;

    bench_phases phases (
        .clk (clk),
        .p1  (p1_in),
        .p1e (p1e_in),
        .p1r (p1r_in),
        .p2  (p2_in)
    );

    // ------------------------------------------------------------------
    // Search and model
    // ------------------------------------------------------------------

    real        vout;
    logic       cmp;
    logic [5:0] code;
    logic       half, p1, p1e, p1r, p2, strobe, done;

    trim_sar search (
        .clk    (clk),
        .rst_n  (rst_n),
        .cmp    (cmp),
        .p1_in  (p1_in),
        .p1e_in (p1e_in),
        .p1r_in (p1r_in),
        .p2_in  (p2_in),
        .code   (code),
        .half   (half),
        .p1     (p1),
        .p1e    (p1e),
        .p1r    (p1r),
        .p2     (p2),
        .strobe (strobe),
        .done   (done)
    );

    decant_hold_model hold (
        .vin    (0.8),
        .vcm    (0.55),
        .p1e    (p1e),
        .p1r    (p1r),
        .p2     (p2),
        .strobe (strobe),
        .code   (code),
        .half   (half),
        .vout   (vout),
        .cmp    (cmp)
    );

    // ------------------------------------------------------------------
    // Tallies
    // ------------------------------------------------------------------

    int    failures = 0;
    int    checks   = 0;
    string name;

    int          window;
    int          cycle;
    int          wrong [3][7];
    string       first_wrong [3][7];
    logic [17:0] p1r_early [BITS];
    logic [17:0] p1r_late  [BITS];
    int          strobe_count [BITS];
    int          strobe_cycle [BITS];
    int          stray_strobes [3];
    int          done_rises;
    realtime     done_at;
    realtime     released_at;
    logic [5:0]  final_code;

    task automatic check(input bit pass, input string what);
        checks++;
        if (!pass) begin
            failures++;
            $display("miss: %s: %s", name, what);
        end
    endtask

    task automatic clear();
        for (int w = RESET; w <= HELD; w++)
            for (int signal = CODE; signal <= P2; signal++) begin
                wrong[w][signal] = 0;
                first_wrong[w][signal] = "";
            end
        for (int b = 0; b < BITS; b++) begin
            p1r_early[b]    = '0;
            p1r_late[b]     = '0;
            strobe_count[b] = 0;
            strobe_cycle[b] = -1;
        end
        foreach (stray_strobes[w])
            stray_strobes[w] = 0;
        done_rises = 0;
        done_at    = -1.0;
        cycle      = -1;
    endtask

    // ------------------------------------------------------------------
    // Monitors
    // ------------------------------------------------------------------

    always @(posedge strobe) begin
        if (window == SEARCH && cycle >= 0 && cycle < SEARCH_CYCLES) begin
            strobe_count[cycle / BIT_CYCLES]++;
            strobe_cycle[cycle / BIT_CYCLES] = cycle % BIT_CYCLES;
        end else
            stray_strobes[window]++;
    end

    always @(posedge done) begin
        done_rises++;
        if (done_at < 0.0)
            done_at = $realtime;
    end

    // ------------------------------------------------------------------
    // Sampling
    // ------------------------------------------------------------------

    task automatic compare(input int signal, input logic [5:0] seen, input logic [5:0] expected);
        if (seen !== expected) begin
            if (wrong[window][signal] == 0)
                first_wrong[window][signal] = $sformatf("%0d at %0.1f ns, expected %0d",
                                                        seen, $realtime, expected);
            wrong[window][signal]++;
        end
    endtask

    task automatic sample(input bit late);
        case (window)
            RESET, HELD: begin
                if (window == RESET) begin
                    compare(CODE, code, MID_CODE);
                    compare(HALF, half, 1'b0);
                    compare(DONE, done, 1'b0);
                end else begin
                    compare(CODE, code, final_code);
                    compare(HALF, half, 1'b1);
                    compare(DONE, done, 1'b1);
                end
                compare(P1,  p1,  p1_in);
                compare(P1E, p1e, p1e_in);
                compare(P1R, p1r, p1r_in);
                compare(P2,  p2,  p2_in);
            end
            SEARCH: begin
                compare(HALF, half, 1'b0);
                compare(DONE, done, 1'b0);
                compare(P1,   p1,   1'b0);
                compare(P1E,  p1e,  1'b1);
                compare(P2,   p2,   1'b0);
                if (late)
                    p1r_late[cycle / BIT_CYCLES][cycle % BIT_CYCLES] = p1r;
                else
                    p1r_early[cycle / BIT_CYCLES][cycle % BIT_CYCLES] = p1r;
            end
        endcase
    endtask

    // The bench phases are high at 100 ns into a cycle and low at 300 ns
    // (p2_in the other way), so each passed phase is seen at both levels.
    task automatic sample_cycle();
        @(posedge clk);
        #100.0 sample(1'b0);
        #200.0 sample(1'b1);
    endtask

    task automatic judge(input int signal);
        check(wrong[window][signal] == 0,
              $sformatf("%s wrong in %0d samples of the %s window, first %s",
                        signal_names[signal], wrong[window][signal],
                        window_names[window], first_wrong[window][signal]));
    endtask

    task automatic judge_strobes();
        check(stray_strobes[window] == 0,
              $sformatf("strobe rose %0d times outside the bits in the %s window",
                        stray_strobes[window], window_names[window]));
    endtask

    // ------------------------------------------------------------------
    // One search
    // ------------------------------------------------------------------

    // Starts and returns about 100 ns before a rising clk edge
    task automatic run_search(input int target, input real offset, input string place);
        name = $sformatf("code %0d, %s (offset %.4f mV)", target, place, offset * 1e3);
        clear();

        // Reset
        window      = RESET;
        rst_n       = 1'b0;
        hold.offset = offset;
        repeat (RESET_CYCLES)
            sample_cycle();
        for (int signal = CODE; signal <= P2; signal++)
            judge(signal);
        judge_strobes();

        // Search, released clear of the next edge
        #100.0;
        window      = SEARCH;
        rst_n       = 1'b1;
        released_at = $realtime;
        for (int n = 0; n < SEARCH_CYCLES; n++) begin
            @(posedge clk);
            cycle = n;
            #100.0 sample(1'b0);
            #200.0 sample(1'b1);
        end
        foreach (search_signals[i])
            judge(search_signals[i]);
        judge_strobes();
        for (int b = 0; b < BITS; b++) begin
            check(p1r_early[b] === 18'b11 && p1r_late[b] === 18'b11,
                  $sformatf("bit %0d p1r by cycle, cycle 0 rightmost, %b early, %b late, expected %b",
                            b, p1r_early[b], p1r_late[b], 18'b11));
            check(strobe_count[b] == 1 && strobe_cycle[b] == BIT_CYCLES - 1,
                  $sformatf("bit %0d strobe rose %0d times, last in cycle %0d, expected once in cycle %0d",
                            b, strobe_count[b], strobe_cycle[b], BIT_CYCLES - 1));
        end

        // Held code
        @(posedge clk);
        window     = HELD;
        cycle      = SEARCH_CYCLES;
        #100.0 final_code = code;
        sample(1'b0);
        #200.0 sample(1'b1);
        repeat (HELD_CYCLES - 1)
            sample_cycle();
        check(final_code === target,
              $sformatf("final code %0d, expected %0d", final_code, target));
        for (int signal = CODE; signal <= P2; signal++)
            judge(signal);
        judge_strobes();

        check(done_rises == 1,
              $sformatf("done rose %0d times, expected once", done_rises));
        check(done_at >= 0.0 && done_at - released_at <= DONE_LIMIT,
              $sformatf("done rose %0.1f ns after release (-1 if never), limit %0.1f ns",
                        done_at < 0.0 ? -1.0 : done_at - released_at, DONE_LIMIT));

        #100.0;
    endtask

    // ------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------

    // Ideal levels, with the signs that the transistors give
    initial begin
        for (int k = 0; k < 64; k++)
            hold.trim[k] = (32 - k) * LSB;
        hold.half_step = -LSB / 2.0;
        hold.latch     = LATCH;

        #400.0;
        for (int target = 0; target < 64; target++) begin
            run_search(target, (31.5 - target) * LSB,          "centre");
            run_search(target, (31.0 - target) * LSB + MARGIN, "lower edge");
            run_search(target, (32.0 - target) * LSB - MARGIN, "upper edge");
        end

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
