# =============================================================================
# records.py          Model records over corners, supplies and windows
# =============================================================================

import csv
import sys
from pathlib import Path

import numpy as np

from model import arithmetic, sensor

CORNERS      = ("typical", "slow_cold", "fast_hot")
SUPPLIES     = (2.7, 3.6)
RECORD_TEMPS = np.arange(-40.0, 125.1, 5.0)
SPEC_RANGE   = (0.0, 125.0)
LIMIT_C      = 3.0


def collect(folder):
    """Parameter sets of the model runs under a folder, by corner and supply."""
    sets = {}
    for path in sorted(Path(folder).rglob("model_parameters.json")):
        parameters = sensor.Parameters.load(path)
        sets.setdefault((parameters.corner, round(parameters.vdd, 3)), parameters)
    return sets


def reading(ring, temp, slope, offset):
    try:
        return sensor.reading_error(ring, temp, slope, offset), ""
    except sensor.ParameterError as error:
        return None, str(error)


def untrimmed_reading(ring, temp, slope, offset):
    """Error through another part's trim line, kept when the logic flags a fault."""
    error, note = reading(ring, temp, slope, offset)
    if error is not None:
        return error, ""
    errors = [arithmetic.reading(arithmetic.wide(count, slope, offset)) * arithmetic.TEMP_LSB - temp
              for _, (count, _) in sensor.window_counts(ring)]
    return max(errors, key=abs), "fault flagged before trim (%s)" % note


def worst(rows, low=-40.0, high=125.0):
    values = [row["error_c"] for row in rows if low <= row["temp"] <= high]
    if not values or any(value is None for value in values):
        return None
    return max(values, key=abs)


def write_csv(path, rows, columns):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: ("" if row[key] is None else
                                   "%.5g" % row[key] if isinstance(row[key], float) else row[key])
                             for key in columns})


def verdict(value):
    if value is None:
        return "not formed"
    return "%.3f C, %s" % (value, "within 3 C" if abs(value) <= LIMIT_C else "over 3 C")


def main(source, target):
    target = Path(target)
    target.mkdir(parents=True, exist_ok=True)
    sets = collect(source)
    failures, faulted = [], {}
    typical = next((sets[key] for key in sorted(sets) if key[0] == "typical"), None)
    if typical is None:
        failures.append("no typical run, so no typical trim line")
    else:
        typical_trim = sensor.trim_codes(*[sensor.mean_count(sensor.frequency(typical, temp, 3.3))
                                           for temp in sensor.TRIM_TEMPS])

    error_rows, spread_rows, summary = [], [], []
    for corner in CORNERS:
        for supply in SUPPLIES:
            parameters = sets.get((corner, supply))
            if parameters is None:
                failures.append("%s at %g V: no model run" % (corner, supply))
                continue

            # Errors before and after trim
            own_trim = sensor.trim_codes(*[sensor.mean_count(sensor.frequency(parameters, temp, 3.3))
                                           for temp in sensor.TRIM_TEMPS])
            rows = []
            for temp in RECORD_TEMPS:
                ring = sensor.frequency(parameters, temp, supply)
                raw, raw_note = (untrimmed_reading(ring, temp, *typical_trim) if typical is not None
                                 else (None, "no typical trim"))
                trimmed, trimmed_note = reading(ring, temp, *own_trim)
                rows.append({"corner": corner, "vdd": supply, "temp": float(temp),
                             "frequency_mhz": ring / 1e6,
                             "mean_count": sensor.mean_count(ring),
                             "error_before_trim_c": raw, "error_after_trim_c": trimmed,
                             "note": "; ".join(note for note in (raw_note, trimmed_note) if note)})
                if raw_note and raw is not None:
                    faulted.setdefault((corner, supply), []).append(float(temp))
                elif raw_note:
                    failures.append("%s at %g V, %g C: %s" % (corner, supply, temp, raw_note))
                if trimmed_note:
                    failures.append("%s at %g V, %g C: %s" % (corner, supply, temp, trimmed_note))
            error_rows += rows

            before = worst([dict(row, error_c=row["error_before_trim_c"]) for row in rows])
            after = worst([dict(row, error_c=row["error_after_trim_c"]) for row in rows], *SPEC_RANGE)
            wide = worst([dict(row, error_c=row["error_after_trim_c"]) for row in rows])
            fastest = max(row["frequency_mhz"] for row in rows)
            summary.append("%s at %g V: ring up to %.3f MHz; error before trim %s; after trim, "
                           "0 C to 125 C %s; -40 C to 125 C %s"
                           % (corner, supply, fastest,
                              "%.2f C" % before if before is not None else "not formed",
                              verdict(after), verdict(wide)))

            # Quantisation and jitter
            sides = {(point["temp"], point["side"]): point for point in parameters.data.get("noise", [])}
            temps = sorted({temp for temp, _ in sides})
            if not temps:
                failures.append("%s at %g V: no noise runs" % (corner, supply))
            for cycles in (sensor.LONG_CYCLES, sensor.SHORT_CYCLES):
                step = sensor.LONG_CYCLES // cycles
                for temp in temps:
                    if (temp, "p") not in sides or (temp, "n") not in sides:
                        failures.append("%s at %g V, %g C: a noise side is missing" % (corner, supply, temp))
                        continue
                    ring = sensor.frequency(parameters, temp, supply)
                    per_degree = sensor.counts_per_degree(parameters, temp, supply)
                    spread = sensor.ring_count_spread(sides[(temp, "p")], sides[(temp, "n")], ring, cycles)
                    spread_rows.append({"corner": corner, "vdd": supply, "window": cycles,
                                        "temp": temp, "counts_per_c": per_degree,
                                        "quantisation_c": step / per_degree,
                                        "jitter_sigma_counts": spread,
                                        "jitter_3sigma_c": 3 * spread / per_degree})

    write_csv(target / "model_errors.csv", error_rows,
              ["corner", "vdd", "temp", "frequency_mhz", "mean_count",
               "error_before_trim_c", "error_after_trim_c", "note"])
    write_csv(target / "model_quantisation_jitter.csv", spread_rows,
              ["corner", "vdd", "window", "temp", "counts_per_c", "quantisation_c",
               "jitter_sigma_counts", "jitter_3sigma_c"])

    lines = ["Riotherm model records (model, from block runs of the extracted sense core)",
             "",
             "Errors before trim read every corner through the typical part's trim line.",
             "Errors after trim read each corner through its own trim at 3.3 V, 30 C and 100 C,",
             "256-cycle window, at floor and ceiling, through the logic's arithmetic.",
             ""]
    lines += summary
    lines += ["", "Quantisation and jitter, worst over the noise temperatures."]
    for cycles in (sensor.LONG_CYCLES, sensor.SHORT_CYCLES):
        rows = [row for row in spread_rows if row["window"] == cycles]
        if rows:
            lines.append("%d-cycle window: quantisation up to %.3f C, jitter estimate (3 sigma) up to %.3f C"
                         % (cycles, max(row["quantisation_c"] for row in rows),
                            max(row["jitter_3sigma_c"] for row in rows)))
    lines += ["The jitter figure is an estimate from .noise of the stage current of the ring held",
              "in the analog top, at its operating point, because ngspice has no periodic noise",
              "analysis. It holds no noise that exists only while the ring runs.", ""]
    if faulted:
        lines += ["Through the typical part's trim line the logic flags a range fault at the points",
                  "below, whose unsaturated errors are given in model_errors.csv."]
        lines += ["%s at %g V, %g C to %g C" % (corner, supply, min(temps), max(temps))
                  for (corner, supply), temps in faulted.items()] + [""]
    lines += ["Failures: %d" % len(failures)] + failures
    (target / "summary.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if failures else 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: python3 -m model.records SIM_FOLDER RECORD_FOLDER", file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(main(sys.argv[1], sys.argv[2]))
    except sensor.ParameterError as error:
        print("error: %s" % error, file=sys.stderr)
        sys.exit(1)
