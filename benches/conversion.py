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
RESET_RELEASE_S = 0.3e-6
LOGIC_THRESHOLD = 0.8
HOLD_S = 0.5e-6


def bits(value, width):
    """Digital constant nodes of a two's complement value, MSB first."""
    code = value & ((1 << width) - 1)
    return ["one" if code >> index & 1 else "zero" for index in reversed(range(width))]


def whole_deck(settings, slope_code, offset_code, window_long=True, ramp_s=None,
               release_s=RESET_RELEASE_S, run_s=RUN_S, waveforms=()):
    """Whole circuit with the logic co-simulated, and analog waveforms by node."""
    inputs = ["clk", "rst_n", "ring", "one" if window_long else "zero"]
    inputs += bits(slope_code, 18) + bits(offset_code, 16)
    inputs += bits(TRIP_C, 9) + bits(RELEASE_C, 9)
    inputs += ["zero", "zero"] + bits(0, 18) + bits(0, 16)
    counts = ["count%d" % index for index in reversed(range(13))]
    temps = ["temp%d" % index for index in reversed(range(12))]
    outputs = counts + temps + ["eoc", "shdn", "fault", "gate"]
    outputs += ["run_local", "run_remote", "channel", "gate_remote"]
    read_counts = ["c%d" % index for index in reversed(range(13))]
    read_temps = ["t%d" % index for index in reversed(range(12))]
    flags = ["veoc", "vshdn", "vfault", "vgate"]
    known = read_counts + read_temps + ["vshdn", "vfault"]
    title = "* whole circuit at %s, %g C" % (settings["corner"], settings["temp"])

    # A ramped supply starts from zero, so the run skips the operating point
    # and the ring starts with run held high.
    if ramp_s is None:
        lines = temperature_sweep.circuit(settings, title)
    else:
        lines = temperature_sweep.circuit(settings, title, run=("vccd", "0"),
                                          supply="pwl(0 0 %g {vdd})" % ramp_s)

    # rst_n falls as an edge after time zero, so the co-simulated logic sees it
    lines += [
        "Vclk   clk_s  0 pulse(0 {vccd} 0.5u 2n 2n 498n 1u)",
        "Rclk   clk_s  clk_a 200",
        "Cclk   clk_a  0 5f",
        "Vrst   rst_s  0 pwl(0 {vccd} 50n {vccd} 52n 0 %g 0 %g {vccd})"
        % (release_s, release_s + 2e-9),
        "Rrst   rst_s  rst_a 1k",
        "abridge [clk_a rst_a ring_logic] [clk rst_n ring] input_bridge",
        ".model input_bridge adc_bridge in_low=%g in_high=%g rise_delay=1p fall_delay=1p"
        % (LOGIC_THRESHOLD, LOGIC_THRESHOLD),
        "ahigh one  high_level",
        "alow  zero low_level",
        ".model high_level d_pullup   load=1e-12",
        ".model low_level  d_pulldown load=1e-12",
        "adut [%s] [%s] logic_model" % (" ".join(inputs), " ".join(outputs)),
        ".model logic_model d_cosim simulation=\"ivlng\"",
        "+ sim_args=[\"%s/build/rtl/riotherm_cosim.vvp\"] delay=1p" % spice.ROOT,
        "aread [%s eoc shdn fault gate] [%s] readout"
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
        "wrdata count.txt count",
        "wrdata code.txt code",
        "wrdata undefined.txt undefined"]
    lines += ["wrdata %s.txt v(%s)" % (node.split(".")[-1], node) for node in waveforms]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def first_reading(eoc, code, fault, undefined):
    """Temperature code and fault flag just after the first EOC."""
    time, sample = measure.samples_after_first_eoc(
        eoc, {"code": code, "fault": fault, "undefined": undefined}, HOLD_S)
    return sample["code"] * arithmetic.TEMP_LSB, round(sample["fault"]), time


def main():
    settings = spice.corner()
    trim_points = [(temp, temperature_sweep.TRIM_SUPPLY) for temp in temperature_sweep.TRIM_TEMPS]
    frequencies = temperature_sweep.sweep(settings, trim_points)
    trim_counts = [measure.window_count(f) for f in frequencies]
    slope_code, offset_code = measure.trim_pins(*trim_counts)

    folder = settings["dir"]
    spice.run(whole_deck(settings, slope_code, offset_code), "whole", folder)
    waves = [spice.read_waveform("%s/%s.txt" % (folder, name))
             for name in ("eoc", "code", "fault", "undefined")]
    reading, fault, eoc_time = first_reading(*waves)

    trim_readings = []
    for temp, mean_count in zip(temperature_sweep.TRIM_TEMPS, trim_counts):
        counts = measure.reading_counts(mean_count)
        values = [value for value, _ in arithmetic.temperatures(counts, slope_code, offset_code)]
        trim_readings.append(measure.worst_error([value - temp for value in values]))

    print("trim_slope = %d" % slope_code)
    print("trim_offset = %d" % offset_code)
    for temp, error in zip(temperature_sweep.TRIM_TEMPS, trim_readings):
        print("trim_error_%dc = %.4f" % (temp, error))
    print("eoc_time_us = %.3f" % (eoc_time * 1e6))
    print("reading_c = %.3f" % reading)
    print("reading_fault = %d" % fault)
    if fault:
        raise measure.MeasureError("the conversion flagged a fault")
    print("read_error_c = %.4f" % abs(reading - settings["temp"]))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, arithmetic.HarnessError) as error:
        print("error: %s" % error, file=sys.stderr)
        sys.exit(1)
