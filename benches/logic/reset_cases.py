# =============================================================================
# reset_cases.py      Reset applied as an edge after time zero
# =============================================================================

from cocotb.triggers import Timer

from harness import bench_test

LINE          = {"slope": 16384, "offset": -1280}
COLD_HZ       = 2.0325e6        # line count 520, 90 C
RING_LATE_US  = 10
CONVERSIONS   = 3
RESET_VALUES  = {"count": 0, "temp": 0, "eoc": 0, "shdn": 1, "fault": 0}


async def after_reset(device, case):
    device.checker.check(case, "reset values while rst_n is low",
                         device.reset_sample == RESET_VALUES, str(device.reset_sample))
    for index in range(CONVERSIONS):
        await device.conversion("%s, conversion %d" % (case, index + 1))


@bench_test
async def reset_ring_running(device):
    case = device.checker.case("reset with the ring running")
    device.drive(window_long=True, trip=125, release=100, **LINE)
    device.start(ring_hz=COLD_HZ)
    await device.reset()
    await after_reset(device, case)


@bench_test
async def reset_ring_silent(device):
    case = device.checker.case("reset with the ring silent")
    device.drive(window_long=True, trip=125, release=100, **LINE)
    device.start(ring_hz=None)
    await device.reset()
    await Timer(RING_LATE_US, "us")
    device.ring_periodic(COLD_HZ)
    await after_reset(device, case)
