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
    localparam realtime    PERIOD        = 500.0;    // ns
    localparam realtime    RELEASE_LEAD  = 100.0;    // ns, release to next edge
    localparam realtime    DONE_DELAY    = RELEASE_LEAD + SEARCH_CYCLES * PERIOD;
    localparam realtime    DONE_LIMIT    = 56000.0;  // ns from release

    // Edges are planted 0.2 LSB (100 uV) inside the code. Over the 15.5
    // cycles from p1r low to the strobe the OTA integrates with a gain of
    // about 650 (3162 open loop, 15 MHz), so the -12 mV latch threshold, as
    // large as the latch runs at tt give, moves a decision by only 18 uV.
    localparam real        MARGIN        = 0.2 * LSB;

    // pd pulses in a search, their period 4.2 cycles so that the edges
    // walk through the clock phase. The last one ends 4.2 us before done.
    localparam int         PULSES        = 24;
    localparam realtime    PULSE_START   = 333.0;    // ns from release
    localparam realtime    PULSE_PERIOD  = 2100.0;   // ns

    // Windows and sampled outputs
    localparam int RESET = 0, SEARCH = 1, HELD = 2;
    localparam int CODE = 0, HALF = 1, DONE = 2, LPD = 3, RETAIN = 4, STROBE = 5,
                   P1 = 6, P1E = 7, P1R = 8, P2 = 9;

    string window_names [3] = '{"reset", "search", "held"};
    string signal_names [10] = '{"code", "half", "done", "lpd", "retain", "strobe",
                                 "p1", "p1e", "p1r", "p2"};
    int    search_signals [7] = '{HALF, DONE, LPD, RETAIN, P1, P1E, P2};

    // Widths of the bench phases, which pass whole or not at all once done
    realtime phase_widths [4] = '{220.0, 210.0, 150.0, 250.0};  // p1, p1e, p1r, p2

    // pd in a search: none, high from reset, pulsed in the search, raised
    // after done, already high with lpd when the reset comes, or pulsed
    // once done between two falling clk edges, which no edge sees
    typedef enum int {PD_NONE, PD_RELEASE, PD_PULSES, PD_AFTER, PD_RESET, PD_GLITCH} pd_plan_t;

    realtime pulse_high [4] = '{3.0, 230.0, 730.0, 1210.0};  // ns

    string plan_names [6] = '{"", ", pd from reset", ", pd pulsed", ", pd after done",
                              ", reset in pd", ", pd between clk edges"};

    // ------------------------------------------------------------------
    // Bench clock and phases
    // ------------------------------------------------------------------

    logic clk, p1_in, p1e_in, p1r_in, p2_in;
    logic rst_n = 1'b0;
    logic pd    = 1'b0;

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
    logic       half, p1, p1e, p1r, p2, strobe, done, lpd, retain;

    trim_sar search (
        .clk    (clk),
        .rst_n  (rst_n),
        .cmp    (cmp),
        .p1_in  (p1_in),
        .p1e_in (p1e_in),
        .p1r_in (p1r_in),
        .p2_in  (p2_in),
        .pd     (pd),
        .code   (code),
        .half   (half),
        .p1     (p1),
        .p1e    (p1e),
        .p1r    (p1r),
        .p2     (p2),
        .strobe (strobe),
        .done   (done),
        .lpd    (lpd),
        .retain (retain)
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
        .pd     (lpd),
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
    int          wrong [3][10];
    string       first_wrong [3][10];
    logic [17:0] p1r_early [BITS];
    logic [17:0] p1r_late  [BITS];
    int          strobe_count [BITS];
    int          strobe_cycle [BITS];
    int          stray_strobes [3];
    int          done_rises;
    int          powered_down_rises;
    int          runts;
    string       first_runt;
    realtime     rise_at [4];
    realtime     done_at;
    realtime     lpd_at;
    realtime     retain_at;

    // pd and done at mid-cycle, this cycle in bit 0, and what they imply at
    // each sample: whether the cycle's phases pass, lpd and retain
    logic [3:0]  middle;
    logic        gate;
    logic        lpd_expected;
    logic        retain_expected;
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
        done_rises         = 0;
        powered_down_rises = 0;
        runts              = 0;
        first_runt         = "";
        done_at            = -1.0;
        lpd_at             = -1.0;
        retain_at          = -1.0;
        middle             = '0;
        gate               = 1'b0;
        lpd_expected       = 1'b0;
        retain_expected    = 1'b0;
        cycle              = -1;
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

    always @(posedge lpd)
        if (lpd_at < 0.0)
            lpd_at = $realtime;

    always @(posedge retain)
        if (retain_at < 0.0)
            retain_at = $realtime;

    // Any rise of a phase or strobe in power-down, down to zero width
    always @(posedge p1 or posedge p1e or posedge p1r or posedge p2 or posedge strobe)
        if (lpd === 1'b1)
            powered_down_rises++;

    // Once done, every phase pulse is as wide as the bench's
    task automatic pulse_width(input int phase, input bit level);
        if (level)
            rise_at[phase] = $realtime;
        else if (window == HELD && rise_at[phase] >= 0.0
                 && $realtime - rise_at[phase] < phase_widths[phase] - 0.5) begin
            if (runts == 0)
                first_runt = $sformatf("%s %0.1f ns wide at %0.1f ns",
                                       signal_names[P1 + phase],
                                       $realtime - rise_at[phase], $realtime);
            runts++;
        end
    endtask

    always @(p1)  pulse_width(0, p1);
    always @(p1e) pulse_width(1, p1e);
    always @(p1r) pulse_width(2, p1r);
    always @(p2)  pulse_width(3, p2);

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
            RESET: begin
                compare(CODE,   code,   MID_CODE);
                compare(HALF,   half,   1'b0);
                compare(DONE,   done,   1'b0);
                compare(LPD,    lpd,    1'b0);
                compare(RETAIN, retain, 1'b0);
                compare(STROBE, strobe, 1'b0);
                compare(P1,     p1,     p1_in);
                compare(P1E,    p1e,    p1e_in);
                compare(P1R,    p1r,    p1r_in);
                compare(P2,     p2,     p2_in);
            end
            HELD: begin
                compare(CODE,   code,   final_code);
                compare(HALF,   half,   1'b1);
                compare(DONE,   done,   1'b1);
                compare(LPD,    lpd,    lpd_expected);
                compare(RETAIN, retain, retain_expected);
                compare(STROBE, strobe, 1'b0);
                compare(P1,     p1,     p1_in  && !gate);
                compare(P1E,    p1e,    p1e_in && !gate);
                compare(P1R,    p1r,    p1r_in && !gate);
                compare(P2,     p2,     p2_in  && !gate);
            end
            SEARCH: begin
                compare(HALF, half, 1'b0);
                compare(DONE, done, 1'b0);
                compare(LPD,  lpd,  1'b0);
                compare(RETAIN, retain, 1'b0);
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
    // pd plans
    // ------------------------------------------------------------------

    // Level pd takes 200 ns into held cycle h, or -1 to leave it. After
    // PD_AFTER pd stays high, so that PD_RESET follows it with lpd high.
    function automatic int held_pd(input pd_plan_t plan, input int h);
        case (plan)
            PD_RELEASE, PD_RESET: return (h == 4) ? 0 : -1;
            PD_AFTER:             return (h == 1 || h == 6) ? 1 : (h == 4) ? 0 : -1;
            default:              return -1;
        endcase
    endfunction

    task automatic pulse_pd();
        #(PULSE_START);
        for (int k = 0; k < PULSES; k++) begin
            pd = 1'b1;
            #(pulse_high[k % 4]) pd = 1'b0;
            #(PULSE_PERIOD - pulse_high[k % 4]);
        end
    endtask

    // ------------------------------------------------------------------
    // One search
    // ------------------------------------------------------------------

    // Starts and returns about 100 ns before a rising clk edge
    task automatic run_search(input int target, input real offset, input string place,
                              input pd_plan_t plan = PD_NONE);
        name = $sformatf("code %0d, %s%s (offset %.4f mV)", target, place,
                         plan_names[plan], offset * 1e3);
        clear();

        // Reset, in PD_RESET with pd and lpd high
        if (plan == PD_RESET)
            check(pd === 1'b1 && lpd === 1'b1 && done === 1'b1,
                  $sformatf("before the reset pd %b, lpd %b, done %b, expected all high",
                            pd, lpd, done));
        window      = RESET;
        rst_n       = 1'b0;
        hold.offset = offset;
        #1.0;
        check(lpd === 1'b0 && retain === 1'b0 && done === 1'b0,
              $sformatf("1 ns into the reset lpd %b, retain %b, done %b, expected all low",
                        lpd, retain, done));
        for (int r = 0; r < RESET_CYCLES; r++) begin
            sample_cycle();
            if (plan == PD_RELEASE && r == 0)
                #50.0 pd = 1'b1;
        end
        for (int signal = CODE; signal <= P2; signal++)
            judge(signal);
        judge_strobes();

        // Search, released clear of the next edge
        #(RELEASE_LEAD);
        window      = SEARCH;
        rst_n       = 1'b1;
        released_at = $realtime;
        if (plan == PD_PULSES)
            fork
                pulse_pd();
            join_none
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

        // Held code, pd moved between the two samples of a cycle. pd counts
        // at the falling clk edge: the next cycle's phases stop, lpd rises
        // at the rising edge after, falls at the falling edge after pd
        // falls, and retain spans three more rising edges.
        foreach (rise_at[i])
            rise_at[i] = -1.0;
        for (int h = 0; h < HELD_CYCLES; h++) begin
            @(posedge clk);
            if (h == 0) begin
                window = HELD;
                cycle  = SEARCH_CYCLES;
                #100.0 final_code = code;
            end else
                #100.0;
            gate            = middle[0];
            lpd_expected    = middle[0];
            retain_expected = (pd && done) || (|middle[2:0]);
            sample(1'b0);
            if (held_pd(plan, h) >= 0)
                #100.0 pd = held_pd(plan, h);
            else
                #100.0;
            middle          = {middle[2:0], pd && done};
            lpd_expected    = middle[0] && middle[1];
            retain_expected = |middle;
            if (plan == PD_GLITCH && h == 2)
                fork
                    begin
                        #5.0  pd = 1'b1;
                        #40.0 pd = 1'b0;
                    end
                join_none
            #100.0 sample(1'b1);
        end
        check(final_code === target,
              $sformatf("final code %0d, expected %0d", final_code, target));
        for (int signal = CODE; signal <= P2; signal++)
            judge(signal);
        judge_strobes();
        check(powered_down_rises == 0,
              $sformatf("a phase or strobe rose %0d times in power-down", powered_down_rises));
        check(runts == 0,
              $sformatf("%0d phase pulses cut short once done, first %s", runts, first_runt));

        // Done and lpd
        check(done_rises == 1,
              $sformatf("done rose %0d times, expected once", done_rises));
        check(done_at >= 0.0 && done_at - released_at <= DONE_LIMIT,
              $sformatf("done rose %0.1f ns after release (-1 if never), limit %0.1f ns",
                        done_at < 0.0 ? -1.0 : done_at - released_at, DONE_LIMIT));
        check(done_at >= 0.0 && done_at - released_at == DONE_DELAY,
              $sformatf("done rose %0.1f ns after release (-1 if never), expected %0.1f ns",
                        done_at < 0.0 ? -1.0 : done_at - released_at, DONE_DELAY));
        case (plan)
            PD_RELEASE, PD_RESET: begin
                check(lpd_at == done_at + PERIOD,
                      $sformatf("lpd rose at %0.1f ns (-1 if never), expected a cycle after done at %0.1f ns",
                                lpd_at, done_at));
                check(retain_at == done_at,
                      $sformatf("retain rose at %0.1f ns (-1 if never), expected with done at %0.1f ns",
                                retain_at, done_at));
            end
            PD_AFTER: begin
                check(lpd_at > done_at,
                      $sformatf("lpd rose at %0.1f ns (-1 if never), expected after done at %0.1f ns",
                                lpd_at, done_at));
                check(retain_at > done_at && retain_at < lpd_at,
                      $sformatf("retain rose at %0.1f ns (-1 if never), expected after done and before lpd at %0.1f ns",
                                retain_at, lpd_at));
            end
            PD_GLITCH: begin
                check(lpd_at < 0.0,
                      $sformatf("lpd rose at %0.1f ns, expected never", lpd_at));
                check(retain_at > done_at,
                      $sformatf("retain rose at %0.1f ns (-1 if never), expected with the pulse",
                                retain_at));
            end
            default: begin
                check(lpd_at < 0.0,
                      $sformatf("lpd rose at %0.1f ns, expected never", lpd_at));
                check(retain_at < 0.0,
                      $sformatf("retain rose at %0.1f ns, expected never", retain_at));
            end
        endcase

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

        // Power-down, every code at its centre
        for (int target = 0; target < 64; target++) begin
            run_search(target, (31.5 - target) * LSB, "centre", PD_RELEASE);
            run_search(target, (31.5 - target) * LSB, "centre", PD_PULSES);
            run_search(target, (31.5 - target) * LSB, "centre", PD_AFTER);
            run_search(target, (31.5 - target) * LSB, "centre", PD_RESET);
            run_search(target, (31.5 - target) * LSB, "centre", PD_GLITCH);
        end

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
