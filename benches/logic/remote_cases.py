# =============================================================================
# remote_cases.py     Cases of the local and remote sense points
# =============================================================================

import math

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, First, ReadOnly, RisingEdge, Timer, ValueChange

from harness import (CLOCK_PERIOD_NS, COUNTER_FULL, OUTPUTS, SHORT_SATURATED, TIMED_OUT_HZ,
                     WINDOW_NS, bench_test, even_period_ps, model, sample_value)

LOCAL, REMOTE = 0, 1
NAMES = {LOCAL: "local", REMOTE: "remote"}

# -----------------------------------------------------------------------------
# Ring frequencies (model)
# -----------------------------------------------------------------------------
# model/sensor.py at the typical corner and 3.3 V, on the parameters written by
# `signoff sim signoff/riotherm.toml model --corner typical` at e264e8f. The
# model's tables end at 125 C, so 150 C continues its 100 C to 125 C line.

MODEL_HZ = {30: 3_513_296, 60: 3_027_097, 90: 2_537_541, 100: 2_372_567,
            110: 2_206_623, 125: 1_956_346}
MODEL_HZ[150] = 2 * MODEL_HZ[125] - MODEL_HZ[100]

# The remote macro is taken 1.5% fast, as a process gradient across the die
# would make it, so that a trim applied to the wrong channel reads degrees off.
REMOTE_SCALE = 1.015


def ring_hz(channel, celsius):
    return MODEL_HZ[celsius] * (REMOTE_SCALE if channel == REMOTE else 1.0)


def trim_of(channel):
    """Trim codes of a channel from its 30 C and 100 C mean 256-cycle counts."""
    counts = [ring_hz(channel, celsius) * WINDOW_NS[True] * 1e-9 for celsius in (30, 100)]
    return model.trim_pins(*counts)


LOCAL_TRIM = trim_of(LOCAL)
REMOTE_TRIM = trim_of(REMOTE)
TRIMS = {"slope": LOCAL_TRIM[0], "offset": LOCAL_TRIM[1],
         "slope_remote": REMOTE_TRIM[0], "offset_remote": REMOTE_TRIM[1]}

TRIP_C = 125
RELEASE_C = 100

# -----------------------------------------------------------------------------
# Timing
# -----------------------------------------------------------------------------

RING_START_NS    = 500          # first ring edge after run rises, within 1 us
SWAP_TO_WINDOW   = 4            # clk cycles from a run edge to the gate's rise
WATCHDOG_CYCLES  = 8192
CLOCK_HOLD_MS    = 4
PAIR_EOC_US      = 700          # remote's first 256-cycle EOC after reset


# -----------------------------------------------------------------------------
# Rings of the two macros
# -----------------------------------------------------------------------------

class RunRing:
    """One macro's ring, which runs while its run input is high.

    An undriven run input is stopped by the macro's weak pull, so it is a ring
    that does not run, like a run stuck low or a dead ring.
    """

    def __init__(self, signal, run):
        self.signal = signal
        self.run = run
        self.frequency = None
        self.fault = None
        self.free = False
        self.clock = None
        self.starter = None
        self.task = None

    def running(self):
        return self.clock is not None

    def wanted(self):
        if self.frequency is None or self.fault in ("dead", "stuck_low", "undriven"):
            return False
        if self.fault == "stuck_high" or self.free:
            return True
        return self.run.value.is_resolvable and int(self.run.value) == 1

    def stop(self):
        if self.starter is not None:
            self.starter.cancel()
            self.starter = None
        if self.clock is not None:
            self.clock.stop()
            self.clock = None
        self.signal.value = 0

    def go(self):
        self.starter = None
        self.clock = Clock(self.signal, even_period_ps(self.frequency), "ps", impl="gpi")
        self.clock.start(start_high=False)

    async def delayed_go(self):
        await Timer(RING_START_NS, "ns")
        self.go()

    def update(self, restart=False):
        if not self.wanted():
            self.stop()
        elif restart and self.running():
            self.stop()
            self.go()
        elif not self.running() and self.starter is None:
            self.starter = cocotb.start_soon(self.delayed_go())

    def set(self, frequency=None, fault=None, free=None):
        """Frequency and fault; a running ring takes a new frequency at once."""
        changed = frequency != self.frequency
        self.frequency = frequency
        self.fault = fault
        if free is not None:
            self.free = free
        self.update(restart=changed)

    async def follow(self):
        while True:
            self.update()
            await ValueChange(self.run)

    def effective_hz(self):
        """Frequency under its own window, None when it does not run."""
        if self.frequency is None or self.fault in ("dead", "stuck_low", "undriven"):
            return None
        return 1e12 / even_period_ps(self.frequency)


# -----------------------------------------------------------------------------
# Sequence monitor
# -----------------------------------------------------------------------------

class Monitor:
    """Run and gate edges against clk, and the window of each channel.

    Lengths are counted in clk rising edges, so a held clk does not count.
    """

    def __init__(self, pair):
        self.pair = pair
        self.dut = pair.dut
        self.case = "sequence"
        self.last_rise = None
        self.edges = 0
        self.last_swap = None
        self.swap_cycles = []
        self.windows = []
        self.open = {}
        self.tasks = []

    def start(self):
        self.tasks = [cocotb.start_soon(self.clock_edges()),
                      cocotb.start_soon(self.runs()),
                      cocotb.start_soon(self.gate(LOCAL, self.dut.gate)),
                      cocotb.start_soon(self.gate(REMOTE, self.dut.gate_remote))]

    def stop(self):
        for task in self.tasks:
            task.cancel()
        self.tasks = []

    async def clock_edges(self):
        while True:
            await RisingEdge(self.dut.clk)
            self.last_rise = get_sim_time("ps")
            self.edges += 1

    async def runs(self):
        dut = self.dut
        check = self.pair.checker.check
        while True:
            await First(ValueChange(dut.run_local), ValueChange(dut.run_remote))
            await ReadOnly()
            now = get_sim_time("ps")
            local, remote = sample_value(dut.run_local), sample_value(dut.run_remote)
            check(self.case, "exactly one run high", local is not None and
                  remote is not None and local + remote == 1,
                  "run_local %s, run_remote %s at %.3f us" % (local, remote, now / 1e6))
            if sample_value(dut.rst_n) != 1:
                continue
            check(self.case, "run changes on a clk rising edge", self.last_rise == now,
                  "at %.3f us" % (now / 1e6))
            self.last_swap = self.edges
            for channel, run in ((LOCAL, local), (REMOTE, remote)):
                if run == 0:
                    check(self.case, "%s run falls with its gate low" % NAMES[channel],
                          channel not in self.open, "at %.3f us" % (now / 1e6))

    async def gate(self, channel, signal):
        dut = self.dut
        check = self.pair.checker.check
        run = dut.run_remote if channel == REMOTE else dut.run_local
        while True:
            await RisingEdge(signal)
            await ReadOnly()
            rise = self.edges
            long_window = self.pair.device.settings["window_long"]
            self.open[channel] = rise
            check(self.case, "%s gate rises with its run high" % NAMES[channel],
                  sample_value(run) == 1, "at %.3f us" % (get_sim_time("ps") / 1e6))
            if self.pair.mode and self.last_swap is not None:
                cycles = rise - self.last_swap
                self.swap_cycles.append(cycles)
                check(self.case, "%s window opens %d clk cycles after the swap"
                      % (NAMES[channel], SWAP_TO_WINDOW), cycles == SWAP_TO_WINDOW,
                      "%d cycles" % cycles)
            await FallingEdge(signal)
            await ReadOnly()
            del self.open[channel]
            length = self.edges - rise
            self.windows.append((channel, rise, length))
            check(self.case, "%s window of %d cycles" % (NAMES[channel],
                                                         256 if long_window else 32),
                  length == (256 if long_window else 32), "%d cycles" % length)


# -----------------------------------------------------------------------------
# Two-channel device
# -----------------------------------------------------------------------------

class Pair:
    """Both rings, the stored state of each channel, and the model's verdicts."""

    def __init__(self, device):
        self.device = device
        self.dut = device.dut
        self.checker = device.checker
        self.rings = {LOCAL: RunRing(self.dut.ring, self.dut.run_local),
                      REMOTE: RunRing(self.dut.ring_remote, self.dut.run_remote)}
        self.monitor = Monitor(self)
        self.remote_on = False
        self.mode = False
        self.stored = {LOCAL: True, REMOTE: True}
        self.faulted = {LOCAL: False, REMOTE: False}
        self.next_channel = LOCAL
        self.reset_time = None

    def start(self, local_hz=None, remote_hz=None, free=False, **settings):
        device = self.device
        device.start(ring_hz=None)
        self.rings[LOCAL].set(local_hz, free=free)
        self.rings[REMOTE].set(remote_hz, free=free)
        for ring in self.rings.values():
            ring.task = cocotb.start_soon(ring.follow())
        self.drive(**settings)
        self.monitor.start()

    def drive(self, **settings):
        self.device.drive(**settings)
        self.remote_on = self.device.settings["remote_on"]

    async def reset(self, case):
        """Reset, with remote_on as driven now taken as the mode."""
        self.monitor.case = case
        self.monitor.last_swap = None
        await self.device.reset()
        self.reset_time = get_sim_time("ns") - 2000
        self.mode = self.remote_on
        self.stored = {LOCAL: True, REMOTE: True}
        self.faulted = {LOCAL: False, REMOTE: False}
        self.next_channel = LOCAL

    def expected_raws(self, channel):
        frequency = self.rings[channel].effective_hz()
        if frequency is None or frequency < TIMED_OUT_HZ:
            return None
        edges = frequency * WINDOW_NS[self.device.settings["window_long"]] * 1e-9
        return sorted({min(math.floor(edges), COUNTER_FULL),
                       min(math.ceil(edges), COUNTER_FULL)})

    def outputs_expected(self):
        shdn = self.stored[LOCAL] or (self.mode and self.stored[REMOTE])
        fault = self.faulted[LOCAL] or (self.mode and self.faulted[REMOTE])
        return int(shdn), int(fault)

    async def conversion(self, case, channel, raws=None, forced_fault=False, alarms=()):
        """Next EOC, which must be the channel's, judged against the model."""
        check = self.checker.check
        self.monitor.case = case
        sample = await self.device.next_eoc(case)
        if sample is None:
            return None
        sample["channel"] = sample_value(self.dut.channel)
        sample["time_us"] = get_sim_time("ns") / 1000
        if any(sample[name] is None for name in OUTPUTS + ("channel",)):
            check(case, "outputs known at EOC", False, str(sample))
            return None
        check(case, "EOC of the %s channel" % NAMES[channel],
              self.next_channel == channel and sample["channel"] == channel,
              "channel %d, expected %d" % (sample["channel"], self.next_channel))
        self.next_channel = (1 - channel) if self.mode else LOCAL

        # Raw count through the port
        long_window = self.device.settings["window_long"]
        acknowledged = True
        if raws is None:
            raws = self.expected_raws(channel)
            acknowledged = raws is not None
        if not acknowledged:
            raws = [0]
        count = sample["count"]
        if long_window:
            raw = count
            allowed = raws
        elif count == COUNTER_FULL:
            raw = SHORT_SATURATED
            allowed = [min(value, SHORT_SATURATED) for value in raws]
        else:
            raw = count // 8
            allowed = [min(value, SHORT_SATURATED) for value in raws]
            check(case, "count is a multiple of 8", count % 8 == 0, "count %d" % count)
        check(case, "count from the %s ring" % NAMES[channel], raw in allowed,
              "raw %d, expected %s" % (raw, allowed))

        # Model on the channel's own trim
        s = self.device.settings
        slope, offset = ((s["slope"], s["offset"]) if channel == LOCAL
                         else (s["slope_remote"], s["offset_remote"]))
        result = model.conversion(raw, long_window, slope, offset, s["trip"], s["release"],
                                  acknowledged=acknowledged)
        if forced_fault:
            result = dict(result, fault=True)
        for other in alarms:
            self.stored[other] = True
            self.faulted[other] = True
        self.stored[channel] = model.next_shutdown(self.stored[channel], result)
        self.faulted[channel] = result["fault"]
        shdn, fault = self.outputs_expected()
        if alarms:
            shdn = fault = 1
        check(case, "count", count == result["count"],
              "count %d, model %d" % (count, result["count"]))
        check(case, "temp", sample["temp"] == result["temp"],
              "temp %d, model %d" % (sample["temp"], result["temp"]))
        check(case, "fault", sample["fault"] == fault,
              "fault %d, model %d" % (sample["fault"], fault))
        check(case, "shdn", sample["shdn"] == shdn, "shdn %d, model %d" % (sample["shdn"], shdn))
        return sample

    def stored_check(self, case, local, remote):
        """Each channel's own stored shutdown state, probed inside the sequencer."""
        sequencer = self.dut.sequencer
        found = (sample_value(sequencer.shutdown_local), sample_value(sequencer.shutdown_remote))
        self.checker.check(case, "stored shutdown local %d, remote %d" % (local, remote),
                           found == (local, remote), "found %s" % (found,))

    def reading(self, sample):
        return None if sample is None else sample["temp"] * model.TEMP_LSB

    def note(self, text):
        self.checker.notes.append(text)


def pair_settings(**settings):
    values = dict(window_long=True, trip=TRIP_C, release=RELEASE_C, remote_on=True, **TRIMS)
    values.update(settings)
    return values


# -----------------------------------------------------------------------------
# Alternation, windows and trims
# -----------------------------------------------------------------------------

@bench_test
async def remote_alternation(device):
    pair = Pair(device)
    pair.start(ring_hz(LOCAL, 60), ring_hz(REMOTE, 60), **pair_settings())
    for long_window in (True, False):
        name = "256-cycle" if long_window else "32-cycle"
        case = device.checker.case("alternation, both channels at 60 C, %s windows" % name)
        pair.drive(window_long=long_window)
        await pair.reset(case)
        for index in range(3):
            for channel in (LOCAL, REMOTE):
                await pair.conversion("%s, %s conversion %d" % (case, NAMES[channel], index + 1),
                                      channel)
        swaps = sorted(set(pair.monitor.swap_cycles))
        device.checker.check(case, "every window after a swap", len(pair.monitor.swap_cycles) >= 5,
                             "%d windows" % len(pair.monitor.swap_cycles))
        pair.note("%s: clk cycles from the run edge to the gate's rise %s"
                  % (case, ", ".join("%g" % value for value in swaps)))
        pair.monitor.swap_cycles = []

    # window_long is sampled per window: local 32 cycles, remote 256
    case = device.checker.case("alternation, local 32-cycle and remote 256-cycle windows")
    pair.drive(window_long=False)
    await pair.reset(case)
    for index in range(3):
        await pair.conversion(case + ", local %d" % (index + 1), LOCAL)
        pair.drive(window_long=True)
        await pair.conversion(case + ", remote %d" % (index + 1), REMOTE)
        pair.drive(window_long=False)


@bench_test
async def remote_own_trims(device):
    pair = Pair(device)
    pair.start(ring_hz(LOCAL, 60), ring_hz(REMOTE, 60), **pair_settings())
    case = device.checker.case("each channel on its own trim, both at 60 C")
    await pair.reset(case)
    readings = {}
    for channel in (LOCAL, REMOTE, LOCAL, REMOTE):
        sample = await pair.conversion(case + ", " + NAMES[channel], channel)
        readings[channel] = pair.reading(sample)
    for channel in (LOCAL, REMOTE):
        device.checker.check(case, "%s reads 60 C within 1 C" % NAMES[channel],
                             readings[channel] is not None and abs(readings[channel] - 60) <= 1,
                             "%s C" % readings[channel])
    pair.note("%s: local %s C, remote %s C (local trim %d/%d, remote trim %d/%d)" % (
        case, readings[LOCAL], readings[REMOTE], *LOCAL_TRIM, *REMOTE_TRIM))

    # The remote's trim alone moves the remote's reading
    case = device.checker.case("each channel on its own trim, remote offset raised 10 C")
    pair.drive(offset_remote=REMOTE_TRIM[1] + 320)
    for channel in (LOCAL, REMOTE):
        sample = await pair.conversion(case + ", " + NAMES[channel], channel)
        expected = 60 if channel == LOCAL else 70
        device.checker.check(case, "%s reads %d C within 1 C" % (NAMES[channel], expected),
                             sample is not None and abs(pair.reading(sample) - expected) <= 1,
                             "%s C" % pair.reading(sample))
    pair.drive(offset_remote=REMOTE_TRIM[1])


# -----------------------------------------------------------------------------
# Gradient
# -----------------------------------------------------------------------------

async def step_ring(pair, case, channel, celsius, expect_shdn, expect_stored):
    """Moves one channel's temperature between windows, then reads it."""
    other = 1 - channel
    pair.rings[channel].set(ring_hz(channel, celsius))
    if pair.next_channel != channel:
        await pair.conversion(case + ", %s reading" % NAMES[other], other)
    sample = await pair.conversion(case, channel)
    pair.checker.check(case, "shdn %d" % expect_shdn,
                       sample is not None and sample["shdn"] == expect_shdn, str(sample))
    pair.stored_check(case, *expect_stored)


@bench_test
async def remote_gradient(device):
    pair = Pair(device)
    pair.start(ring_hz(LOCAL, 60), ring_hz(REMOTE, 150), **pair_settings())
    case = device.checker.case("gradient, remote 150 C and local 60 C")
    await pair.reset(case)
    local = await pair.conversion(case + ", local", LOCAL)
    remote = await pair.conversion(case, REMOTE)
    device.checker.check(case, "remote trips, shdn high, no fault",
                         remote is not None and remote["shdn"] == 1 and remote["fault"] == 0,
                         str(remote))
    pair.stored_check(case, 0, 1)
    pair.note("%s: local reads %s C, remote %s C" % (case, pair.reading(local),
                                                     pair.reading(remote)))
    await pair.conversion(case + ", local again", LOCAL)
    pair.stored_check(case + ", local again", 0, 1)

    steps = (("remote cools to 110 C, in the band", REMOTE, 110, 1, (0, 1)),
             ("remote cools to 90 C, both below release", REMOTE, 90, 0, (0, 0)),
             ("local heats to 150 C", LOCAL, 150, 1, (1, 0)),
             ("remote heats to 150 C as well", REMOTE, 150, 1, (1, 1)),
             ("local cools to 90 C, remote still hot", LOCAL, 90, 1, (0, 1)),
             ("remote cools to 110 C, in the band", REMOTE, 110, 1, (0, 1)),
             ("remote cools to 90 C, both below release", REMOTE, 90, 0, (0, 0)))
    for name, channel, celsius, shdn, stored in steps:
        await step_ring(pair, device.checker.case("gradient, " + name), channel, celsius,
                        shdn, stored)


# -----------------------------------------------------------------------------
# Dead remote ring and its run input
# -----------------------------------------------------------------------------

@bench_test
async def remote_ring_faults(device):
    pair = Pair(device)
    pair.start(ring_hz(LOCAL, 60), ring_hz(REMOTE, 60), **pair_settings())
    faults = (("dead remote ring", "dead"),
              ("run_remote stuck low", "stuck_low"),
              ("run_remote undriven, ring held by the macro's pull", "undriven"))
    for name, fault in faults:
        for long_window in (True, False):
            case = device.checker.case("%s, %s windows" % (name, 256 if long_window else 32))
            pair.drive(window_long=long_window)
            pair.rings[REMOTE].set(ring_hz(REMOTE, 60))
            await pair.reset(case)
            await pair.conversion(case + ", local", LOCAL)
            await pair.conversion(case + ", remote", REMOTE)
            await pair.conversion(case + ", local", LOCAL)
            pair.rings[REMOTE].set(ring_hz(REMOTE, 60), fault=fault)
            for index in range(2):
                sample = await pair.conversion(case, REMOTE)
                device.checker.check(case, "fault and shdn at the remote's EOC",
                                     sample is not None and sample["fault"] == 1 and
                                     sample["shdn"] == 1, str(sample))
                sample = await pair.conversion(case + ", local", LOCAL)
                device.checker.check(case, "fault and shdn held through the local EOC",
                                     sample is not None and sample["fault"] == 1 and
                                     sample["shdn"] == 1, str(sample))
            pair.rings[REMOTE].set(ring_hz(REMOTE, 60))
            await pair.conversion(case + ", remote restored", REMOTE)

    # A run stuck high leaves the remote ring running under the local window,
    # which the logic cannot see: each channel still reads its own ring.
    case = device.checker.case("run_remote stuck high, remote ring always running")
    pair.drive(window_long=True)
    pair.rings[REMOTE].set(ring_hz(REMOTE, 60), fault="stuck_high")
    await pair.reset(case)
    for index in range(2):
        for channel in (LOCAL, REMOTE):
            await pair.conversion(case + ", " + NAMES[channel], channel)
    device.checker.check(case, "no watchdog alarm",
                         sample_value(device.dut.remote_channel.alarm) == 0)
    pair.rings[REMOTE].set(ring_hz(REMOTE, 60))


# -----------------------------------------------------------------------------
# clk held during each channel and at the swap
# -----------------------------------------------------------------------------

async def hold_clock(pair, case, running):
    """Holds clk from now; the running ring's watchdog must raise shdn."""
    device = pair.device
    dut = pair.dut
    device.stop_clock()
    held_from = get_sim_time("ns")
    hold = Timer(CLOCK_HOLD_MS, "ms")
    fired = await First(RisingEdge(dut.fault), hold)
    await ReadOnly()
    alarm_ns = get_sim_time("ns") - held_from
    channel = pair.dut.remote_channel if running == REMOTE else pair.dut.local_channel
    limit_ns = RING_START_NS + WATCHDOG_CYCLES * 1e9 / pair.rings[running].effective_hz()
    raised = fired is not hold and dut.shdn.value == 1 and dut.fault.value == 1
    check = pair.checker.check
    check(case, "shdn and fault raised with clk held", raised, "after %.0f ns" % alarm_ns)
    check(case, "by the %s watchdog" % NAMES[running], int(channel.alarm.value) == 1)
    check(case, "within 8192 %s ring cycles" % NAMES[running], alarm_ns <= limit_ns,
          "%.0f ns against %.0f ns" % (alarm_ns, limit_ns))
    if raised:
        pair.note("%s: shdn rose %.1f us into the hold" % (case, alarm_ns / 1000))
        await Timer(round(CLOCK_HOLD_MS * 1e6 - alarm_ns), "ns")
    else:
        await Timer(1, "ns")
    check(case, "shdn and fault held to the end of the hold",
          dut.shdn.value == 1 and dut.fault.value == 1)
    device.start_clock()


@bench_test
async def remote_clock_held(device):
    pair = Pair(device)
    pair.start(ring_hz(LOCAL, 60), ring_hz(REMOTE, 60), **pair_settings())
    dut = device.dut

    # Held in the middle of each channel's window: its count saturates
    for channel in (LOCAL, REMOTE):
        case = device.checker.case("clk held in the %s window" % NAMES[channel])
        await pair.reset(case)
        for index in range(2):
            for converted in (LOCAL, REMOTE):
                await pair.conversion(case + ", before", converted)
        if channel == REMOTE:
            await pair.conversion(case + ", local before", LOCAL)
        gate = dut.gate_remote if channel == REMOTE else dut.gate
        await RisingEdge(gate)
        await Timer(100, "us")
        await FallingEdge(dut.clk)
        await hold_clock(pair, case, channel)
        await pair.conversion(case + ", window spoiled", channel, raws=[COUNTER_FULL],
                              forced_fault=True)
        await pair.conversion(case + ", other channel", 1 - channel)
        await pair.conversion(case + ", next reading clears", channel)

    # Held just after the run edge: the new ring runs alone
    for channel in (LOCAL, REMOTE):
        other = 1 - channel
        case = device.checker.case("clk held at the swap to the %s ring" % NAMES[channel])
        await pair.reset(case)
        for index in range(2):
            for converted in (LOCAL, REMOTE):
                await pair.conversion(case + ", before", converted)
        if channel == LOCAL:
            await pair.conversion(case + ", local before", LOCAL)
        run = dut.run_remote if channel == REMOTE else dut.run_local
        await RisingEdge(run)
        await hold_clock(pair, case, channel)
        await pair.conversion(case + ", %s count taken before the swap" % NAMES[other],
                              other, alarms=(channel,))
        await pair.conversion(case + ", %s reading after the alarm" % NAMES[channel], channel)
        await pair.conversion(case + ", %s reading" % NAMES[other], other)


# -----------------------------------------------------------------------------
# remote_on low, and shdn after power-up
# -----------------------------------------------------------------------------

@bench_test
async def remote_off(device):
    pair = Pair(device)
    pair.start(ring_hz(LOCAL, 60), None, **pair_settings(remote_on=False))
    dut = device.dut
    check = device.checker.check
    first = {}
    for name, remote_hz, fault in (("remote ring silent", None, None),
                                   ("remote ring running hot", ring_hz(REMOTE, 150), "stuck_high"),
                                   ("remote ring dead", None, "dead")):
        case = device.checker.case("remote_on low, %s" % name)
        pair.drive(remote_on=False)
        pair.rings[REMOTE].set(remote_hz, fault=fault)
        await pair.reset(case)
        pair.drive(remote_on=True)
        for index in range(4):
            sample = await pair.conversion("%s, conversion %d" % (case, index + 1), LOCAL)
            if index == 0 and sample is not None:
                first[name] = sample["time_us"] - pair.reset_time / 1000
            check(case, "run_local high and run_remote low",
                  dut.run_local.value == 1 and dut.run_remote.value == 0)
        check(case, "shdn low from the local reading alone",
              sample is not None and sample["shdn"] == 0, str(sample))
    check("remote_on low", "first EOC at one time in every case", len(set(first.values())) == 1,
          str(first))
    pair.note("remote_on low: first EOC %s us after the reset release"
              % ", ".join("%.1f" % value for value in sorted(set(first.values()))))

    # A remote ring that runs with remote_on low never sees a window, so its
    # watchdog fires every 8192 cycles. The alarm must not reach shdn or fault.
    case = device.checker.case("remote_on low, remote ring running past its watchdog")
    pair.drive(remote_on=False)
    pair.rings[REMOTE].set(ring_hz(REMOTE, 30), fault="stuck_high")
    await pair.reset(case)
    await pair.conversion(case + ", first", LOCAL)
    alarm = cocotb.start_soon(first_rise(dut.remote_channel.alarm))
    flags = cocotb.start_soon(first_rise(dut.shdn, dut.fault))
    limit_us = 2 * WATCHDOG_CYCLES / ring_hz(REMOTE, 30) * 1e6
    conversions = 0
    while not alarm.done() and conversions * WINDOW_NS[True] / 1000 < limit_us:
        conversions += 1
        await pair.conversion("%s, conversion %d" % (case, conversions + 1), LOCAL)
    check(case, "remote watchdog fired", alarm.done())
    for index in range(2):
        await pair.conversion("%s, after the alarm %d" % (case, index + 1), LOCAL)
    check(case, "shdn and fault low from the first EOC on", not flags.done(),
          "rose at %s ns" % (flags.result() if flags.done() else None))
    flags.cancel()
    alarm.cancel()
    pair.rings[REMOTE].set(None)

    # remote_on is taken at reset only: dropping it later keeps the alternation
    case = device.checker.case("remote_on dropped after a reset with it high")
    pair.drive(remote_on=True)
    pair.rings[REMOTE].set(ring_hz(REMOTE, 60))
    await pair.reset(case)
    pair.drive(remote_on=False)
    for index in range(2):
        for channel in (LOCAL, REMOTE):
            await pair.conversion("%s, %s conversion %d" % (case, NAMES[channel], index + 1),
                                  channel)


async def first_fall(signal):
    await FallingEdge(signal)
    return get_sim_time("ns")


async def first_rise(*signals):
    await First(*[RisingEdge(signal) for signal in signals])
    return get_sim_time("ns")


@bench_test
async def remote_power_up(device):
    pair = Pair(device)
    pair.start(ring_hz(LOCAL, 60), ring_hz(REMOTE, 60), **pair_settings(remote_on=False))
    dut = device.dut
    check = device.checker.check

    # The local EOC comes at the same time in both modes
    firsts = {}
    for remote_on in (False, True):
        case = device.checker.case("first EOC with remote_on %s" % ("high" if remote_on else "low"))
        pair.drive(remote_on=remote_on, window_long=False)
        await pair.reset(case)
        sample = await pair.conversion(case, LOCAL)
        firsts[remote_on] = None if sample is None else sample["time_us"] - pair.reset_time / 1000
    check("first EOC", "the local's, at one time in both modes",
          firsts[False] is not None and firsts[False] == firsts[True], str(firsts))

    # shdn held until the remote's first valid reading below release
    for long_window in (False, True):
        for name, remote_celsius, fault in (("cold", 60, None), ("in the band", 110, None),
                                            ("dead", 60, "dead")):
            case = device.checker.case("N2 power-up, remote %s, %d-cycle windows" % (
                name, 256 if long_window else 32))
            pair.drive(remote_on=True, window_long=long_window)
            pair.rings[REMOTE].set(ring_hz(REMOTE, remote_celsius), fault=fault)
            await pair.reset(case)
            watcher = cocotb.start_soon(first_fall(dut.shdn))
            local = await pair.conversion(case + ", local", LOCAL)
            check(case, "shdn high at the local's first valid EOC",
                  local is not None and local["fault"] == 0 and local["shdn"] == 1, str(local))
            remote = await pair.conversion(case + ", remote", REMOTE)
            expected = int(name != "cold")
            check(case, "shdn %d at the remote's first EOC" % expected,
                  remote is not None and remote["shdn"] == expected, str(remote))
            fell = watcher.result() if watcher.done() else None
            watcher.cancel()
            eoc_edge_ns = get_sim_time("ns") - CLOCK_PERIOD_NS // 2
            check(case, "shdn high from reset to the remote's first EOC",
                  fell is None or fell >= eoc_edge_ns,
                  "fell at %s ns, remote EOC at %d ns" % (fell, eoc_edge_ns))
            if remote is not None and fault is None:
                pair.note("%s: remote's first EOC %.1f us after the reset release" % (
                    case, remote["time_us"] - pair.reset_time / 1000))
            pair.rings[REMOTE].set(ring_hz(REMOTE, 60))
            await pair.conversion(case + ", local", LOCAL)
            sample = await pair.conversion(case + ", remote cold", REMOTE)
            check(case, "shdn low after a cold remote reading",
                  sample is not None and sample["shdn"] == 0, str(sample))
