// ======================================================================
// reset_test.sv  Unknown outputs of trim_sar after reset
// ======================================================================

`timescale 1ns/1ns

module reset_test;

    localparam int CYCLES = 300;

    logic       clk, rst_n, cmp;
    logic       p1_in, p1e_in, p1r_in, p2_in;
    logic [5:0] code;
    logic       half, p1, p1e, p1r, p2, strobe, done;
    int         unknown;

    trim_sar dut (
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
        rst_n  = 1'b1;

        repeat (2) @(posedge clk);
        #100 rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #100 rst_n = 1'b1;
    end

    // ------------------------------------------------------------------
    // Count
    // ------------------------------------------------------------------

    // Outputs are read 1 ns after each edge, once the flops have settled
    initial begin
        logic [12:0] outputs;

        unknown = 0;
        @(negedge rst_n);
        @(posedge clk);
        repeat (2 * CYCLES) begin
            @(clk);
            #1;
            outputs = {code, half, p1, p1e, p1r, p2, strobe, done};
            foreach (outputs[i])
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                    unknown++;
        end

        $display("reset_unknown = %0d", unknown);
        $finish;
    end

endmodule
