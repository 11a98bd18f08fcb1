# =============================================================================
# harness.py          Driver, checker and model link of the logic bench
# =============================================================================

import functools
import importlib.util
import json
import math
import os
import traceback
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, First, ReadOnly, RisingEdge, Timer, ValueChange

ROOT = Path(__file__).resolve().parents[2]

# -----------------------------------------------------------------------------
# Model
# -----------------------------------------------------------------------------
# The model is loaded by path because benches/ holds an arithmetic module of
# its own, which runs the RTL harness instead.


def load_model():
    spec = importlib.util.spec_from_file_location("model_arithmetic",
                                                  ROOT / "model" / "arithmetic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


model = load_model()

# -----------------------------------------------------------------------------
# Timing
# -----------------------------------------------------------------------------

CLOCK_PERIOD_NS   = 1000
WINDOW_NS         = {True: 256_000, False: 32_000}
BURST_HALF_PS     = 10_000          # 50 MHz burst
BURST_TAIL_EDGES  = 4               # after the gate falls, so the acknowledge drops
EOC_TIMEOUT_US    = 400
RESET_LEAD_NS     = 1300
RESET_LOW_NS      = 3000
OUTPUT_SAMPLE_US  = 1               # output sampling while clk is held

# The ring runs through reset and a little after it by default, because the
# ring-side reset synchroniser takes the first two edges after the release.
# A burst that started at once would read two counts short.
RESET_RING_HZ     = 4.1e6
RESET_AFTER_NS    = 2000

# Acknowledge limits of a periodic ring
ACKNOWLEDGED_HZ   = 0.6e6           # two periods well inside the 4-cycle deadline
TIMED_OUT_HZ      = 0.25e6          # acknowledge falls after STOP has timed out

STATES = {"SETTLE": 0, "CLEAR": 1, "WINDOW": 2, "STOP": 3, "COMPUTE": 4, "EOC": 5}
OUTPUTS = ("count", "temp", "eoc", "shdn", "fault")
WATCHED = OUTPUTS + ("run_local", "run_remote", "channel")

SHORT_SATURATED = 1024              # any raw 32-cycle count from here reads 8191
COUNTER_FULL = 8191


# -----------------------------------------------------------------------------
# Checker
# -----------------------------------------------------------------------------

class Checker:
    def __init__(self, test):
        self.test = test
        self.checks = 0
        self.misses = []
        self.cases = []
        self.unknown_outputs = 0
        self.unknown_samples = []
        self.notes = []

    def case(self, name):
        self.cases.append(name)
        return name

    def check(self, case, what, condition, detail=""):
        self.checks += 1
        if not condition:
            self.misses.append({"case": case, "check": what, "detail": detail})
            cocotb.log.error("FAIL %s: %s %s", case, what, detail)
        return bool(condition)

    def unknown(self, time_ns, values):
        self.unknown_outputs += 1
        if len(self.unknown_samples) < 8:
            self.unknown_samples.append({"time_ns": time_ns, "outputs": values})

    def write(self):
        folder = Path(os.environ["LOGIC_RECORDS"])
        record = {"test": self.test,
                  "cases": self.cases,
                  "checks": self.checks,
                  "misses": self.misses,
                  "unknown_outputs": self.unknown_outputs,
                  "unknown_samples": self.unknown_samples,
                  "notes": self.notes}
        (folder / ("%s.json" % self.test)).write_text(json.dumps(record, indent=1))


def bench_test(function):
    """A cocotb test whose checks and crashes land in its own record."""
    @cocotb.test()
    @functools.wraps(function)
    async def test(dut):
        checker = Checker(function.__name__)
        try:
            await function(Device(dut, checker))
        except Exception as error:
            checker.check(function.__name__, "runs to the end", False,
                          "".join(traceback.format_exception_only(error)).strip())
            cocotb.log.error(traceback.format_exc())
        finally:
            checker.write()
        assert not checker.misses, "%d of %d checks failed" % (len(checker.misses),
                                                               checker.checks)
    return test


# -----------------------------------------------------------------------------
# Device
# -----------------------------------------------------------------------------

def even_period_ps(frequency_hz):
    return 2 * max(1, round(1e12 / frequency_hz / 2))


def sample_value(handle, signed=False):
    value = handle.value
    if not value.is_resolvable:
        return None
    if len(value) == 1:
        return int(value)
    return value.to_signed() if signed else value.to_unsigned()


class Device:
    def __init__(self, dut, checker):
        self.dut = dut
        self.checker = checker
        self.clock = Clock(dut.clk, CLOCK_PERIOD_NS, "ns", impl="gpi")
        self.ring_clock = None
        self.ring_request = None
        self.ring_frequency = None
        self.burst_task = None
        self.burst_edges = 0
        self.burst_delay_ps = 0
        self.watch_task = None
        self.reset_sample = None
        self.reset_ports = None
        self.settings = {"window_long": True, "slope": 16384, "offset": -1280,
                         "trip": 125, "release": 100, "remote_on": False,
                         "slope_remote": 0, "offset_remote": 0}
        self.shutdown = True

    # Inputs
    def drive(self, **settings):
        """Pins for the next conversion: set at time zero or during EOC."""
        self.settings.update(settings)
        self.dut.window_long.value = int(self.settings["window_long"])
        self.dut.trim_slope.value = self.settings["slope"]
        self.dut.trim_offset.value = self.settings["offset"]
        self.dut.trip.value = self.settings["trip"]
        getattr(self.dut, "release").value = self.settings["release"]
        self.dut.remote_on.value = int(self.settings["remote_on"])
        self.dut.trim_slope_remote.value = self.settings["slope_remote"]
        self.dut.trim_offset_remote.value = self.settings["offset_remote"]

    def start(self, ring_hz=RESET_RING_HZ):
        """Every input driven from the call, clk running from low."""
        self.dut.rst_n.value = 1
        self.dut.ring.value = 0
        self.dut.ring_remote.value = 0
        self.drive()
        if ring_hz:
            self.ring_periodic(ring_hz)
        self.start_clock()

    def start_clock(self):
        self.clock.start(start_high=False)

    def stop_clock(self):
        self.clock.stop()

    async def reset(self):
        """rst_n falls after the start and is released between clk edges."""
        await Timer(RESET_LEAD_NS, "ns")
        self.dut.rst_n.value = 0
        await Timer(1, "ns")
        if self.watch_task is None:
            self.watch_task = cocotb.start_soon(self.watch_outputs())
        await Timer(RESET_LOW_NS // 2, "ns")
        self.reset_sample = self.sample()
        self.reset_ports = {name: sample_value(getattr(self.dut, name))
                            for name in ("run_local", "run_remote", "channel")}
        await Timer(RESET_LOW_NS - RESET_LOW_NS // 2 - 1, "ns")
        self.dut.rst_n.value = 1
        self.shutdown = True
        await Timer(RESET_AFTER_NS, "ns")

    # Unknown outputs, sampled at every change, every clk edge and while clk is held
    async def watch_outputs(self):
        dut = self.dut
        signals = [getattr(dut, name) for name in WATCHED]
        while True:
            await ReadOnly()
            values = {name: str(getattr(dut, name).value) for name in WATCHED}
            if not all(getattr(dut, name).value.is_resolvable for name in WATCHED):
                self.checker.unknown(get_sim_time("ns"), values)
            await First(*[ValueChange(signal) for signal in signals],
                        RisingEdge(dut.clk), FallingEdge(dut.clk),
                        Timer(OUTPUT_SAMPLE_US, "us"))

    # Ring sources
    def ring_silent(self):
        if self.ring_clock is not None:
            self.ring_clock.stop()
            self.ring_clock = None
        if self.burst_task is not None:
            self.burst_task.cancel()
            self.burst_task = None
        self.ring_request = None
        self.ring_frequency = None
        self.dut.ring.value = 0

    def ring_periodic(self, frequency_hz):
        self.ring_silent()
        period = even_period_ps(frequency_hz)
        self.ring_request = frequency_hz
        self.ring_frequency = 1e12 / period
        self.ring_clock = Clock(self.dut.ring, period, "ps", impl="gpi")
        self.ring_clock.start(start_high=False)

    def ring_burst(self, edges, delay_ns=0.0):
        """Exactly this many 50 MHz edges in each window, delayed from the gate."""
        self.burst_edges = edges
        self.burst_delay_ps = int(round(delay_ns * 1000))
        if self.burst_task is None:
            self.ring_silent()
            self.burst_task = cocotb.start_soon(self.burst_driver())

    async def pulses(self, edges):
        ring = self.dut.ring
        for _ in range(edges):
            ring.value = 1
            await Timer(BURST_HALF_PS, "ps")
            ring.value = 0
            await Timer(BURST_HALF_PS, "ps")

    async def burst_driver(self):
        gate = self.dut.gate
        while True:
            await RisingEdge(gate)
            if self.burst_delay_ps:
                await Timer(self.burst_delay_ps, "ps")
            await self.pulses(self.burst_edges)
            if gate.value == 1:
                await FallingEdge(gate)
            await self.pulses(BURST_TAIL_EDGES)

    # Sequence probes
    def state(self):
        return sample_value(self.dut.sequencer.state)

    def step(self):
        return sample_value(self.dut.sequencer.step)

    async def wait_state(self, name, step=None):
        """Next falling clk edge inside the state (and at its step)."""
        while True:
            await FallingEdge(self.dut.clk)
            if self.state() == STATES[name] and (step is None or self.step() == step):
                return

    def sample(self):
        dut = self.dut
        return {"count": sample_value(dut.count), "temp": sample_value(dut.temp, signed=True),
                "eoc": sample_value(dut.eoc), "shdn": sample_value(dut.shdn),
                "fault": sample_value(dut.fault)}

    async def next_eoc(self, case, timeout_us=EOC_TIMEOUT_US):
        """Outputs at the falling clk edge inside EOC, or None after a time-out."""
        timer = Timer(timeout_us, "us")
        fired = await First(RisingEdge(self.dut.eoc), timer)
        if fired is timer:
            self.checker.check(case, "EOC arrives within %d us" % timeout_us, False)
            return None
        await FallingEdge(self.dut.clk)
        return self.sample()

    # Expected results
    def periodic_raws(self):
        """Raw counts that the running ring can give in one window."""
        if self.ring_frequency is None:
            return None
        if TIMED_OUT_HZ <= self.ring_frequency < ACKNOWLEDGED_HZ:
            raise ValueError("%.3g Hz lies where the acknowledge timing is phase-bound"
                             % self.ring_frequency)
        if self.ring_frequency < TIMED_OUT_HZ:
            return None
        edges = self.ring_frequency * WINDOW_NS[self.settings["window_long"]] * 1e-9
        return sorted({min(math.floor(edges), COUNTER_FULL),
                       min(math.ceil(edges), COUNTER_FULL)})

    def judge(self, case, sample, raws=None, acknowledged=True, forced_fault=False):
        """Checks one conversion against the model; raws None means periodic."""
        check = self.checker.check
        if sample is None:
            self.shutdown = sample_value(self.dut.shdn) == 1
            return None
        if any(sample[name] is None for name in OUTPUTS):
            check(case, "outputs known at EOC", False, str(sample))
            return None
        if raws is None:
            raws = self.periodic_raws()
            acknowledged = acknowledged and raws is not None
        if not acknowledged:
            raws = [0]
        long_window = self.settings["window_long"]

        # Raw count as read back through the port
        count = sample["count"]
        if long_window:
            raw = count
            allowed = [min(value, COUNTER_FULL) for value in raws]
        elif count == COUNTER_FULL:
            raw = SHORT_SATURATED
            allowed = [min(value, SHORT_SATURATED) for value in raws]
        else:
            raw = count // 8
            allowed = [min(value, SHORT_SATURATED) for value in raws]
            check(case, "count is a multiple of 8", count % 8 == 0, "count %d" % count)
        if acknowledged:
            check(case, "count from the ring", raw in allowed,
                  "raw %d, expected %s" % (raw, allowed))

        s = self.settings
        result = model.conversion(raw, long_window, s["slope"], s["offset"], s["trip"],
                                  s["release"], acknowledged=acknowledged)
        if forced_fault:
            result = dict(result, fault=True)
        shutdown = model.next_shutdown(self.shutdown, result)
        check(case, "count", count == result["count"],
              "count %d, model %d" % (count, result["count"]))
        check(case, "temp", sample["temp"] == result["temp"],
              "temp %d, model %d" % (sample["temp"], result["temp"]))
        check(case, "fault", sample["fault"] == int(result["fault"]),
              "fault %d, model %d" % (sample["fault"], result["fault"]))
        check(case, "shdn", sample["shdn"] == int(shutdown),
              "shdn %d, model %d" % (sample["shdn"], shutdown))
        self.shutdown = sample["shdn"] == 1
        return result

    async def conversion(self, case, raws=None, acknowledged=True, forced_fault=False):
        sample = await self.next_eoc(case)
        self.judge(case, sample, raws, acknowledged, forced_fault)
        return sample

    async def burst_conversion(self, case, edges, delay_ns=0.0, forced_fault=False,
                               **settings):
        """One conversion of an exact edge count, pins and burst set now."""
        self.drive(**settings)
        self.ring_burst(edges, delay_ns)
        return await self.conversion(case, [edges], forced_fault=forced_fault)

    async def periodic_conversion(self, case, frequency_hz, **settings):
        self.drive(**settings)
        if self.ring_request != frequency_hz:
            self.ring_periodic(frequency_hz)
        return await self.conversion(case)
