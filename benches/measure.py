# =============================================================================
# measure.py          Frequency, trim line and reading error
# =============================================================================

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import arithmetic as logic_arithmetic  # noqa: E402

WINDOW_US = 256.0
SLOPE_LSB = logic_arithmetic.SLOPE_LSB
OFFSET_LSB = logic_arithmetic.OFFSET_LSB


class MeasureError(ValueError):
    pass


def rising_crossings(times, values, threshold, start=0.0):
    """Interpolated times where the signal rises through threshold."""
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("waveform needs matching time and value lists")
    crossings = []
    for index in range(1, len(times)):
        if times[index] < start:
            continue
        before, after = values[index - 1], values[index]
        if before < threshold <= after:
            share = (threshold - before) / (after - before)
            crossings.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return crossings


def value_at(times, values, time):
    """The sample at or just after a time."""
    for sample_time, value in zip(times, values):
        if sample_time >= time:
            return value
    raise MeasureError("no sample at %g s" % time)


def samples_after_first_eoc(eoc, waves, hold_s):
    """Time of the first EOC, and each wave sampled hold_s after it."""
    edges = rising_crossings(*eoc, 0.5)
    if not edges:
        raise MeasureError("no EOC in the run")
    samples = {name: value_at(*wave, edges[0] + hold_s) for name, wave in waves.items()}
    if samples.get("undefined", 0.0) > 0.5:
        raise MeasureError("unknown output bits at the first EOC")
    return edges[0], samples


def frequency(times, values, threshold, start=0.0, least_cycles=8):
    """Mean frequency over whole periods after start."""
    crossings = rising_crossings(times, values, threshold, start)
    if len(crossings) < least_cycles + 1:
        raise MeasureError("only %d rising edges after %g s" % (len(crossings), start))
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def window_count(frequency_hz, window_us=WINDOW_US):
    """Mean count of a window, with its fraction."""
    if not frequency_hz > 0:
        raise MeasureError("frequency must be positive")
    return frequency_hz * window_us * 1e-6


def trim_pins(count_low, count_high, temp_low=30.0, temp_high=100.0):
    """trim_slope and trim_offset codes of the line through two trim counts."""
    try:
        return logic_arithmetic.trim_pins(count_low, count_high, temp_low, temp_high)
    except logic_arithmetic.CodeError as error:
        raise MeasureError(str(error)) from None


def reading_counts(mean_count):
    """A window reads its mean count rounded either way, by its phase."""
    return sorted({math.floor(mean_count), math.ceil(mean_count)})


def worst_error(errors):
    """The error of largest size, with its sign."""
    if not errors:
        raise MeasureError("no errors to judge")
    return max(errors, key=abs)
