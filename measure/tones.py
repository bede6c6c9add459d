import argparse
import math
from fractions import Fraction

import numpy as np

from . import MeasureError
from .cli import figure, run, value
from .raw import read_plot
from .waveform import resample, rise_time, whole_periods

SAMPLES_PER_FASTEST_PERIOD = 16
LARGEST_RATIO_TERM = 10000  # bound on p and q when f1/f2 is written as p/q


def common_period(frequencies):
    """Shortest time that holds a whole number of periods of every frequency."""
    lowest = min(frequencies)
    if lowest <= 0:
        raise MeasureError("tone frequencies must be positive")
    multiple = 1
    for frequency in frequencies:
        ratio = Fraction(frequency / lowest).limit_denominator(LARGEST_RATIO_TERM)
        if abs(float(ratio) * lowest - frequency) > 1e-9 * frequency:
            raise MeasureError(f"{frequency:.6g} Hz and {lowest:.6g} Hz have no common period")
        multiple = math.lcm(multiple, ratio.denominator)
    return multiple / lowest


def amplitudes(time, signal, frequencies, start=None, stop=None, min_periods=1):
    """Peak amplitude of each tone by a single-bin DFT over whole periods of their common period."""
    period = common_period(frequencies)
    time = np.asarray(time, dtype=float)
    begin, end, count = whole_periods(time, period, start, stop, min_periods)
    fastest = max(frequencies)
    samples = count * max(SAMPLES_PER_FASTEST_PERIOD * round(fastest * period), 16)
    grid, values = resample(time, signal, begin, end, samples, fastest)

    phase = 2 * np.pi * (grid - begin)
    return [float(np.abs(np.sum(values * np.exp(-1j * phase * frequency))) * 2 / samples)
            for frequency in frequencies]


def tone_amplitude(time, signal, frequency, start=None, stop=None, min_periods=1, others=()):
    """Peak amplitude of one tone over whole periods in [start, stop].

    Give the other tones in the signal as others, so that the window also holds whole periods of
    them and they leak nothing into this bin.
    """
    return amplitudes(time, signal, [frequency, *others], start, stop, min_periods)[0]


def tone_ratio_db(time, signal, numerator, denominator, start=None, stop=None, min_periods=1):
    """20 log10 of the amplitude at numerator over that at denominator, on one common window."""
    upper, lower = amplitudes(time, signal, [numerator, denominator], start, stop, min_periods)
    if not lower > 0:
        raise MeasureError(f"no amplitude at {denominator:.6g} Hz")
    if not upper > 0:
        raise MeasureError(f"no amplitude at {numerator:.6g} Hz")
    return 20 * math.log10(upper / lower)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.tones",
                                     description="Tone amplitudes in a transient raw file, and the ratio of two.")
    parser.add_argument("raw", help="ngspice transient raw file")
    parser.add_argument("--pos", required=True, help="output node, or the positive side of a differential output")
    parser.add_argument("--neg", help="negative side of a differential output")
    parser.add_argument("--freq", required=True, action="append", type=value,
                        help="tone frequency in Hz, once or twice; with two, the first over the second is printed")
    parser.add_argument("--start", type=value, help="earliest start of the window in s")
    parser.add_argument("--after", help="start the window where this node last rises through --level (READY)")
    parser.add_argument("--level", type=value, default=0.9, help="crossing level for --after in V (default 0.9)")
    parser.add_argument("--delay", type=value, default=0.0, help="extra time after --after or --start in s")
    parser.add_argument("--stop", type=value, help="end of the window in s (default: end of the run)")
    parser.add_argument("--min-periods", type=int, default=1, help="fewest common periods in the window")
    parser.add_argument("--name", default="selectivity_db", help="figure name of the ratio")
    args = parser.parse_args(argv)
    if len(args.freq) > 2:
        parser.error("give one or two --freq")

    plot = read_plot(args.raw, "transient")
    time = plot.axis()
    start = args.start
    if args.after:
        ready = rise_time(time, plot.node(args.after), args.level)
        print(f"{args.after} rises at {ready:.6g} s")
        start = ready if start is None else max(start, ready)
    if start is not None:
        start += args.delay

    found = amplitudes(time, plot.difference(args.pos, args.neg), args.freq, start, args.stop, args.min_periods)
    for index, amplitude in enumerate(found, start=1):
        figure(f"tone{index}_v", amplitude)
    if len(found) == 2:
        if not (found[0] > 0 and found[1] > 0):
            raise MeasureError("a tone has no amplitude, so the ratio is undefined")
        figure(args.name, 20 * math.log10(found[0] / found[1]))


if __name__ == "__main__":
    run(main)
