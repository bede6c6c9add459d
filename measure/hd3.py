import argparse
import math
from dataclasses import dataclass

import numpy as np

from . import MeasureError
from .cli import figure, run, value
from .raw import read_plot
from .waveform import resample, whole_periods

POINTS_PER_PERIOD = 64


@dataclass
class Harmonics:
    hd3_dbc: float
    fundamental: float  # peak amplitude of the tone
    third: float  # peak amplitude of its third harmonic
    periods: int
    begin: float
    end: float


def hd3(time, signal, frequency, settle, min_periods=4):
    """Third-harmonic distortion in dBc over the whole tone periods after settle."""
    if frequency <= 0:
        raise MeasureError("the tone frequency must be positive")
    period = 1 / frequency
    begin, end, periods = whole_periods(np.asarray(time, dtype=float), period, settle, None, min_periods)
    _, samples = resample(time, signal, begin, end, periods * POINTS_PER_PERIOD, 3 * frequency)

    # Bin k*periods holds harmonic k because the window spans exactly that many periods
    spectrum = np.abs(np.fft.rfft(samples)) * 2 / len(samples)
    fundamental = spectrum[periods]
    third = spectrum[3 * periods]
    if not fundamental > 0:
        raise MeasureError("the tone has no amplitude in the window")
    return Harmonics(20 * math.log10(max(third, 1e-300) / fundamental), float(fundamental), float(third), periods,
                     float(begin), float(end))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.hd3",
                                     description="HD3 of a tone in a transient raw file, by FFT over whole periods.")
    parser.add_argument("raw", help="ngspice transient raw file")
    parser.add_argument("--pos", required=True, help="output node, or the positive side of a differential output")
    parser.add_argument("--neg", help="negative side of a differential output")
    parser.add_argument("--freq", required=True, type=value, help="tone frequency in Hz (SPICE suffixes allowed)")
    parser.add_argument("--settle", required=True, type=value, help="time in s before which the window may not start")
    parser.add_argument("--min-periods", type=int, default=4, help="fewest whole periods after settling (default 4)")
    args = parser.parse_args(argv)

    plot = read_plot(args.raw, "transient")
    result = hd3(plot.axis(), plot.difference(args.pos, args.neg), args.freq, args.settle, args.min_periods)
    figure("hd3_dbc", result.hd3_dbc)
    figure("fundamental_v", result.fundamental)
    figure("periods", result.periods)


if __name__ == "__main__":
    run(main)
