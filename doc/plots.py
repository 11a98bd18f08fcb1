# =============================================================================
# plots.py            Datasheet curves from recorded runs
# =============================================================================

import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "plots"
RECORDS = ROOT / "build" / "records" / "model"
DOC = ROOT / "doc"
CORNERS = ("typical", "slow_cold", "fast_hot")
STYLE = {"typical": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
SIZE = (6.0, 3.6)
DPI = 110


class PlotError(RuntimeError):
    pass


def waveform(path):
    """Time and value columns, as wrdata writes them."""
    if not path.exists():
        raise PlotError("%s is missing; run make plots" % path)
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 2 or len(data) < 2:
        raise PlotError("%s holds no waveform" % path)
    return data[:, 0], data[:, 1]


def rows(path):
    if not path.exists():
        raise PlotError("%s is missing; run make plots" % path)
    with path.open() as source:
        found = list(csv.DictReader(source))
    if not found:
        raise PlotError("%s holds no rows" % path)
    return found


def save(figure, name):
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=DPI)
    plt.close(figure)
    print("wrote doc/%s" % name)


# -----------------------------------------------------------------------------
# Power-up of the whole circuit
# -----------------------------------------------------------------------------

def power_up():
    folder = BUILD / "power_up" / "spec" / "power_up" / "typical" / "ramp_10us"
    time, vreg = waveform(folder / "vreg.txt")
    eoc_time, eoc = waveform(folder / "eoc.txt")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1]})
    top.plot(time * 1e6, vreg, color="tab:blue")
    top.set_ylabel("vreg (V)")
    top.set_ylim(-0.1, 2.1)
    top.grid(alpha=0.3)
    bottom.plot(eoc_time * 1e6, eoc, color="tab:red")
    bottom.set_ylabel("eoc (V)")
    bottom.set_xlabel("time from the start of the 10 us supply ramp (us)")
    bottom.grid(alpha=0.3)
    top.set_title("Power-up, typical corner, 32-cycle window (extracted core)")
    save(figure, "power_up.png")

# -----------------------------------------------------------------------------
# Model records and their transistor reference
# -----------------------------------------------------------------------------

def model_rows(corner, supply):
    found = [row for row in rows(RECORDS / "model_errors.csv")
             if row["corner"] == corner and abs(float(row["vdd"]) - supply) < 1e-6]
    if not found:
        raise PlotError("no model records at %s, %g V" % (corner, supply))
    return found


def column(found, name):
    values = []
    for row in found:
        if row[name] == "":
            raise PlotError("%s is empty at %s C" % (name, row["temp"]))
        values.append(float(row[name]))
    return np.array(values)


TRANSISTOR = re.compile(r"^transistor_frequency_(minus)?(\d+)c_mhz = ([-+0-9.eE]+)$")


def transistor_points(corner, supply):
    """Extracted-core frequencies that the model run printed as its reference."""
    folder = RECORDS / "runs" / "spec" / "model" / ("%s_vdd_%g" % (corner, supply))
    log = folder / "command.log"
    if not log.exists():
        raise PlotError("%s is missing; run make plots" % log)
    points = []
    for line in log.read_text().splitlines():
        match = TRANSISTOR.match(line.strip())
        if match:
            temp = float(match.group(2)) * (-1 if match.group(1) else 1)
            points.append((temp, float(match.group(3))))
    if not points:
        raise PlotError("%s holds no transistor frequencies" % log)
    return sorted(points)


def frequency():
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        found = model_rows(corner, 2.7)
        axes.plot(column(found, "temp"), column(found, "frequency_mhz"),
                  color=STYLE[corner], label="%s, model" % corner)
        temps, values = zip(*transistor_points(corner, 2.7))
        axes.plot(temps, values, "o", color=STYLE[corner], markersize=4,
                  label="%s, extracted core" % corner)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("ring frequency (MHz)")
    axes.set_title("Ring frequency at 2.7 V")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    save(figure, "frequency_temperature.png")


def trim_error():
    figure, (before, after) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.3, SIZE[1]))
    for corner in CORNERS:
        for supply, line in ((2.7, "-"), (3.6, "--")):
            found = model_rows(corner, supply)
            temps = column(found, "temp")
            before.plot(temps, column(found, "error_before_trim_c"), line,
                        color=STYLE[corner], label="%s, %g V" % (corner, supply))
            after.plot(temps, column(found, "error_after_trim_c"), line,
                       color=STYLE[corner], label="%s, %g V" % (corner, supply))
    before.set_title("Before trim (typical trim line)", fontsize=10)
    after.set_title("After trim (own trim at 30 C and 100 C)", fontsize=10)
    for axes in (before, after):
        axes.set_xlabel("temperature (C)")
        axes.grid(alpha=0.3)
    before.set_ylabel("reading error (C), model")
    for limit in (-3, 3):
        after.axhline(limit, color="black", linewidth=0.8, linestyle=":")
    after.legend(fontsize=7)
    save(figure, "trim_error.png")


def main():
    for plot in (frequency, trim_error, power_up):
        plot()


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        print("error: %s" % error, file=sys.stderr)
        sys.exit(1)
