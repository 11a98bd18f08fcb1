# =============================================================================
# model.py            Model from block runs, against the extracted core
# =============================================================================

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import arithmetic, sensor   # noqa: E402
import measure                          # noqa: E402
import spice                            # noqa: E402
import temperature_sweep                # noqa: E402

TRIM_SUPPLY         = 3.3
GRID_C              = (-40.0, 125.0, 5.0)
WIDE_C              = (-40.0, 125.0)
RING_TEMPS          = (-40.0, -15.0, 15.0, 55.0, 80.0, 125.0)
REFERENCE_TEMPS     = (-40.0, 0.0, 30.0, 100.0, 125.0)
READ_TEMPS          = (0.0, 125.0)
NOISE_TEMPS         = (-40.0, 30.0, 125.0)

CONVERTER_SWEEP     = (0.85, 1.9, 0.01)         # vcs, V
SWITCH_SWEEP        = (0.5e-6, 30e-6, 0.5e-6)   # diode current, A
HOLD_OFFSET_V       = 0.3                       # osc held this far from a rail
MIRROR_TOLERANCE    = 0.4                       # stage over converter current, relative
NOISE_SWEEP         = "dec 10 1 1g"

RING_RUN_S          = 12e-6
RING_SETTLED_S      = 4e-6

# Ring cell nodes and its place in the analog top
CONVERTER_GATE      = "vcs"
CONVERTER_SOURCE    = "degen"
SWITCH_GATE         = "osc"
SWITCH_DRAIN        = "ring1"
RING_PATH           = "xdut.xlocal.xring"
HOLD_NODE           = "xdut.xlocal.osc"


class NetlistError(RuntimeError):
    pass


def grid():
    low, high, step = GRID_C
    return np.arange(low, high + step / 2, step)


def wide_grid():
    """Table temperatures within the range of the wide-range figures."""
    temps = grid()
    return temps[(temps >= WIDE_C[0] - 1e-9) & (temps <= WIDE_C[1] + 1e-9)]


def sweep_points(sweep):
    low, high, step = sweep
    return int(round((high - low) / step)) + 1


# -----------------------------------------------------------------------------
# Ring cell devices
# -----------------------------------------------------------------------------

def cell_lines(netlist, cell):
    """Instance lines of one subcircuit, continuations joined."""
    lines, inside = [], False
    for raw in Path(netlist).read_text().splitlines():
        fields = raw.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
            continue
        if fields[0].lower() == ".ends":
            inside = False
            continue
        if not inside or raw.startswith("*"):
            continue
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    if not lines:
        raise NetlistError("%s holds no subcircuit %s" % (netlist, cell))
    return lines


def transistor(lines, model, gate, drain=None, source=None):
    """Name, model and parameter text of the one MOS instance that matches."""
    found = []
    for line in lines:
        fields = line.split()
        if len(fields) < 6 or not fields[0].lower().startswith("x"):
            continue
        name, nodes, device = fields[0], fields[1:5], fields[5]
        if not device.endswith("__" + model):
            continue
        if nodes[1] != gate or (drain and nodes[0] != drain) or (source and nodes[2] != source):
            continue
        found.append((name.lower(), device, " ".join(fields[6:])))
    if len(found) != 1:
        raise NetlistError("%d %s instances with gate %s in the ring" % (len(found), model, gate))
    return found[0]


def ring_devices(settings):
    lines = cell_lines(settings["netlist"], "ring")
    return {"converter": transistor(lines, "nfet_01v8", CONVERTER_GATE, source=CONVERTER_SOURCE),
            "nswitch": transistor(lines, "nfet_01v8", SWITCH_GATE, drain=SWITCH_DRAIN),
            "pswitch": transistor(lines, "pfet_01v8", SWITCH_GATE, drain=SWITCH_DRAIN)}


def resistors(settings):
    """Paths in the top of the ring cell's resistors, whatever their kit device."""
    found = []
    for line in cell_lines(settings["netlist"], "ring"):
        fields = line.split()
        if fields[0].lower().startswith("x") and any("__res_" in field for field in fields[1:]
                                                      if "=" not in field):
            found.append("%s.%s" % (RING_PATH, fields[0].lower()))
    if not found:
        raise NetlistError("the ring holds no resistor")
    return found


def current_probe(path, device):
    name, model, _ = device
    return "@m.%s.%s.m%s[id]" % (path, name, model)


# -----------------------------------------------------------------------------
# Block decks
# -----------------------------------------------------------------------------

def preamble(settings, title, levels=()):
    return [title, spice.header(settings, list(levels)), ".option num_threads=1"]


def top_circuit(settings, title):
    return temperature_sweep.circuit(settings, title, run=("vccd", "0"))


def supply_deck(settings, supplies):
    """Bias, stack and regulator over temperature, loaded by the rest of the top."""
    low, high, step = GRID_C
    lines = top_circuit(settings, "* stack and rail at %s" % settings["corner"])
    lines += [".control", "save v(xdut.xlocal.vcs) v(xdut.vreg)"]
    for index, supply in enumerate(supplies):
        lines += ["alterparam vdd = %g" % supply,
                  "reset",
                  "dc temp %g %g %g" % (low, high, step),
                  "wrdata supply_%d.txt v(xdut.xlocal.vcs) v(xdut.vreg)" % index,
                  "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


def converter_deck(settings, devices, vreg):
    """Ring cell with osc held low, so the converter runs alone at DC."""
    low, high, step = GRID_C
    probe = current_probe("xring", devices["converter"])
    lines = preamble(settings, "* converter at %s" % settings["corner"]) + [
        "Vreg vreg 0 %.6f" % vreg,
        "Vcs  vcs  0 1.4",
        "Vosc osc  0 %g" % HOLD_OFFSET_V,
        "xring vreg 0 vcs osc ring",
        ".control",
        "save %s v(xring.degen)" % probe,
        "dc Vcs %g %g %g temp %g %g %g" % (CONVERTER_SWEEP + (low, high, step)),
        "wrdata converter.txt %s v(xring.degen)" % probe,
        ".endc", ".end", ""]
    return "\n".join(lines)


def switch_deck(settings, devices, vreg):
    """The ring's two switch devices, diode-connected in series on one current."""
    low, high, step = GRID_C
    _, pmodel, pparams = devices["pswitch"]
    _, nmodel, nparams = devices["nswitch"]
    lines = preamble(settings, "* stage switches at %s" % settings["corner"]) + [
        "Vtop top 0 %.6f" % vreg,
        "Xp   pg pg top top %s %s" % (pmodel, pparams),
        "Isw  pg ng 1u",
        "Xn   ng ng 0 0 %s %s" % (nmodel, nparams),
        ".control",
        "save v(ng) v(pg)",
        "dc Isw %g %g %g temp %g %g %g" % (SWITCH_SWEEP + (low, high, step)),
        "let vsg = %.6f - v(pg)" % vreg,
        "wrdata switches.txt v(ng) vsg",
        ".endc", ".end", ""]
    return "\n".join(lines)


def noise_deck(settings, points, converter):
    """Stage current noise of the ring in the top, osc held near each rail."""
    lines = top_circuit(settings, "* stage current noise at %s" % settings["corner"]) + [
        "Vosc   %s 0 dc %g ac 0" % (HOLD_NODE, HOLD_OFFSET_V),
        "Hsense sense 0 Vosc 1",
        "Rsense sense 0 1meg",
        ".control"]
    for index, (temp, held) in enumerate(points):
        lines += ["alter Vosc dc = %.6f" % held,
                  "option temp = %g" % temp,
                  "op",
                  "let stage_%d = abs(i(Vosc))" % index,
                  "let converter_%d = abs(%s)" % (index, current_probe(RING_PATH, converter)),
                  "print stage_%d converter_%d" % (index, index),
                  "noise v(sense) Vosc %s 1" % NOISE_SWEEP,
                  "print all > totals_%d.txt" % index,
                  "setplot noise1",
                  "wrdata noise_%d.txt onoise_spectrum" % index,
                  "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


def noise_totals(path):
    """Integrated output noise of every device, as ngspice prints the summary."""
    totals = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split("=")
        if len(fields) != 2 or not fields[0].strip():
            raise spice.SimulationError("%s:%d: garbled line" % (path, number))
        try:
            value = float(fields[1])
        except ValueError:
            raise spice.SimulationError("%s:%d: garbled line" % (path, number)) from None
        name = fields[0].strip()
        if name.startswith("onoise_total"):
            totals[name] = value
    if "onoise_total" not in totals:
        raise spice.SimulationError("%s: no onoise_total" % path)
    return totals


def mirror_ratio(stage, converter):
    """Stage over converter current, which must match the model's mirror.

    At a held point the stage sources see another VDS than the diode, so the
    ratio runs 1.8 to 2.6 over the corners. The tolerance is wide for that, and still
    catches a mirror redrawn to another ratio, which C(T) would otherwise absorb.
    """
    if not converter > 0:
        raise spice.SimulationError("converter current is %g" % converter)
    ratio = stage / converter
    if abs(ratio / sensor.STAGE_MIRROR - 1.0) > MIRROR_TOLERANCE:
        raise spice.SimulationError("a stage carries %.3f times the converter current, not %g"
                                    % (ratio, sensor.STAGE_MIRROR))
    return ratio


def resistor_share(totals, paths):
    """Share of the output noise power from the ring's resistors, checked first.

    Every device total must be finite and non-negative, because the kit's fully-on
    nfet_g5v0d10v5 can give negative thermal noise. Every ring resistor must show
    thermal noise, because a silent model would leave it out of the estimate.
    """
    for name, value in totals.items():
        if not np.isfinite(value) or value < 0:
            raise spice.SimulationError("noise of %s is %g" % (name, value))
    power = 0.0
    for path in paths:
        prefix = "onoise_total_r.%s." % path
        thermal = [value for name, value in totals.items()
                   if name.startswith(prefix) and name.endswith("_thermal")]
        if not thermal or not max(thermal) > 0:
            raise spice.SimulationError("resistor %s makes no thermal noise in .noise" % path)
        power += sum(value ** 2 for value in thermal)
    total = totals["onoise_total"]
    if not total > 0:
        raise spice.SimulationError("output noise is %g" % total)
    return power / total ** 2


# -----------------------------------------------------------------------------
# Block runs
# -----------------------------------------------------------------------------

def run_supplies(settings, supplies):
    folder = settings["dir"]
    spice.run(supply_deck(settings, supplies), "supply", folder)
    temps = grid()
    tables = {}
    for index, supply in enumerate(supplies):
        scale, (vcs, vreg) = spice.read_columns("%s/supply_%d.txt" % (folder, index), 2, temps.size)
        if not np.allclose(scale, temps):
            raise spice.SimulationError("supply sweep %d is not on the temperature grid" % index)
        tables["%g" % supply] = {"vcs": vcs, "vreg": vreg}
    return tables


def run_converter(settings, devices, vreg):
    folder = settings["dir"]
    spice.run(converter_deck(settings, devices, vreg), "converter", folder)
    columns = sweep_points(CONVERTER_SWEEP)
    rows = grid().size
    scale, (current, source) = spice.read_columns("%s/converter.txt" % folder, 2, rows * columns)
    gate = np.array(scale[:columns])
    return {"vcs": gate.tolist(),
            "current": np.reshape(current, (rows, columns)).tolist(),
            "source": np.reshape(source, (rows, columns)).tolist()}


def run_switches(settings, devices, vreg):
    folder = settings["dir"]
    spice.run(switch_deck(settings, devices, vreg), "switches", folder)
    columns = sweep_points(SWITCH_SWEEP)
    rows = grid().size
    scale, (vgsn, vsgp) = spice.read_columns("%s/switches.txt" % folder, 2, rows * columns)
    return {"current": scale[:columns],
            "vgsn": np.reshape(vgsn, (rows, columns)).tolist(),
            "vsgp": np.reshape(vsgp, (rows, columns)).tolist()}


def run_noise(settings, parameters, devices, paths):
    points = []
    for temp in NOISE_TEMPS:
        vreg = parameters.vreg(temp, parameters.vdd)
        points += [(temp, HOLD_OFFSET_V), (temp, vreg - HOLD_OFFSET_V)]
    names = ["%s_%d" % (name, index) for index in range(len(points)) for name in ("stage", "converter")]
    figures = spice.run(noise_deck(settings, points, devices["converter"]), "noise",
                        settings["dir"], expect=names)
    results = []
    for index, (temp, held) in enumerate(points):
        scale, (density,) = spice.read_columns("%s/noise_%d.txt" % (settings["dir"], index), 1)
        totals = noise_totals("%s/totals_%d.txt" % (settings["dir"], index))
        results.append({"temp": temp, "side": "p" if held < 0.9 else "n",
                        "current": figures["stage_%d" % index],
                        "mirror": mirror_ratio(figures["stage_%d" % index],
                                               figures["converter_%d" % index]),
                        "resistor_share": resistor_share(totals, paths),
                        "frequency": scale, "spectrum": density})
    return results


def run_transistors(settings):
    """Ring frequencies of the extracted top, for the fit and for the reference."""
    points = [(temp, settings["vdd"]) for temp in sorted(set(RING_TEMPS) | set(REFERENCE_TEMPS))]
    if abs(settings["vdd"] - TRIM_SUPPLY) > 1e-6:
        points += [(temp, TRIM_SUPPLY) for temp in sensor.TRIM_TEMPS]
    measured = temperature_sweep.sweep(settings, points, RING_RUN_S, RING_SETTLED_S)
    return dict(zip(points, measured))


def reference_points(transistors, supply):
    """The sweep's points that the model is judged at, fit-only temperatures left out."""
    return {point: frequency for point, frequency in transistors.items()
            if point[0] in REFERENCE_TEMPS or abs(point[1] - supply) > 1e-6}


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def label(temp):
    return "%dc" % temp if temp >= 0 else "minus%dc" % -temp


def jitter(parameters, noise):
    """Worst count spread over the noise temperatures, in C and in 256-cycle counts."""
    sides = {(point["temp"], point["side"]): point for point in noise}
    worst = {}
    for cycles in (sensor.LONG_CYCLES, sensor.SHORT_CYCLES):
        spreads = []
        for temp in NOISE_TEMPS:
            ring = sensor.frequency(parameters, temp, parameters.vdd)
            counts = sensor.ring_count_spread(sides[(temp, "p")], sides[(temp, "n")], ring, cycles)
            per_degree = sensor.counts_per_degree(parameters, temp, parameters.vdd)
            spreads.append((counts / per_degree, counts))
        worst[cycles] = max(spreads)
    return worst


def main():
    settings = spice.corner()
    folder = settings["dir"]
    supplies = [settings["vdd"]]
    if abs(settings["vdd"] - TRIM_SUPPLY) > 1e-6:
        supplies.append(TRIM_SUPPLY)

    # Block runs
    devices = ring_devices(settings)
    data = {"corner": settings["corner"], "process": settings["process"],
            "vdd": settings["vdd"], "trim_vdd": TRIM_SUPPLY,
            "temps": grid().tolist(),
            "source": "block runs of the extracted sense core, ring fitted in the analog top"}
    data["supplies"] = run_supplies(settings, supplies)
    rail = float(np.interp(30.0, grid(), data["supplies"]["%g" % settings["vdd"]]["vreg"]))
    data["converter"] = run_converter(settings, devices, rail)
    data["switches"] = run_switches(settings, devices, rail)
    parameters = sensor.Parameters(data)

    # Ring in the top, which fits C(T) and is the reference
    transistors = run_transistors(settings)
    ring = [transistors[(temp, settings["vdd"])] for temp in RING_TEMPS]
    capacitances, residuals = sensor.fit_capacitance(parameters, RING_TEMPS, ring)
    data["ring"] = {"temps": list(RING_TEMPS), "frequency": ring}
    noise = run_noise(settings, parameters, devices, resistors(settings))
    data["noise"] = noise
    parameters = sensor.Parameters(dict(data, capacitance=parameters.coefficients.tolist()))
    parameters.save(Path(folder) / "model_parameters.json")
    reference = reference_points(transistors, settings["vdd"])

    # Model against transistors
    modelled = {(temp, supply): sensor.frequency(parameters, temp, supply)
                for temp, supply in reference}
    errors = {point: modelled[point] / reference[point] - 1.0 for point in reference}

    trim_model = [sensor.frequency(parameters, temp, TRIM_SUPPLY) for temp in sensor.TRIM_TEMPS]
    trim_transistors = [reference[(temp, TRIM_SUPPLY)] for temp in sensor.TRIM_TEMPS]
    read_model = {temp: sensor.frequency(parameters, temp, settings["vdd"]) for temp in READ_TEMPS}
    read_transistors = {temp: reference[(temp, settings["vdd"])] for temp in READ_TEMPS}
    _, _, model_errors = sensor.trimmed_errors(trim_model, read_model)
    _, _, transistor_errors = sensor.trimmed_errors(trim_transistors, read_transistors)
    difference = max(abs(model_errors[temp] - transistor_errors[temp]) for temp in READ_TEMPS)

    wide = {float(temp): sensor.frequency(parameters, temp, settings["vdd"]) for temp in wide_grid()}
    slope, offset, wide_errors = sensor.trimmed_errors(trim_model, wide)
    fastest = max(wide.values())
    per_degree = min(sensor.counts_per_degree(parameters, temp, settings["vdd"])
                     for temp in wide_grid())
    spread = jitter(parameters, noise)

    # Block parameters
    print("model_vcs_30c_v = %.5f" % parameters.vcs(30.0, settings["vdd"]))
    print("model_vreg_30c_v = %.5f" % parameters.vreg(30.0, settings["vdd"]))
    current = sensor.stage_current(parameters, 30.0, settings["vdd"])
    print("model_stage_current_30c_ua = %.4f" % (current * 1e6))
    print("model_veff_30c_v = %.4f" % sensor.effective_swing(parameters, current, 30.0))
    for temp, capacitance in zip(RING_TEMPS, capacitances):
        print("model_capacitance_%s_ff = %.2f" % (label(temp), capacitance * 1e15))
    print("model_fit_residual_pct = %.4f" % (100 * np.max(np.abs(residuals))))

    # Frequency agreement
    for (temp, supply), measured in reference.items():
        name = label(temp) if supply == settings["vdd"] else "%s_trim_supply" % label(temp)
        print("transistor_frequency_%s_mhz = %.5f" % (name, measured / 1e6))
        print("model_frequency_%s_mhz = %.5f" % (name, modelled[(temp, supply)] / 1e6))
    print("frequency_error_pct = %.4f" % (100 * max(abs(error) for error in errors.values())))

    # Trimmed error, model and transistors
    for temp in READ_TEMPS:
        print("model_error_%s = %.4f" % (label(temp), model_errors[temp]))
        print("transistor_error_%s = %.4f" % (label(temp), transistor_errors[temp]))
    print("trimmed_difference_c = %.4f" % difference)
    print("model_trim_slope = %d" % slope)
    print("model_trim_offset = %d" % offset)
    print("trimmed_error_wide_c = %.4f" % max(abs(error) for error in wide_errors.values()))

    # Quantisation and jitter
    print("model_fastest_mhz = %.5f" % (fastest / 1e6))
    print("model_counts_per_c = %.4f" % per_degree)
    print("quantisation_256_c = %.4f" % (1.0 / per_degree))
    print("quantisation_32_c = %.4f" % (8.0 / per_degree))
    print("jitter_estimate_256_counts = %.5f" % spread[sensor.LONG_CYCLES][1])
    print("jitter_estimate_3sigma_256_c = %.5f" % (3 * spread[sensor.LONG_CYCLES][0]))
    print("jitter_estimate_32_counts = %.5f" % spread[sensor.SHORT_CYCLES][1])
    print("jitter_estimate_3sigma_32_c = %.5f" % (3 * spread[sensor.SHORT_CYCLES][0]))
    print("noise_ring_resistors_pct = %.3f" % (100 * min(point["resistor_share"] for point in noise)))
    print("noise_mirror_low = %.4f" % min(point["mirror"] for point in noise))
    print("noise_mirror_high = %.4f" % max(point["mirror"] for point in noise))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, sensor.ParameterError,
            arithmetic.CodeError, NetlistError, OSError) as error:
        print("error: %s" % error, file=sys.stderr)
        sys.exit(1)
