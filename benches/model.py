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
RING_TEMPS          = (-40.0, -15.0, 15.0, 55.0, 80.0, 125.0)
REFERENCE_TEMPS     = (-40.0, 0.0, 30.0, 100.0, 125.0)
READ_TEMPS          = (0.0, 125.0)
NOISE_TEMPS         = (-40.0, 30.0, 125.0)

CONVERTER_SWEEP     = (0.85, 1.9, 0.01)         # vcs, V
SWITCH_SWEEP        = (0.5e-6, 30e-6, 0.5e-6)   # diode current, A
HOLD_OFFSET_V       = 0.3                       # osc held this far from a rail
NOISE_SWEEP         = "dec 10 1 1g"

RING_RUN_S          = 8e-6
RING_SETTLED_S      = 1.5e-6
REFERENCE_RUN_S     = 12e-6
REFERENCE_SETTLED_S = 4e-6


class NetlistError(RuntimeError):
    pass


def grid():
    low, high, step = GRID_C
    return np.arange(low, high + step / 2, step)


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
    return {"converter": transistor(lines, "nfet_01v8", "vcs", source="degen"),
            "nswitch": transistor(lines, "nfet_01v8", "osc", drain="ring1"),
            "pswitch": transistor(lines, "pfet_01v8", "osc", drain="ring1")}


def current_probe(path, device):
    name, model, _ = device
    return "@m.%s.%s.m%s[id]" % (path, name, model)


# -----------------------------------------------------------------------------
# Block decks
# -----------------------------------------------------------------------------

def preamble(settings, title, levels=()):
    return [title, spice.header(settings, list(levels)), ".option num_threads=1"]


def top_circuit(settings, title):
    return temperature_sweep.circuit(settings, title, kicked=False) + ["Cclock ring_logic 0 2f"]


def supply_deck(settings, supplies):
    """Bias, stack and regulator over temperature, loaded by the rest of the top."""
    low, high, step = GRID_C
    lines = top_circuit(settings, "* stack and rail at %s" % settings["corner"])
    lines += [".control", "save v(xdut.xcore.vcs) v(xdut.vreg)"]
    for index, supply in enumerate(supplies):
        lines += ["alterparam vdd = %g" % supply,
                  "reset",
                  "dc temp %g %g %g" % (low, high, step),
                  "wrdata supply_%d.txt v(xdut.xcore.vcs) v(xdut.vreg)" % index,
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


def ring_cell():
    """Ring cell with its buffer and logic input, fed at the block run's vcs and vreg."""
    return [
        "Vreg  vreg_s 0 1.8",
        "Rreg  vreg_s vreg 1",
        "Vcs   vcs_s  0 1.4",
        "Rcs   vcs_s  vcs 20k",
        "Vccd  vccd   0 {vccd}",
        "xring   vreg 0 vcs osc ring",
        "xbuffer vreg 0 osc ring_out ring_buffer",
        "xinput  ring_out 0 0 vccd vccd ring_logic sky130_fd_sc_hd__clkbuf_1",
        "Cclock  ring_logic 0 2f"]


def ring_deck(settings, points):
    lines = preamble(settings, "* ring transients at %s" % settings["corner"]) + ring_cell()
    lines += [".ic v(xring.ring1)=0", ".control", "save ring_logic"]
    for index, (temp, vcs, vreg) in enumerate(points):
        lines += ["alter Vcs dc = %.6f" % vcs,
                  "alter Vreg dc = %.6f" % vreg,
                  "option temp = %g" % temp,
                  "tran 1n %g" % RING_RUN_S,
                  "wrdata ring_%d.txt v(ring_logic)" % index,
                  "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


def noise_deck(settings, points):
    """Stage current noise with osc held near each rail, one stage pulling against it."""
    lines = preamble(settings, "* stage current noise at %s" % settings["corner"]) + [
        "Vreg   vreg  0 1.8",
        "Vcs    vcs   0 dc 1.4 ac 0",
        "Vosc   osc   0 %g" % HOLD_OFFSET_V,
        "Hsense sense 0 Vosc 1",
        "Rsense sense 0 1meg",
        "xring  vreg 0 vcs osc ring",
        ".control"]
    for index, (temp, vcs, vreg, held) in enumerate(points):
        lines += ["alter Vcs dc = %.6f" % vcs,
                  "alter Vreg dc = %.6f" % vreg,
                  "alter Vosc dc = %.6f" % held,
                  "option temp = %g" % temp,
                  "op",
                  "let stage_%d = abs(i(Vosc))" % index,
                  "print stage_%d" % index,
                  "noise v(sense) Vcs %s" % NOISE_SWEEP,
                  "setplot noise1",
                  "wrdata noise_%d.txt onoise_spectrum" % index,
                  "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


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


def frequencies(folder, prefix, count, threshold, start):
    result = []
    for index in range(count):
        times, values = spice.read_waveform("%s/%s_%d.txt" % (folder, prefix, index))
        result.append(measure.frequency(times, values, threshold, start=start))
    return result


def run_ring(settings, parameters):
    points = [(temp, parameters.vcs(temp, parameters.vdd), parameters.vreg(temp, parameters.vdd))
              for temp in RING_TEMPS]
    spice.run(ring_deck(settings, points), "ring", settings["dir"])
    return frequencies(settings["dir"], "ring", len(points), settings["vccd"] / 2.0, RING_SETTLED_S)


def run_noise(settings, parameters):
    points = []
    for temp in NOISE_TEMPS:
        vcs = parameters.vcs(temp, parameters.vdd)
        vreg = parameters.vreg(temp, parameters.vdd)
        points += [(temp, vcs, vreg, HOLD_OFFSET_V), (temp, vcs, vreg, vreg - HOLD_OFFSET_V)]
    figures = spice.run(noise_deck(settings, points), "noise", settings["dir"],
                        expect=["stage_%d" % index for index in range(len(points))])
    results = []
    for index, (temp, _, _, held) in enumerate(points):
        scale, (density,) = spice.read_columns("%s/noise_%d.txt" % (settings["dir"], index), 1)
        results.append({"temp": temp, "side": "p" if held < 0.9 else "n",
                        "current": figures["stage_%d" % index],
                        "frequency": scale, "spectrum": density})
    return results


def run_reference(settings):
    points = [(temp, settings["vdd"]) for temp in REFERENCE_TEMPS]
    if abs(settings["vdd"] - TRIM_SUPPLY) > 1e-6:
        points += [(temp, TRIM_SUPPLY) for temp in sensor.TRIM_TEMPS]
    measured = temperature_sweep.sweep(settings, points, REFERENCE_RUN_S, REFERENCE_SETTLED_S)
    return dict(zip(points, measured))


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
            "temps": grid().tolist(), "source": "block runs of the extracted sense core"}
    data["supplies"] = run_supplies(settings, supplies)
    rail = float(np.interp(30.0, grid(), data["supplies"]["%g" % settings["vdd"]]["vreg"]))
    data["converter"] = run_converter(settings, devices, rail)
    data["switches"] = run_switches(settings, devices, rail)
    parameters = sensor.Parameters(data)

    ring = run_ring(settings, parameters)
    capacitances, residuals = sensor.fit_capacitance(parameters, RING_TEMPS, ring)
    data["ring"] = {"temps": list(RING_TEMPS), "frequency": ring}
    noise = run_noise(settings, parameters)
    data["noise"] = noise
    parameters = sensor.Parameters(dict(data, capacitance=parameters.coefficients.tolist()))
    parameters.save(Path(folder) / "model_parameters.json")

    # Transistor reference
    reference = run_reference(settings)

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

    wide = {float(temp): sensor.frequency(parameters, temp, settings["vdd"]) for temp in grid()}
    slope, offset, wide_errors = sensor.trimmed_errors(trim_model, wide)
    fastest = max(wide.values())
    per_degree = min(sensor.counts_per_degree(parameters, temp, settings["vdd"]) for temp in grid())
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


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, sensor.ParameterError,
            arithmetic.CodeError, NetlistError, OSError) as error:
        print("error: %s" % error, file=sys.stderr)
        sys.exit(1)
