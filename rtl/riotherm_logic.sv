// =============================================================================
// riotherm_logic.sv    Riotherm conversion logic, top level
// =============================================================================

`timescale 1ns / 1ps

module riotherm_logic (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               ring,
    input  logic               ring_remote,
    input  logic               remote_on,
    input  logic               window_long,
    input  logic signed [17:0] trim_slope,
    input  logic signed [15:0] trim_offset,
    input  logic signed [17:0] trim_slope_remote,
    input  logic signed [15:0] trim_offset_remote,
    input  logic signed  [8:0] trip,
    input  logic signed  [8:0] \release ,
    output logic        [12:0] count,
    output logic signed [11:0] temp,
    output logic               eoc,
    output logic               shdn,
    output logic               fault,
    output logic               run_local,
    output logic               run_remote,
    output logic               channel
);

    logic        clock_reset_n;
    logic        remote_mode;
    logic        gate;
    logic        gate_remote;
    logic        counter_clear;
    logic        acknowledge;
    logic        acknowledge_remote;
    logic [12:0] ring_count;
    logic [12:0] ring_count_remote;
    logic        alarm;
    logic        alarm_remote;
    logic        alarm_taken;
    logic        alarm_taken_remote;
    logic        shutdown;
    logic        shutdown_remote;
    logic        conversion_fault;
    logic        conversion_fault_remote;
    logic        remote_shdn;
    logic        remote_fault;

    // ---------------------------------------------------------------------
    // Reset synchroniser
    // ---------------------------------------------------------------------

    synchroniser clock_reset (
        .clock   (clk),
        .clear_n (rst_n),
        .data    (1'b1),
        .synced  (clock_reset_n)
    );

    // ---------------------------------------------------------------------
    // Ring domains
    // ---------------------------------------------------------------------

    ring_channel local_channel (
        .ring        (ring),
        .rst_n       (rst_n),
        .clear       (counter_clear),
        .gate        (gate),
        .taken       (alarm_taken),
        .acknowledge (acknowledge),
        .count       (ring_count),
        .alarm       (alarm)
    );

    ring_channel remote_channel (
        .ring        (ring_remote),
        .rst_n       (rst_n),
        .clear       (counter_clear),
        .gate        (gate_remote),
        .taken       (alarm_taken_remote),
        .acknowledge (acknowledge_remote),
        .count       (ring_count_remote),
        .alarm       (alarm_remote)
    );

    // ---------------------------------------------------------------------
    // Clock domain
    // ---------------------------------------------------------------------

    conversion_sequencer sequencer (
        .clk                (clk),
        .reset_n            (clock_reset_n),
        .remote_on          (remote_on),
        .acknowledge_local  (acknowledge),
        .acknowledge_remote (acknowledge_remote),
        .alarm_local        (alarm),
        .alarm_remote       (alarm_remote),
        .ring_count_local   (ring_count),
        .ring_count_remote  (ring_count_remote),
        .window_long        (window_long),
        .trim_slope         (trim_slope),
        .trim_offset        (trim_offset),
        .trim_slope_remote  (trim_slope_remote),
        .trim_offset_remote (trim_offset_remote),
        .trip               (trip),
        .\release           (\release ),
        .remote_mode        (remote_mode),
        .run_remote         (run_remote),
        .gate_local         (gate),
        .gate_remote        (gate_remote),
        .counter_clear      (counter_clear),
        .alarm_taken_local  (alarm_taken),
        .alarm_taken_remote (alarm_taken_remote),
        .count              (count),
        .temp               (temp),
        .eoc                (eoc),
        .channel            (channel),
        .shutdown_local     (shutdown),
        .shutdown_remote    (shutdown_remote),
        .fault_local        (conversion_fault),
        .fault_remote       (conversion_fault_remote)
    );

    // Outputs
    // The watchdog alarms reach shdn and fault without passing a clk flop,
    // so a stopped clk cannot hold them low. The remote channel's stored
    // state would never clear with remote_on low, so it is masked then.
    assign remote_shdn  = remote_mode & (shutdown_remote | alarm_remote);
    assign remote_fault = remote_mode & (conversion_fault_remote | alarm_remote);

    assign shdn       = shutdown | alarm | remote_shdn;
    assign fault      = conversion_fault | alarm | remote_fault;
    assign run_local  = !run_remote;

endmodule
