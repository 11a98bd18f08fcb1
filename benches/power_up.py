# =============================================================================
# power_up.py         First conversions after a fast and a slow ramp
# =============================================================================

import argparse
import bisect
import sys
from pathlib import Path

import arithmetic
import conversion
import measure
import spice

WINDOW_S = 32e-6
CLOCK_S = 1e-6
HOLD_S = 0.5e-6
RESET_ASSERTED_S = 0.1e-6
RELEASE_SUPPLY = 2.7
SETTLED_AFTER_S = 120e-6
SETTLED_SPAN_S = 40e-6
WAVEFORMS = ("ring_logic", "xdut.vreg")
REMOTE_WAVEFORMS = ("ring_remote", "xdut.vreg", "xdut.vreg_far")
REMOTE_RUN_S = 210e-6

# Ramp, rst_n release and figure prefix of each case. The fast ramp releases
# rst_n at its start; the slow one releases it as vdd passes 2.7 V.
CASES = (("ramp_10us", 10e-6, None, ""),
         ("ramp_100us", 100e-6, RELEASE_SUPPLY, "slow_ramp_"))


# -----------------------------------------------------------------------------
# Measurements
# -----------------------------------------------------------------------------

def falling_crossings(times, values, threshold, start=0.0):
    return measure.rising_crossings(times, [-value for value in values], -threshold, start)


def window_edges(gate, after_s):
    """Opening and closing time of the first window after after_s."""
    times, values = gate
    if any(value > 1.5 for time, value in zip(times, values) if time >= after_s):
        raise measure.MeasureError("gate unknown after %g s" % after_s)
    opens = measure.rising_crossings(times, values, 0.5, start=after_s)
    if not opens:
        raise measure.MeasureError("no window opens after %g s" % after_s)
    closes = [time for time in falling_crossings(times, values, 0.5, start=after_s)
              if time > opens[0]]
    if not closes:
        raise measure.MeasureError("the first window never closes")
    return opens[0], closes[0]


def mean_frequency(ring, threshold, start_s, end_s):
    """Mean frequency over exactly start_s to end_s, from the phase of the edges.

    A ring with no edge before start_s is held at the phase of its first edge,
    so a ring that starts late in the window can only read low.
    """
    times = ring[0]
    if not end_s > start_s:
        raise measure.MeasureError("an interval must end after it starts")
    if not times or times[0] > start_s:
        raise measure.MeasureError("the ring waveform starts after %g s" % start_s)
    edges = measure.rising_crossings(*ring, threshold)
    if len(edges) < 2 or edges[-1] < end_s:
        raise measure.MeasureError("ring edges do not reach %g s" % end_s)

    # Phase grows by one cycle per rising edge, linearly between edges
    def phase(time):
        if time <= edges[0]:
            return 0.0
        index = bisect.bisect_left(edges, time)
        return index - 1 + (time - edges[index - 1]) / (edges[index] - edges[index - 1])

    return (phase(end_s) - phase(start_s)) / (end_s - start_s)


def error_pct(value, reference):
    if not reference > 0:
        raise measure.MeasureError("reference frequency must be positive")
    return 100.0 * abs(value / reference - 1.0)


def expected_shdn(temperature, fault, before=1, trip=conversion.TRIP_C,
                  release=conversion.RELEASE_C):
    """Stored shutdown state after a conversion, as the logic sets and clears it."""
    if fault or temperature >= trip:
        return 1
    if temperature < release:
        return 0
    return before


def shdn_mismatches(shdn, eoc_time, after, reading, fault, bench_temp):
    """Disagreements of shdn with reset, with the reading and with the bench temperature.

    shdn must be high from reset to the first EOC, and after it must be what
    both the first reading and the bench temperature imply from that state.
    """
    times, values = shdn
    held = [value for time, value in zip(times, values)
            if RESET_ASSERTED_S <= time < eoc_time - RESET_ASSERTED_S]
    if not held:
        raise measure.MeasureError("no shdn samples before the first EOC")
    if not -0.5 < after < 1.5:
        raise measure.MeasureError("shdn unknown at the first EOC")
    state = 1 if after > 0.5 else 0
    mismatches = 0 if all(0.5 < value < 1.5 for value in held) else 1
    mismatches += state != expected_shdn(reading, fault)
    mismatches += state != expected_shdn(bench_temp, 0)
    return mismatches


def peak(wave):
    """Highest sample of a waveform."""
    times, values = wave
    if not values or len(times) != len(values):
        raise measure.MeasureError("waveform needs matching time and value lists")
    return max(values)


def first_conversion(waves, threshold, release_s, since_s, bench_temp, settled_from_s):
    """Figures of the first conversion after rst_n release, against the settled ring.

    The EOC time is counted from since_s.
    """
    eoc_time, sample = measure.samples_after_first_eoc(
        waves["eoc"], {name: waves[name] for name in ("count", "code", "fault", "shdn",
                                                      "undefined")}, HOLD_S)
    if eoc_time < release_s:
        raise measure.MeasureError("EOC at %g s, before rst_n release" % eoc_time)
    if eoc_time >= settled_from_s:
        raise measure.MeasureError("first EOC at %g s, inside the settled span" % eoc_time)
    if sample["count"] > 8191.5 or sample["fault"] > 1.5:
        raise measure.MeasureError("unknown output at the first EOC")

    opening, closing = window_edges(waves["gate"], release_s)
    if abs(closing - opening - WINDOW_S) > 0.01 * CLOCK_S:
        raise measure.MeasureError("first window lasts %g s, not 32 clk cycles"
                                   % (closing - opening))
    if closing > eoc_time:
        raise measure.MeasureError("the first window closes after the first EOC")
    window = mean_frequency(waves["ring"], threshold, opening, closing)
    settled = measure.frequency(*waves["ring"], threshold, start=settled_from_s)
    if waves["ring"][0][-1] < settled_from_s + SETTLED_SPAN_S - 0.01 * CLOCK_S:
        raise measure.MeasureError("the run ends before the settled span does")

    reading = sample["code"] * arithmetic.TEMP_LSB
    fault = round(sample["fault"])
    shdn = shdn_mismatches(waves["shdn"], eoc_time, sample["shdn"], reading, fault,
                           bench_temp)
    return {"eoc_time_us": (eoc_time - since_s) * 1e6,
            "count_error": abs(sample["count"] / 8.0 - settled * WINDOW_S),
            "eoc_fault": fault,
            "first_reading_c": reading,
            "first_reading_error_c": abs(reading - bench_temp),
            "shdn_mismatches": shdn,
            "window_open_us": opening * 1e6,
            "first_window_mhz": window / 1e6,
            "settled_frequency_mhz": settled / 1e6,
            "first_window_error_pct": error_pct(window, settled),
            "peak_vreg_v": peak(waves["vreg"])}


# -----------------------------------------------------------------------------
# Remote channel
# -----------------------------------------------------------------------------
# With remote_on high the remote's stored state is set by reset and clears
# only at the remote's first valid reading below release, so shdn is judged
# there, after the local's first EOC.

def gate_windows(gate, after_s, number):
    """Opening and closing times of the first windows after after_s."""
    times, values = gate
    if any(value > 1.5 for time, value in zip(times, values) if time >= after_s):
        raise measure.MeasureError("gate unknown after %g s" % after_s)
    opens = measure.rising_crossings(times, values, 0.5, start=after_s)
    closes = falling_crossings(times, values, 0.5, start=after_s)
    windows = []
    for opening in opens[:number]:
        later = [time for time in closes if time > opening]
        if not later:
            raise measure.MeasureError("the window opened at %g s never closes" % opening)
        windows.append((opening, later[0]))
    if len(windows) < number:
        raise measure.MeasureError("%d windows after %g s, not %d"
                                   % (len(windows), after_s, number))
    return windows


def remote_shdn_mismatches(shdn, remote_time, after, local, remote, bench_temp):
    """Disagreements of shdn with reset, with both readings and with the bench temperature.

    local and remote are (reading, fault) of each channel's first EOC. shdn
    must be high from reset to the remote's first EOC, through the local's,
    and after it must be what both channels' stored states imply.
    """
    times, values = shdn
    held = [value for time, value in zip(times, values)
            if RESET_ASSERTED_S <= time < remote_time - RESET_ASSERTED_S]
    if not held:
        raise measure.MeasureError("no shdn samples before the remote's first EOC")
    if not -0.5 < after < 1.5:
        raise measure.MeasureError("shdn unknown at the remote's first EOC")
    state = 1 if after > 0.5 else 0
    mismatches = 0 if all(0.5 < value < 1.5 for value in held) else 1
    mismatches += state != (expected_shdn(*local) | expected_shdn(*remote))
    mismatches += state != expected_shdn(bench_temp, 0)
    return mismatches


def remote_conversion(waves, threshold, release_s, since_s, bench_temp):
    """Figures of the remote's first conversion, against its second window.

    The remote ring runs only between swaps, so its settled frequency is
    taken over exactly its second window.
    """
    channel_waves = {name: waves[name] for name in ("eoc", "count", "code", "fault", "shdn",
                                                    "channel", "undefined")}
    local_time, local = conversion.channel_eoc(channel_waves, conversion.LOCAL, HOLD_S)
    remote_time, remote = conversion.channel_eoc(channel_waves, conversion.REMOTE, HOLD_S)
    if local_time < release_s:
        raise measure.MeasureError("EOC at %g s, before rst_n release" % local_time)
    if remote_time < local_time:
        raise measure.MeasureError("the remote converted before the local")
    if remote["count"] > 8191.5 or remote["fault"] > 1.5 or local["fault"] > 1.5:
        raise measure.MeasureError("unknown output at a first EOC")

    (opening, closing), settled_window = gate_windows(waves["gate_remote"], release_s, 2)
    for start, end in ((opening, closing), settled_window):
        if abs(end - start - WINDOW_S) > 0.01 * CLOCK_S:
            raise measure.MeasureError("a remote window lasts %g s, not 32 clk cycles"
                                       % (end - start))
    if not (local_time < opening and closing < remote_time):
        raise measure.MeasureError("the first remote window lies outside its conversion")
    window = mean_frequency(waves["ring"], threshold, opening, closing)
    settled = mean_frequency(waves["ring"], threshold, *settled_window)

    readings = {}
    for name, sample in (("local", local), ("remote", remote)):
        readings[name] = (sample["code"] * arithmetic.TEMP_LSB, round(sample["fault"]))
    reading, fault = readings["remote"]
    shdn = remote_shdn_mismatches(waves["shdn"], remote_time, remote["shdn"],
                                  readings["local"], readings["remote"], bench_temp)
    return {"eoc_time_us": (remote_time - since_s) * 1e6,
            "count_error": abs(remote["count"] / 8.0 - settled * WINDOW_S),
            "eoc_fault": fault,
            "first_reading_c": reading,
            "first_reading_error_c": abs(reading - bench_temp),
            "shdn_mismatches": shdn,
            "window_open_us": opening * 1e6,
            "first_window_mhz": window / 1e6,
            "settled_frequency_mhz": settled / 1e6,
            "first_window_error_pct": error_pct(window, settled),
            "peak_vreg_v": max(peak(waves["vreg"]), peak(waves["vreg_far"])),
            "local_eoc_time_us": (local_time - since_s) * 1e6,
            "local_reading_c": readings["local"][0],
            "local_eoc_fault": readings["local"][1]}


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

FORMATS = {"eoc_time_us": "%.4f", "count_error": "%.4f", "eoc_fault": "%d",
           "first_reading_c": "%.3f", "first_reading_error_c": "%.3f",
           "shdn_mismatches": "%d", "window_open_us": "%.4f",
           "first_window_mhz": "%.6f", "settled_frequency_mhz": "%.6f",
           "first_window_error_pct": "%.5f", "peak_vreg_v": "%.5f",
           "local_eoc_time_us": "%.4f", "local_reading_c": "%.3f", "local_eoc_fault": "%d"}
FILES = {"eoc": "eoc", "count": "count", "code": "code", "fault": "fault",
         "shdn": "shdn", "gate": "gate", "undefined": "undefined",
         "ring": "ring_logic", "vreg": "vreg"}
REMOTE_FILES = {"eoc": "eoc", "count": "count", "code": "code", "fault": "fault",
                "shdn": "shdn", "channel": "channel", "gate_remote": "gate_remote",
                "undefined": "undefined", "ring": "ring_remote", "vreg": "vreg",
                "vreg_far": "vreg_far"}


def read_case(folder, files=FILES):
    """Waveforms of one case, as the whole-circuit deck writes them."""
    waves = {}
    for key, stem in files.items():
        path = Path(folder) / (stem + ".txt")
        if not path.is_file():
            raise spice.SimulationError("%s is missing" % path)
        waves[key] = spice.read_waveform(path)
    return waves


def cases(ramp_us=None, remote=False):
    """The bench's two cases, or one ramp with rst_n released at its start.

    With the remote channel on, the fast case alone, its prefix naming it.
    """
    if ramp_us is None:
        if remote:
            name, ramp_s, supply, prefix = CASES[0]
            return ((name + "_remote", ramp_s, supply, prefix + "remote_"),)
        return CASES
    if not ramp_us > 0:
        raise measure.MeasureError("a ramp must last some time")
    name = "ramp_%gus" % ramp_us + ("_remote" if remote else "")
    return ((name, ramp_us * 1e-6, None, name + "_"),)


def release_time(ramp_s, release_supply, supply):
    """rst_n release: at the ramp's start, or as the ramp passes release_supply."""
    if release_supply is None:
        return conversion.RESET_RELEASE_S
    if not supply >= release_supply:
        raise measure.MeasureError("vdd %g V never reaches %g V" % (supply, release_supply))
    return ramp_s * release_supply / supply


def run_remote_case(settings, codes, remote_codes, name, ramp_s, release_s, since_s):
    folder = "%s/%s" % (settings["dir"], name)
    deck = conversion.whole_deck(settings, *codes, window_long=False, ramp_s=ramp_s,
                                 release_s=release_s, run_s=since_s + REMOTE_RUN_S,
                                 waveforms=REMOTE_WAVEFORMS, remote_on=True,
                                 remote_codes=remote_codes)
    spice.run(deck, "whole", folder)
    return remote_conversion(read_case(folder, REMOTE_FILES), conversion.LOGIC_THRESHOLD,
                             release_s, since_s, settings["temp"])


def run_case(settings, codes, name, ramp_s, release_s, since_s):
    folder = "%s/%s" % (settings["dir"], name)
    settled_from = since_s + SETTLED_AFTER_S
    deck = conversion.whole_deck(settings, *codes, window_long=False, ramp_s=ramp_s,
                                 release_s=release_s,
                                 run_s=settled_from + SETTLED_SPAN_S, waveforms=WAVEFORMS)
    spice.run(deck, "whole", folder)

    # The ring is timed at the logic's input threshold, so its edges are those
    # that the counter sees.
    return first_conversion(read_case(folder), conversion.LOGIC_THRESHOLD, release_s, since_s,
                            settings["temp"], settled_from)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--ramp-us", type=float,
                        help="one case only, this ramp with rst_n released at its start")
    parser.add_argument("--remote", action="store_true",
                        help="remote_on high, judged at the remote's first EOC")
    arguments = parser.parse_args()
    chosen = cases(arguments.ramp_us, arguments.remote)

    settings = spice.corner()
    codes, _ = conversion.trim_codes(settings, "local")
    print("trim_slope = %d" % codes[0])
    print("trim_offset = %d" % codes[1])
    if arguments.remote:
        remote_codes, _ = conversion.trim_codes(settings, "remote")
        print("remote_trim_slope = %d" % remote_codes[0])
        print("remote_trim_offset = %d" % remote_codes[1])

    for name, ramp_s, release_supply, prefix in chosen:
        # The fast case is timed from the ramp's start, the slow one from release
        release_s = release_time(ramp_s, release_supply, settings["vdd"])
        since_s = 0.0 if release_supply is None else release_s
        if arguments.remote:
            figures = run_remote_case(settings, codes, remote_codes, name, ramp_s, release_s,
                                      since_s)
        else:
            figures = run_case(settings, codes, name, ramp_s, release_s, since_s)
        print("%srelease_us = %.4f" % (prefix, release_s * 1e6))
        for key, value in figures.items():
            print(("%s%s = " + FORMATS[key]) % (prefix, key, value))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, arithmetic.HarnessError) as error:
        print("error: %s" % error, file=sys.stderr)
        sys.exit(1)
