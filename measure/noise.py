import argparse
import fnmatch
import math
import re
from collections import defaultdict
from dataclasses import dataclass

import numpy as np

from . import MeasureError
from .cli import figure, run, value
from .raw import read_plot

GENERATOR = re.compile(r"^(.*)[._]([a-z0-9]+)$")


@dataclass
class Contribution:
    device: str  # ngspice device name, such as m.xdut.xcore.xm1p.msky130_fd_pr__nfet_01v8_lvt
    path: str  # instance path, such as xdut.xcore.xm1p
    generators: list  # vector names of its noise generators
    valid: bool  # no negative or NaN density anywhere in the sweep
    output_v2: float  # output noise power in the band, V^2 (NaN where not valid)
    input_v2: float  # the same referred to the input frequency by frequency, V^2


@dataclass
class InputNoise:
    irn_v: float
    onoise_v: float
    gain: float
    low: float
    high: float
    summed: list
    left_out: list


def instance_path(device):
    """Instance path of an ngspice device: m.xa.xm1.msky130_fd_pr__nfet_01v8 is xa.xm1, r.xa.rs is xa.rs."""
    parts = device.split(".")
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:]
    if len(parts) > 1 and parts[-1][1:].startswith("sky130_fd_pr__"):
        parts = parts[:-1]
    return ".".join(parts)


# ngspice 45 names the noise generators when .noise is given its points-per-summary argument
# (.noise v(out) vin dec 20 1k 100meg 1). The noise1 plot (Noise Spectral Density Curves) then
# holds, at every frequency and in V/sqrt(Hz) at the output, one vector per generator and one
# total per device. BSIM devices use dots, onoise.m.xa.xm1.msky130_fd_pr__nfet_01v8.id for the
# channel and onoise.m.xa.xm1.msky130_fd_pr__nfet_01v8 for the device, and the others use
# underscores, onoise_r.xa.rs_thermal and onoise_r.xa.rs (a top-level r1 gives onoise_r1_thermal).
# The noise2 plot (Integrated Noise) holds the same names as v(onoise_total...) and v(inoise_total...),
# integrated over the whole sweep. Because each vector is a square root, a negative
# generator (the thermal noise of a fully-on nfet_g5v0d10v5 in this kit) reads NaN, while its
# device total and onoise_spectrum still read a finite value that is too low. We therefore sum
# generator by generator, and reject a device with any NaN generator.
def device_generators(plot):
    """Noise generator vectors of noise1, grouped by device."""
    rests = {name[len("onoise") + 1:]: name for name in plot.names()
             if name[:7] in ("onoise.", "onoise_") and name != "onoise_spectrum"}
    if not rests:
        raise MeasureError(f"plot {plot.name!r} has no per-device noise: run .noise with points per summary")

    children = defaultdict(list)
    for rest in rests:
        match = GENERATOR.match(rest)
        if match and match.group(1) in rests:
            children[match.group(1)].append(rest)
    # A name with generators of its own is a device, even if it reads as a generator of another:
    # r1_a (onoise_r1_a_thermal, ...) is not a generator of r1.
    children = {device: [kid for kid in kids if kid not in children] for device, kids in children.items()}
    generators = {child for kids in children.values() for child in kids}
    return {device: [rests[kid] for kid in children.get(device, [device])]
            for device in rests if device in children or device not in generators}


def power_law(frequency, power, points):
    """Values at points, between samples taken as straight lines on log-log axes (linear next to a zero)."""
    index = np.clip(np.searchsorted(frequency, points) - 1, 0, len(frequency) - 2)
    f1, f2 = frequency[index], frequency[index + 1]
    p1, p2 = power[index], power[index + 1]
    with np.errstate(divide="ignore", invalid="ignore"):
        logarithmic = p1 * (points / f1) ** (np.log(p2 / p1) / np.log(f2 / f1))
    linear = p1 + (p2 - p1) * (points - f1) / (f2 - f1)
    return np.where((p1 > 0) & (p2 > 0), logarithmic, linear)


def integrate(frequency, power, low, high):
    """Integral of a power density over [low, high], with each segment a power law as ngspice takes it."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(power, dtype=float)
    if not (frequency[0] * (1 - 1e-9) <= low < high <= frequency[-1] * (1 + 1e-9)):
        raise MeasureError(f"the sweep {frequency[0]:.4g} to {frequency[-1]:.4g} Hz does not cover "
                           f"{low:.4g} to {high:.4g} Hz")
    inside = (frequency > low) & (frequency < high)
    f = np.concatenate([[low], frequency[inside], [high]])
    p = np.concatenate([power_law(frequency, power, np.array([low])), power[inside],
                        power_law(frequency, power, np.array([high]))])

    f1, f2, p1, p2 = f[:-1], f[1:], p[:-1], p[1:]
    trapezoid = 0.5 * (p1 + p2) * (f2 - f1)
    with np.errstate(divide="ignore", invalid="ignore"):
        slope = np.log(p2 / p1) / np.log(f2 / f1)
        law = np.where(np.abs(slope + 1) < 1e-9, p1 * f1 * np.log(f2 / f1),
                       p1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1))
    return float(np.sum(np.where((p1 > 0) & (p2 > 0), law, trapezoid)))


def gain_curve(plot):
    """Gain from the noise input to the output at every frequency, as onoise_spectrum over inoise_spectrum."""
    return plot.vector("onoise_spectrum") / plot.vector("inoise_spectrum")


def contributions(plot, low, high):
    frequency = plot.axis()
    gain = gain_curve(plot)
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    window = np.nonzero(inside)[0]
    window = np.arange(max(window[0] - 1, 0), min(window[-1] + 2, len(frequency))) if len(window) else window
    if not (len(window) and np.all(np.isfinite(gain[window])) and np.all(gain[window] > 0)):
        raise MeasureError(f"no finite gain over {low:.4g} to {high:.4g} Hz (NaN noise total)")
    found = []
    for device, names in sorted(device_generators(plot).items()):
        densities = [plot.vector(name) for name in names]
        valid = all(np.all(np.isfinite(density)) and np.all(density >= 0) for density in densities)
        if valid:
            output = sum(integrate(frequency[window], density[window] ** 2, low, high) for density in densities)
            referred = sum(integrate(frequency[window], (density[window] / gain[window]) ** 2, low, high)
                           for density in densities)
        else:
            output = referred = math.nan
        found.append(Contribution(device, instance_path(device), names, valid, output, referred))
    return found


def gain_at(plot, frequency):
    gain = float(power_law(plot.axis(), gain_curve(plot), np.array([frequency]))[0])
    if not (math.isfinite(gain) and gain > 0):
        raise MeasureError(f"no gain at {frequency:.4g} Hz (NaN noise total)")
    return gain


def corner_frequency(plot, low, reference):
    """First frequency above low where the gain falls 3 dB under reference, its value at low."""
    frequency = plot.axis()
    gain = gain_curve(plot)
    above = np.nonzero((frequency > low) & ~(gain >= reference / math.sqrt(2)))[0]
    if len(above) == 0:
        raise MeasureError("the gain never falls 3 dB in the sweep: give --f3db")
    index = above[0]
    if not np.isfinite(gain[index]) or index == 0:
        raise MeasureError(f"no gain at {frequency[index]:.4g} Hz (NaN noise total): give --f3db")
    level = [20 * math.log10(g / reference) for g in gain[index - 1:index + 1]]
    fraction = (-10 * math.log10(2) - level[0]) / (level[1] - level[0])
    return float(frequency[index - 1] * (frequency[index] / frequency[index - 1]) ** fraction)


def input_noise(plot, patterns, low=1e3, high=None):
    """Input-referred noise in V rms over [low, high] from the devices whose paths match patterns.

    Each device's output density is divided by the gain at its own frequency before it is integrated,
    and high defaults to the f-3dB of that gain.
    """
    gain = gain_at(plot, low)
    if high is None:
        high = corner_frequency(plot, low, gain)

    summed, left_out = [], []
    patterns = [pattern.lower() for pattern in patterns]
    found = contributions(plot, low, high)
    for pattern in patterns:
        if not any(fnmatch.fnmatchcase(item.path, pattern) for item in found):
            raise MeasureError(f"pattern {pattern!r} matches no noisy device")
    for item in found:
        (summed if any(fnmatch.fnmatchcase(item.path, pattern) for pattern in patterns) else left_out).append(item)

    bad = [item.path for item in summed if not item.valid]
    if bad:
        raise MeasureError(f"negative or NaN noise in summed devices: {', '.join(bad)}")
    onoise = math.sqrt(sum(item.output_v2 for item in summed))
    irn = math.sqrt(sum(item.input_v2 for item in summed))
    return InputNoise(irn, onoise, gain, low, high, summed, left_out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.noise",
                                     description="Input-referred noise summed device by device from a .noise run.")
    parser.add_argument("raw", help="ngspice raw file of a .noise run with points per summary")
    parser.add_argument("--include", action="append", required=True,
                        help="instance-path pattern of devices to sum, such as 'xdut.xcore.*' (repeatable)")
    parser.add_argument("--low", type=value, default=1e3, help="lower band edge in Hz (default 1k)")
    parser.add_argument("--f3db", type=value, help="upper band edge in Hz (default: where the noise gain is 3 dB down)")
    args = parser.parse_args(argv)

    plot = read_plot(args.raw, "noise spectral")
    result = input_noise(plot, args.include, args.low, args.f3db)
    for item in result.left_out:
        amount = f"{math.sqrt(item.output_v2) * 1e6:.4g} uV rms at the output" if item.valid else "negative or NaN noise"
        print(f"left out {item.path} ({amount})")
    figure("irn_uv", result.irn_v * 1e6)
    figure("onoise_uv", result.onoise_v * 1e6)
    figure("gain", result.gain)
    figure("f3db_mhz", result.high / 1e6)
    figure("summed", len(result.summed))


if __name__ == "__main__":
    run(main)
