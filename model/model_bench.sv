// ======================================================================
// model_bench.sv  Power-up trim and holds on the real-number model
// ======================================================================

`timescale 1ns/1ps

// +params=FILE names the parameter file. Without +code=N the bench runs as
// convert does: untrimmed holds, reset release at 8.1 us, the search, then
// holds of 0.8, 0.4 and 1.2 V, then 20 us of power-down and the holds of
// 0.8 V after it. With +code=N it holds code N, half cell on, at 0.8, 0.4
// and 1.2 V, as cal_hold does on the transistors.
module model_bench;

    // ------------------------------------------------------------------
    // Bench clock and phases
    // ------------------------------------------------------------------

    localparam realtime PERIOD = 500.0;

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
    // Search and hold
    // ------------------------------------------------------------------

    real        vin = 0.8;
    real        vcm = 0.55;
    real        vout;
    logic       cmp;
    logic [5:0] search_code;
    logic       search_half, p1, p1e, p1r, p2, strobe, done, lpd;
    logic       pd = 1'b0;

    logic [5:0] code;
    logic       half;
    logic       hold_p1e, hold_p1r, hold_p2;
    integer     forced;

    trim_sar search (
        .clk    (clk),
        .rst_n  (rst_n),
        .cmp    (cmp),
        .p1_in  (p1_in),
        .p1e_in (p1e_in),
        .p1r_in (p1r_in),
        .p2_in  (p2_in),
        .pd     (pd),
        .code   (search_code),
        .half   (search_half),
        .p1     (p1),
        .p1e    (p1e),
        .p1r    (p1r),
        .p2     (p2),
        .strobe (strobe),
        .done   (done),
        .lpd    (lpd),
        .retain ()
    );

    // a forced code bypasses the search, as code_hold does in ngspice
    assign code     = (forced >= 0) ? forced[5:0] : search_code;
    assign half     = (forced >= 0) ? 1'b1 : search_half;
    assign hold_p1e = (forced >= 0) ? p1e_in : p1e;
    assign hold_p1r = (forced >= 0) ? p1r_in : p1r;
    assign hold_p2  = (forced >= 0) ? p2_in : p2;

    decant_hold_model hold (
        .vin    (vin),
        .vcm    (vcm),
        .p1e    (hold_p1e),
        .p1r    (hold_p1r),
        .p2     (hold_p2),
        .strobe (strobe),
        .code   (code),
        .half   (half),
        .pd     (lpd),
        .vout   (vout),
        .cmp    (cmp)
    );

    // ------------------------------------------------------------------
    // Sequence and figures
    // ------------------------------------------------------------------

    string   path;
    realtime done_at = -1.0;
    real     untrimmed, held_mid, held_low, held_high;
    real     woken [12];
    realtime settled;

    always @(posedge done)
        if (done_at < 0.0)
            done_at = $realtime;

    initial begin
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "model_bench: no +params=FILE");
        if (!$value$plusargs("code=%d", forced))
            forced = -1;
        if (forced > 63)
            $fatal(1, "model_bench: code %0d is out of range", forced);
        hold.load(path);

        if (forced >= 0) begin
            #3000.0 vin = 0.4;
            #1000.0 vin = 1.2;
        end else begin
            #8100.0  rst_n = 1'b1;
            #55900.0 vin = 0.4;
            #2000.0  vin = 1.2;
            #2000.0  vin = 0.8;
        end
    end

    initial begin
        if (!$value$plusargs("code=%d", forced))
            forced = -1;
        if (forced >= 0) begin
            #2940.0 held_mid  = vout;
            #1000.0 held_low  = vout;
            #1000.0 held_high = vout;
            $display("code = %0d", code);
        end else begin
            #7940.0  untrimmed = vout;
            #56000.0 held_mid  = vout;
            #2000.0  held_low  = vout;
            #2000.0  held_high = vout;

            // power-down and the held values after pd falls at 88.2 us
            #260.0   pd = 1'b1;
            #20000.0 pd = 1'b0;
            #240.0;
            foreach (woken[k]) begin
                woken[k] = vout;
                #500.0;
            end
            settled = -1.0;
            foreach (woken[k])
                if (woken[k] - 0.8 > 1.5e-3 || woken[k] - 0.8 < -1.5e-3)
                    settled = -1.0;
                else if (settled < 0.0)
                    settled = 240.0 + k * PERIOD;
            if (done_at < 0.0)
                $fatal(1, "model_bench: the search never finished");
            if (settled < 0.0)
                $fatal(1, "model_bench: no settled hold after power-down");
            $display("untrimmed_mv = %.4f", (untrimmed - 0.8) * 1e3);
            $display("final_code = %0d", code);
            $display("cal_time_us = %.4f", (done_at - 8100.0) * 1e-3);
            $display("wake_time_us = %.4f", settled * 1e-3);
            $display("wake_error_mv = %.4f", (woken[11] - 0.8) * 1e3);
        end
        $display("held_error_mv = %.4f", (held_mid - 0.8) * 1e3);
        $display("low_error_mv = %.4f", (held_low - 0.4) * 1e3);
        $display("high_error_mv = %.4f", (held_high - 1.2) * 1e3);
        $finish;
    end

endmodule
