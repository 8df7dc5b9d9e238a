// ======================================================================
// code_hold.sv  Bench stand-in for trim_sar holding a carried code
// ======================================================================

`timescale 1ns/1ns

// Same ports, in the same order, as trim_sar, so that the top level's
// co-simulation instance takes it unchanged. It holds CODE with the half
// cell on, as trim_sar does once done, and passes the bench phases but in
// power-down, which trim_sar's own sequence orders.
module code_hold #(
    parameter logic [5:0] CODE = 6'd32
) (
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

    logic sleep_early;
    logic sleep_late;

    assign code   = CODE;
    assign half   = 1'b1;
    assign done   = 1'b1;
    assign strobe = 1'b0;

    assign p1  = p1_in  && !sleep_early;
    assign p1e = p1e_in && !sleep_early;
    assign p1r = p1r_in && !sleep_early;
    assign p2  = p2_in  && !sleep_late;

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
