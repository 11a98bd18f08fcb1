// =============================================================================
// temperature_arithmetic.sv    Trim line, plausibility and thresholds
// =============================================================================

`timescale 1ns / 1ps

module temperature_arithmetic (
    input  logic        [12:0] count,
    input  logic signed [17:0] trim_slope,
    input  logic signed [15:0] trim_offset,
    input  logic signed  [8:0] trip,
    input  logic signed  [8:0] \release ,
    output logic signed [11:0] temperature,
    output logic               implausible,
    output logic               at_trip,
    output logic               below_release
);

    // ---------------------------------------------------------------------
    // Formats
    // ---------------------------------------------------------------------
    // wide     2^-16 C, 33 bits, cannot overflow
    // reading  2^-3 C, 20 bits, rounded but not saturated

    localparam int ROUND_SHIFT = 13;

    localparam logic signed [32:0] WIDE_MIN     = -33'sd4194304;   //  -64 C
    localparam logic signed [32:0] WIDE_MAX     =  33'sd13107200;  // +200 C
    localparam logic signed [19:0] CODE_MIN     = -20'sd2048;
    localparam logic signed [19:0] CODE_MAX     =  20'sd2047;

    localparam logic [12:0] COUNT_MIN = 13'd64;
    localparam logic [12:0] COUNT_MAX = 13'd4095;

    logic signed [32:0] product;
    logic signed [32:0] offset;
    logic signed [32:0] wide;
    logic signed [32:0] rounded_wide;
    logic signed [19:0] reading;
    logic signed [19:0] trip_level;
    logic signed [19:0] release_level;

    // ---------------------------------------------------------------------
    // Trim line
    // ---------------------------------------------------------------------

    assign product      = 33'(trim_slope) * 33'(signed'({1'b0, count}));
    assign offset       = 33'(trim_offset) <<< 11;
    assign wide         = offset + product;

    // Round half up
    assign rounded_wide = wide + (33'sd1 <<< (ROUND_SHIFT - 1));
    assign reading      = 20'(rounded_wide >>> ROUND_SHIFT);

    // Saturate to the output code
    always_comb
        if (reading > CODE_MAX)      temperature = 12'(CODE_MAX);
        else if (reading < CODE_MIN) temperature = 12'(CODE_MIN);
        else                         temperature = 12'(reading);

    // ---------------------------------------------------------------------
    // Plausibility and thresholds
    // ---------------------------------------------------------------------

    assign implausible   = (count < COUNT_MIN) || (count > COUNT_MAX) ||
                           (wide < WIDE_MIN) || (wide > WIDE_MAX);

    assign trip_level    = 20'(trip) <<< 3;
    assign release_level = 20'(\release ) <<< 3;

    assign at_trip       = reading >= trip_level;
    assign below_release = reading < release_level;

endmodule
