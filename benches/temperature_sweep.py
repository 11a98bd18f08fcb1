# =============================================================================
# temperature_sweep.py  Trimmed error from a transistor frequency sweep
# =============================================================================

import sys

import arithmetic
import measure
import spice

TRIM_SUPPLY = 3.3
TRIM_TEMPS = (30.0, 100.0)
READ_TEMPS = (0.0, 25.0, 50.0, 75.0, 100.0, 125.0)
COLD_TEMPS = (-40.0,)
HOT_TEMPS = (150.0, 165.0)
SETTLED_S = 8e-6
RUN_S = 24e-6
RUN_START_S = 0.2e-6
CHANNELS = ("local", "remote")
OUTPUTS = {"local": "ring_logic", "remote": "ring_remote"}
LEVELS = ["sense_core", "regulator", "riotherm"]


def circuit(settings, title, run=("start", "0"), supply="{vdd}"):
    """Title, models, supplies and the analog top with both sense cores.

    run gives the nodes on run_local and run_remote; "start" is a run input
    raised from the logic rail just after time zero, so that ring starts from
    its stopped state.
    """
    lines = [title,
             spice.header(settings, LEVELS),
             ".option num_threads=1",
             "Vdd    vdd    0 %s" % supply,
             "Vccd   vccd   0 {vccd}",
             "Vref   vref_s 0 {vref}",
             "Rref   vref_s vref 1k"]
    nodes = []
    for channel, node in zip(CHANNELS, run):
        if node == "start":
            node = "run_" + channel
            lines.append("Vrun_%s %s 0 pwl(0 0 %g 0 %g {vccd})"
                         % (channel, node, RUN_START_S, RUN_START_S + 0.2e-9))
        nodes.append(node)
    lines += ["Xdut   vdd 0 vccd vref %s %s ring_logic ring_remote riotherm" % tuple(nodes),
              "Cclock ring_logic  0 2f",
              "Cfar   ring_remote 0 2f"]
    return lines


def sweep_deck(settings, points, run_s=RUN_S, channel="local"):
    """One deck that runs a transient at each (temperature, supply) point."""
    run = ("start", "0") if channel == "local" else ("0", "start")
    output = OUTPUTS[channel]
    lines = circuit(settings, "* temperature sweep at %s, %s ring" % (settings["corner"], channel),
                    run)
    lines += [".control",
              "save %s" % output]
    for index, (temp, supply) in enumerate(points):
        # reset restores the deck's .temp, so the temperature is set after it
        lines += ["alterparam vdd = %g" % supply,
                  "reset",
                  "option temp = %g" % temp,
                  "tran 1n %g" % run_s,
                  "wrdata point_%d.txt v(%s)" % (index, output),
                  "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def sweep(settings, points, run_s=RUN_S, settled_s=SETTLED_S, channel="local"):
    """Ring frequency of one channel at each point, in Hz."""
    folder = settings["dir"]
    spice.run(sweep_deck(settings, points, run_s, channel), "sweep", folder)
    threshold = settings["vccd"] / 2.0
    frequencies = []
    for index in range(len(points)):
        times, values = spice.read_waveform("%s/point_%d.txt" % (folder, index))
        frequencies.append(measure.frequency(times, values, threshold, start=settled_s))
    return frequencies


def trimmed_errors(trim_counts, read_counts):
    """Signed errors at floor and ceiling, through the logic's arithmetic."""
    slope_code, offset_code = measure.trim_pins(*trim_counts)
    errors = {}
    for temp, mean_count in read_counts.items():
        counts = measure.reading_counts(mean_count)
        readings = arithmetic.temperatures(counts, slope_code, offset_code)
        if any(fault for _, fault in readings):
            raise measure.MeasureError("fault flagged at %g C" % temp)
        errors[temp] = measure.worst_error([reading - temp for reading, _ in readings])
    return slope_code, offset_code, errors


def label(temp):
    """Figure name part of a temperature: 125c, or minus40c below zero."""
    return ("minus%dc" % -temp) if temp < 0 else ("%dc" % temp)


def worst_size(errors, temps):
    """Largest error size over the given temperatures."""
    missing = [temp for temp in temps if temp not in errors]
    if missing or not temps:
        raise measure.MeasureError("no error at %s" % (missing or "any temperature"))
    return max(abs(errors[temp]) for temp in temps)


def main():
    settings = spice.corner()
    channel = sys.argv[1] if len(sys.argv) > 1 else "local"
    if channel not in CHANNELS:
        raise measure.MeasureError("no channel %s" % channel)
    points = [(temp, TRIM_SUPPLY) for temp in TRIM_TEMPS]
    read_temps = COLD_TEMPS + READ_TEMPS + HOT_TEMPS
    points += [(temp, settings["vdd"]) for temp in read_temps]
    frequencies = sweep(settings, points, channel=channel)

    trim_counts = [measure.window_count(f) for f in frequencies[:len(TRIM_TEMPS)]]
    read_counts = {temp: measure.window_count(f)
                   for temp, f in zip(read_temps, frequencies[len(TRIM_TEMPS):])}
    slope_code, offset_code, errors = trimmed_errors(trim_counts, read_counts)

    for temp, f in zip(TRIM_TEMPS, frequencies):
        print("trim_%dc_mhz = %.6f" % (temp, f / 1e6))
    for temp, f in zip(read_temps, frequencies[len(TRIM_TEMPS):]):
        print("frequency_%s_mhz = %.6f" % (label(temp), f / 1e6))
    print("trim_slope = %d" % slope_code)
    print("trim_offset = %d" % offset_code)
    for temp in read_temps:
        print("error_%s = %.4f" % (label(temp), errors[temp]))
    print("trimmed_error_c = %.4f" % worst_size(errors, READ_TEMPS))
    print("error_cold_c = %.4f" % worst_size(errors, COLD_TEMPS))
    print("error_hot_c = %.4f" % worst_size(errors, HOT_TEMPS))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, arithmetic.HarnessError) as error:
        print("error: %s" % error, file=sys.stderr)
        sys.exit(1)
