// =============================================================================
// conversion_sequencer.sv      Clock-domain conversion sequence and results
// =============================================================================

`timescale 1ns / 1ps

module conversion_sequencer (
    input  logic               clk,
    input  logic               reset_n,
    input  logic               remote_on,
    input  logic               acknowledge_local,
    input  logic               acknowledge_remote,
    input  logic               alarm_local,
    input  logic               alarm_remote,
    input  logic        [12:0] ring_count_local,
    input  logic        [12:0] ring_count_remote,
    input  logic               window_long,
    input  logic signed [17:0] trim_slope,
    input  logic signed [15:0] trim_offset,
    input  logic signed [17:0] trim_slope_remote,
    input  logic signed [15:0] trim_offset_remote,
    input  logic signed  [8:0] trip,
    input  logic signed  [8:0] \release ,
    output logic               remote_mode,
    output logic               run_remote,
    output logic               gate_local,
    output logic               gate_remote,
    output logic               counter_clear,
    output logic               alarm_taken_local,
    output logic               alarm_taken_remote,
    output logic        [12:0] count,
    output logic signed [11:0] temp,
    output logic               eoc,
    output logic               channel,
    output logic               shutdown_local,
    output logic               shutdown_remote,
    output logic               fault_local,
    output logic               fault_remote
);

    // ---------------------------------------------------------------------
    // Sequence
    // ---------------------------------------------------------------------

    typedef enum logic [2:0] {
        SETTLE,
        CLEAR,
        WINDOW,
        STOP,
        COMPUTE,
        EOC
    } state_t;

    localparam logic [8:0] SETTLE_LAST      = 9'd39;
    localparam logic [8:0] SHORT_LAST       = 9'd31;
    localparam logic [8:0] LONG_LAST        = 9'd255;
    localparam logic [8:0] ACKNOWLEDGE_LAST = 9'd5;
    localparam logic [8:0] STOP_LAST        = 9'd7;
    localparam logic [8:0] COMPUTE_LAST     = 9'd1;

    localparam logic [12:0] SHORT_RAW_MAX   = 13'd511;

    state_t      state;
    logic  [8:0] step;
    logic  [8:0] window_last;
    logic        window_mode;
    logic        window_remote;
    logic        stop_done;
    logic        local_synced;
    logic        remote_synced;
    logic        local_previous;
    logic        remote_previous;
    logic        acknowledge_synced;
    logic        acknowledge_edge;
    logic        acknowledge_rose;
    logic        acknowledge_fault;
    logic        alarm_local_synced;
    logic        alarm_remote_synced;
    logic        spoiled_local;
    logic        spoiled_remote;
    logic [12:0] raw_count;
    logic signed [17:0] slope;
    logic signed [15:0] offset;
    logic [12:0] scaled_count;
    logic        short_overflow;

    logic signed [11:0] temperature;
    logic               implausible;
    logic               at_trip;
    logic               below_release;
    logic               conversion_fault;

    // Crossings from the ring domains
    synchroniser acknowledge_synchroniser (
        .clock   (clk),
        .clear_n (reset_n),
        .data    (acknowledge_local),
        .synced  (local_synced)
    );

    synchroniser remote_acknowledge_synchroniser (
        .clock   (clk),
        .clear_n (reset_n),
        .data    (acknowledge_remote),
        .synced  (remote_synced)
    );

    synchroniser alarm_synchroniser (
        .clock   (clk),
        .clear_n (reset_n),
        .data    (alarm_local),
        .synced  (alarm_local_synced)
    );

    synchroniser remote_alarm_synchroniser (
        .clock   (clk),
        .clear_n (reset_n),
        .data    (alarm_remote),
        .synced  (alarm_remote_synced)
    );

    // Mode, sampled while reset is held
    always_ff @(posedge clk)
        if (!reset_n) remote_mode <= remote_on;

    // Channel of the window under way
    assign acknowledge_synced = window_remote ? remote_synced : local_synced;
    assign acknowledge_edge   = window_remote ? remote_synced && !remote_previous
                                              : local_synced && !local_previous;

    assign window_last = window_mode ? LONG_LAST : SHORT_LAST;
    assign stop_done   = state == STOP && (!acknowledge_synced || step == STOP_LAST);

    // State and step counter
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state <= SETTLE;
            step  <= '0;
        end else begin
            step <= step + 9'd1;
            case (state)
                SETTLE:
                    if (step == SETTLE_LAST) begin
                        state <= CLEAR;
                        step  <= '0;
                    end
                CLEAR: begin
                    state <= WINDOW;
                    step  <= '0;
                end
                WINDOW:
                    if (step == window_last) begin
                        state <= STOP;
                        step  <= '0;
                    end
                STOP:
                    if (stop_done) begin
                        state <= COMPUTE;
                        step  <= '0;
                    end
                COMPUTE:
                    if (step == COMPUTE_LAST) begin
                        state <= EOC;
                        step  <= '0;
                    end
                EOC: begin
                    state <= CLEAR;
                    step  <= '0;
                end
                default: begin
                    state <= SETTLE;
                    step  <= '0;
                end
            endcase
        end

    // Ring swap
    // Once STOP has taken the count, run passes to the other ring on one
    // edge. COMPUTE, EOC and CLEAR then give the new ring four clk cycles
    // before its gate rises.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)                      run_remote <= 1'b0;
        else if (remote_mode && stop_done) run_remote <= !run_remote;

    // Gates, counter clear and window mode
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            gate_local    <= 1'b0;
            gate_remote   <= 1'b0;
            window_remote <= 1'b0;
            counter_clear <= 1'b0;
            window_mode   <= 1'b0;
        end else begin
            counter_clear <= (state == SETTLE && step == SETTLE_LAST) ||
                             state == EOC;
            if (state == CLEAR) begin
                gate_local    <= !run_remote;
                gate_remote   <= run_remote;
                window_remote <= run_remote;
                window_mode   <= window_long;
            end else if (state == WINDOW && step == window_last) begin
                gate_local  <= 1'b0;
                gate_remote <= 1'b0;
            end
        end

    // ---------------------------------------------------------------------
    // Acknowledge checks
    // ---------------------------------------------------------------------
    // The acknowledge must rise early in WINDOW and fall in STOP of the same
    // conversion; a ring that stops between windows can then never hand back
    // an old count.

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            local_previous    <= 1'b0;
            remote_previous   <= 1'b0;
            acknowledge_rose  <= 1'b0;
            acknowledge_fault <= 1'b0;
            raw_count         <= '0;
        end else begin
            local_previous  <= local_synced;
            remote_previous <= remote_synced;

            // The acknowledge is in time when the first synchroniser flop
            // takes it high by the fourth clk edge after the gate rises. The
            // two flops add two edges, so its rise is accepted up to step 5.
            if (state == CLEAR)
                acknowledge_rose <= 1'b0;
            else if (state == WINDOW && step <= ACKNOWLEDGE_LAST && acknowledge_edge)
                acknowledge_rose <= 1'b1;

            // Count capture, or zero on timeout
            // ring_count crosses without a synchroniser: once the
            // acknowledge is seen low here, the counter has been frozen for
            // at least one clk cycle.
            if (state == STOP) begin
                if (!acknowledge_synced) begin
                    raw_count         <= window_remote ? ring_count_remote
                                                       : ring_count_local;
                    acknowledge_fault <= !acknowledge_rose;
                end else if (step == STOP_LAST) begin
                    raw_count         <= '0;
                    acknowledge_fault <= 1'b1;
                end
            end
        end

    // ---------------------------------------------------------------------
    // Scaling and arithmetic
    // ---------------------------------------------------------------------

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            scaled_count   <= '0;
            short_overflow <= 1'b0;
        end else if (state == COMPUTE && step == '0) begin
            short_overflow <= !window_mode && raw_count > SHORT_RAW_MAX;
            if (window_mode)            scaled_count <= raw_count;
            else if (|raw_count[12:10]) scaled_count <= '1;
            else                        scaled_count <= {raw_count[9:0], 3'b000};
        end

    assign slope  = window_remote ? trim_slope_remote  : trim_slope;
    assign offset = window_remote ? trim_offset_remote : trim_offset;

    temperature_arithmetic arithmetic (
        .count         (scaled_count),
        .trim_slope    (slope),
        .trim_offset   (offset),
        .trip          (trip),
        .\release      (\release ),
        .temperature   (temperature),
        .implausible   (implausible),
        .at_trip       (at_trip),
        .below_release (below_release)
    );

    assign conversion_fault = implausible || short_overflow || acknowledge_fault ||
                              (window_remote ? spoiled_remote : spoiled_local);

    // ---------------------------------------------------------------------
    // Results and stored shutdown states
    // ---------------------------------------------------------------------
    // Each channel's shutdown is set by reset, by its faults, by its watchdog
    // and by its reading at or above trip; only its own fault-free reading
    // below release clears it. Setting is tested first, so it wins when
    // release >= trip.

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            count              <= '0;
            temp               <= '0;
            eoc                <= 1'b0;
            channel            <= 1'b0;
            shutdown_local     <= 1'b1;
            shutdown_remote    <= 1'b1;
            fault_local        <= 1'b0;
            fault_remote       <= 1'b0;
            spoiled_local      <= 1'b0;
            spoiled_remote     <= 1'b0;
            alarm_taken_local  <= 1'b0;
            alarm_taken_remote <= 1'b0;
        end else begin
            eoc <= 1'b0;

            if (state == COMPUTE && step == COMPUTE_LAST) begin
                count   <= scaled_count;
                temp    <= temperature;
                eoc     <= 1'b1;
                channel <= window_remote;
                if (window_remote) begin
                    fault_remote <= conversion_fault;
                    if (conversion_fault || at_trip) shutdown_remote <= 1'b1;
                    else if (below_release)          shutdown_remote <= 1'b0;
                end else begin
                    fault_local <= conversion_fault;
                    if (conversion_fault || at_trip) shutdown_local <= 1'b1;
                    else if (below_release)          shutdown_local <= 1'b0;
                end
            end

            if (state == CLEAR) begin
                if (run_remote) spoiled_remote <= 1'b0;
                else            spoiled_local  <= 1'b0;
            end

            // Watchdog alarms taken into the stored states
            // Only the arrival of an alarm spoils its channel's conversion
            // under way; the channel's next window starts after it and may
            // clear shdn.
            alarm_taken_local  <= alarm_local_synced;
            alarm_taken_remote <= alarm_remote_synced;
            if (alarm_local_synced) begin
                shutdown_local <= 1'b1;
                fault_local    <= 1'b1;
            end
            if (alarm_remote_synced) begin
                shutdown_remote <= 1'b1;
                fault_remote    <= 1'b1;
            end
            if (alarm_local_synced && !alarm_taken_local)
                spoiled_local <= 1'b1;
            if (alarm_remote_synced && !alarm_taken_remote)
                spoiled_remote <= 1'b1;
        end

endmodule
