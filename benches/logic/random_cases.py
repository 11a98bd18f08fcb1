# =============================================================================
# random_cases.py     Random conversions against the model
# =============================================================================

import random

from harness import bench_test, model

SEED         = 1224
CONVERSIONS  = 300
SLOPE_MAX    = 2 ** 17 - 1
OFFSET_MAX   = 2 ** 15 - 1
READING_SPAN = (-80.0, 215.0)       # C, around the -64 C and +200 C range edges


def clamp(value, limit):
    return max(-limit - 1, min(limit, value))


def draw(rng):
    """Window, raw count, trim line and thresholds of one conversion."""
    long_window = rng.random() < 0.5
    if long_window:
        raw = rng.choice((rng.randint(0, 4200), rng.randint(0, 4200),
                          rng.randint(4000, 8191), rng.randint(0, 100)))
    else:
        raw = rng.choice((rng.randint(0, 530), rng.randint(0, 530),
                          rng.randint(500, 1100), rng.randint(0, 12)))
    count, _ = model.scaled_count(raw, long_window)

    # Mostly lines that read near the range, some codes drawn at random
    if rng.random() < 0.2:
        slope = rng.randint(-SLOPE_MAX - 1, SLOPE_MAX)
        offset = rng.randint(-OFFSET_MAX - 1, OFFSET_MAX)
        target = model.temperature(count, slope, offset)
    else:
        target = rng.uniform(*READING_SPAN)
        per_count = rng.choice((1, -1)) * rng.uniform(0.05, 0.5)
        slope = clamp(round(per_count * 2 ** 16), SLOPE_MAX)
        offset = clamp(round((target - per_count * count) * 32), OFFSET_MAX)

    # Thresholds near the reading, with release at, above or below trip
    pick = rng.random()
    if pick < 0.6:
        trip = clamp(round(target) + rng.randint(-8, 8), 255)
        release = clamp(trip - rng.randint(0, 30), 255)
    elif pick < 0.8:
        release = clamp(round(target) + rng.randint(-8, 8), 255)
        trip = clamp(release - rng.randint(0, 10), 255)
    else:
        trip = rng.randint(-256, 255)
        release = rng.randint(-256, 255)
    return {"window_long": long_window, "raw": raw, "slope": slope, "offset": offset,
            "trip": trip, "release": release}


@bench_test
async def random_conversions(device):
    rng = random.Random(SEED)
    device.start()
    await device.reset()
    for index in range(CONVERSIONS):
        pins = draw(rng)
        raw = pins.pop("raw")
        case = device.checker.case(
            "random %d: raw %d, %s window, slope %d, offset %d, trip %d, release %d" % (
                index, raw, "256-cycle" if pins["window_long"] else "32-cycle",
                pins["slope"], pins["offset"], pins["trip"], pins["release"]))
        await device.burst_conversion(case, raw, **pins)
