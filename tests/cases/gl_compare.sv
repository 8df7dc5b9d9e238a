// ======================================================================
// gl_compare.sv  Synthesised trim_sar against its RTL
// ======================================================================

`timescale 1ns/1ps

module gl_compare;

    // ------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------

    localparam int SEARCHES    = 6;
    localparam int SEARCH_MAX  = 140;
    localparam int SHOWN       = 10;

    integer seed  = 1;
    integer start = 1;

    // ------------------------------------------------------------------
    // Designs
    // ------------------------------------------------------------------

    logic clk    = 1'b0;
    logic rst_n  = 1'b0;
    logic cmp    = 1'b0;
    logic p1_in  = 1'b0;
    logic p1e_in = 1'b0;
    logic p1r_in = 1'b0;
    logic p2_in  = 1'b0;
    logic pd     = 1'b0;

    wire [5:0] code_rtl, code_gl;
    wire       half_rtl, p1_rtl, p1e_rtl, p1r_rtl, p2_rtl, strobe_rtl, done_rtl, lpd_rtl, retain_rtl;
    wire       half_gl,  p1_gl,  p1e_gl,  p1r_gl,  p2_gl,  strobe_gl,  done_gl,  lpd_gl,  retain_gl;

    trim_sar rtl (
        .clk(clk), .rst_n(rst_n), .cmp(cmp),
        .p1_in(p1_in), .p1e_in(p1e_in), .p1r_in(p1r_in), .p2_in(p2_in), .pd(pd),
        .code(code_rtl), .half(half_rtl), .p1(p1_rtl), .p1e(p1e_rtl),
        .p1r(p1r_rtl), .p2(p2_rtl), .strobe(strobe_rtl), .done(done_rtl),
        .lpd(lpd_rtl),
        .retain(retain_rtl)
    );

    trim_sar_gl gl (
        .clk(clk), .rst_n(rst_n), .cmp(cmp),
        .p1_in(p1_in), .p1e_in(p1e_in), .p1r_in(p1r_in), .p2_in(p2_in), .pd(pd),
        .code(code_gl), .half(half_gl), .p1(p1_gl), .p1e(p1e_gl),
        .p1r(p1r_gl), .p2(p2_gl), .strobe(strobe_gl), .done(done_gl),
        .lpd(lpd_gl),
        .retain(retain_gl)
    );

    wire [14:0] out_rtl = {code_rtl, half_rtl, p1_rtl, p1e_rtl, p1r_rtl,
                           p2_rtl, strobe_rtl, done_rtl, lpd_rtl, retain_rtl};
    wire [14:0] out_gl  = {code_gl, half_gl, p1_gl, p1e_gl, p1r_gl,
                           p2_gl, strobe_gl, done_gl, lpd_gl, retain_gl};

    // ------------------------------------------------------------------
    // Comparison
    // ------------------------------------------------------------------

    int checks     = 0;
    int mismatches = 0;
    int unknowns   = 0;

    task automatic compare(input string at);
        checks++;
        if (out_gl !== out_rtl) begin
            mismatches++;
            if (mismatches <= SHOWN)
                $display("mismatch at %0t ns (%s): rtl %b gl %b", $time, at,
                         out_rtl, out_gl);
        end
        if ($isunknown(out_gl)) begin
            unknowns++;
            if (unknowns <= SHOWN)
                $display("unknown at %0t ns (%s): gl %b", $time, at, out_gl);
        end
    endtask

    // ------------------------------------------------------------------
    // Clock and bench phases
    // ------------------------------------------------------------------

    // Timing of benches/phases.inc, counted from the rising clk edge. The
    // outputs are compared 1 ns either side of each clk edge.
    task automatic cycle();
        clk = 1'b1; p1r_in = 1'b1; p1e_in = 1'b1; p1_in = 1'b1;
        #1   compare("after rise");
        #149 p1r_in = 1'b0;
        #60  p1e_in = 1'b0;
        #10  p1_in  = 1'b0;
        #20  p2_in  = 1'b1;
        #9   compare("before fall");
        #1   clk = 1'b0;
        #1   compare("after fall");
        #239 p2_in  = 1'b0;
        #9   compare("before rise");
        #1;
    endtask

    initial forever cycle();

    // ------------------------------------------------------------------
    // Comparator and reset
    // ------------------------------------------------------------------

    // cmp moves once a cycle, well clear of the rising edge that samples it
    always @(posedge clk) begin
        #(5 + {$random(seed)} % 230);
        cmp = $random(seed);
    end

    // A delay from the rising edge into either half of the cycle, kept
    // 20 ns from both clk edges to meet recovery and to stay off the
    // comparison points, where the two designs settle in different orders
    function automatic int mid_cycle();
        return 20 + {$random(seed)} % 210 + 250 * ({$random(seed)} % 2);
    endfunction

    // pd toggles at a random point after one to eight rising edges, so it
    // is high at about half of the releases, searches, done edges and
    // resets. Time in power-down and resets during it are counted.
    int powered_down = 0;
    int pd_resets    = 0;

    initial begin
        @(posedge clk);
        forever begin
            repeat (1 + {$random(seed)} % 8) @(posedge clk);
            #(mid_cycle());
            pd = !pd;
        end
    end

    always @(posedge clk)
        if (lpd_rtl === 1'b1)
            powered_down++;

    // done_q still holds its old value when the negedge is seen
    always @(negedge rst_n)
        if (pd === 1'b1 && rtl.done_q === 1'b1)
            pd_resets++;

    // rst_n falls at a random point and rises after one to four rising edges
    task automatic reset();
        @(posedge clk);
        #(mid_cycle());
        rst_n = 1'b0;
        repeat (1 + {$random(seed)} % 4) @(posedge clk);
        #(mid_cycle());
        rst_n = 1'b1;
    endtask

    // ------------------------------------------------------------------
    // Searches
    // ------------------------------------------------------------------

    int searches = 0;

    initial begin
        void'($value$plusargs("seed=%d", seed));
        start = seed;

        // The first release follows a reset that was low from time 0
        repeat (2) @(posedge clk);
        #(mid_cycle());
        rst_n = 1'b1;

        for (int search = 0; search < SEARCHES; search++) begin
            fork : wait_done
                begin
                    wait (done_rtl === 1'b1);
                    searches++;
                    $display("search %0d: code %b", search, code_rtl);
                end
                begin
                    repeat (SEARCH_MAX) @(posedge clk);
                    $display("search %0d: no done after %0d cycles", search,
                             SEARCH_MAX);
                end
            join_any
            disable wait_done;

            repeat ({$random(seed)} % 6) @(posedge clk);

            // One search is cut short by a reset part-way through
            if (search == 2) begin
                reset();
                repeat (20 + {$random(seed)} % 60) @(posedge clk);
            end
            reset();
        end

        repeat (4) @(posedge clk);
        $display("gl_compare: seed %0d, %0d searches, %0d checks, %0d mismatches, %0d unknown",
                 start, searches, checks, mismatches, unknowns);
        $display("gl_compare: %0d cycles with lpd high, %0d resets during lpd",
                 powered_down, pd_resets);
        if (mismatches == 0 && unknowns == 0 && searches == SEARCHES)
            $display("gl_compare: PASS");
        else
            $display("gl_compare: FAIL");
        $finish;
    end

endmodule
