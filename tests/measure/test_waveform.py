import numpy as np
import pytest

from measure import MeasureError
from measure.waveform import resample, rise_time, strictly_increasing, whole_periods


def ramps(points):
    """Piecewise-linear waveform through (time, value) corners, 1 ns steps."""
    corners = np.array(points, dtype=float)
    time = np.arange(0, corners[-1, 0] + 1e-12, 1e-9)
    return time, np.interp(time, corners[:, 0], corners[:, 1])


# rise_time: last rising edge, not a falling one

def test_rise_picks_last_rising_edge():
    # rises 1.0-1.1 us, falls 2.0-2.1 us, rises again 3.0-3.4 us
    time, ready = ramps([(0, 0), (1e-6, 0), (1.1e-6, 1.8), (2e-6, 1.8), (2.1e-6, 0), (3e-6, 0), (3.4e-6, 1.8),
                         (4e-6, 1.8)])
    assert rise_time(time, ready, 0.9) == pytest.approx(3.2e-6, abs=1e-12)
    assert rise_time(time, ready, 0.45) == pytest.approx(3.1e-6, abs=1e-12)


def test_rise_first_edge_slower():
    # the same edges, the slow one first
    time, ready = ramps([(0, 0), (1e-6, 0), (1.4e-6, 1.8), (2e-6, 1.8), (2.1e-6, 0), (3e-6, 0), (3.1e-6, 1.8),
                         (4e-6, 1.8)])
    assert rise_time(time, ready, 0.9) == pytest.approx(3.05e-6, abs=1e-12)


def test_rise_with_repeated_breakpoints():
    time = np.array([0, 1, 1, 2, 3, 3, 4.0])
    values = np.array([0, 0, 0.2, 0.6, 1.0, 1.0, 1.0])
    assert rise_time(time, values, 0.4) == pytest.approx(1.5)


def test_rise_fails_when_it_ends_low():
    time, ready = ramps([(0, 0), (1e-6, 1.8), (2e-6, 1.8), (2.5e-6, 0), (3e-6, 0)])
    with pytest.raises(MeasureError, match="ends at"):
        rise_time(time, ready, 0.9)


def test_rise_fails_when_always_high():
    time, ready = ramps([(0, 1.8), (1e-6, 1.5), (2e-6, 1.8)])
    with pytest.raises(MeasureError, match="never rises"):
        rise_time(time, ready, 0.9)


# whole_periods: window ends at stop, starts no earlier than start

def test_whole_periods():
    time = np.linspace(0, 10.5e-6, 1001)
    begin, end, count = whole_periods(time, 2e-6, 1.2e-6, None, 1)
    assert (begin, end, count) == (pytest.approx(2.5e-6), pytest.approx(10.5e-6), 4)
    begin, end, count = whole_periods(time, 2e-6, None, 9e-6, 1)
    assert (begin, end, count) == (pytest.approx(1e-6), pytest.approx(9e-6), 4)


def test_exact_period_count_survives_rounding():
    time = np.linspace(0, 3e-6, 301)
    assert whole_periods(time, 1e-6, 0.0, None, 3)[2] == 3


def test_too_few_periods():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(MeasureError, match="periods"):
        whole_periods(time, 2e-6, 5e-6, None, 3)


# resample: spline through an uneven grid

def uneven(end, step, seed=1):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.3, 1.0, int(2 * end / step))
    time = np.concatenate([[0], np.cumsum(steps)])
    return time[time <= end]


def test_resample_sine():
    time = uneven(4e-6, 20e-9)
    grid, values = resample(time, np.sin(2 * np.pi * 1e6 * time), 1e-6, 3e-6, 200, 1e6)
    assert grid[0] == pytest.approx(1e-6) and grid[-1] == pytest.approx(3e-6 - 1e-8)
    assert np.max(np.abs(values - np.sin(2 * np.pi * 1e6 * grid))) < 1e-5


def test_resample_step_too_long():
    time = np.linspace(0, 4e-6, 41)  # 100 ns steps, 8 MHz needs 15.6 ns
    with pytest.raises(MeasureError, match="too long"):
        resample(time, np.zeros_like(time), 0, 4e-6, 64, 8e6)


def test_resample_window_outside():
    time = np.linspace(0, 4e-6, 401)
    with pytest.raises(MeasureError, match="not inside"):
        resample(time, np.zeros_like(time), 1e-6, 5e-6, 64, 1e6)


# garbled waveforms

@pytest.mark.parametrize("time, values, message", [
    ([0, 1, 2], [0, np.nan, 1], "NaN"),
    ([0, 1, np.inf], [0, 1, 1], "NaN"),
    ([0, 2, 1], [0, 1, 1], "backwards"),
    ([0, 1, 2], [0, 1], "same length"),
])
def test_garbled_waveform(time, values, message):
    with pytest.raises(MeasureError, match=message):
        strictly_increasing(time, values)
