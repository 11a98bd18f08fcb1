# =============================================================================
# arithmetic.py       Conversion logic arithmetic, bit-exact in integers
# =============================================================================

# Formats
SLOPE_LSB = 2.0 ** -16             # C per count
OFFSET_LSB = 2.0 ** -5             # C
TEMP_LSB = 0.125                   # C
WIDE_LSB = 2.0 ** -16              # C
SLOPE_BITS = 18
OFFSET_BITS = 16
TEMP_BITS = 12
THRESHOLD_BITS = 9
COUNT_BITS = 13
ROUND_SHIFT = 13                   # wide to reading

# Plausibility
COUNT_MIN = 64
COUNT_MAX = 4095
SHORT_RAW_MAX = 511
WIDE_MIN = -64 * 2 ** 16
WIDE_MAX = 200 * 2 ** 16


class CodeError(ValueError):
    pass


def check_code(value, bits, signed=True, name="code"):
    """A port value, refused when it does not fit its bits."""
    if isinstance(value, bool) or not isinstance(value, int):
        raise CodeError("%s must be an integer, not %r" % (name, value))
    low, high = (-2 ** (bits - 1), 2 ** (bits - 1) - 1) if signed else (0, 2 ** bits - 1)
    if not low <= value <= high:
        raise CodeError("%s %d does not fit %d bits" % (name, value, bits))
    return value


def trim_pins(count_low, count_high, temp_low=30.0, temp_high=100.0):
    """trim_slope and trim_offset codes of the line through two trim counts."""
    if count_low == count_high:
        raise CodeError("trim counts are equal")
    slope = (temp_high - temp_low) / (count_high - count_low)
    offset = temp_low - slope * count_low
    slope_code = int(round(slope / SLOPE_LSB))
    offset_code = int(round(offset / OFFSET_LSB))
    return (check_code(slope_code, SLOPE_BITS, name="trim_slope"),
            check_code(offset_code, OFFSET_BITS, name="trim_offset"))


def scaled_count(raw, window_long):
    """Count in 256-cycle units, and the 32-cycle overflow flag."""
    check_code(raw, COUNT_BITS, signed=False, name="raw count")
    if window_long:
        return raw, False
    overflow = raw > SHORT_RAW_MAX
    return (2 ** COUNT_BITS - 1 if raw >= 2 ** 10 else raw * 8), overflow


def wide(count, slope, offset):
    """offset + slope x count, in 2^-16 C."""
    check_code(count, COUNT_BITS, signed=False, name="count")
    check_code(slope, SLOPE_BITS, name="trim_slope")
    check_code(offset, OFFSET_BITS, name="trim_offset")
    return offset * 2 ** 11 + slope * count


def reading(wide_result):
    """Wide result rounded half up to 0.125 C, not saturated."""
    return (wide_result + 2 ** (ROUND_SHIFT - 1)) >> ROUND_SHIFT


def saturated(reading_code):
    high = 2 ** (TEMP_BITS - 1) - 1
    return max(-high - 1, min(high, reading_code))


def conversion(raw, window_long, slope, offset, trip, release, acknowledged=True):
    """Outputs of one conversion: count, temp code, fault, at_trip, below_release.

    An acknowledge that rose late still hands over its count, with fault set.
    A STOP timeout is a raw count of 0 that was not acknowledged.
    """
    check_code(trip, THRESHOLD_BITS, name="trip")
    check_code(release, THRESHOLD_BITS, name="release")
    count, overflow = scaled_count(raw, window_long)
    result = wide(count, slope, offset)
    code = reading(result)
    implausible = (count < COUNT_MIN or count > COUNT_MAX
                   or result < WIDE_MIN or result > WIDE_MAX)
    fault = implausible or overflow or not acknowledged
    return {"count": count,
            "temp": saturated(code),
            "fault": fault,
            "at_trip": code >= trip * 8,
            "below_release": code < release * 8}


def next_shutdown(shutdown, result):
    """Stored shutdown state after a conversion; setting wins."""
    if result["fault"] or result["at_trip"]:
        return True
    if result["below_release"]:
        return False
    return shutdown


def temperature(count, slope, offset):
    """Reading in C of a count in 256-cycle units."""
    return saturated(reading(wide(count, slope, offset))) * TEMP_LSB
