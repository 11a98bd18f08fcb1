# =============================================================================
# test_model.py       Sensor model equations, counts and inputs
# =============================================================================

import importlib.util
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import sensor   # noqa: E402
import spice               # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_parameters.json"
TOTALS = ROOT / "tests" / "cases" / "noise_totals.txt"


def case_data():
    return json.loads(CASE.read_text())


def bench():
    """benches/model.py under another name, since the model package is 'model'."""
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------
# The case has VGS 0.6 V and Rs 200 kOhm, so vcs 1.4 V at 30 C and 3.3 V gives
# 4 uA in the converter and 8 uA in each stage. VGSn 0.8 V and VSGp 1.2 V make
# Veff 2.0 V, and with C 250 fF the ring runs at 8 uA / (3 x 250 fF x 2.0 V).

def test_converter_current_solves_its_equation():
    parameters = sensor.Parameters.load(CASE)
    assert sensor.converter_current(parameters, 1.4, 30.0) == pytest.approx(4e-6, rel=1e-6)
    assert sensor.converter_current(parameters, 1.0, 30.0) == pytest.approx(2e-6, rel=1e-6)


def test_frequency_of_known_case():
    parameters = sensor.Parameters.load(CASE)
    assert sensor.stage_current(parameters, 30.0, 3.3) == pytest.approx(8e-6, rel=1e-6)
    assert sensor.effective_swing(parameters, 8e-6, 30.0) == pytest.approx(2.0, rel=1e-6)
    assert sensor.frequency(parameters, 30.0, 3.3) == pytest.approx(16e6 / 3, rel=1e-6)


def test_frequency_follows_the_supply_tables():
    parameters = sensor.Parameters.load(CASE)
    # vcs is 1 mV lower at 2.7 V, so the converter carries 5 nA less
    assert sensor.frequency(parameters, 30.0, 2.7) == pytest.approx(
        16e6 / 3 * 3.995 / 4.0, rel=1e-6)


def test_frequency_falls_with_temperature():
    parameters = sensor.Parameters.load(CASE)
    cold = sensor.frequency(parameters, -40.0, 3.3)
    hot = sensor.frequency(parameters, 125.0, 3.3)
    assert cold == pytest.approx(2 * 4.7e-6 / (3 * 250e-15 * 2.0), rel=1e-6)
    assert hot == pytest.approx(2 * 3.05e-6 / (3 * 250e-15 * 2.0), rel=1e-6)


def test_fit_recovers_capacitance():
    data = case_data()
    temps = [-40.0, 0.0, 30.0, 65.0, 100.0, 125.0]
    known = sensor.Parameters(data)
    known.coefficients = np.array([250e-15, -5e-15, 8e-15, 1e-15, 2e-15])
    rings = [sensor.frequency(known, temp, 2.7) for temp in temps]
    del data["capacitance"]
    fitted = sensor.Parameters(data)
    capacitances, residuals = sensor.fit_capacitance(fitted, temps, rings)
    assert fitted.capacitance(30.0) == pytest.approx(250e-15, rel=1e-9)
    assert fitted.capacitance(125.0) == pytest.approx(known.capacitance(125.0), rel=1e-9)
    assert np.max(np.abs(residuals)) < 1e-9


def test_fit_needs_six_rings():
    data = case_data()
    del data["capacitance"]
    parameters = sensor.Parameters(data)
    temps = [-40.0, 0.0, 30.0, 100.0, 125.0]
    rings = [sensor.frequency(sensor.Parameters.load(CASE), temp, 2.7) for temp in temps]
    with pytest.raises(sensor.ParameterError):
        sensor.fit_capacitance(parameters, temps, rings)


def test_old_cubic_capacitance_fails():
    data = case_data()
    data["capacitance"] = data["capacitance"][:-1]
    with pytest.raises(sensor.ParameterError):
        sensor.Parameters(data)


# -----------------------------------------------------------------------------
# Counts, trim and readings
# -----------------------------------------------------------------------------

def test_window_counts_by_phase():
    assert sensor.window_counts(4e6) == [(1024, (1024, False))]
    assert sensor.window_counts(4.001e6) == [(1024, (1024, False)), (1025, (1025, False))]
    assert sensor.window_counts(4.001e6, 32) == [(128, (1024, False)), (129, (1032, False))]


def test_window_counts_reject_other_windows():
    with pytest.raises(sensor.ParameterError):
        sensor.window_counts(4e6, 64)


def test_trimmed_error_of_a_straight_line_is_quantisation():
    parameters = sensor.Parameters.load(CASE)
    trim = [sensor.frequency(parameters, temp, 3.3) for temp in sensor.TRIM_TEMPS]
    reads = {temp: sensor.frequency(parameters, temp, 3.3) for temp in (0.0, 65.0, 125.0)}
    slope, offset, errors = sensor.trimmed_errors(trim, reads)
    assert slope < 0
    per_degree = sensor.counts_per_degree(parameters, 65.0, 3.3)
    for error in errors.values():
        assert abs(error) <= 1.0 / per_degree + 0.125


def test_reading_error_sign_and_size():
    parameters = sensor.Parameters.load(CASE)
    trim = [sensor.frequency(parameters, temp, 3.3) for temp in sensor.TRIM_TEMPS]
    slope, offset = sensor.trim_codes(*[sensor.mean_count(ring) for ring in trim])
    ring = sensor.frequency(parameters, 65.0, 3.3)
    per_degree = sensor.counts_per_degree(parameters, 65.0, 3.3)
    # A ring 1% fast reads cold by 1% of its count over the counts per degree
    expected = -0.01 * sensor.mean_count(ring) / per_degree
    error = sensor.reading_error(ring * 1.01, 65.0, slope, offset)
    assert error == pytest.approx(expected, abs=1.0 / per_degree + 0.125)
    assert expected < -2.0


def test_reading_error_refuses_a_faulted_count():
    with pytest.raises(sensor.ParameterError):
        sensor.reading_error(100e3, 30.0, -15438, 8033)


# -----------------------------------------------------------------------------
# Jitter estimate
# -----------------------------------------------------------------------------

def test_count_spread_of_white_noise():
    # White density s gives a window mean of variance s^2 / (2 T)
    noise_hz = np.logspace(0, 10, 2001)
    density = np.full(noise_hz.size, 1e-12)
    current, ring, cycles = 8e-6, 4e6, 256
    window = cycles / sensor.CLOCK_HZ
    expected = 1024 * (1e-12 / current) / math.sqrt(2 * window)
    spread = sensor.count_spread(noise_hz, density, current, ring, cycles)
    assert spread == pytest.approx(expected, rel=0.02)


def test_short_window_spread_is_in_long_window_units():
    noise_hz = np.logspace(0, 10, 2001)
    density = np.full(noise_hz.size, 1e-12)
    long_spread = sensor.count_spread(noise_hz, density, 8e-6, 4e6, 256)
    short_spread = sensor.count_spread(noise_hz, density, 8e-6, 4e6, 32)
    # one eighth of the window: sqrt(8) more fractional noise, times the scale of 8
    assert short_spread / long_spread == pytest.approx(math.sqrt(8), rel=0.02)


def test_ring_spread_is_the_mean_of_its_sides():
    noise_hz = list(np.logspace(0, 10, 2001))
    quiet = {"frequency": noise_hz, "spectrum": [1e-12] * 2001, "current": 8e-6}
    loud = {"frequency": noise_hz, "spectrum": [3e-12] * 2001, "current": 8e-6}
    single = sensor.count_spread(noise_hz, quiet["spectrum"], 8e-6, 4e6, 256)
    assert sensor.ring_count_spread(quiet, loud, 4e6, 256) == pytest.approx(2 * single, rel=1e-9)


def test_count_spread_rejects_negative_density():
    with pytest.raises(sensor.ParameterError):
        sensor.count_spread([1.0, 10.0], [1e-12, -1e-12], 8e-6, 4e6, 256)


# -----------------------------------------------------------------------------
# Missing and garbled inputs
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("key", ["temps", "supplies", "converter", "switches", "vdd", "corner"])
def test_missing_section_fails(key):
    data = case_data()
    del data[key]
    with pytest.raises(sensor.ParameterError):
        sensor.Parameters(data)


def test_garbled_number_fails():
    data = case_data()
    data["converter"]["current"][2][4] = "fast"
    with pytest.raises(sensor.ParameterError):
        sensor.Parameters(data)


def test_short_table_fails():
    data = case_data()
    data["switches"]["vgsn"][1] = data["switches"]["vgsn"][1][:-1]
    with pytest.raises(sensor.ParameterError):
        sensor.Parameters(data)


def test_missing_trim_supply_fails():
    data = case_data()
    del data["supplies"]["3.3"]
    with pytest.raises(sensor.ParameterError):
        sensor.Parameters(data)


def test_truncated_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(CASE.read_text()[:200])
    with pytest.raises(sensor.ParameterError):
        sensor.Parameters.load(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(sensor.ParameterError):
        sensor.Parameters.load(tmp_path / "absent.json")


def test_unfitted_capacitance_fails():
    data = case_data()
    del data["capacitance"]
    with pytest.raises(sensor.ParameterError):
        sensor.frequency(sensor.Parameters(data), 30.0, 3.3)


def test_temperature_outside_tables_fails():
    parameters = sensor.Parameters.load(CASE)
    with pytest.raises(sensor.ParameterError):
        sensor.frequency(parameters, 130.0, 3.3)


def test_saved_parameters_read_back(tmp_path):
    parameters = sensor.Parameters.load(CASE)
    path = tmp_path / "parameters.json"
    parameters.save(path)
    again = sensor.Parameters.load(path)
    assert sensor.frequency(again, 30.0, 3.3) == pytest.approx(16e6 / 3, rel=1e-9)


# -----------------------------------------------------------------------------
# Sense core devices and block run files
# -----------------------------------------------------------------------------
# The schematic holds the macro's leaves as subcircuits. The extracted macro is
# flat, with inner nets named x1_n and its devices renumbered.

CORE_SCHEMATIC = """* sense core, schematic
.subckt ring vreg vss vcs run osc
X0 ring2 ring1 nbot2 vss sky130_fd_pr__nfet_01v8 ad='int((nf+1)/2) * W/nf * 0.29'
+ W=0.42 L=0.5
X1 ring1 osc nbot1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5
X2 ring1 osc ptop1 vreg sky130_fd_pr__pfet_01v8 W=2 L=0.5
X3 pbias vcs degen vss sky130_fd_pr__nfet_01v8 W=0.7 L=4
X6 pbias pbias vreg vreg sky130_fd_pr__pfet_01v8_lvt W=16 L=4
X7 nbias pbias vreg vreg sky130_fd_pr__pfet_01v8_lvt W=16 L=4
X4 rtap degen vss sky130_fd_pr__res_high_po W=1 L=45
XRfill vss rtap sky130_fd_pr__res_generic_po W=1 L=10
X5 run run_n vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=20
.ends
.subckt bias vdd vss istack1 istack2 iota
X0 istack2 vbp po vdd sky130_fd_pr__pfet_g5v0d10v5 W=8 L=1
XRB vss nr vss sky130_fd_pr__res_high_po_0p35 L=57 mult=1 m=1
.ends
.subckt sense_core vdd vss vreg run ring_out iota
xbias vdd vss mid vcs iota bias
xring vreg vss vcs run osc ring
.ends sense_core
"""

CORE_EXTRACTED = """* sense_core, extracted by Magic
.subckt sense_core vdd vss vreg run ring_out iota
X0 xring_ring2 xring_ring1 xring_nbot2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
X11 xring_pbias xring_pbias vreg vreg sky130_fd_pr__pfet_01v8_lvt w=16 l=4
X7 xring_ring1 osc xring_ptop1 vreg sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=1
X54 xring_rtap vss sky130_fd_pr__res_generic_po w=0.5 l=769.9
X60 xring_pbias vcs xring_degen vss sky130_fd_pr__nfet_01v8 w=0.7 l=4
X63 xring_rtap xring_degen vss sky130_fd_pr__res_high_po w=1 l=108.16
X83 xring_ring1 osc xring_nbot1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
X88 vss xbias_nr vss sky130_fd_pr__res_high_po_0p35 l=56.99
Cw0 xring_ring1 vss 1.5e-15
.ends sense_core
"""


def netlist(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return {"netlist": str(path)}


def test_ring_devices_are_found_in_the_schematic(tmp_path):
    devices = bench().ring_devices(netlist(tmp_path, CORE_SCHEMATIC))
    assert devices["converter"][0] == "xring.x3"
    assert devices["nswitch"] == ("xring.x1", "sky130_fd_pr__nfet_01v8", "W=0.42 L=0.5")
    assert devices["pswitch"][0] == "xring.x2"


def test_ring_devices_are_found_in_the_extracted_macro(tmp_path):
    devices = bench().ring_devices(netlist(tmp_path, CORE_EXTRACTED))
    assert devices["converter"][0] == "x60"
    assert devices["nswitch"][0] == "x83"
    assert devices["pswitch"] == ("x7", "sky130_fd_pr__pfet_01v8",
                                  "ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1")


def test_quoted_parameters_stay_whole(tmp_path):
    devices = bench().core_devices(netlist(tmp_path, CORE_SCHEMATIC)["netlist"])
    first = devices[0]
    assert first[:3] == ("xbias.x0", ["vcs", "xbias_vbp", "xbias_po", "vdd"], "sky130_fd_pr__pfet_g5v0d10v5")
    stage = next(device for device in devices if device[0] == "xring.x0")
    assert stage[1] == ["xring_ring2", "xring_ring1", "xring_nbot2", "vss"]
    assert stage[3] == "ad='int((nf+1)/2) * W/nf * 0.29' W=0.42 L=0.5"


def test_converter_branch_runs_from_the_diode_to_vss(tmp_path):
    module = bench()
    branch = module.ring_devices(netlist(tmp_path, CORE_SCHEMATIC))["branch"]
    assert [device[0] for device in branch] == ["xring.x3", "xring.x6", "xring.x4", "xring.xrfill"]
    branch = module.ring_devices(netlist(tmp_path, CORE_EXTRACTED))["branch"]
    assert [device[0] for device in branch] == ["x60", "x11", "x63", "x54"]
    assert branch[2][1] == ["xring_rtap", "xring_degen", "vss"]


def test_converter_without_its_diode_fails(tmp_path):
    module = bench()
    with pytest.raises(module.NetlistError):
        module.ring_devices(netlist(tmp_path, CORE_EXTRACTED.replace("X11 xring_pbias xring_pbias", "X11 xring_nbias xring_pbias")))


def test_missing_switch_fails(tmp_path):
    module = bench()
    with pytest.raises(module.NetlistError):
        module.ring_devices(netlist(tmp_path, CORE_SCHEMATIC.replace("X2 ring1 osc", "X2 ring1 ring2")))


def test_missing_core_fails(tmp_path):
    module = bench()
    with pytest.raises(module.NetlistError):
        module.ring_devices(netlist(tmp_path, CORE_SCHEMATIC.replace(".subckt sense_core", ".subckt other")))


def test_leaf_with_other_ports_fails(tmp_path):
    module = bench()
    text = CORE_SCHEMATIC.replace(".subckt ring vreg vss vcs run osc", ".subckt ring vreg vss vcs osc")
    with pytest.raises(module.NetlistError):
        module.ring_devices(netlist(tmp_path, text))


def test_columns_are_read(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" 1.0 2.0 1.0 3.0\n 2.0 4.0 2.0 5.0\n")
    scale, (first, second) = spice.read_columns(path, 2, 2)
    assert scale == [1.0, 2.0] and first == [2.0, 4.0] and second == [3.0, 5.0]


@pytest.mark.parametrize("text", ["", " 1.0 2.0 1.0\n", " 1.0 x 1.0 3.0\n"])
def test_garbled_columns_fail(tmp_path, text):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(spice.SimulationError):
        spice.read_columns(path, 2)


def test_short_sweep_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" 1.0 2.0 1.0 3.0\n")
    with pytest.raises(spice.SimulationError):
        spice.read_columns(path, 2, 34)


def test_ring_resistors_are_found_by_device(tmp_path):
    module = bench()
    assert module.resistors(netlist(tmp_path, CORE_SCHEMATIC)) == [
        module.CORE_PATH + ".xring.x4", module.CORE_PATH + ".xring.xrfill"]
    assert module.resistors(netlist(tmp_path, CORE_EXTRACTED)) == [
        module.CORE_PATH + ".x54", module.CORE_PATH + ".x63"]


def test_ring_without_resistor_fails(tmp_path):
    module = bench()
    text = CORE_SCHEMATIC.replace("__res_high_po ", "__cap_mim_m3_1 ").replace("__res_generic_po", "__cap_mim_m3_1")
    with pytest.raises(module.NetlistError):
        module.resistors(netlist(tmp_path, text))


def test_converter_deck_holds_the_branch_alone(tmp_path):
    module = bench()
    settings = dict(netlist(tmp_path, CORE_EXTRACTED), corner="typical", header="h.spice")
    deck = module.converter_deck(settings, module.ring_devices(settings), 1.79).splitlines()
    assert "Vreg vreg 0 1.790000" in deck
    assert "Vcs  vcs 0 1.4" in deck
    assert "xconverter xring_pbias vcs xring_degen 0 sky130_fd_pr__nfet_01v8 w=0.7 l=4" in deck
    assert "xbranch3 xring_rtap 0 sky130_fd_pr__res_generic_po w=0.5 l=769.9" in deck
    assert not any(line.startswith("xbranch4") for line in deck)
    assert "save @m.xconverter.msky130_fd_pr__nfet_01v8[id] v(xring_degen)" in deck


# -----------------------------------------------------------------------------
# Noise run
# -----------------------------------------------------------------------------

RING_RESISTORS = ["xdut.xcore.xring.x3", "xdut.xcore.xring.x22"]


def test_noise_totals_are_read():
    totals = bench().noise_totals(TOTALS)
    assert totals["onoise_total"] == 5e-8
    assert totals["onoise_total_r.xdut.xcore.xring.x22.rbody_thermal"] == 4e-9
    assert "inoise_total" not in totals


def test_resistor_share_of_known_totals():
    # (2 nV)^2 + (4 nV)^2 + (1 nV)^2 of 50 nV total, body and head of the poly both counted
    share = bench().resistor_share(bench().noise_totals(TOTALS), RING_RESISTORS)
    assert share == pytest.approx(21e-18 / 2.5e-15, rel=1e-9)


def test_resistor_share_counts_only_the_paths_given():
    share = bench().resistor_share(bench().noise_totals(TOTALS), RING_RESISTORS[1:])
    assert share == pytest.approx(17e-18 / 2.5e-15, rel=1e-9)


def test_silent_resistor_fails():
    module = bench()
    totals = module.noise_totals(TOTALS)
    totals["onoise_total_r.xdut.xcore.xring.x3.r0_thermal"] = 0.0
    with pytest.raises(spice.SimulationError):
        module.resistor_share(totals, RING_RESISTORS)


def test_absent_resistor_fails():
    module = bench()
    with pytest.raises(spice.SimulationError):
        module.resistor_share(module.noise_totals(TOTALS), RING_RESISTORS + ["xdut.xcore.xring.x9"])


@pytest.mark.parametrize("value", [-1e-12, float("nan")])
def test_negative_or_unknown_device_noise_fails(value):
    module = bench()
    totals = module.noise_totals(TOTALS)
    totals["onoise_total.m.xdut.xcore.xring.x30.msky130_fd_pr__pfet_01v8"] = value
    with pytest.raises(spice.SimulationError):
        module.resistor_share(totals, RING_RESISTORS)


@pytest.mark.parametrize("text", ["", "inoise_total = 1e-3\n", "onoise_total = loud\n",
                                  "onoise_total 5e-8\n"])
def test_garbled_noise_totals_fail(tmp_path, text):
    path = tmp_path / "totals.txt"
    path.write_text(text)
    with pytest.raises(spice.SimulationError):
        bench().noise_totals(path)


def test_missing_noise_totals_fail(tmp_path):
    with pytest.raises(OSError):
        bench().noise_totals(tmp_path / "absent.txt")


def test_noise_deck_holds_the_ring_in_the_top():
    module = bench()
    settings = {"corner": "typical", "header": "h.spice", "netlist": "n.spice"}
    converter = ("x3", "sky130_fd_pr__nfet_01v8", "w=0.7 l=4")
    deck = module.noise_deck(settings, [(30.0, 0.3), (30.0, 1.5)], converter).splitlines()
    assert any(line.split()[0] == "Xdut" and line.split()[-1] == "riotherm" for line in deck
               if line.strip())
    assert any(line.split()[:2] == ["Vosc", module.HOLD_NODE] for line in deck)
    assert not any(line.split()[0] in ("Vreg", "Vcs") for line in deck if line.strip())
    assert deck.count("alter Vosc dc = 1.500000") == 1
    assert "print all > totals_1.txt" in deck
    assert "let converter_1 = abs(@m.%s.x3.msky130_fd_pr__nfet_01v8[id])" % module.CORE_PATH in deck


def test_mirror_ratio_of_known_currents():
    assert bench().mirror_ratio(5.6e-6, 2.75e-6) == pytest.approx(5.6 / 2.75, rel=1e-12)
    assert bench().mirror_ratio(3.29e-6, 1.3237e-6) == pytest.approx(2.4855, rel=1e-4)


@pytest.mark.parametrize("stage, converter", [(5.5e-6, 5.5e-6), (11e-6, 2.75e-6), (2.75e-6, 5.5e-6),
                                              (5.5e-6, 0.0), (8.5e-6, 2.75e-6)])
def test_mirror_ratio_off_the_model_fails(stage, converter):
    with pytest.raises(spice.SimulationError):
        bench().mirror_ratio(stage, converter)


# -----------------------------------------------------------------------------
# Reference points
# -----------------------------------------------------------------------------

def test_reference_leaves_out_fit_only_temperatures():
    module = bench()
    sweep = {(-15.0, 2.7): 4.4e6, (0.0, 2.7): 4.1e6, (30.0, 3.3): 3.7e6, (55.0, 2.7): 3.2e6}
    assert module.reference_points(sweep, 2.7) == {(0.0, 2.7): 4.1e6, (30.0, 3.3): 3.7e6}


def test_wide_figures_keep_to_their_range(monkeypatch):
    module = bench()
    monkeypatch.setattr(module, "GRID_C", (-40.0, 165.0, 5.0))
    temps = module.wide_grid()
    assert temps[0] == -40.0 and temps[-1] == 125.0 and temps.size == 34
    assert module.grid()[-1] == 165.0
