# =============================================================================
# conversion.py       Whole-circuit reading after a trim on the same netlist
# =============================================================================

import sys

import arithmetic
import measure
import spice
import temperature_sweep

TRIP_C = 125
RELEASE_C = 100
RUN_S = 320e-6
REMOTE_RUN_S = 350e-6
RESET_RELEASE_S = 0.3e-6
LOGIC_THRESHOLD = 0.8
HOLD_S = 0.5e-6
LOCAL, REMOTE = 0, 1
CHANNEL_NAMES = ("local", "remote")


def bits(value, width):
    """Digital constant nodes of a two's complement value, MSB first."""
    code = value & ((1 << width) - 1)
    return ["one" if code >> index & 1 else "zero" for index in reversed(range(width))]


def window_input(window_long):
    """Logic node on window_long: a level, or the remote channel's run output.

    window_long is sampled as each window starts, after run has passed to that
    window's ring, so following run_remote gives the remote 256-cycle windows
    and the local 32-cycle ones.
    """
    if window_long == "remote":
        return "run_remote"
    if window_long in (True, False):
        return "one" if window_long else "zero"
    raise measure.MeasureError("no window choice %r" % (window_long,))


def whole_deck(settings, slope_code, offset_code, window_long=True, ramp_s=None,
               release_s=RESET_RELEASE_S, run_s=RUN_S, waveforms=(), remote_on=False,
               remote_codes=(0, 0)):
    """Whole circuit with the logic co-simulated, and analog waveforms by node.

    The logic's run outputs start and stop the two rings, and with remote_on
    low the remote ring never runs.
    """
    inputs = ["clk", "rst_n", "ring", window_input(window_long)]
    inputs += bits(slope_code, 18) + bits(offset_code, 16)
    inputs += bits(TRIP_C, 9) + bits(RELEASE_C, 9)
    inputs += ["ring_far", "one" if remote_on else "zero"]
    inputs += bits(remote_codes[0], 18) + bits(remote_codes[1], 16)
    counts = ["count%d" % index for index in reversed(range(13))]
    temps = ["temp%d" % index for index in reversed(range(12))]
    outputs = counts + temps + ["eoc", "shdn", "fault", "gate"]
    outputs += ["run_local", "run_remote", "channel", "gate_remote"]
    read_counts = ["c%d" % index for index in reversed(range(13))]
    read_temps = ["t%d" % index for index in reversed(range(12))]
    flags = ["veoc", "vshdn", "vfault", "vgate", "vchannel", "vgate_remote"]
    known = read_counts + read_temps + ["vshdn", "vfault", "vchannel"]
    title = "* whole circuit at %s, %g C" % (settings["corner"], settings["temp"])

    # A ramped supply starts from zero, so the run skips the operating point.
    supply = "{vdd}" if ramp_s is None else "pwl(0 0 %g {vdd})" % ramp_s
    lines = temperature_sweep.circuit(settings, title, run=("run_local_a", "run_remote_a"),
                                      supply=supply)

    # rst_n falls as an edge after time zero, so the co-simulated logic sees it
    lines += [
        "Vclk   clk_s  0 pulse(0 {vccd} 0.5u 2n 2n 498n 1u)",
        "Rclk   clk_s  clk_a 200",
        "Cclk   clk_a  0 5f",
        "Vrst   rst_s  0 pwl(0 {vccd} 50n {vccd} 52n 0 %g 0 %g {vccd})"
        % (release_s, release_s + 2e-9),
        "Rrst   rst_s  rst_a 1k",
        "abridge [clk_a rst_a ring_logic ring_remote] [clk rst_n ring ring_far] input_bridge",
        ".model input_bridge adc_bridge in_low=%g in_high=%g rise_delay=1p fall_delay=1p"
        % (LOGIC_THRESHOLD, LOGIC_THRESHOLD),
        "ahigh one  high_level",
        "alow  zero low_level",
        ".model high_level d_pullup   load=1e-12",
        ".model low_level  d_pulldown load=1e-12",
        "adut [%s] [%s] logic_model" % (" ".join(inputs), " ".join(outputs)),
        ".model logic_model d_cosim simulation=\"ivlng\"",
        "+ sim_args=[\"%s/build/rtl/riotherm_cosim.vvp\"] delay=1p" % spice.ROOT,

        # Run outputs through the logic's own output cells on vccd. Until reset
        # the outputs are unknown and both rings are held stopped.
        "arun [run_local run_remote] [run_local_d run_remote_d] run_bridge",
        ".model run_bridge dac_bridge out_low=0 out_high=%g out_undef=0" % settings["vccd"],
        "+ input_load=1e-15 t_rise=0.1n t_fall=0.1n",
        "Xrun_local  run_local_d  0 0 vccd vccd run_local_a  sky130_fd_sc_hd__buf_2",
        "Xrun_remote run_remote_d 0 0 vccd vccd run_remote_a sky130_fd_sc_hd__buf_2",

        "aread [%s eoc shdn fault gate channel gate_remote] [%s] readout"
        % (" ".join(counts + temps), " ".join(read_counts + read_temps + flags)),
        ".model readout dac_bridge out_low=0 out_high=1 out_undef=2",
        "+ input_load=1e-15 t_rise=1p t_fall=1p",
        ".control",
        "save %s %s" % (" ".join(read_counts + read_temps + flags), " ".join(waveforms)),
        "option temp = %g" % settings["temp"]]
    if ramp_s is None:
        lines.append("tran 2n %g" % run_s)
    else:
        lines.append("tran 2n %g 0 2n uic" % run_s)
    lines += [
        "let count = " + " + ".join("%d*v(%s)" % (1 << (12 - index), name)
                                    for index, name in enumerate(read_counts)),
        "let code = " + " + ".join("%d*v(%s)" % (-2048 if index == 0 else 1 << (11 - index), name)
                                   for index, name in enumerate(read_temps)),
        "let undefined = " + " + ".join("(v(%s) gt 1.5)" % name for name in known),
        "wrdata eoc.txt v(veoc)",
        "wrdata shdn.txt v(vshdn)",
        "wrdata fault.txt v(vfault)",
        "wrdata gate.txt v(vgate)",
        "wrdata channel.txt v(vchannel)",
        "wrdata gate_remote.txt v(vgate_remote)",
        "wrdata count.txt count",
        "wrdata code.txt code",
        "wrdata undefined.txt undefined"]
    lines += ["wrdata %s.txt v(%s)" % (node.split(".")[-1], node) for node in waveforms]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def channel_eoc(waves, channel, hold_s=HOLD_S):
    """Time of a channel's first EOC, and each wave sampled hold_s after it.

    Every EOC before it must have known outputs and a known channel.
    """
    for edge in measure.rising_crossings(*waves["eoc"], 0.5):
        sample = {name: measure.value_at(*wave, edge + hold_s)
                  for name, wave in waves.items() if name != "eoc"}
        if sample.get("undefined", 0.0) > 0.5:
            raise measure.MeasureError("unknown output bits at the EOC at %g s" % edge)
        if not -0.5 < sample["channel"] < 1.5:
            raise measure.MeasureError("unknown channel at the EOC at %g s" % edge)
        if round(sample["channel"]) == channel:
            return edge, sample
    raise measure.MeasureError("no EOC of the %s channel in the run" % CHANNEL_NAMES[channel])


def first_reading(eoc, code, fault, undefined):
    """Temperature code and fault flag just after the first EOC."""
    time, sample = measure.samples_after_first_eoc(
        eoc, {"code": code, "fault": fault, "undefined": undefined}, HOLD_S)
    return sample["code"] * arithmetic.TEMP_LSB, round(sample["fault"]), time


def trim_codes(settings, channel):
    """A channel's trim codes and mean trim counts, from its ring with the other stopped."""
    sweep_settings = dict(settings, dir="%s/sweep_%s" % (settings["dir"], channel))
    trim_points = [(temp, temperature_sweep.TRIM_SUPPLY) for temp in temperature_sweep.TRIM_TEMPS]
    frequencies = temperature_sweep.sweep(sweep_settings, trim_points, channel=channel)
    trim_counts = [measure.window_count(f) for f in frequencies]
    return measure.trim_pins(*trim_counts), trim_counts


def trim_errors(codes, trim_counts):
    """Reading error at each trim temperature, worst of floor and ceiling."""
    errors = []
    for temp, mean_count in zip(temperature_sweep.TRIM_TEMPS, trim_counts):
        counts = measure.reading_counts(mean_count)
        values = [value for value, _ in arithmetic.temperatures(counts, *codes)]
        errors.append(measure.worst_error([value - temp for value in values]))
    return errors


def print_trim(codes, trim_counts, prefix=""):
    print("%strim_slope = %d" % (prefix, codes[0]))
    print("%strim_offset = %d" % (prefix, codes[1]))
    for temp, error in zip(temperature_sweep.TRIM_TEMPS, trim_errors(codes, trim_counts)):
        print("%strim_error_%dc = %.4f" % (prefix, temp, error))


def read_waves(folder, names):
    return {name: spice.read_waveform("%s/%s.txt" % (folder, name)) for name in names}


def local_main(settings):
    codes, trim_counts = trim_codes(settings, "local")
    folder = settings["dir"]
    spice.run(whole_deck(settings, *codes), "whole", folder)
    waves = read_waves(folder, ("eoc", "code", "fault", "undefined"))
    reading, fault, eoc_time = first_reading(*(waves[name] for name in
                                               ("eoc", "code", "fault", "undefined")))

    print_trim(codes, trim_counts)
    print("eoc_time_us = %.3f" % (eoc_time * 1e6))
    print("reading_c = %.3f" % reading)
    print("reading_fault = %d" % fault)
    if fault:
        raise measure.MeasureError("the conversion flagged a fault")
    print("read_error_c = %.4f" % abs(reading - settings["temp"]))


def remote_main(settings):
    """The remote's 256-cycle reading, the local converting between in 32 cycles."""
    local_codes, local_counts = trim_codes(settings, "local")
    remote_codes, remote_counts = trim_codes(settings, "remote")
    folder = settings["dir"]
    deck = whole_deck(settings, *local_codes, window_long="remote", run_s=REMOTE_RUN_S,
                      remote_on=True, remote_codes=remote_codes)
    spice.run(deck, "whole", folder)
    waves = read_waves(folder, ("eoc", "code", "count", "fault", "channel", "undefined"))
    local_time, local = channel_eoc(waves, LOCAL)
    remote_time, remote = channel_eoc(waves, REMOTE)
    if remote_time < local_time:
        raise measure.MeasureError("the remote converted before the local")

    print_trim(local_codes, local_counts)
    print_trim(remote_codes, remote_counts, "remote_")
    print("local_eoc_time_us = %.3f" % (local_time * 1e6))
    print("local_reading_c = %.3f" % (local["code"] * arithmetic.TEMP_LSB))
    print("remote_eoc_time_us = %.3f" % (remote_time * 1e6))
    print("remote_count = %d" % round(remote["count"]))
    reading = remote["code"] * arithmetic.TEMP_LSB
    print("remote_reading_c = %.3f" % reading)
    print("remote_reading_fault = %d" % round(remote["fault"]))
    if round(remote["fault"]):
        raise measure.MeasureError("the remote conversion flagged a fault")
    print("remote_read_error_c = %.4f" % abs(reading - settings["temp"]))


def main():
    channel = sys.argv[1] if len(sys.argv) > 1 else "local"
    if channel not in CHANNEL_NAMES:
        raise measure.MeasureError("no channel %s" % channel)
    settings = spice.corner()
    if channel == "local":
        local_main(settings)
    else:
        remote_main(settings)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, arithmetic.HarnessError) as error:
        print("error: %s" % error, file=sys.stderr)
        sys.exit(1)
