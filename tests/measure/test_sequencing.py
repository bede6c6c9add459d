import numpy as np
import pytest

from measure import MeasureError
from measure.sequencing import high_intervals, low_intervals, main, settle_failures, sleep_failures

STEP = 1e-9


def ramps(points, stop=None):
    """Piecewise-linear waveform through (time, value) corners, 1 ns steps."""
    corners = np.array(points, dtype=float)
    stop = corners[-1, 0] if stop is None else stop
    time = np.arange(0, stop + 1e-12, STEP)
    return time, np.interp(time, corners[:, 0], corners[:, 1])


def settling(time, final, start, tau, initial):
    """Exponential settling from initial to final, starting at start."""
    return np.where(time < start, initial, final + (initial - final) * np.exp(-(time - start) / tau))


# INTERVALS

def test_intervals_interpolate_crossings():
    time, signal = ramps([(0, 0), (1e-6, 0), (1.1e-6, 1.8), (2e-6, 1.8), (2.1e-6, 0), (3e-6, 0)])
    (start, stop), = high_intervals(time, signal, 0.9)
    assert start == pytest.approx(1.05e-6, abs=1e-12)
    assert stop == pytest.approx(2.05e-6, abs=1e-12)
    # the low stretches are the complement
    low = np.array(low_intervals(time, signal, 0.9)).ravel()
    assert low == pytest.approx([0, 1.05e-6, 2.05e-6, 3e-6], abs=1e-12)


def test_intervals_open_at_both_ends():
    time, signal = ramps([(0, 1.8), (1e-6, 1.8), (1.1e-6, 0), (2e-6, 0), (2.1e-6, 1.8), (3e-6, 1.8)])
    high = np.array(high_intervals(time, signal, 0.9)).ravel()
    assert high == pytest.approx([0, 1.05e-6, 2.05e-6, 3e-6], abs=1e-12)


# SETTLING WHILE READY

def ready_at(time, rises_and_falls):
    corners = [(0, 0)]
    for rise, fall in rises_and_falls:
        corners += [(rise, 0), (rise + STEP, 1.8), (fall, 1.8), (fall + STEP, 0)]
    corners.append((time[-1], 0))
    return np.interp(time, *np.array(corners).T)


def test_settled_output_passes():
    time = np.arange(0, 4e-6 + 1e-12, STEP)
    output = settling(time, 0.1, 0.5e-6, 0.1e-6, 0.0)          # 1% after 0.46 us
    ready = ready_at(time, [(1.5e-6, 3.5e-6)])
    assert settle_failures(time, ready, output, 0.9) == []


def test_ready_before_settling_fails():
    time = np.arange(0, 4e-6 + 1e-12, STEP)
    output = settling(time, 0.1, 0.5e-6, 0.1e-6, 0.0)
    # at 0.8 us the output is 5% short
    ready = ready_at(time, [(0.8e-6, 3.5e-6)])
    failures = settle_failures(time, ready, output, 0.9)
    assert len(failures) == 1 and "from 0.80" in failures[0]


def test_band_is_one_percent_of_a_negative_final():
    time = np.arange(0, 4e-6 + 1e-12, STEP)
    ready = ready_at(time, [(1e-6, 3.5e-6)])
    # a step of 1.5% of -100 mV while READY is high fails, one of 0.5% passes
    outside = np.where((time > 1.5e-6) & (time < 1.6e-6), -0.1015, -0.1)
    inside = np.where((time > 1.5e-6) & (time < 1.6e-6), -0.1005, -0.1)
    assert len(settle_failures(time, ready, outside, 0.9)) == 1
    assert settle_failures(time, ready, inside, 0.9) == []


def test_each_ready_stretch_is_judged_in_either_order():
    time = np.arange(0, 8e-6 + 1e-12, STEP)
    # the output settles by 1.5 us, then steps at 4 us and settles by 4.5 us
    output = settling(time, 0.1, 0.5e-6, 0.1e-6, 0.0) + settling(time, 0.05, 4e-6, 0.1e-6, 0.0)
    early_second = ready_at(time, [(1.5e-6, 3.5e-6), (4.1e-6, 7e-6)])
    early_first = ready_at(time, [(0.6e-6, 3.5e-6), (5e-6, 7e-6)])
    first = settle_failures(time, early_second, output, 0.9)
    second = settle_failures(time, early_first, output, 0.9)
    assert len(first) == 1 and "from 4.10" in first[0]
    assert len(second) == 1 and "from 0.60" in second[0]


def test_stretch_ends_where_en_falls():
    time = np.arange(0, 4e-6 + 1e-12, STEP)
    ready = ready_at(time, [(1e-6, 3.003e-6)])
    # PARK moves the output 2 ns after EN falls, while READY is still high for 1 ns more
    output = np.where(time > 3.002e-6, 0.2, 0.1)
    enable = np.interp(time, [0, 3e-6, 3e-6 + STEP, 4e-6], [1.8, 1.8, 0, 0])
    assert settle_failures(time, ready, output, 0.9, enable) == []
    assert len(settle_failures(time, ready, output, 0.9)) == 1
    # the same jump before EN falls still fails
    late = np.interp(time, [0, 3.01e-6, 3.01e-6 + STEP, 4e-6], [1.8, 1.8, 0, 0])
    assert len(settle_failures(time, ready, output, 0.9, late)) == 1


def test_short_ready_pulse_fails():
    time = np.arange(0, 4e-6 + 1e-12, STEP)
    output = np.full_like(time, 0.1)
    ready = ready_at(time, [(1e-6, 1.2e-6)])
    failures = settle_failures(time, ready, output, 0.9)
    assert len(failures) == 1 and "only" in failures[0]


# SLEEP AFTER EN FALLS

def sleep_case(ready_fall, park_rise):
    time = np.arange(0, 4e-6 + 1e-12, STEP)
    enable = np.interp(time, [0, 2e-6, 2e-6 + STEP, 4e-6], [1.8, 1.8, 0, 0])
    ready = np.interp(time, [0, ready_fall, ready_fall + STEP, 4e-6], [1.8, 1.8, 0, 0])
    park = np.interp(time, [0, park_rise, park_rise + STEP, 4e-6], [0, 0, 1.8, 1.8])
    bias_on = np.interp(time, [0, park_rise, park_rise + STEP, 4e-6], [1.8, 1.8, 0, 0])
    outputs = {"PARK": (park, True), "BIAS_ON": (bias_on, False), "READY": (ready, False)}
    return sleep_failures(time, enable, outputs, 0.9, 10e-9)


def test_outputs_within_latency_pass():
    assert sleep_case(2.003e-6, 2.003e-6) == []


def test_ready_held_past_latency_fails():
    failures = sleep_case(2.020e-6, 2.003e-6)
    assert len(failures) == 1 and failures[0].startswith("READY")


def test_park_late_fails_with_bias():
    failures = sleep_case(2.003e-6, 2.020e-6)
    assert sorted(line.split()[0] for line in failures) == ["BIAS_ON", "PARK"]


# COMMAND LINE

def test_command_counts_failures(write_raw, cli):
    time = np.arange(0, 4e-6 + 1e-12, STEP)
    enable = np.interp(time, [0, 3e-6, 3e-6 + STEP, 4e-6], [1.8, 1.8, 0, 0])
    ready = np.interp(time, [0, 0.8e-6, 0.8e-6 + STEP, 3.02e-6, 3.02e-6 + STEP, 4e-6], [0, 0, 1.8, 1.8, 0, 0])
    park = np.interp(time, [0, 3.003e-6, 3.003e-6 + STEP, 4e-6], [0, 0, 1.8, 1.8])
    bias_on = 1.8 - park
    outp = 1.5 + settling(time, 0.05, 0.5e-6, 0.1e-6, 0.0)
    outn = 1.5 - settling(time, 0.05, 0.5e-6, 0.1e-6, 0.0)
    raw = write_raw([("Transient Analysis", {"time": time, "v(en_l)": enable, "v(ready)": ready, "v(park)": park,
                                             "v(bias_on)": bias_on, "v(outp)": outp, "v(outn)": outn})])
    status, figures, out, _ = cli(main, raw, "--level", "0.9", "--latency", "10n")
    assert status == 0
    assert figures == {"ready_intervals": 1, "settle_failures": 1, "sleep_failures": 1, "failures": 2}


def test_command_missing_vector_fails(write_raw, cli):
    time = np.arange(0, 1e-6, STEP)
    raw = write_raw([("Transient Analysis", {"time": time, "v(en_l)": time * 0})])
    status, figures, _, err = cli(main, raw, "--level", "0.9", "--latency", "10n")
    assert status == 1 and "failures" not in figures and "ready" in err


def test_command_missing_or_garbled_file_fails(tmp_path, cli):
    status, figures, _, _ = cli(main, tmp_path / "none.raw", "--level", "0.9", "--latency", "10n")
    assert status == 1 and figures == {}
    garbled = tmp_path / "garbled.raw"
    garbled.write_text("Title: x\nPlotname: Transient Analysis\nNo. Variables: 2\nBinary:\n12")
    status, figures, _, _ = cli(main, garbled, "--level", "0.9", "--latency", "10n")
    assert status == 1 and figures == {}
