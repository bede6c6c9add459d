import math

import numpy as np
from scipy.interpolate import CubicSpline

from . import MeasureError

POINTS_PER_FASTEST_PERIOD = 8  # least raw points per period of the highest frequency asked for


def strictly_increasing(time, values):
    """Drop repeated time points, keeping the last value at each (ngspice repeats breakpoints)."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasureError("time and signal must be vectors of the same length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("the waveform holds NaN or infinite samples")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards in the waveform")
    keep = np.append(np.diff(time) > 0, True)
    return time[keep], values[keep]


def whole_periods(time, period, start, stop, minimum):
    """Window of the most whole periods that fit in [start, stop], ending at stop."""
    start = time[0] if start is None else max(start, time[0])
    stop = time[-1] if stop is None else min(stop, time[-1])
    count = math.floor((stop - start) / period * (1 + 1e-9))
    if count < minimum:
        have = max(stop - start, 0) / period
        raise MeasureError(f"only {have:.2f} periods of {period:.4g} s between {start:.4g} s and {stop:.4g} s, "
                           f"{minimum} needed")
    return stop - count * period, stop, count


def resample(time, values, begin, end, samples, fastest):
    """Uniform samples over [begin, end), from a cubic spline through the uneven ngspice steps."""
    time, values = strictly_increasing(time, values)
    tolerance = 1e-9 * (end - begin)
    if begin < time[0] - tolerance or end > time[-1] + tolerance:
        raise MeasureError(f"the window {begin:.4g} s to {end:.4g} s is not inside the waveform")
    first = max(np.searchsorted(time, begin, side="right") - 1, 0)
    last = min(np.searchsorted(time, end, side="left"), len(time) - 1)

    longest = np.max(np.diff(time[first:last + 1]))
    if longest * fastest * POINTS_PER_FASTEST_PERIOD > 1 + 1e-9:
        raise MeasureError(f"time step of {longest:.3g} s in the window is too long for {fastest:.4g} Hz "
                           f"(at most 1/{POINTS_PER_FASTEST_PERIOD} of its period)")

    around = slice(max(first - 3, 0), min(last + 4, len(time)))
    spline = CubicSpline(time[around], values[around])
    grid = begin + (end - begin) * np.arange(samples) / samples
    return grid, spline(grid)


def rise_time(time, values, level):
    """Time of the last upward crossing of level; the signal must stay above it to the end."""
    time, values = strictly_increasing(time, values)
    if values[-1] <= level:
        raise MeasureError(f"the signal ends at {values[-1]:.4g}, not above {level:.4g}")
    below = np.nonzero(values <= level)[0]
    if len(below) == 0:
        raise MeasureError(f"the signal never rises through {level:.4g}: it starts above it")
    index = below[-1]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])
