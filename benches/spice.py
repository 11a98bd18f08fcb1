# =============================================================================
# spice.py            ngspice runs for the command benches
# =============================================================================

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class SimulationError(RuntimeError):
    pass


def corner():
    """Corner settings that signoff passes to a command bench."""
    names = ("CORNER", "PROCESS", "VDD", "TEMP", "VCCD", "VREF", "DIR",
             "HEADER", "NETLIST")
    missing = [name for name in names if not os.environ.get("SIGNOFF_" + name)]
    if missing:
        raise SimulationError("not run by signoff: SIGNOFF_%s unset" % missing[0])
    settings = {name.lower(): os.environ["SIGNOFF_" + name] for name in names}
    for name in ("vdd", "temp", "vccd", "vref"):
        settings[name] = float(settings[name])
    settings["seed"] = os.environ.get("SIGNOFF_SEED", "")
    return settings


def header(settings, levels):
    """Models, corner, cells and the hand-written levels, as include lines.

    A level that the cell netlist already defines, as a drawn macro's
    schematic does, is not included again.
    """
    netlist = Path(settings["netlist"])
    cells = netlist.read_text().lower() if netlist.exists() else ""
    lines = [".include %s" % settings["header"], ".include %s" % settings["netlist"]]
    lines += [".include %s" % (ROOT / "netlist" / (level + ".spice")) for level in levels
              if ".subckt %s " % level not in cells]
    return "\n".join(lines)


def parse_figures(text):
    """Every 'name = number' line of a log, the last value of each name."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def run(deck, name, folder, expect=()):
    """Run one deck in batch mode, and return its printed figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / (name + ".sp")
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / (name + ".log")).write_text(log)
    if result.returncode != 0:
        raise SimulationError("%s: ngspice exited %d" % (name, result.returncode))
    for line in log.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "warning" not in line.lower():
            raise SimulationError("%s: %s" % (name, line.strip()))
    figures = parse_figures(log)
    missing = [key for key in expect if key not in figures]
    if missing:
        raise SimulationError("%s: no value for %s" % (name, ", ".join(missing)))
    return figures


def read_waveform(path):
    """Time and one vector, as wrdata writes them."""
    times, values = [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) < 2:
            raise SimulationError("%s:%d: garbled line" % (path, number))
        try:
            times.append(float(fields[0]))
            values.append(float(fields[1]))
        except ValueError:
            raise SimulationError("%s:%d: garbled line" % (path, number)) from None
    if len(times) < 2:
        raise SimulationError("%s: no waveform" % path)
    return times, values


def read_columns(path, vectors, rows=None):
    """Vectors that wrdata wrote side by side, each after its own scale column."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if not lines:
        raise SimulationError("%s: no data" % path)
    table = []
    for number, fields in enumerate(lines, 1):
        if len(fields) != 2 * vectors:
            raise SimulationError("%s:%d: %d columns, not %d" % (path, number, len(fields), 2 * vectors))
        try:
            table.append([float(field) for field in fields])
        except ValueError:
            raise SimulationError("%s:%d: garbled line" % (path, number)) from None
    if rows is not None and len(table) != rows:
        raise SimulationError("%s: %d rows, not %d" % (path, len(table), rows))
    scale = [row[0] for row in table]
    return scale, [[row[2 * index + 1] for row in table] for index in range(vectors)]
