# =============================================================================
# directed_cases.py   Directed cases of the conversion logic
# =============================================================================

from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, First, ReadOnly, RisingEdge, Timer

from harness import STATES, TIMED_OUT_HZ, WINDOW_NS, bench_test, model

# -----------------------------------------------------------------------------
# Trim lines and rings
# -----------------------------------------------------------------------------

LINE          = {"slope": 16384, "offset": -1280}     # 0.25 C per count, -40 C
FINE          = {"slope": 8192, "offset": -1280}      # one output LSB per count
TYPICAL       = {"slope": 14895, "offset": -6583}     # 27 C at count 1024
WRAP          = {"slope": -15906, "offset": 8768}     # 274 C, -0.2427 C per count

COLD_HZ       = 2.0325e6        # line count 520, 90 C
BAND_HZ       = 2.3474e6        # line count 601, 110 C
SLOW_SHORT_HZ = 1.47e6          # raw 32-cycle count 47

COLD_COUNT    = 520
BAND_COUNT    = 600
WRAP_COLD     = 758             # 90 C on the wrap line
SWEEP_HZ      = (0.1e6, 1.3e6, 4.1e6, 12.3e6, 40.7e6, 100.3e6, 300e6)
FAST_HZ       = 12e6            # 256-cycle count 3072, far past the range
WATCHDOG_RING_CYCLES = 8192
CLOCK_HOLD_MS = 5

ACKNOWLEDGE_DEADLINE_NS = 4000
ACKNOWLEDGE_EDGE_NS     = 30    # second burst edge, which raises the ring-side enable
BURST_DELAYS_NS         = (2500, 3000, 3500, 3950, 4050, 4500)

RANGE_COUNT   = 1001            # odd, so every wide result has a trim line


def window_name(long_window):
    return "256-cycle" if long_window else "32-cycle"


def line_through(count, wide, slope_near):
    """trim_slope and trim_offset codes whose wide result at count is exact."""
    inverse = pow(count, -1, 2048)
    base = (wide * inverse) % 2048
    slope = base + 2048 * round((slope_near - base) / 2048)
    offset, rest = divmod(wide - slope * count, 2048)
    if rest:
        raise ValueError("no line through count %d and wide %d" % (count, wide))
    model.check_code(slope, model.SLOPE_BITS, name="trim_slope")
    model.check_code(offset, model.OFFSET_BITS, name="trim_offset")
    return {"slope": slope, "offset": offset}


def celsius_wide(celsius):
    return round(celsius * 2 ** 16)


# -----------------------------------------------------------------------------
# R2: ring stopped in each state
# -----------------------------------------------------------------------------

async def stopped_ring_case(device, state, long_window):
    case = device.checker.case("R2 ring stopped in %s, %s window"
                               % (state, window_name(long_window)))
    dut = device.dut
    device.drive(window_long=long_window, trip=125, release=100, **LINE)
    device.ring_periodic(COLD_HZ)
    await device.reset()

    if state == "SETTLE":
        await device.wait_state("SETTLE", step=20)
        device.ring_silent()
    else:
        await device.conversion(case + ", cold reading before the stop")
        if state == "EOC":
            device.ring_silent()
        elif state == "STOP":
            await FallingEdge(dut.gate)
            device.ring_silent()
        elif state == "WINDOW":
            await device.wait_state("WINDOW", step=WINDOW_NS[long_window] // 2000)
            device.ring_silent()
        else:
            await device.wait_state(state)
            raws = device.periodic_raws()
            device.ring_silent()
        if state == "COMPUTE":
            # The window had closed, so this EOC still reads the running ring
            await device.conversion(case + ", window closed before the stop", raws)

    sample = await device.conversion(case, acknowledged=False)
    if sample is not None:
        device.checker.check(case, "fault and shdn at the next EOC",
                             sample["fault"] == 1 and sample["shdn"] == 1, str(sample))
    device.ring_periodic(COLD_HZ)
    await device.conversion(case + ", ring restarted")


@bench_test
async def r2_ring_stopped(device):
    device.start()
    for long_window in (True, False):
        for state in STATES:
            await stopped_ring_case(device, state, long_window)


# -----------------------------------------------------------------------------
# R3: ring too fast, and wrap
# -----------------------------------------------------------------------------

@bench_test
async def r3_wrap_line(device):
    device.start()
    device.drive(window_long=True, trip=125, release=100, **WRAP)
    await device.reset()
    for count in (70, 100):
        case = device.checker.case("R3 wrap line, count %d" % count)
        await device.burst_conversion(case + ", cold reading before", WRAP_COLD)
        sample = await device.burst_conversion(case, count)
        if sample is not None:
            device.checker.check(case, "shdn and fault", sample["shdn"] == 1 and
                                 sample["fault"] == 1, str(sample))
            expected = {70: 2047, 100: 1998}[count]
            device.checker.check(case, "temp code %d" % expected,
                                 sample["temp"] == expected, str(sample))


@bench_test
async def r3_frequency_sweep(device):
    device.start()
    await device.reset()
    for trim_name, trim in (("typical line", TYPICAL), ("wrap line", WRAP)):
        for long_window in (True, False):
            for frequency in SWEEP_HZ:
                case = device.checker.case("R3 ring at %g MHz, %s, %s window" % (
                    frequency / 1e6, trim_name, window_name(long_window)))
                sample = await device.periodic_conversion(
                    case, frequency, window_long=long_window, trip=125, release=100, **trim)
                if sample is not None and (frequency >= FAST_HZ or frequency < TIMED_OUT_HZ):
                    device.checker.check(case, "fault and shdn",
                                         sample["fault"] == 1 and sample["shdn"] == 1,
                                         str(sample))


# -----------------------------------------------------------------------------
# R7 and S1: clk held with the ring running
# -----------------------------------------------------------------------------

async def hold_clock(device, case, ring_hz):
    """Holds clk for 5 ms from an EOC, with the ring switched to ring_hz."""
    dut = device.dut
    device.stop_clock()
    device.ring_periodic(ring_hz)
    held_from = get_sim_time("ns")
    hold = Timer(CLOCK_HOLD_MS, "ms")
    fired = await First(RisingEdge(dut.shdn), hold)
    await ReadOnly()
    alarm_ns = get_sim_time("ns") - held_from
    limit_ns = WATCHDOG_RING_CYCLES * 1e9 / device.ring_frequency
    raised = fired is not hold and dut.shdn.value == 1 and dut.fault.value == 1
    device.checker.check(case, "shdn and fault raised with clk held", raised,
                         "after %.0f ns" % alarm_ns)
    device.checker.check(case, "within 8192 ring cycles of the hold", alarm_ns <= limit_ns,
                         "%.0f ns against %.0f ns" % (alarm_ns, limit_ns))
    if raised:
        device.checker.notes.append("%s: shdn rose %.1f us into the hold, %.0f ring cycles"
                                    % (case, alarm_ns / 1000, alarm_ns * ring_hz * 1e-9))
        await Timer(round(CLOCK_HOLD_MS * 1e6 - alarm_ns), "ns")
    else:
        await Timer(1, "ns")
    device.checker.check(case, "shdn and fault held to the end of the hold",
                         dut.shdn.value == 1 and dut.fault.value == 1)
    device.shutdown = True
    device.start_clock()


@bench_test
async def r7_clock_held(device):
    device.start()
    device.drive(window_long=True, trip=125, release=100, **LINE)
    await device.reset()
    case = device.checker.case("R7 clk held 5 ms after a cold EOC")
    await device.periodic_conversion(case + ", cold reading", COLD_HZ)
    sample = await device.periodic_conversion(case + ", cold reading", COLD_HZ)
    device.checker.check(case, "cold EOC with shdn low",
                         sample is not None and sample["shdn"] == 0, str(sample))
    await hold_clock(device, case, COLD_HZ)

    # The conversion under way when the alarm is taken is spoiled
    await device.conversion(case + ", conversion spoiled by the alarm", forced_fault=True)
    await device.conversion(case + ", cold reading after the hold")


@bench_test
async def s1_band_after_watchdog(device):
    device.start()
    device.drive(window_long=True, trip=120, release=100, **LINE)
    await device.reset()
    case = device.checker.case("S1 110 C after a watchdog shutdown")
    await device.periodic_conversion(case + ", cold reading", COLD_HZ)
    await hold_clock(device, case, BAND_HZ)
    await device.conversion(case + ", conversion spoiled by the alarm", forced_fault=True)
    for index in range(2):
        sample = await device.conversion(case)
        device.checker.check(case, "shdn held in the band, no fault",
                             sample is not None and sample["shdn"] == 1 and
                             sample["fault"] == 0, str(sample))
    await device.periodic_conversion(case + ", cold reading clears", COLD_HZ)


# -----------------------------------------------------------------------------
# S1: hysteresis band
# -----------------------------------------------------------------------------

def band_check(device, case, sample, shdn):
    device.checker.check(case, "shdn %s in the band, no fault" % ("held" if shdn else "low"),
                         sample is not None and sample["shdn"] == shdn and
                         sample["fault"] == 0, str(sample))


@bench_test
async def s1_hysteresis_band(device):
    device.start()
    device.drive(window_long=True, trip=120, release=100, **LINE)
    device.ring_periodic(BAND_HZ)
    await device.reset()

    case = device.checker.case("S1 110 C after a reset")
    for index in range(2):
        band_check(device, case, await device.conversion(case), 1)

    case = device.checker.case("S1 110 C after a fault")
    await device.burst_conversion(case + ", cold reading", COLD_COUNT)
    await device.burst_conversion(case + ", fault", 10)
    band_check(device, case, await device.burst_conversion(case, BAND_COUNT), 1)
    await device.burst_conversion(case + ", cold reading clears", COLD_COUNT)

    case = device.checker.case("S1 110 C after a cold reading")
    await device.burst_conversion(case + ", cold reading", COLD_COUNT)
    band_check(device, case, await device.burst_conversion(case, BAND_COUNT), 0)


# -----------------------------------------------------------------------------
# Trip and release edges
# -----------------------------------------------------------------------------

@bench_test
async def thresholds(device):
    device.start()
    device.drive(window_long=True, trip=120, release=100, **FINE)
    await device.reset()
    steps = (("cold reading", 1040, 0),
             ("one LSB below trip does not set", 1279, 0),
             ("exactly at trip sets", 1280, 1),
             ("exactly at release does not clear", 1120, 1),
             ("one LSB below release clears", 1119, 0))
    for name, count, shdn in steps:
        case = device.checker.case("trip 120 C, release 100 C, " + name)
        sample = await device.burst_conversion(case, count)
        device.checker.check(case, "shdn %d" % shdn,
                             sample is not None and sample["shdn"] == shdn, str(sample))

    # Setting wins when release is not below trip
    steps = (("release above trip, between them sets", 1160, 100, 110, 1),
             ("release above trip, below both clears", 1080, 100, 110, 0),
             ("release equal to trip, at both sets", 1120, 100, 100, 1))
    for name, count, trip, release, shdn in steps:
        case = device.checker.case("trip %d C, release %d C, %s" % (trip, release, name))
        sample = await device.burst_conversion(case, count, trip=trip, release=release)
        device.checker.check(case, "shdn %d" % shdn,
                             sample is not None and sample["shdn"] == shdn, str(sample))


# -----------------------------------------------------------------------------
# Rounding and saturation
# -----------------------------------------------------------------------------

@bench_test
async def rounding_and_saturation(device):
    device.start()
    device.drive(window_long=True, trip=125, release=100)
    await device.reset()
    half = 2 ** 12
    points = (("100 C plus half an LSB rounds up", celsius_wide(100) + half, 801),
              ("100 C plus just under half an LSB rounds down", celsius_wide(100) + half - 1, 800),
              ("-10 C minus half an LSB rounds up", celsius_wide(-10) - half, -80),
              ("-10 C minus just over half an LSB rounds down", celsius_wide(-10) - half - 1, -81),
              ("255.875 C is the top code", celsius_wide(255.875), 2047),
              ("256 C saturates", celsius_wide(256), 2047),
              ("-256 C is the bottom code", celsius_wide(-256), -2048),
              ("-256.125 C saturates", celsius_wide(-256.125), -2048))
    for name, wide, code in points:
        case = device.checker.case("rounding, " + name)
        trim = line_through(RANGE_COUNT, wide, 16384 if wide > 0 else -16384)
        sample = await device.burst_conversion(case, RANGE_COUNT, **trim)
        device.checker.check(case, "temp code %d" % code,
                             sample is not None and sample["temp"] == code, str(sample))

    for name, trim in (("top", LINE), ("bottom", {"slope": -16384, "offset": 1280})):
        case = device.checker.case("saturation at the %s, count 4095" % name)
        code = 2047 if name == "top" else -2048
        sample = await device.burst_conversion(case, 4095, **trim)
        device.checker.check(case, "temp code %d with fault" % code,
                             sample is not None and sample["temp"] == code and
                             sample["fault"] == 1, str(sample))


# -----------------------------------------------------------------------------
# L1: range fault on the wide result
# -----------------------------------------------------------------------------

@bench_test
async def l1_range_edges(device):
    device.start()
    device.drive(window_long=True, trip=255, release=100)
    await device.reset()
    points = (("200.03 C from 3,200 edges", 3200, {"slope": 4096, "offset": 1}, 1),
              ("exactly 200 C", 3200, {"slope": 4096, "offset": 0}, 0),
              ("one wide LSB above 200 C", RANGE_COUNT,
               line_through(RANGE_COUNT, celsius_wide(200) + 1, 16384), 1),
              ("exactly -64 C", 1024, {"slope": -4096, "offset": 0}, 0),
              ("-64.002 C", RANGE_COUNT,
               line_through(RANGE_COUNT, celsius_wide(-64.002), -16384), 1),
              ("one wide LSB below -64 C", RANGE_COUNT,
               line_through(RANGE_COUNT, celsius_wide(-64) - 1, -16384), 1))
    for name, count, trim, fault in points:
        case = device.checker.case("L1 " + name)
        sample = await device.burst_conversion(case, count, **trim)
        device.checker.check(case, "fault %d" % fault,
                             sample is not None and sample["fault"] == fault and
                             (not fault or sample["shdn"] == 1), str(sample))


# -----------------------------------------------------------------------------
# L2: acknowledge deadline
# -----------------------------------------------------------------------------

@bench_test
async def l2_acknowledge_deadline(device):
    device.start()
    device.drive(window_long=True, trip=125, release=100, **LINE)
    await device.reset()
    for long_window in (True, False):
        edges = COLD_COUNT if long_window else COLD_COUNT // 8
        for delay in BURST_DELAYS_NS:
            late = delay + ACKNOWLEDGE_EDGE_NS > ACKNOWLEDGE_DEADLINE_NS
            case = device.checker.case("L2 50 MHz burst %.2f us after the gate, %s window" % (
                delay / 1000, window_name(long_window)))
            await device.burst_conversion(case + ", prompt burst before", edges,
                                          window_long=long_window)
            sample = await device.burst_conversion(case, edges, delay, forced_fault=late)
            device.checker.check(case, "late faults" if late else "in time is valid",
                                 sample is not None and sample["fault"] == int(late),
                                 str(sample))


# -----------------------------------------------------------------------------
# R12: 32-cycle counts in 256-cycle units
# -----------------------------------------------------------------------------

@bench_test
async def r12_count_units(device):
    device.start()
    device.drive(window_long=False, trip=125, release=100, **LINE)
    await device.reset()
    for raw in (7, 8, 47):
        for long_window in (False, True):
            edges = raw if not long_window else raw * 8
            case = device.checker.case("R12 raw 32-cycle count %d, %s window with %d edges" % (
                raw, window_name(long_window), edges))
            sample = await device.burst_conversion(case, edges, window_long=long_window)
            device.checker.check(case, "faults" if raw == 7 else "valid",
                                 sample is not None and sample["count"] == raw * 8 and
                                 sample["fault"] == int(raw == 7), str(sample))
    for long_window in (False, True):
        case = device.checker.case("R12 ring at %.2f MHz, %s window" % (
            SLOW_SHORT_HZ / 1e6, window_name(long_window)))
        sample = await device.periodic_conversion(case, SLOW_SHORT_HZ, window_long=long_window)
        device.checker.check(case, "valid", sample is not None and sample["fault"] == 0,
                             str(sample))
