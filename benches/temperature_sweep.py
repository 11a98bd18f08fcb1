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


def circuit(settings, title, kicked=True, supply="{vdd}"):
    """Title, models, supplies and the analog top, with its ring kicked."""
    lines = [title,
             spice.header(settings, ["sense_core", "regulator", "riotherm"]),
             ".option num_threads=1",
             "Vdd    vdd    0 %s" % supply,
             "Vccd   vccd   0 {vccd}",
             "Vref   vref_s 0 {vref}",
             "Rref   vref_s vref 1k",
             "Xdut   vdd 0 vccd vref ring_logic riotherm"]
    if kicked:
        lines.append(".ic v(xdut.xcore.xring.ring1)=0")
    return lines


def sweep_deck(settings, points, run_s=RUN_S):
    """One deck that runs a transient at each (temperature, supply) point."""
    lines = circuit(settings, "* temperature sweep at %s" % settings["corner"])
    lines += ["Cclock ring_logic 0 2f",
              ".control",
              "save ring_logic"]
    for index, (temp, supply) in enumerate(points):
        # reset restores the deck's .temp, so the temperature is set after it
        lines += ["alterparam vdd = %g" % supply,
                  "reset",
                  "option temp = %g" % temp,
                  "tran 1n %g" % run_s,
                  "wrdata point_%d.txt v(ring_logic)" % index,
                  "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def sweep(settings, points, run_s=RUN_S, settled_s=SETTLED_S):
    """Ring frequency at each point, in Hz."""
    folder = settings["dir"]
    spice.run(sweep_deck(settings, points, run_s), "sweep", folder)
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
    points = [(temp, TRIM_SUPPLY) for temp in TRIM_TEMPS]
    read_temps = COLD_TEMPS + READ_TEMPS + HOT_TEMPS
    points += [(temp, settings["vdd"]) for temp in read_temps]
    frequencies = sweep(settings, points)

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
