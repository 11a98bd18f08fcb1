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
    input  wire         ring_remote,
    input  wire         remote_on,
    input  wire  [17:0] trim_slope_remote,
    input  wire  [15:0] trim_offset_remote,
    output wire  [12:0] count,
    output wire  [11:0] temp,
    output wire         eoc,
    output wire         shdn,
    output wire         fault,
    output wire         gate,
    output wire         run_local,
    output wire         run_remote,
    output wire         channel,
    output wire         gate_remote
);

    // gate and gate_remote are bench probes on the sequencer's windows of
    // the two rings, so a testbench can time each window exactly from the
    // waveform. They are no ports of the IP.

    riotherm_logic logic_core (
        .clk                (clk),
        .rst_n              (rst_n),
        .ring               (ring),
        .ring_remote        (ring_remote),
        .remote_on          (remote_on),
        .window_long        (window_long),
        .trim_slope         (trim_slope),
        .trim_offset        (trim_offset),
        .trim_slope_remote  (trim_slope_remote),
        .trim_offset_remote (trim_offset_remote),
        .trip               (trip),
        .\release           (\release ),
        .count              (count),
        .temp               (temp),
        .eoc                (eoc),
        .shdn               (shdn),
        .fault              (fault),
        .run_local          (run_local),
        .run_remote         (run_remote),
        .channel            (channel)
    );

    assign gate        = logic_core.gate;
    assign gate_remote = logic_core.gate_remote;

endmodule
