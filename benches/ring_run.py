# =============================================================================
# ring_run.py         Sense core start, stop and open run input
# =============================================================================

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import spice    # noqa: E402

RUN_RISE_S      = 5e-6
WINDOW_DELAY_S  = 4e-6            # 4 clk cycles at 1 MHz
WINDOW_CYCLES   = 8
SETTLED_FROM_S  = 25e-6
STOP_S          = 45e-6
ROUTE_F         = 100e-15         # about 1 mm of metal2
LEVELS          = ["sense_core"]

DEVICE = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\w+)", re.I)


class BenchError(RuntimeError):
    pass

# -----------------------------------------------------------------------------
# Probes
# -----------------------------------------------------------------------------
# The leakage figures need device currents. The macro's devices are named by
# the extraction, so each is found by its model and the nets on its pins.


def subcircuits(text):
    cells, name = {}, None
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            name = fields[1].lower()
            cells[name] = []
        elif keyword == ".ends":
            name = None
        elif name and not line.startswith(("*", "+")):
            cells[name].append(line)
    return cells


def named(net, local):
    net = net.lower()
    return net == local or net.endswith("_" + local)


def device_path(text, model, gate, terminal):
    """Probe path of the device with this gate and one channel terminal."""
    cells = subcircuits(text)

    def search(cell, prefix):
        for line in cells.get(cell, []):
            match = DEVICE.match(line)
            if match:
                name, drain, gate_net, source, _, kind = match.groups()
                if kind.lower() == "sky130_fd_pr__" + model and named(gate_net, gate) \
                        and (named(drain, terminal) or named(source, terminal)):
                    return "%s.%s.msky130_fd_pr__%s" % (prefix, name.lower(), model)
                continue
            fields = line.split()
            if fields[0].lower().startswith("x") and fields[-1].lower() in cells:
                found = search(fields[-1].lower(), "%s.%s" % (prefix, fields[0].lower()))
                if found:
                    return found
        return None

    path = search("sense_core", "xdriven")
    if not path:
        raise BenchError("no %s with gate %s on %s in the netlist" % (model, gate, terminal))
    return "@m.%s[id]" % path

# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------


def deck(settings, probes):
    saves = " ".join(probes.values())
    measures = "\n".join(
        "meas tran %s avg %s from=%g to=%g" % (name, probe, SETTLED_FROM_S, STOP_S)
        for name, probe in probes.items())
    return f"""* ring_run: start, stop and open run input
.option num_threads=1
{spice.header(settings, LEVELS)}

Vdd    vdd    0 {settings['vdd']}
Vccd   vccd   0 {settings['vccd']}
Vreg   vreg   0 1.8
Vopen  vreg_o 0 1.8
Xiota  iota   iota   0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=20 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=2
Xiota_o iota_o iota_o 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=20 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=2

* run from the logic, low until {RUN_RISE_S * 1e6:g} us
Vrun   run    0 pwl 0 0 {RUN_RISE_S} 0 {RUN_RISE_S + 0.2e-9} {settings['vccd']}
Xdriven vdd 0 vreg   run    ring_out   iota   sense_core
Xinput  ring_out   0 0 vccd vccd ring_logic   sky130_fd_sc_hd__clkbuf_1

* run left open on its route after being driven high
Crun   run_o  0 {ROUTE_F}
Xopen   vdd 0 vreg_o run_o  ring_out_o iota_o sense_core
Xinput_o ring_out_o 0 0 vccd vccd ring_logic_o sky130_fd_sc_hd__clkbuf_1

.ic v(run_o)={settings['vccd']}

.control
save ring_logic ring_logic_o run_o i(vreg) {saves}
tran 1n {STOP_S}
meas tran stopped_a avg i(vreg) from={RUN_RISE_S - 2e-6} to={RUN_RISE_S}
meas tran open_run_v avg v(run_o) from={STOP_S - 5e-6} to={STOP_S}
{measures}
let stopped_ua = -1e6 * stopped_a
echo "stopped_current_ua = $&stopped_ua"
echo "open_run_v = $&open_run_v"
let shunt_share_pct = 100 * abs(shunt_a) / abs(copy_a)
let hold_share_pct = 100 * (abs(hold1_a) + abs(hold2_a) + abs(hold3_a)) / 3 / (2 * abs(copy_a))
echo "shunt_leakage_share_pct = $&shunt_share_pct"
echo "hold_leakage_share_pct = $&hold_share_pct"
wrdata ring_logic.txt v(ring_logic)
wrdata ring_logic_open.txt v(ring_logic_o)
.endc
.end
"""

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------


def first_edge(times, values, threshold, start):
    for index in range(1, len(times)):
        if times[index] <= start:
            continue
        if (values[index - 1] < threshold) != (values[index] < threshold):
            return times[index]
    raise BenchError("no ring edge after run rises")


def mean_frequency(edges, start, cycles):
    after = [edge for edge in edges if edge >= start]
    if len(after) < cycles + 1:
        raise BenchError("%d ring edges after %.1f us, need %d" % (len(after), start * 1e6, cycles + 1))
    return cycles / (after[cycles] - after[0])


def main():
    settings = spice.corner()
    folder = Path(settings["dir"])
    text = Path(settings["netlist"]).read_text()
    if ".subckt sense_core " not in text.lower():
        text += (spice.ROOT / "netlist" / "sense_core.spice").read_text()
    probes = {
        "shunt_a": device_path(text, "nfet_01v8", "run_n", "nbias"),
        "copy_a":  device_path(text, "pfet_01v8_lvt", "pbias", "nbias"),
        "hold1_a": device_path(text, "pfet_01v8", "run_late", "ring1"),
        "hold2_a": device_path(text, "pfet_01v8", "run_late", "ring2"),
        "hold3_a": device_path(text, "pfet_01v8", "run_buf", "osc"),
    }
    figures = spice.run(deck(settings, probes), "ring_run", folder,
                        expect=("stopped_current_ua", "open_run_v",
                                "shunt_leakage_share_pct", "hold_leakage_share_pct"))

    threshold = settings["vccd"] / 2
    times, values = spice.read_waveform(folder / "ring_logic.txt")
    edges = measure.rising_crossings(times, values, threshold)
    window = mean_frequency(edges, RUN_RISE_S + WINDOW_DELAY_S, WINDOW_CYCLES)
    settled = mean_frequency(edges, SETTLED_FROM_S, len([e for e in edges if e >= SETTLED_FROM_S]) - 1)

    open_times, open_values = spice.read_waveform(folder / "ring_logic_open.txt")
    open_edges = measure.rising_crossings(open_times, open_values, threshold, start=10e-6)

    results = {
        "first_edge_us":             1e6 * (first_edge(times, values, threshold, RUN_RISE_S) - RUN_RISE_S),
        "window_frequency_error_pct": 100 * abs(window / settled - 1),
        "settled_frequency_mhz":     settled / 1e6,
        "stopped_current_ua":        figures["stopped_current_ua"],
        "switch_leakage_share_pct":  max(figures["shunt_leakage_share_pct"],
                                         figures["hold_leakage_share_pct"]),
        "open_run_v":                figures["open_run_v"],
        "open_run_edges":            len(open_edges),
    }
    for name, value in results.items():
        print("%s = %.6g" % (name, value))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SimulationError, measure.MeasureError) as error:
        print("ring_run: %s" % error, file=sys.stderr)
        sys.exit(1)
