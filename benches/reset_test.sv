// ======================================================================
// reset_test.sv  Unknown outputs of trim_sar after reset
// ======================================================================

`timescale 1ns/1ns

module reset_test;

    localparam int CYCLES = 300;

    logic       clk, rst_n, cmp;
    logic       p1_in, p1e_in, p1r_in, p2_in, pd;
    logic [5:0] code;
    logic       half, p1, p1e, p1r, p2, strobe, done, lpd, retain;
    int         unknown;

    trim_sar dut (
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

    // ------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------

    // 2 MHz, first rising edge at 250 ns
    initial begin
        clk = 1'b0;
        forever #250 clk = ~clk;
    end

    // The registers keep their unknown start until the reset, which is
    // held across two rising edges and released 100 ns after the second.
    initial begin
        cmp    = 1'b1;
        p1_in  = 1'b1;
        p1e_in = 1'b1;
        p1r_in = 1'b0;
        p2_in  = 1'b0;
        pd     = 1'b1;
        rst_n  = 1'b1;

        repeat (2) @(posedge clk);
        #100 rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #100 rst_n = 1'b1;
    end

    // pd is high from the start, through reset and the search, and is
    // then toggled once done has risen. Its edges fall mid-cycle.
    initial begin
        wait (done === 1'b1);
        repeat (20) @(posedge clk);
        #200 pd = 1'b0;
        repeat (20) @(posedge clk);
        #200 pd = 1'b1;
        repeat (20) @(posedge clk);
        #200 pd = 1'b0;
    end

    // ------------------------------------------------------------------
    // Count
    // ------------------------------------------------------------------

    // Outputs are read 1 ns after each edge, once the flops have settled
    initial begin
        logic [14:0] outputs;

        unknown = 0;
        @(negedge rst_n);
        @(posedge clk);
        repeat (2 * CYCLES) begin
            @(clk);
            #1;
            outputs = {code, half, p1, p1e, p1r, p2, strobe, done, lpd, retain};
            foreach (outputs[i])
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                    unknown++;
        end

        $display("reset_unknown = %0d", unknown);
        $finish;
    end

endmodule
