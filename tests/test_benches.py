# =============================================================================
# test_benches.py     Trim, readings and first EOC of the command benches
# =============================================================================

import re

import pytest

import arithmetic
import conversion
import measure
import spice
import temperature_sweep
from test_power_up import pulse, step


# -----------------------------------------------------------------------------
# Digital constants
# -----------------------------------------------------------------------------

def test_bits_of_positive_and_negative_values():
    assert conversion.bits(5, 4) == ["zero", "one", "zero", "one"]
    assert conversion.bits(-1, 3) == ["one", "one", "one"]
    assert conversion.bits(-2, 4) == ["one", "one", "one", "zero"]


# -----------------------------------------------------------------------------
# Whole-circuit deck against the co-simulated ports
# -----------------------------------------------------------------------------

PORT = re.compile(r"^\s*(input|output)\s+wire\s+(?:\[(\d+):0\])?\s*\\?(\w+)", re.MULTILINE)
VECTORS = re.compile(r"^adut \[([^\]]*)\] \[([^\]]*)\]", re.MULTILINE)


def cosim_ports():
    """Input and output ports of the co-simulated wrapper, with their widths."""
    text = (spice.ROOT / "rtl" / "riotherm_cosim.sv").read_text()
    ports = {"input": [], "output": []}
    for direction, top, name in PORT.findall(text):
        ports[direction].append((name, int(top) + 1 if top else 1))
    return ports


def by_port(nodes, ports):
    """Deck nodes of each port, in the wrapper's declaration order."""
    assert len(nodes) == sum(width for _, width in ports)
    grouped = {}
    for name, width in ports:
        grouped[name], nodes = nodes[:width], nodes[width:]
    return grouped


def deck_vectors(tmp_path, **options):
    settings = {"corner": "typical", "temp": 27.0, "vccd": 1.8,
                "header": str(tmp_path / "header.spice"),
                "netlist": str(tmp_path / "cells.spice")}
    deck = conversion.whole_deck(settings, -15448, 8030, **options)
    inputs, outputs = VECTORS.search(deck).groups()
    ports = cosim_ports()
    return by_port(inputs.split(), ports["input"]), by_port(outputs.split(), ports["output"])


def test_deck_with_the_remote_off(tmp_path):
    inputs, outputs = deck_vectors(tmp_path)
    assert inputs["remote_on"] == ["zero"]
    assert inputs["window_long"] == ["one"]
    assert inputs["trim_slope_remote"] == ["zero"] * 18
    assert inputs["trim_slope"] == conversion.bits(-15448, 18)
    assert inputs["trip"] == conversion.bits(conversion.TRIP_C, 9)
    assert outputs["run_local"] == ["run_local"]
    assert outputs["channel"] == ["channel"]


def test_deck_with_the_remote_on(tmp_path):
    inputs, _ = deck_vectors(tmp_path, window_long="remote", remote_on=True,
                             remote_codes=(-15477, 7859))
    assert inputs["remote_on"] == ["one"]
    assert inputs["window_long"] == ["run_remote"]
    assert inputs["ring_remote"] == ["ring_far"]
    assert inputs["trim_slope_remote"] == conversion.bits(-15477, 18)
    assert inputs["trim_offset_remote"] == conversion.bits(7859, 16)


def test_deck_drives_both_runs_from_the_logic(tmp_path):
    settings = {"corner": "typical", "temp": 27.0, "vccd": 1.8,
                "header": str(tmp_path / "header.spice"),
                "netlist": str(tmp_path / "cells.spice")}
    deck = conversion.whole_deck(settings, 0, 0, ramp_s=10e-6)
    top = [line for line in deck.splitlines() if line.startswith("Xdut")]
    assert len(top) == 1
    assert top[0].split()[5:7] == ["run_local_a", "run_remote_a"]
    assert "pwl(0 0 1e-05 {vdd})" in deck


# -----------------------------------------------------------------------------
# Readings through the RTL arithmetic
# -----------------------------------------------------------------------------

def test_harness_reads_known_line():
    slope_code, offset_code = measure.trim_pins(1100.0, 800.0)
    readings = arithmetic.temperatures([1100, 800, 950], slope_code, offset_code)
    assert [value for value, _ in readings] == pytest.approx([30.0, 100.0, 65.0], abs=0.125)
    assert [fault for _, fault in readings] == [0, 0, 0]


def test_harness_flags_implausible_reading():
    readings = arithmetic.temperatures([70], -15906, 8768)
    assert readings == [(255.875, 1)]


def test_trimmed_errors_are_signed_and_worst_of_floor_and_ceiling():
    slope = 70.0 / (800.0 - 1100.0)
    read = {0.0: 1100.0 - 30.0 / slope + 2.6, 125.0: 1100.0 + 95.0 / slope - 0.4}
    _, _, errors = temperature_sweep.trimmed_errors([1100.0, 800.0], read)
    assert errors[0.0] == pytest.approx(-0.75, abs=0.13)
    assert errors[125.0] == pytest.approx(0.125, abs=0.13)


def test_trimmed_errors_fail_on_fault():
    with pytest.raises(measure.MeasureError):
        temperature_sweep.trimmed_errors([1100.0, 800.0], {0.0: 40.0})


def test_temperature_labels_name_cold_points():
    assert temperature_sweep.label(-40.0) == "minus40c"
    assert temperature_sweep.label(0.0) == "0c"
    assert temperature_sweep.label(165.0) == "165c"


def test_worst_size_takes_largest_size_over_its_temperatures_only():
    errors = {125.0: 9.0, 150.0: -2.5, 165.0: 1.0}
    assert temperature_sweep.worst_size(errors, (150.0, 165.0)) == 2.5
    assert temperature_sweep.worst_size(errors, (165.0, 150.0)) == 2.5
    swapped = {125.0: 9.0, 150.0: 1.0, 165.0: -2.5}
    assert temperature_sweep.worst_size(swapped, (150.0, 165.0)) == 2.5


def test_worst_size_fails_on_a_missing_temperature():
    with pytest.raises(measure.MeasureError):
        temperature_sweep.worst_size({150.0: 1.0}, (150.0, 165.0))
    with pytest.raises(measure.MeasureError):
        temperature_sweep.worst_size({150.0: 1.0}, ())


# -----------------------------------------------------------------------------
# First reading of the whole circuit
# -----------------------------------------------------------------------------

def test_first_reading_takes_code_after_eoc():
    eoc = pulse(300e-6, 1e-6, end_s=320e-6)
    code = step(299e-6, 1001.0, end_s=320e-6)
    fault = step(0.0, 0.0, end_s=320e-6)
    undefined = step(0.0, 0.0, end_s=320e-6)
    reading, flag, time = conversion.first_reading(eoc, code, fault, undefined)
    assert reading == pytest.approx(125.125)
    assert flag == 0
    assert time == pytest.approx(300e-6, abs=0.1e-6)


def test_first_reading_rejects_unknown_bits():
    eoc = pulse(300e-6, 1e-6, end_s=320e-6)
    with pytest.raises(measure.MeasureError):
        conversion.first_reading(eoc, step(0.0, 1001.0, end_s=320e-6),
                                 step(0.0, 0.0, end_s=320e-6), step(0.0, 1.0, end_s=320e-6))


def test_first_reading_fails_without_eoc():
    flat = step(0.0, 0.0, end_s=320e-6)
    with pytest.raises(measure.MeasureError):
        conversion.first_reading(flat, flat, flat, flat)
