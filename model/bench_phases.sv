// ======================================================================
// bench_phases.sv  Bench clock and sampling phases, 2 MHz
// ======================================================================

`timescale 1ns/1ps

// The edges of benches/phases.inc, without its inverter delays
module bench_phases (
    output logic clk,
    output logic p1,
    output logic p1e,
    output logic p1r,
    output logic p2
);

    initial {clk, p1, p1e, p1r, p2} = '0;

    always begin
        #1.0;
        clk = 1'b1; p1r = 1'b1; p1e = 1'b1; p1 = 1'b1;
        #150.0 p1r = 1'b0;
        #60.0  p1e = 1'b0;
        #10.0  p1  = 1'b0;
        #20.0  p2  = 1'b1;
        #10.0  clk = 1'b0;
        #240.0 p2  = 1'b0;
        #9.0;
    end

endmodule
