// =============================================================================
// riotherm_cosim.sv    Conversion logic wrapper for ngspice d_cosim
// =============================================================================

// The Icarus shim needs a timescale on its top module. It maps the ports to
// the d_cosim vectors in declaration order, each bus most significant bit
// first.

`timescale 1ns / 1ps

module riotherm_cosim (
    input  wire         clk,
    input  wire         rst_n,
    input  wire         ring,
    input  wire         window_long,
    input  wire  [17:0] trim_slope,
    input  wire  [15:0] trim_offset,
    input  wire   [8:0] trip,
    input  wire   [8:0] \release ,
    output wire  [12:0] count,
    output wire  [11:0] temp,
    output wire         eoc,
    output wire         shdn,
    output wire         fault,
    output wire         gate
);

    // gate is a bench probe on the sequencer's window, so a testbench can
    // time the window exactly from the waveform. It is no port of the IP.

    riotherm_logic logic_core (
        .clk         (clk),
        .rst_n       (rst_n),
        .ring        (ring),
        .window_long (window_long),
        .trim_slope  (trim_slope),
        .trim_offset (trim_offset),
        .trip        (trip),
        .\release    (\release ),
        .count       (count),
        .temp        (temp),
        .eoc         (eoc),
        .shdn        (shdn),
        .fault       (fault)
    );

    assign gate = logic_core.gate;

endmodule
