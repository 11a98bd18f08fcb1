// =============================================================================
// ring_channel.sv      Ring-domain counter and watchdog of one channel
// =============================================================================

`timescale 1ns / 1ps

module ring_channel (
    input  logic        ring,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        gate,
    input  logic        taken,
    output logic        acknowledge,
    output logic [12:0] count,
    output logic        alarm
);

    logic ring_reset_n;
    logic window_start;

    // Reset synchroniser
    synchroniser ring_reset (
        .clock   (ring),
        .clear_n (rst_n),
        .data    (1'b1),
        .synced  (ring_reset_n)
    );

    // Counter and acknowledge
    ring_counter counter (
        .ring         (ring),
        .reset_n      (ring_reset_n),
        .clear        (clear),
        .gate         (gate),
        .acknowledge  (acknowledge),
        .window_start (window_start),
        .count        (count)
    );

    // Watchdog
    clock_watchdog watchdog (
        .ring         (ring),
        .reset_n      (ring_reset_n),
        .window_start (window_start),
        .taken        (taken),
        .alarm        (alarm)
    );

endmodule
