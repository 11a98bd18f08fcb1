# =============================================================================
# test_benches.py     Trim, readings and first EOC of the command benches
# =============================================================================

import pytest

import arithmetic
import conversion
import measure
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
