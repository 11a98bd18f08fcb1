# =============================================================================
# test_power_up.py    First-conversion measurements of the power_up bench
# =============================================================================

import pytest

import conversion as conversion_bench
import measure
import power_up
import spice
from test_measure import square_wave


def step(time_s, value, end_s=160e-6, step_s=0.1e-6):
    times = [index * step_s for index in range(int(end_s / step_s) + 1)]
    return times, [value if time >= time_s else 0.0 for time in times]


def pulse(start_s, width_s, end_s=160e-6, step_s=0.1e-6):
    times = [index * step_s for index in range(int(end_s / step_s) + 1)]
    return times, [1.0 if start_s <= time < start_s + width_s else 0.0 for time in times]


def ring_from_phase(phase, end_s=160e-6, step_s=5e-9, high=1.8):
    """Square wave whose cycle count at time t is phase(t)."""
    times = [index * step_s for index in range(int(end_s / step_s) + 1)]
    return times, [high if phase(time) % 1.0 < 0.5 else 0.0 for time in times]


def stepped_phase(first_hz, second_hz, change_s):
    def phase(time):
        if time < change_s:
            return first_hz * time
        return first_hz * change_s + second_hz * (time - change_s)
    return phase


# Fast ramp of the bench: rst_n released at 0.3 us, window 42.5 us to 74.5 us,
# EOC at 79.5 us, settled span from 120 us
OPEN_S = 42.5e-6
CLOSE_S = 74.5e-6
EOC_S = 79.5e-6


def waves(ring=None, count=1024.0, code=216.0, fault=0.0, shdn_low_s=EOC_S,
          gate=(OPEN_S, CLOSE_S - OPEN_S)):
    return {"eoc": pulse(EOC_S, 1e-6),
            "count": step(EOC_S, count),
            "code": step(EOC_S, code),
            "fault": step(EOC_S, fault),
            "shdn": pulse(0.05e-6, shdn_low_s - 0.05e-6),
            "gate": pulse(*gate, step_s=1e-9),
            "undefined": step(0.0, 0.0),
            "ring": ring if ring is not None else square_wave(4e6, 160e-6, step_s=5e-9),
            "vreg": step(20e-6, 1.8)}


def conversion(wave_set, bench_temp=27.0):
    return power_up.first_conversion(wave_set, 0.9, 0.3e-6, 0.0, bench_temp, 120e-6)


# -----------------------------------------------------------------------------
# Mean frequency over an exact interval
# -----------------------------------------------------------------------------

def test_mean_frequency_of_a_steady_ring():
    ring = square_wave(4e6, 160e-6, step_s=5e-9)
    assert power_up.mean_frequency(ring, 0.9, OPEN_S, CLOSE_S) == pytest.approx(4e6, rel=1e-5)


def test_mean_frequency_counts_the_fraction_of_a_cycle():
    # 4 MHz until 50 us, then 4.04 MHz: 7.5 us and 24.5 us of the window
    ring = ring_from_phase(stepped_phase(4e6, 4.04e6, 50e-6))
    expected = (4e6 * 7.5e-6 + 4.04e6 * 24.5e-6) / 32e-6
    found = power_up.mean_frequency(ring, 0.9, OPEN_S, CLOSE_S)
    assert found == pytest.approx(expected, rel=2e-5)
    assert power_up.error_pct(found, 4.04e6) == pytest.approx(
        100.0 * (1.0 - expected / 4.04e6), rel=1e-2)


def test_ring_starting_in_the_window_reads_low():
    # Silent until 50 us, then 4 MHz: 98 cycles in the 32 us window
    ring = ring_from_phase(lambda time: 4e6 * (time - 50e-6) if time >= 50e-6 else 0.75)
    found = power_up.mean_frequency(ring, 0.9, OPEN_S, CLOSE_S)
    assert found == pytest.approx(98 / 32e-6, rel=1e-3)


def test_mean_frequency_needs_edges_through_the_interval():
    with pytest.raises(measure.MeasureError):
        power_up.mean_frequency(square_wave(4e6, 60e-6, step_s=5e-9), 0.9, OPEN_S, CLOSE_S)
    with pytest.raises(measure.MeasureError):
        power_up.mean_frequency(step(0.0, 0.0), 0.9, OPEN_S, CLOSE_S)
    ring = square_wave(4e6, 160e-6, step_s=5e-9)
    with pytest.raises(measure.MeasureError):
        power_up.mean_frequency(ring, 0.9, CLOSE_S, OPEN_S)
    late = ([time + 50e-6 for time in ring[0]], ring[1])
    with pytest.raises(measure.MeasureError):
        power_up.mean_frequency(late, 0.9, OPEN_S, CLOSE_S)


# -----------------------------------------------------------------------------
# Window edges
# -----------------------------------------------------------------------------

def test_window_edges_are_the_first_after_release():
    times, values = pulse(OPEN_S, 32e-6)
    later = pulse(OPEN_S + 39e-6, 32e-6)[1]
    gate = (times, [max(first, second) for first, second in zip(values, later)])
    opening, closing = power_up.window_edges(gate, 0.3e-6)
    assert opening == pytest.approx(OPEN_S, abs=0.1e-6)
    assert closing == pytest.approx(CLOSE_S, abs=0.1e-6)


def test_window_edges_fail_without_a_window_or_with_an_unknown_gate():
    with pytest.raises(measure.MeasureError):
        power_up.window_edges(step(0.0, 0.0), 0.3e-6)
    with pytest.raises(measure.MeasureError):
        power_up.window_edges(step(OPEN_S, 1.0), 0.3e-6)
    with pytest.raises(measure.MeasureError):
        power_up.window_edges(step(60e-6, 2.0), 0.3e-6)


# -----------------------------------------------------------------------------
# Shutdown flag
# -----------------------------------------------------------------------------

def test_expected_shdn_at_and_around_the_thresholds():
    assert power_up.expected_shdn(125.0, 0) == 1
    assert power_up.expected_shdn(124.875, 0) == 1
    assert power_up.expected_shdn(100.0, 0) == 1
    assert power_up.expected_shdn(99.875, 0) == 0
    assert power_up.expected_shdn(99.875, 0, before=0) == 0
    assert power_up.expected_shdn(110.0, 0, before=0) == 0
    assert power_up.expected_shdn(27.0, 1) == 1


def test_shdn_mismatches_count_each_disagreement():
    held = pulse(0.05e-6, EOC_S - 0.05e-6)
    assert power_up.shdn_mismatches(held, EOC_S, 0.0, 27.0, 0, 27.0) == 0
    assert power_up.shdn_mismatches(held, EOC_S, 1.0, 27.0, 0, 27.0) == 2
    assert power_up.shdn_mismatches(held, EOC_S, 0.0, 105.0, 0, 27.0) == 1
    assert power_up.shdn_mismatches(held, EOC_S, 1.0, 126.0, 0, 125.0) == 0
    early = pulse(0.05e-6, 30e-6)
    assert power_up.shdn_mismatches(early, EOC_S, 0.0, 27.0, 0, 27.0) == 1


def test_unknown_shdn_fails():
    held = pulse(0.05e-6, EOC_S - 0.05e-6)
    with pytest.raises(measure.MeasureError):
        power_up.shdn_mismatches(held, EOC_S, 2.0, 27.0, 0, 27.0)


# -----------------------------------------------------------------------------
# Peak
# -----------------------------------------------------------------------------

def test_peak_in_either_order():
    times = [0.0, 1e-6, 2e-6, 3e-6]
    assert power_up.peak((times, [1.0, 1.9, 1.8, 1.7])) == 1.9
    assert power_up.peak((times, [1.7, 1.8, 1.0, 1.9])) == 1.9
    with pytest.raises(measure.MeasureError):
        power_up.peak(([], []))


# -----------------------------------------------------------------------------
# First conversion
# -----------------------------------------------------------------------------

def test_known_first_conversion():
    figures = conversion(waves())
    assert figures["eoc_time_us"] == pytest.approx(79.5, abs=0.1)
    assert figures["settled_frequency_mhz"] == pytest.approx(4.0, rel=1e-4)
    assert figures["first_window_mhz"] == pytest.approx(4.0, rel=1e-4)
    assert figures["first_window_error_pct"] == pytest.approx(0.0, abs=1e-3)
    assert figures["count_error"] == pytest.approx(0.0, abs=0.1)
    assert figures["eoc_fault"] == 0
    assert figures["first_reading_c"] == pytest.approx(27.0)
    assert figures["first_reading_error_c"] == pytest.approx(0.0)
    assert figures["shdn_mismatches"] == 0
    assert figures["peak_vreg_v"] == pytest.approx(1.8)


def test_slow_first_window_is_seen_against_the_settled_ring():
    # 3.96 MHz until 60 us, then 4 MHz: the window reads 0.5625% low
    ring = ring_from_phase(stepped_phase(3.96e6, 4e6, 60e-6))
    figures = conversion(waves(ring=ring))
    expected = 100.0 * (1.0 - (3.96e6 * 17.5e-6 + 4e6 * 14.5e-6) / 32e-6 / 4e6)
    assert expected == pytest.approx(0.5469, abs=1e-3)
    assert figures["first_window_error_pct"] == pytest.approx(expected, rel=1e-2)


def test_reading_error_and_eoc_time_from_release():
    figures = power_up.first_conversion(waves(code=-320.0), 0.9, 0.3e-6, 0.3e-6, -35.0, 120e-6)
    assert figures["first_reading_c"] == pytest.approx(-40.0)
    assert figures["first_reading_error_c"] == pytest.approx(5.0)
    assert figures["eoc_time_us"] == pytest.approx(79.2, abs=0.1)


def test_raw_count_is_compared_after_scaling():
    figures = conversion(waves(count=128.0))
    assert figures["count_error"] == pytest.approx(128.0 - 16.0, abs=0.1)


def test_fault_at_first_eoc_is_reported():
    figures = conversion(waves(fault=1.0))
    assert figures["eoc_fault"] == 1
    assert figures["shdn_mismatches"] == 1


def test_missing_eoc_fails():
    wave_set = waves()
    wave_set["eoc"] = step(0.0, 0.0)
    with pytest.raises(measure.MeasureError):
        conversion(wave_set)


def test_unknown_count_fails():
    with pytest.raises(measure.MeasureError):
        conversion(waves(count=9000.0))


def test_unknown_low_bit_fails():
    wave_set = waves(count=1025.0)
    wave_set["undefined"] = step(0.0, 1.0)
    with pytest.raises(measure.MeasureError):
        conversion(wave_set)


def test_window_of_wrong_length_fails():
    with pytest.raises(measure.MeasureError):
        conversion(waves(gate=(OPEN_S, 16e-6)))


def test_run_too_short_for_the_settled_span_fails():
    wave_set = waves(ring=square_wave(4e6, 140e-6, step_s=5e-9))
    with pytest.raises(measure.MeasureError):
        conversion(wave_set)


def test_cases_default_and_single_ramp():
    assert power_up.cases() == power_up.CASES
    (name, ramp_s, release_supply, prefix), = power_up.cases(33.0)
    assert (name, release_supply, prefix) == ("ramp_33us", None, "ramp_33us_")
    assert ramp_s == pytest.approx(33e-6)
    with pytest.raises(measure.MeasureError):
        power_up.cases(0.0)


def test_release_time_of_each_case():
    assert power_up.release_time(10e-6, None, 3.3) == pytest.approx(0.3e-6)
    assert power_up.release_time(100e-6, 2.7, 3.3) == pytest.approx(81.818e-6, rel=1e-4)
    assert power_up.release_time(100e-6, 2.7, 2.7) == pytest.approx(100e-6)
    with pytest.raises(measure.MeasureError):
        power_up.release_time(100e-6, 2.7, 2.6)


def write_case(folder, skip=None):
    for stem in power_up.FILES.values():
        if stem != skip:
            (folder / (stem + ".txt")).write_text("0 0\n1e-6 1\n")


def test_case_files_are_read(tmp_path):
    write_case(tmp_path)
    assert set(power_up.read_case(tmp_path)) == set(power_up.FILES)


def test_missing_case_file_fails(tmp_path):
    write_case(tmp_path, skip="gate")
    with pytest.raises(spice.SimulationError):
        power_up.read_case(tmp_path)


def test_garbled_case_file_fails(tmp_path):
    write_case(tmp_path)
    (tmp_path / "shdn.txt").write_text("0 0\n1e-6 x\n")
    with pytest.raises(spice.SimulationError):
        power_up.read_case(tmp_path)


# -----------------------------------------------------------------------------
# Remote channel
# -----------------------------------------------------------------------------
# Fast ramp with remote_on high: local window 42.5 us to 74.5 us and EOC at
# 79.5 us, remote windows from 83.5 us and 161.5 us with EOCs at 118.5 us and
# 196.5 us, the local's second EOC at 157.5 us between them

REMOTE_OPEN_S = (83.5e-6, 161.5e-6)
REMOTE_EOC_S = 118.5e-6
EOCS = ((EOC_S, 0), (REMOTE_EOC_S, 1), (157.5e-6, 0), (196.5e-6, 1))
END_S = 210e-6


def steps(changes, end_s=END_S, step_s=0.1e-6, start=0.0):
    """Piecewise-constant wave: each (time, value) holds from its time on."""
    times = [index * step_s for index in range(int(end_s / step_s) + 1)]
    values = []
    for time in times:
        value = start
        for change_s, level in changes:
            if time >= change_s:
                value = level
        values.append(value)
    return times, values


def remote_ring(first_hz, settled_hz, end_s=END_S):
    """Remote ring running only between its swaps, 4 us before each window."""
    spans = [(opening - 4e-6, opening + 35e-6) for opening in REMOTE_OPEN_S]

    def phase(time):
        total = 0.25
        for (start, stop), frequency in zip(spans, (first_hz, settled_hz)):
            total += frequency * (min(max(time, start), stop) - start)
        return total

    return ring_from_phase(phase, end_s=end_s)


def remote_waves(local_code=216.0, remote_code=216.0, remote_fault=0.0, shdn_low_s=REMOTE_EOC_S,
                 ring=None, remote_count=1024.0, channel=None):
    eoc_changes = []
    for time, _ in EOCS:
        eoc_changes += [(time, 1.0), (time + 1e-6, 0.0)]
    channel = channel if channel is not None else [(time, float(number))
                                                   for time, number in EOCS]
    return {"eoc": steps(eoc_changes),
            "count": steps([(EOC_S, 1024.0), (REMOTE_EOC_S, remote_count)]),
            "code": steps([(EOC_S, local_code), (REMOTE_EOC_S, remote_code)]),
            "fault": steps([(REMOTE_EOC_S, remote_fault)]),
            "shdn": steps([(0.05e-6, 1.0), (shdn_low_s, 0.0)]),
            "channel": steps(channel),
            "gate_remote": steps([(REMOTE_OPEN_S[0], 1.0), (REMOTE_OPEN_S[0] + 32e-6, 0.0),
                                  (REMOTE_OPEN_S[1], 1.0), (REMOTE_OPEN_S[1] + 32e-6, 0.0)],
                                 step_s=1e-9),
            "undefined": steps([]),
            "ring": ring if ring is not None else remote_ring(4e6, 4e6),
            "vreg": steps([(20e-6, 1.8)]),
            "vreg_far": steps([(20e-6, 1.79), (100e-6, 1.83)])}


def remote_figures(wave_set, bench_temp=27.0):
    return power_up.remote_conversion(wave_set, 0.9, 0.3e-6, 0.0, bench_temp)


def test_channel_eoc_picks_each_channel():
    wave_set = remote_waves(local_code=200.0, remote_code=232.0)
    time, sample = conversion_bench.channel_eoc(wave_set, conversion_bench.LOCAL)
    assert time == pytest.approx(EOC_S, abs=0.1e-6)
    assert sample["code"] == 200.0
    time, sample = conversion_bench.channel_eoc(wave_set, conversion_bench.REMOTE)
    assert time == pytest.approx(REMOTE_EOC_S, abs=0.1e-6)
    assert sample["code"] == 232.0


def test_channel_eoc_fails_without_the_channel_or_with_it_unknown():
    only_local = remote_waves(channel=[(0.0, 0.0)])
    with pytest.raises(measure.MeasureError):
        conversion_bench.channel_eoc(only_local, conversion_bench.REMOTE)
    unknown = remote_waves(channel=[(0.0, 0.0), (REMOTE_EOC_S, 2.0)])
    with pytest.raises(measure.MeasureError):
        conversion_bench.channel_eoc(unknown, conversion_bench.REMOTE)
    wave_set = remote_waves()
    wave_set["undefined"] = steps([(EOC_S, 1.0)])
    with pytest.raises(measure.MeasureError):
        conversion_bench.channel_eoc(wave_set, conversion_bench.REMOTE)


def test_window_input_choices():
    assert conversion_bench.window_input(True) == "one"
    assert conversion_bench.window_input(False) == "zero"
    assert conversion_bench.window_input("remote") == "run_remote"
    with pytest.raises(measure.MeasureError):
        conversion_bench.window_input("local")


def test_gate_windows_in_order():
    windows = power_up.gate_windows(remote_waves()["gate_remote"], 0.3e-6, 2)
    assert windows[0] == pytest.approx((83.5e-6, 115.5e-6), abs=2e-9)
    assert windows[1] == pytest.approx((161.5e-6, 193.5e-6), abs=2e-9)
    with pytest.raises(measure.MeasureError):
        power_up.gate_windows(remote_waves()["gate_remote"], 0.3e-6, 3)


def test_known_remote_conversion():
    figures = remote_figures(remote_waves())
    assert figures["eoc_time_us"] == pytest.approx(118.5, abs=0.1)
    assert figures["local_eoc_time_us"] == pytest.approx(79.5, abs=0.1)
    assert figures["window_open_us"] == pytest.approx(83.5, abs=0.01)
    assert figures["first_window_error_pct"] == pytest.approx(0.0, abs=1e-3)
    assert figures["settled_frequency_mhz"] == pytest.approx(4.0, rel=1e-4)
    assert figures["count_error"] == pytest.approx(0.0, abs=0.1)
    assert figures["first_reading_error_c"] == pytest.approx(0.0)
    assert figures["shdn_mismatches"] == 0
    assert figures["peak_vreg_v"] == pytest.approx(1.83)


def test_remote_first_window_against_its_second():
    figures = remote_figures(remote_waves(ring=remote_ring(3.98e6, 4e6)))
    assert figures["first_window_error_pct"] == pytest.approx(0.5, rel=1e-2)
    assert figures["count_error"] == pytest.approx(0.0, abs=0.1)
    figures = remote_figures(remote_waves(remote_count=1040.0))
    assert figures["count_error"] == pytest.approx(2.0, abs=0.1)


def test_remote_reading_uses_the_remote_eoc():
    figures = remote_figures(remote_waves(local_code=216.0, remote_code=240.0))
    assert figures["first_reading_c"] == pytest.approx(30.0)
    assert figures["local_reading_c"] == pytest.approx(27.0)
    assert figures["first_reading_error_c"] == pytest.approx(3.0)


def test_shdn_falling_at_the_local_eoc_is_a_mismatch():
    figures = remote_figures(remote_waves(shdn_low_s=EOC_S))
    assert figures["shdn_mismatches"] == 1


def test_remote_shdn_mismatches_of_either_channel():
    held = pulse(0.05e-6, REMOTE_EOC_S - 0.05e-6)
    cold, band, hot = (27.0, 0), (110.0, 0), (130.0, 0)
    assert power_up.remote_shdn_mismatches(held, REMOTE_EOC_S, 0.0, cold, cold, 27.0) == 0
    assert power_up.remote_shdn_mismatches(held, REMOTE_EOC_S, 0.0, band, cold, 27.0) == 1
    assert power_up.remote_shdn_mismatches(held, REMOTE_EOC_S, 0.0, cold, band, 27.0) == 1
    assert power_up.remote_shdn_mismatches(held, REMOTE_EOC_S, 1.0, cold, hot, 27.0) == 1
    assert power_up.remote_shdn_mismatches(held, REMOTE_EOC_S, 1.0, hot, cold, 130.0) == 0
    assert power_up.remote_shdn_mismatches(held, REMOTE_EOC_S, 0.0, cold, (27.0, 1), 27.0) == 1
    with pytest.raises(measure.MeasureError):
        power_up.remote_shdn_mismatches(held, REMOTE_EOC_S, 2.0, cold, cold, 27.0)


def test_remote_before_local_fails():
    channel = [(time, 1.0 - number) for time, number in EOCS]
    with pytest.raises(measure.MeasureError):
        remote_figures(remote_waves(channel=channel))


def test_remote_cases_are_named_apart():
    names = [(name, prefix) for name, _, _, prefix in power_up.cases(remote=True)]
    assert names == [("ramp_10us_remote", "remote_")]


def test_remote_case_files_are_read(tmp_path):
    for stem in power_up.REMOTE_FILES.values():
        (tmp_path / (stem + ".txt")).write_text("0 0\n1e-6 1\n")
    assert set(power_up.read_case(tmp_path, power_up.REMOTE_FILES)) == set(power_up.REMOTE_FILES)
    (tmp_path / "gate_remote.txt").unlink()
    with pytest.raises(spice.SimulationError):
        power_up.read_case(tmp_path, power_up.REMOTE_FILES)
