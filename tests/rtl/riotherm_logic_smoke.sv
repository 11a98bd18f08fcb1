// =============================================================================
// riotherm_logic_smoke.sv      Self-checking smoke bench of riotherm_logic
// =============================================================================

`timescale 1ns / 1ps

module riotherm_logic_smoke;

    // ---------------------------------------------------------------------
    // Trims and thresholds
    // ---------------------------------------------------------------------

    localparam int LINE_SLOPE  = 16384;      //  0.25 C per count
    localparam int LINE_OFFSET = -1280;      // -40 C
    localparam int WRAP_SLOPE  = -15906;     // -0.2427 C per count
    localparam int WRAP_OFFSET = 8768;       //  274 C
    localparam int TRIP        = 125;
    localparam int RELEASE     = 100;

    // Ring periods on the line above
    localparam realtime BAND_PERIOD  = 426.0;    // count 601, 110 C
    localparam realtime COLD_PERIOD  = 492.0;    // count 520,  90 C
    localparam realtime SHORT_PERIOD = 500.0;    // raw 64, count 512

    localparam realtime CLOCK_HALF   = 500.0;
    localparam realtime BURST_HALF   = 10.0;

    // The ring-side acknowledge rises at the second burst edge and must be
    // high at the fourth clk edge after the gate rises.
    localparam realtime ACKNOWLEDGE_EDGE     = 3.0 * BURST_HALF;
    localparam realtime ACKNOWLEDGE_DEADLINE = 4_000.0;
    localparam realtime EOC_TIMEOUT  = 400_000.0;

    typedef enum int { SILENT, PERIODIC, BURST } ring_mode_t;

    // ---------------------------------------------------------------------
    // Device
    // ---------------------------------------------------------------------

    logic               clk;
    logic               rst_n;
    logic               ring;
    logic               window_long;
    logic signed [17:0] trim_slope;
    logic signed [15:0] trim_offset;
    logic signed  [8:0] trip;
    logic signed  [8:0] release_level;
    logic        [12:0] count;
    logic signed [11:0] temp;
    logic               eoc;
    logic               shdn;
    logic               fault;
    logic               run_local;
    logic               run_remote;
    logic               channel;

    // Remote channel tied off, as with remote_on low in the IP
    riotherm_logic dut (
        .clk                (clk),
        .rst_n              (rst_n),
        .ring               (ring),
        .ring_remote        (1'b0),
        .remote_on          (1'b0),
        .window_long        (window_long),
        .trim_slope         (trim_slope),
        .trim_offset        (trim_offset),
        .trim_slope_remote  (18'sd0),
        .trim_offset_remote (16'sd0),
        .trip               (trip),
        .\release           (release_level),
        .count              (count),
        .temp               (temp),
        .eoc                (eoc),
        .shdn               (shdn),
        .fault              (fault),
        .run_local          (run_local),
        .run_remote         (run_remote),
        .channel            (channel)
    );

    // ---------------------------------------------------------------------
    // Clock and ring sources
    // ---------------------------------------------------------------------

    logic       clock_running;
    ring_mode_t ring_mode;
    realtime    ring_period;
    int         burst_edges;
    realtime    burst_delay;
    logic       ring_periodic;
    logic       ring_burst;

    initial begin
        clk           = 1'b0;
        clock_running = 1'b1;
        ring_mode     = SILENT;
        ring_period   = BAND_PERIOD;
        burst_edges   = 0;
        burst_delay   = 0.0;
        ring_periodic = 1'b0;
        ring_burst    = 1'b0;
    end

    always
        if (clock_running) #(CLOCK_HALF) clk = ~clk;
        else               @(clock_running);

    always
        if (ring_mode == PERIODIC)
            #(ring_period / 2.0) ring_periodic = ~ring_periodic;
        else
            @(ring_mode);

    // Burst: an exact number of fast edges per window, then four edges after
    // the gate falls so that the acknowledge drops. The gate is probed inside
    // the device because the burst must start with the window.
    always @(posedge dut.gate)
        if (ring_mode == BURST) begin
            #(burst_delay);
            repeat (burst_edges) begin
                #(BURST_HALF) ring_burst = 1'b1;
                #(BURST_HALF) ring_burst = 1'b0;
            end
        end

    always @(negedge dut.gate)
        if (ring_mode == BURST)
            repeat (4) begin
                #(BURST_HALF) ring_burst = 1'b1;
                #(BURST_HALF) ring_burst = 1'b0;
            end

    assign ring = (ring_mode == PERIODIC) ? ring_periodic :
                  (ring_mode == BURST)    ? ring_burst    : 1'b0;

    // ---------------------------------------------------------------------
    // Checks
    // ---------------------------------------------------------------------

    int checks;
    int failures;
    int unknown_outputs;

    initial begin
        checks          = 0;
        failures        = 0;
        unknown_outputs = 0;
    end

    // Unknown outputs at any time after start
    // Each output is tested alone: this Icarus reports false unknowns for
    // $isunknown on a concatenation of them.
    function automatic bit outputs_unknown();
        return $isunknown(count) || $isunknown(temp) || $isunknown(eoc) ||
               $isunknown(shdn) || $isunknown(fault);
    endfunction

    always @(count or temp or eoc or shdn or fault)
        if ($time > 0 && outputs_unknown())
            unknown_outputs++;

    task automatic check(input string name, input bit condition);
        checks++;
        if (condition) begin
            $display("PASS %s", name);
        end else begin
            failures++;
            $display("FAIL %s: count %0d temp %0d shdn %b fault %b at %0t",
                     name, count, temp, shdn, fault, $realtime);
        end
    endtask

    // Reference trim line, in reals
    function automatic int expected_code(input int counts, input int slope,
                                         input int offset);
        real celsius;
        int  code;
        celsius = offset / 32.0 + slope * counts / 65536.0;
        code    = int'($floor(celsius * 8.0 + 0.5));
        if (code > 2047)  code = 2047;
        if (code < -2048) code = -2048;
        return code;
    endfunction

    // Range judged on the wide result, in 2^-16 C
    function automatic bit expected_fault(input int counts, input int slope,
                                          input int offset);
        longint wide;
        wide = longint'(offset) * 2048 + longint'(slope) * counts;
        return counts < 64 || counts > 4095 || wide < -64 * 65536 ||
               wide > 200 * 65536;
    endfunction

    // Wait for EOC and sample the results while it is high
    task automatic next_eoc(input string name);
        fork : wait_eoc
            begin
                @(posedge eoc);
                @(negedge clk);
                disable wait_eoc;
            end
            begin
                #(EOC_TIMEOUT);
                check({name, " eoc arrives"}, 1'b0);
                disable wait_eoc;
            end
        join
    endtask

    task automatic set_trim(input int slope, input int offset);
        trim_slope  = 18'(slope);
        trim_offset = 16'(offset);
    endtask

    // Count within one raw count of the ring frequency
    task automatic check_periodic(input string name, input bit long_window);
        real expected;
        int  scale;
        scale    = long_window ? 1 : 8;
        expected = (long_window ? 256000.0 : 32000.0) / ring_period * scale;
        check({name, " count"}, count >= expected - scale - 0.01 &&
                                count <= expected + scale + 0.01 &&
                                count % scale == 0);
        check({name, " temp"},
              temp == expected_code(count, trim_slope, trim_offset));
    endtask

    // One burst conversion, checked against the reference line
    task automatic burst_conversion(input string name, input int edges,
                                    input bit long_window);
        int scaled;
        burst_edges = edges;
        window_long = long_window;
        ring_mode   = BURST;
        next_eoc(name);
        scaled = long_window ? edges : (edges > 1023 ? 8191 : edges * 8);
        check({name, " count"}, count == scaled);
        check({name, " temp"},
              temp == expected_code(scaled, trim_slope, trim_offset));
        check({name, " fault"},
              fault == (expected_fault(scaled, trim_slope, trim_offset) ||
                        (!long_window && edges > 511) ||
                        burst_delay + ACKNOWLEDGE_EDGE > ACKNOWLEDGE_DEADLINE));
    endtask

    // ---------------------------------------------------------------------
    // Sequence
    // ---------------------------------------------------------------------

    initial begin : scenario
        realtime stop_time;
        realtime alarm_time;

        rst_n         = 1'b0;
        window_long   = 1'b1;
        trip          = 9'(TRIP);
        release_level = 9'(RELEASE);
        set_trim(LINE_SLOPE, LINE_OFFSET);

        // Reset
        #1;
        check("reset outputs known", !outputs_unknown());
        check("reset values", count == 0 && temp == 0 && !eoc && shdn &&
                              !fault);

        ring_period = BAND_PERIOD;
        ring_mode   = PERIODIC;
        #(5_000.0 + 137.0);
        rst_n = 1'b1;

        // Hysteresis band after reset, 256-cycle window
        next_eoc("after reset");
        check_periodic("after reset", 1'b1);
        check("after reset band holds shdn", shdn && !fault);
        next_eoc("after reset again");
        check("after reset band still holds shdn", shdn && !fault);
        ring_period = COLD_PERIOD;
        next_eoc("cold");
        check_periodic("cold", 1'b1);
        check("cold reading clears shdn", !shdn && !fault);

        // Known frequency, 32-cycle window
        window_long = 1'b0;
        ring_period = SHORT_PERIOD;
        next_eoc("short window");
        check_periodic("short window", 1'b0);
        check("short window valid", !shdn && !fault);

        // Raw 32-cycle counts 7, 8 and 47
        burst_conversion("raw 7", 7, 1'b0);
        check("raw 7 sets shdn", shdn);
        burst_conversion("raw 8", 8, 1'b0);
        check("raw 8 clears shdn", !shdn);
        burst_conversion("raw 47", 47, 1'b0);
        check("raw 47 valid", !shdn && !fault);

        // Hysteresis band after a fault
        burst_conversion("fault before band", 7, 1'b0);
        check("fault before band sets shdn", shdn);
        burst_conversion("band after fault", 600, 1'b1);
        check("band after fault holds shdn", shdn && !fault);
        burst_conversion("cold after fault", 520, 1'b1);
        check("cold after fault clears shdn", !shdn && !fault);

        // Over-range 32-cycle counts
        burst_conversion("raw 512", 512, 1'b0);
        check("raw 512 sets shdn", shdn);
        burst_conversion("raw 1500", 1500, 1'b0);
        check("raw 1500 saturates", count == 8191 && shdn);

        // Acknowledge late and in time
        burst_delay = 6_000.0;
        burst_conversion("late acknowledge", 600, 1'b1);
        check("late acknowledge faults", shdn && fault);
        burst_delay = 1_500.0;
        burst_conversion("acknowledge in time", 520, 1'b1);
        check("acknowledge in time valid", !shdn && !fault);
        burst_delay = 3_500.0;
        burst_conversion("acknowledge in the fourth cycle", 520, 1'b1);
        check("acknowledge in the fourth cycle valid", !shdn && !fault);
        burst_delay = 0.0;

        // Line that used to wrap, 256-cycle window
        // Count 100 reads 249.73 C, so only count 70 reaches the saturated
        // code; both must fault and set shdn without wrapping.
        set_trim(WRAP_SLOPE, WRAP_OFFSET);
        burst_conversion("wrap line count 70", 70, 1'b1);
        check("wrap line count 70 saturates", temp == 2047 && shdn && fault);
        burst_conversion("wrap line count 100", 100, 1'b1);
        check("wrap line count 100 no wrap", temp == 1998 && shdn && fault);

        // Ring stopped after EOC, then mid-window
        set_trim(LINE_SLOPE, LINE_OFFSET);
        window_long = 1'b1;
        ring_period = COLD_PERIOD;
        ring_mode   = PERIODIC;
        next_eoc("ring restarted");
        next_eoc("ring restarted");
        check("ring running valid", !shdn && !fault);
        ring_mode = SILENT;
        next_eoc("ring stopped between windows");
        check("ring stopped between windows",
              count == 0 && shdn && fault);
        ring_mode = PERIODIC;
        next_eoc("ring restarted");
        next_eoc("ring restarted");
        check("ring running again valid", !shdn && !fault);
        @(posedge dut.gate);
        #(100_000.0);
        ring_mode = SILENT;
        next_eoc("ring stopped in window");
        check("ring stopped in window", count == 0 && shdn && fault);

        // Clock stopped after a cold EOC, ring in the band
        ring_mode = PERIODIC;
        next_eoc("before clock stop");
        next_eoc("before clock stop");
        check("before clock stop valid", !shdn && !fault);
        ring_period   = BAND_PERIOD;
        clock_running = 1'b0;
        stop_time     = $realtime;
        fork : watch_alarm
            begin
                @(posedge shdn);
                disable watch_alarm;
            end
            #(5_000_000.0) disable watch_alarm;
        join
        alarm_time = $realtime - stop_time;
        check("watchdog sets shdn with clk stopped", shdn && fault);
        check("watchdog after 7000 to 8192 ring cycles",
              alarm_time > 7000 * BAND_PERIOD &&
              alarm_time < 8192 * BAND_PERIOD);
        $display("watchdog_time_us = %0.1f", alarm_time / 1000.0);
        #(5_000_000.0 - alarm_time);
        check("watchdog holds shdn", shdn && fault);

        // Hysteresis band after the clock stop
        // The first window after the stop starts before the alarm is taken,
        // so it may fault; the second must be valid and hold shdn.
        clock_running = 1'b1;
        next_eoc("band after clock stop");
        check("band after clock stop holds shdn", shdn);
        next_eoc("band after clock stop");
        check("band after clock stop valid, shdn held", shdn && !fault);
        ring_period = COLD_PERIOD;
        next_eoc("cold after clock stop");
        check("cold after clock stop clears shdn", !shdn && !fault);

        // Clock stopped in STOP after a cold window
        // The window ended before the stop, so its reading is not new and
        // must not clear the shdn that the watchdog set.
        @(negedge dut.gate);
        @(negedge clk);
        clock_running = 1'b0;
        fork : watch_late_alarm
            begin
                @(posedge shdn);
                disable watch_late_alarm;
            end
            #(5_000_000.0) disable watch_late_alarm;
        join
        check("watchdog sets shdn with clk stopped in STOP", shdn && fault);
        clock_running = 1'b1;
        next_eoc("old cold reading");
        check("old cold reading keeps shdn", shdn && fault);
        next_eoc("new cold reading");
        check("new cold reading clears shdn", !shdn && !fault);

        check("no unknown output", unknown_outputs == 0);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (failures != 0)
            $fatal(1, "%0d of %0d checks failed", failures, checks);
        $finish(0);
    end

endmodule
