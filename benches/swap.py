# =============================================================================
# swap.py             Rail and frequency through a channel swap
# =============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure            # noqa: E402
import spice              # noqa: E402
import temperature_sweep  # noqa: E402

TO_REMOTE_S     = 25e-6
TO_LOCAL_S      = 60e-6
STOP_S          = 95e-6
WINDOW_DELAY_S  = 4e-6            # 4 clk cycles at 1 MHz
WINDOW_CYCLES   = 8
RAIL_SPAN_S     = 10e-6
RAIL_BEFORE_S   = 5e-6
LOCAL_SETTLED   = (12e-6, 24e-6)
REMOTE_SETTLED  = (40e-6, 58e-6)

# the remote runs hot and the local cool
HOT_C, COOL_C   = 150.0, 60.0
CURRENT_RUN_S     = 36e-6
CURRENT_FROM_S    = 5e-6
CURRENT_STOP_S    = 24e-6
CURRENT_STOPPED_S = 30e-6


class BenchError(RuntimeError):
    pass

# -----------------------------------------------------------------------------
# Hot remote
# -----------------------------------------------------------------------------


def current_deck(settings):
    """One macro on an ideal rail, running and then stopped, at the hot and cool temperatures."""
    lines = ["* macro current at %g C and %g C" % (HOT_C, COOL_C),
             spice.header(settings, ["sense_core"]),
             ".option num_threads=1",
             "Vdd   vdd  0 {vdd}",
             "Vreg  vreg 0 1.8",
             "Vrun  run  0 pwl(0 0 0.2u 0 0.2002u {vccd} %g {vccd} %g 0)"
             % (CURRENT_STOP_S, CURRENT_STOP_S + 0.2e-9),
             "Xiota iota iota 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2.5 L=20 nf=1 "
             "ad=0.725 as=0.725 pd=5.58 ps=5.58 m=2",
             "Xcore vdd 0 vreg run ring_out iota sense_core",
             "Cnext ring_out 0 2f",
             ".control",
             "save i(vreg) ring_out"]
    for name, temp in (("hot", HOT_C), ("cool", COOL_C)):
        lines += ["reset",
                  "option temp = %g" % temp,
                  "tran 1n %g" % CURRENT_RUN_S,
                  "meas tran %s_start when v(ring_out)=0.9 rise=3 from=%g" % (name, CURRENT_FROM_S),
                  "meas tran %s_end   when v(ring_out)=0.9 rise=13 from=%g" % (name, CURRENT_FROM_S),
                  "meas tran %s_a avg i(vreg) from=%s_start to=%s_end" % (name, name, name),
                  "meas tran %s_s avg i(vreg) from=%g to=%g"
                  % (name, CURRENT_STOPPED_S, CURRENT_RUN_S),
                  "let %s_ua = -1e6 * %s_a" % (name, name),
                  "let %s_stopped_ua = -1e6 * %s_s" % (name, name),
                  'echo "run_%s_ua = $&%s_ua"' % (name, name),
                  'echo "stopped_%s_ua = $&%s_stopped_ua"' % (name, name),
                  "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


def with_sink(level, rail):
    """The analog top with a mirror sink on one core's rail, for this bench only."""
    text = level.replace(".subckt riotherm vdd vss vccd vref run_local run_remote ring_local ring_remote",
                         ".subckt riotherm_sink vdd vss vccd vref run_local run_remote ring_local "
                         "ring_remote sink_gate")
    if text == level:
        raise BenchError("the analog top's port line has changed")
    sink = ("Xsink %s sink_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 nf=1 "
            "ad=1.16 as=1.16 pd=8.58 ps=8.58" % rail)
    if ".ends riotherm" not in text:
        raise BenchError("the analog top has no end line")
    return text.replace(".ends riotherm", sink + "\n.ends riotherm_sink")


def sink_levels(currents):
    """Sink levels on the remote's rail (remote stopped, remote running).

    The hot remote's current differs from the cool one's by a step of its own
    in each state. A sink can only add current, so it carries the difference
    less the smaller of the two, which keeps every step of the rail's load.
    """
    stopped = currents["stopped_hot_ua"] - currents["stopped_cool_ua"]
    running = currents["run_hot_ua"] - currents["run_cool_ua"]
    least = min(stopped, running)
    return stopped - least, running - least

# -----------------------------------------------------------------------------
# Swap deck
# -----------------------------------------------------------------------------


def sink_wave(levels):
    """Sink current through the run, following the remote's state."""
    stopped, running = levels
    step = 1e-9
    return "pwl(0 %gu %g %gu %g %gu %g %gu %g %gu)" % (
        stopped, TO_REMOTE_S, stopped, TO_REMOTE_S + step, running,
        TO_LOCAL_S, running, TO_LOCAL_S + step, stopped)


def swap_deck(settings, levels=None):
    edge = 0.2e-9
    lines = temperature_sweep.circuit(settings, "* channel swap at %s" % settings["corner"],
                                      run=("run_local", "run_remote"))
    lines += ["Vlocal run_local  0 pwl(0 0 0.2u 0 %g {vccd} %g {vccd} %g 0 %g 0 %g {vccd})"
              % (0.2e-6 + edge, TO_REMOTE_S, TO_REMOTE_S + edge, TO_LOCAL_S, TO_LOCAL_S + edge),
              "Vfar   run_remote 0 pwl(0 0 %g 0 %g {vccd} %g {vccd} %g 0)"
              % (TO_REMOTE_S, TO_REMOTE_S + edge, TO_LOCAL_S, TO_LOCAL_S + edge)]
    if levels:
        lines = [line.replace(" ring_remote riotherm", " ring_remote sink_gate riotherm_sink")
                 if line.startswith("Xdut") else line for line in lines]
        lines += [".include sink_top.spice",
                  "Isink  0 sink_gate %s" % sink_wave(levels),
                  "Xdiode sink_gate sink_gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=2 nf=1 "
                  "ad=1.16 as=1.16 pd=8.58 ps=8.58",
                  "Cdiode sink_gate 0 1p"]
    lines += [".control",
              "save ring_logic ring_remote xdut.vreg xdut.vreg_far",
              "tran 1n %g" % STOP_S,
              "wrdata local.txt v(ring_logic)",
              "wrdata remote.txt v(ring_remote)",
              "wrdata rail.txt v(xdut.vreg)",
              "wrdata rail_far.txt v(xdut.vreg_far)",
              ".endc", ".end", ""]
    return "\n".join(lines)

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------


def mean_frequency(edges, start, stop=None, cycles=None):
    after = [edge for edge in edges if edge >= start and (stop is None or edge <= stop)]
    if cycles is not None:
        after = after[:cycles + 1]
    if len(after) < (cycles or 8) + 1:
        raise BenchError("%d ring edges from %.1f us" % (len(after), start * 1e6))
    return (len(after) - 1) / (after[-1] - after[0])


def rail_deviation_pct(times, values, swap_s):
    before = [v for t, v in zip(times, values) if swap_s - RAIL_BEFORE_S <= t < swap_s]
    after = [v for t, v in zip(times, values) if swap_s <= t <= swap_s + RAIL_SPAN_S]
    if not before or not after:
        raise BenchError("no rail samples around %.1f us" % (swap_s * 1e6))
    level = sum(before) / len(before)
    return 100 * max(abs(v - level) for v in after) / level


def main():
    settings = spice.corner()
    folder = Path(settings["dir"])
    hot = len(sys.argv) > 1 and sys.argv[1] == "hot"
    prefix = "hot_" if hot else ""

    levels = None
    if hot:
        names = ("run_hot_ua", "run_cool_ua", "stopped_hot_ua", "stopped_cool_ua")
        currents = spice.run(current_deck(settings), "macro_current", folder, expect=names)
        levels = sink_levels(currents)
        if levels == (0, 0):
            raise BenchError("the macro draws the same at %g C as at %g C" % (HOT_C, COOL_C))
        level = (spice.ROOT / "netlist" / "riotherm.spice").read_text()
        (folder / "sink_top.spice").write_text(with_sink(level, "vreg_far"))
        for name in names:
            print("%s = %.4f" % (name, currents[name]))
        print("sink_stopped_ua = %.4f" % levels[0])
        print("sink_running_ua = %.4f" % levels[1])

    spice.run(swap_deck(settings, levels), "swap", folder)
    threshold = settings["vccd"] / 2
    local = measure.rising_crossings(*spice.read_waveform(folder / "local.txt"), threshold)
    remote = measure.rising_crossings(*spice.read_waveform(folder / "remote.txt"), threshold)

    local_settled = mean_frequency(local, *LOCAL_SETTLED)
    remote_settled = mean_frequency(remote, *REMOTE_SETTLED)
    remote_window = mean_frequency(remote, TO_REMOTE_S + WINDOW_DELAY_S, cycles=WINDOW_CYCLES)
    local_window = mean_frequency(local, TO_LOCAL_S + WINDOW_DELAY_S, cycles=WINDOW_CYCLES)
    window_error = max(abs(remote_window / remote_settled - 1), abs(local_window / local_settled - 1))

    rail = []
    for name in ("rail.txt", "rail_far.txt"):
        times, values = spice.read_waveform(folder / name)
        rail += [rail_deviation_pct(times, values, swap) for swap in (TO_REMOTE_S, TO_LOCAL_S)]

    print("%slocal_mhz = %.6f" % (prefix, local_settled / 1e6))
    print("%sremote_mhz = %.6f" % (prefix, remote_settled / 1e6))
    print("%sswap_rail_error_pct = %.5f" % (prefix, max(rail)))
    print("%sswap_window_error_pct = %.5f" % (prefix, 100 * window_error))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SimulationError, measure.MeasureError) as error:
        print("swap: %s" % error, file=sys.stderr)
        sys.exit(1)
