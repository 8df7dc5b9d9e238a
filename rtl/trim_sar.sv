// ======================================================================
// trim_sar.sv  Offset trim search and phase override
// ======================================================================

`timescale 1ns/1ns

module trim_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic       p1_in,
    input  logic       p1e_in,
    input  logic       p1r_in,
    input  logic       p2_in,
    input  logic       pd,
    output logic [5:0] code,
    output logic       half,
    output logic       p1,
    output logic       p1e,
    output logic       p1r,
    output logic       p2,
    output logic       strobe,
    output logic       done,
    output logic       lpd,
    output logic       retain
);

    // ------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------

    localparam logic [4:0] LAST_CYCLE  = 5'd17;
    localparam logic [4:0] RESET_CYCLE = 5'd1;
    localparam logic [5:0] MID_CODE    = 6'b100000;

    // ------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------

    logic       started;
    logic [4:0] cycle;
    logic [5:0] trial_bit;
    logic [5:0] code_q;
    logic       done_q;
    logic       reset_phase;
    logic       decide_cycle;
    logic       strobe_late;

    logic       busy;
    logic       busy_next;
    logic [4:0] cycle_next;
    logic       bit_end;
    logic       run;
    logic       sleep_early;
    logic       sleep_late;

    // ------------------------------------------------------------------
    // Next state
    // ------------------------------------------------------------------

    assign busy      = started && !done_q;
    assign bit_end   = busy && (cycle == LAST_CYCLE);
    assign busy_next = busy ? !(bit_end && trial_bit[0]) : !done_q;

    always_comb begin
        if (!busy || bit_end)
            cycle_next = '0;
        else
            cycle_next = cycle + 5'd1;
    end

    // ------------------------------------------------------------------
    // Search registers
    // ------------------------------------------------------------------

    // Calibration starts at the first rising clk edge with rst_n high, so
    // rst_n must be released clear of that edge to meet recovery. rst_n
    // must also stay low across at least one rising clk edge (see Outputs).
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            started      <= 1'b0;
            cycle        <= '0;
            trial_bit    <= MID_CODE;
            code_q       <= MID_CODE;
            done_q       <= 1'b0;
            reset_phase  <= 1'b1;
            decide_cycle <= 1'b0;
        end else begin
            started      <= 1'b1;
            cycle        <= cycle_next;
            decide_cycle <= busy_next && (cycle_next == LAST_CYCLE);

            // reset_phase holds its value outside the search, high at the
            // first edge of calibration and low at the last, so that each
            // of these edges changes only one term of a phase output.
            if (busy_next)
                reset_phase <= (cycle_next <= RESET_CYCLE);

            if (bit_end) begin
                code_q    <= (code_q & ~trial_bit) | (cmp ? trial_bit : '0)
                             | (trial_bit >> 1);
                trial_bit <= trial_bit >> 1;
                if (trial_bit[0])
                    done_q <= 1'b1;
            end
        end
    end

    // ------------------------------------------------------------------
    // Latch strobe
    // ------------------------------------------------------------------

    // strobe_late follows decide_cycle half a cycle later. Only one of the
    // two flops changes at any clk edge, so their AND is free of glitches.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            strobe_late <= 1'b0;
        else
            strobe_late <= decide_cycle;
    end

    // ------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------

    // rst_n also gates the outputs directly. A co-simulation can start
    // with rst_n already low, and the asynchronous reset then sees no
    // edge, so the registers stay unknown until the first rising clk edge.
    assign code   = rst_n ? code_q : MID_CODE;
    assign done   = rst_n && done_q;
    assign half   = rst_n && done_q;
    assign strobe = rst_n && decide_cycle && strobe_late;

    // started changes only at the first edge of calibration and done_q
    // only at the last, so no edge moves both. The sleep flags change only
    // at edges where the phases that they gate are low. strobe needs no
    // gate, because decide_cycle stays low once done.
    assign run = rst_n && started;

    assign p1  = p1_in && (!run || (done && !sleep_early));
    assign p1e = (run && !done) || (p1e_in && !sleep_early);
    assign p1r = run ? ((!done && reset_phase) || (done && !sleep_early && p1r_in)) : p1r_in;
    assign p2  = p2_in && (!run || (done && !sleep_late));

    // ------------------------------------------------------------------
    // Power-down
    // ------------------------------------------------------------------

    pd_sequence power (
        .clk         (clk),
        .rst_n       (rst_n),
        .pd          (pd),
        .done        (done),
        .sleep_early (sleep_early),
        .sleep_late  (sleep_late),
        .lpd         (lpd),
        .retain      (retain)
    );

endmodule

// ======================================================================
// pd_sequence  Power-down and wake order of the analog macro
// ======================================================================

// pd counts only once done is high. Entering, retain opens vbpd's switch at
// once, sleep_early stops p1, p1e and p1r at the next falling clk edge,
// where all three are low, and sleep_late stops p2 at the rising edge
// after, where p2 is low; lpd then turns the analog blocks off. Waking,
// lpd falls with sleep_early, so the bias has half a period before the
// first sample, and retain closes vbpd's switch WAKE_CYCLES rising edges
// later, once the bias has settled again.
module pd_sequence #(
    parameter int WAKE_CYCLES = 3
) (
    input  logic clk,
    input  logic rst_n,
    input  logic pd,
    input  logic done,
    output logic sleep_early,
    output logic sleep_late,
    output logic lpd,
    output logic retain
);

    logic       early_q;
    logic       late_q;
    logic [1:0] wake_count;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            early_q <= 1'b0;
        else
            early_q <= pd && done;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            late_q     <= 1'b0;
            wake_count <= '0;
        end else begin
            late_q <= early_q;
            if (early_q)
                wake_count <= 2'(WAKE_CYCLES);
            else if (wake_count != '0)
                wake_count <= wake_count - 2'd1;
        end
    end

    assign sleep_early = rst_n && early_q;
    assign sleep_late  = rst_n && late_q;
    assign lpd         = rst_n && early_q && late_q;
    assign retain      = rst_n && ((pd && done) || early_q || late_q || wake_count != '0);

endmodule
