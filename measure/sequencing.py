import argparse

import numpy as np

from . import MeasureError
from .cli import figure, run, value
from .raw import read_plot
from .waveform import strictly_increasing


def high_intervals(time, signal, level):
    """(start, stop) of every stretch where signal is above level, crossings interpolated."""
    time, signal = strictly_increasing(time, signal)
    above = signal > level
    intervals = []
    start = time[0] if above[0] else None
    for index in np.nonzero(np.diff(above.astype(int)))[0]:
        fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
        crossing = time[index] + fraction * (time[index + 1] - time[index])
        if above[index + 1]:
            start = crossing
        else:
            intervals.append((start, crossing))
            start = None
    if start is not None:
        intervals.append((start, time[-1]))
    return intervals


def low_intervals(time, signal, level):
    """(start, stop) of every stretch where signal is at or below level."""
    time, signal = strictly_increasing(time, signal)
    return high_intervals(time, -signal, -level)


def settle_failures(time, ready, output, level, enable=None, band=0.01, tail=0.2e-6):
    """One failure for each READY-high stretch in which the output leaves the band around its final value.

    With enable given, a stretch ends where EN falls: from there on the outputs are judged by
    sleep_failures, which allows the path's latency, and PARK may move the output before READY falls.
    The final value is the mean over the last `tail` seconds of the stretch, so a stretch must last
    at least twice that long to be judged; a shorter one counts as a failure too.
    """
    _, ready = strictly_increasing(time, ready)
    if enable is not None:
        _, enable = strictly_increasing(time, enable)
    time, output = strictly_increasing(time, output)
    falls = [] if enable is None else [stop for _, stop in high_intervals(time, enable, level)]
    failures = []
    for start, stop in high_intervals(time, ready, level):
        stop = min([stop] + [fall for fall in falls if start < fall < stop])
        if stop - start < 2 * tail:
            failures.append(f"READY high for only {(stop - start) * 1e9:.1f} ns from {start * 1e6:.3f} us")
            continue
        inside = (time >= start) & (time <= stop)
        last = (time >= stop - tail) & (time <= stop)
        final = float(np.mean(output[last]))
        error = np.abs(output[inside] - final)
        limit = band * abs(final)
        if np.any(error > limit):
            worst = float(np.max(error))
            failures.append(f"READY high from {start * 1e6:.3f} us with the output {worst * 1e3:.3f} mV from its "
                            f"final {final * 1e3:.3f} mV (band {limit * 1e3:.3f} mV)")
    return failures


def sleep_failures(time, enable, outputs, level, latency):
    """One failure for each output and EN-low stretch in which the output is not at its SLEEP level.

    outputs maps a name to (signal, high_in_sleep). Each output is judged from `latency` after EN
    falls to the end of the EN-low stretch.
    """
    failures = []
    for start, stop in low_intervals(time, enable, level):
        begin = start + latency
        if begin >= stop:
            continue
        for name, (signal, high_in_sleep) in outputs.items():
            times, signal = strictly_increasing(time, signal)
            window = (times >= begin) & (times <= stop)
            wrong = signal[window] <= level if high_in_sleep else signal[window] > level
            if np.any(wrong):
                first = times[window][np.argmax(wrong)]
                failures.append(f"{name} not at its SLEEP level {(first - start) * 1e9:.1f} ns after EN fell "
                                f"at {start * 1e6:.3f} us")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Count sequencing failures in a transient raw file.")
    parser.add_argument("raw")
    parser.add_argument("--enable", default="en_l")
    parser.add_argument("--ready", default="ready")
    parser.add_argument("--park", default="park")
    parser.add_argument("--bias-on", default="bias_on")
    parser.add_argument("--pos", default="outp")
    parser.add_argument("--neg", default="outn")
    parser.add_argument("--level", required=True, type=value, help="logic threshold, volts")
    parser.add_argument("--latency", required=True, type=value, help="allowed delay after EN falls, seconds")
    parser.add_argument("--after", default="0", type=value, help="judge only from this time, seconds")
    args = parser.parse_args(argv)

    plot = read_plot(args.raw, "transient")
    time = plot.axis()
    keep = time >= args.after
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"the run ends before {args.after:.4g} s")
    time = time[keep]
    ready = plot.node(args.ready)[keep]
    output = plot.difference(args.pos, args.neg)[keep]
    outputs = {"PARK": (plot.node(args.park)[keep], True), "BIAS_ON": (plot.node(args.bias_on)[keep], False),
               "READY": (ready, False)}

    enable = plot.node(args.enable)[keep]
    settle = settle_failures(time, ready, output, args.level, enable)
    sleep = sleep_failures(time, enable, outputs, args.level, args.latency)
    for line in settle + sleep:
        print(f"FAIL {line}")
    figure("ready_intervals", len(high_intervals(time, ready, args.level)))
    figure("settle_failures", len(settle))
    figure("sleep_failures", len(sleep))
    figure("failures", len(settle) + len(sleep))


if __name__ == "__main__":
    run(main)
