# =============================================================================
# remote_reset_cases.py  Reset of both channels, as an edge after time zero
# =============================================================================

from cocotb.triggers import Timer

from harness import bench_test
from remote_cases import LOCAL, NAMES, REMOTE, Pair, pair_settings, ring_hz

RING_LATE_US  = 10
CONVERSIONS   = 4
RESET_VALUES  = {"count": 0, "temp": 0, "eoc": 0, "shdn": 1, "fault": 0}
RESET_PORTS   = {"run_local": 1, "run_remote": 0, "channel": 0}


async def after_reset(pair, case):
    device = pair.device
    device.checker.check(case, "reset values while rst_n is low",
                         device.reset_sample == RESET_VALUES, str(device.reset_sample))
    device.checker.check(case, "run and channel while rst_n is low",
                         device.reset_ports == RESET_PORTS, str(device.reset_ports))
    for index in range(CONVERSIONS):
        channel = LOCAL if index % 2 == 0 else REMOTE
        await pair.conversion("%s, %s conversion %d" % (case, NAMES[channel], index // 2 + 1),
                              channel)


@bench_test
async def reset_both_running(device):
    case = device.checker.case("reset with remote_on high and both rings running")
    pair = Pair(device)
    pair.start(ring_hz(LOCAL, 60), ring_hz(REMOTE, 60), free=True, **pair_settings())
    await pair.reset(case)
    for ring in pair.rings.values():
        ring.set(ring.frequency, free=False)
    await after_reset(pair, case)


@bench_test
async def reset_both_silent(device):
    case = device.checker.case("reset with remote_on high and both rings silent")
    pair = Pair(device)
    pair.start(None, None, **pair_settings())
    await pair.reset(case)
    await Timer(RING_LATE_US, "us")
    pair.rings[LOCAL].set(ring_hz(LOCAL, 60))
    pair.rings[REMOTE].set(ring_hz(REMOTE, 60))
    await after_reset(pair, case)
