// =============================================================================
// conversion_sequencer.sv      Clock-domain conversion sequence and results
// =============================================================================

`timescale 1ns / 1ps

module conversion_sequencer (
    input  logic               clk,
    input  logic               reset_n,
    input  logic               acknowledge,
    input  logic               alarm,
    input  logic        [12:0] ring_count,
    input  logic               window_long,
    input  logic signed [17:0] trim_slope,
    input  logic signed [15:0] trim_offset,
    input  logic signed  [8:0] trip,
    input  logic signed  [8:0] \release ,
    output logic               gate,
    output logic               counter_clear,
    output logic               alarm_taken,
    output logic        [12:0] count,
    output logic signed [11:0] temp,
    output logic               eoc,
    output logic               shutdown,
    output logic               fault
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
    logic        acknowledge_synced;
    logic        acknowledge_previous;
    logic        acknowledge_rose;
    logic        acknowledge_fault;
    logic        alarm_synced;
    logic        spoiled;
    logic [12:0] raw_count;
    logic [12:0] scaled_count;
    logic        short_overflow;

    logic signed [11:0] temperature;
    logic               implausible;
    logic               at_trip;
    logic               below_release;
    logic               conversion_fault;

    // Crossings from the ring domain
    synchroniser acknowledge_synchroniser (
        .clock   (clk),
        .clear_n (reset_n),
        .data    (acknowledge),
        .synced  (acknowledge_synced)
    );

    synchroniser alarm_synchroniser (
        .clock   (clk),
        .clear_n (reset_n),
        .data    (alarm),
        .synced  (alarm_synced)
    );

    assign window_last = window_mode ? LONG_LAST : SHORT_LAST;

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
                    if (!acknowledge_synced || step == STOP_LAST) begin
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

    // Gate, counter clear and window mode
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            gate          <= 1'b0;
            counter_clear <= 1'b0;
            window_mode   <= 1'b0;
        end else begin
            counter_clear <= (state == SETTLE && step == SETTLE_LAST) ||
                             state == EOC;
            if (state == CLEAR) begin
                gate        <= 1'b1;
                window_mode <= window_long;
            end else if (state == WINDOW && step == window_last) begin
                gate <= 1'b0;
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
            acknowledge_previous <= 1'b0;
            acknowledge_rose     <= 1'b0;
            acknowledge_fault    <= 1'b0;
            raw_count            <= '0;
        end else begin
            acknowledge_previous <= acknowledge_synced;

            // The acknowledge is in time when the first synchroniser flop
            // takes it high by the fourth clk edge after the gate rises. The
            // two flops add two edges, so its rise is accepted up to step 5.
            if (state == CLEAR)
                acknowledge_rose <= 1'b0;
            else if (state == WINDOW && step <= ACKNOWLEDGE_LAST &&
                     acknowledge_synced && !acknowledge_previous)
                acknowledge_rose <= 1'b1;

            // Count capture, or zero on timeout
            // ring_count crosses without a synchroniser: once the
            // acknowledge is seen low here, the counter has been frozen for
            // at least one clk cycle.
            if (state == STOP) begin
                if (!acknowledge_synced) begin
                    raw_count         <= ring_count;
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

    temperature_arithmetic arithmetic (
        .count         (scaled_count),
        .trim_slope    (trim_slope),
        .trim_offset   (trim_offset),
        .trip          (trip),
        .\release      (\release ),
        .temperature   (temperature),
        .implausible   (implausible),
        .at_trip       (at_trip),
        .below_release (below_release)
    );

    assign conversion_fault = implausible || short_overflow ||
                              acknowledge_fault || spoiled;

    // ---------------------------------------------------------------------
    // Results and stored shutdown state
    // ---------------------------------------------------------------------
    // Shutdown is set by reset, by any fault, by the watchdog and by a
    // reading at or above trip; only a fault-free reading below release
    // clears it. Setting is tested first, so it wins when release >= trip.

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            count       <= '0;
            temp        <= '0;
            eoc         <= 1'b0;
            shutdown    <= 1'b1;
            fault       <= 1'b0;
            spoiled     <= 1'b0;
            alarm_taken <= 1'b0;
        end else begin
            eoc <= 1'b0;

            if (state == COMPUTE && step == COMPUTE_LAST) begin
                count <= scaled_count;
                temp  <= temperature;
                eoc   <= 1'b1;
                fault <= conversion_fault;
                if (conversion_fault || at_trip) shutdown <= 1'b1;
                else if (below_release)          shutdown <= 1'b0;
            end

            if (state == CLEAR) spoiled <= 1'b0;

            // Watchdog alarm taken into the stored state
            // Only the arrival of the alarm spoils the conversion under way;
            // the next window starts after it and may clear shdn.
            alarm_taken <= alarm_synced;
            if (alarm_synced) begin
                shutdown <= 1'b1;
                fault    <= 1'b1;
            end
            if (alarm_synced && !alarm_taken)
                spoiled <= 1'b1;
        end

endmodule
