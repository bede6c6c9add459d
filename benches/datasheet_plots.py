import csv
import fnmatch
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.noise import device_generators, gain_curve, instance_path  # noqa: E402
from measure.raw import read_plot  # noqa: E402

OUTPUT = ROOT / "doc/datasheet"
RUNS = ROOT / "build/datasheet"
NOISE = ROOT / "build/signoff/slateladder.sim.noise/spec/noise/tt_temp_27"
SPECTRA = ROOT / "build/model/spectra.csv"
NOISE_DEVICES = ["xdut.x_core.*", "xdut.x_tail.*", "rs*"]
SHOWN_CODES = (1, 4, 8, 15)
OUTPUT_NODE = re.compile(r"([tm])p(\d+)")  # positive output of the transistors (t) or the model (m)
SIZE = (5.0, 3.2)

# RANGES
# file suffix, frequency unit and its scale, frequency limits of the response
RANGES = {0: ("", "MHz", 1e6, (1e4, 1e9)), 1: ("_low", "kHz", 1e3, (10, 1e8))}
TITLES = {0: "5 MHz range", 1: "low range"}


def simulate(config, bench, *options):
    done = subprocess.run(["signoff", "sim", config, bench, "--corner", "tt", *options], cwd=ROOT,
                          capture_output=True, text=True)
    print(done.stdout.strip().splitlines()[-1] if done.stdout.strip() else done.stderr[-500:])
    if done.returncode != 0:
        raise MeasureError(f"signoff sim {config} {bench} {' '.join(options)} exited with {done.returncode}")


def curves_folder(low):
    """The curves bench's run folder at tt in one range."""
    found = sorted((RUNS / f"curves{RANGES[low][0]}/spec/curves").glob("tt*"))
    if len(found) != 1:
        raise MeasureError(f"expected one tt run of the curves bench in range {low}, found {len(found)}")
    return found[0]


def save(figure, name):
    figure.tight_layout()
    figure.savefig(OUTPUT / f"{name}.png", dpi=100)
    plt.close(figure)
    print(f"wrote doc/datasheet/{name}.png")


def f3db(frequency, gain_db):
    """First frequency where the gain falls 3 dB below its first point, on log-frequency steps."""
    below = np.nonzero(gain_db < gain_db[0] - 3)[0]
    if len(below) == 0:
        raise MeasureError("the response never falls 3 dB")
    index = below[0]
    fraction = (gain_db[0] - 3 - gain_db[index - 1]) / (gain_db[index] - gain_db[index - 1])
    return frequency[index - 1] * (frequency[index] / frequency[index - 1]) ** fraction


def response_gains(folder):
    """Frequency and differential gain in dB of each code, transistors and model, from the grouped runs."""
    frequency, gains = None, {}
    for path in sorted(folder.glob("response_*.raw")):
        plot = read_plot(path, "ac")
        axis = np.real(plot.axis())
        if frequency is None:
            frequency = axis
        elif len(axis) != len(frequency) or not np.allclose(axis, frequency):
            raise MeasureError(f"{path} has another frequency axis than the first response run")
        for name in plot.names():
            match = OUTPUT_NODE.fullmatch(name)
            if match:
                prefix, code = match.group(1), int(match.group(2))
                values = plot.difference(f"{prefix}p{code}", f"{prefix}n{code}")
                gains["transistors" if prefix == "t" else "model", code] = 20 * np.log10(np.abs(values))
    missing = [(kind, code) for code in range(1, 16) for kind in ("transistors", "model") if (kind, code) not in gains]
    if frequency is None or missing:
        raise MeasureError(f"the response runs in {folder} lack {missing[:4] or 'every code'}")
    return frequency, gains


def response(low):
    suffix, unit, scale, limits = RANGES[low]
    frequency, gains = response_gains(curves_folder(low))

    figure, axes = plt.subplots(figsize=SIZE)
    for index, code in enumerate(SHOWN_CODES):
        color = f"C{index}"
        axes.semilogx(frequency, gains["transistors", code], color=color, label=f"code {code}")
        axes.semilogx(frequency, gains["model", code], color=color, linestyle="--")
    axes.set(xlabel="frequency (Hz)", ylabel="gain (dB)", ylim=(-80, 5), xlim=limits)
    axes.set_title(f"Response at tt, {TITLES[low]}: extracted core (solid), model (dashed)", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, f"response{suffix}")

    codes = np.arange(1, 16)
    figure, axes = plt.subplots(figsize=SIZE)
    for kind, marker in (("transistors", "o"), ("model", "x")):
        cutoffs = [f3db(frequency, gains[kind, code]) / scale for code in codes]
        axes.plot(codes, cutoffs, marker=marker, label="extracted core" if kind == "transistors" else "model")
        print(f"f-3dB {TITLES[low]}, {kind} ({unit}): " + " ".join(f"{value:.4g}" for value in cutoffs))
    axes.set(xlabel="code", ylabel=f"f-3dB ({unit})", xticks=codes)
    axes.set_title(f"f-3dB against code at tt, {TITLES[low]}", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, f"f3db_code{suffix}")
    return frequency, gains


def supply_rejection(frequency, gains):
    plot = read_plot(curves_folder(0) / "supply.raw", "ac")
    supply_frequency = np.real(plot.axis())
    supply_db = 20 * np.log10(np.abs(plot.difference("tp15", "tn15")))
    signal_db = float(np.interp(1e3, frequency, gains["transistors", 15]))
    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(supply_frequency, signal_db - supply_db)
    axes.axhline(35, color="grey", linestyle=":", label="35 dB limit to 1 MHz")
    axes.set(xlabel="frequency (Hz)", ylabel="PSRR (dB)")
    axes.set_title("Differential PSRR at code 15, tt, nominal devices", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, "psrr")


def noise_density():
    plot = read_plot(NOISE / "noise.raw", "noise")
    frequency = plot.axis()
    gain = gain_curve(plot)
    power = np.zeros(len(frequency))
    for device, names in device_generators(plot).items():
        if any(fnmatch.fnmatchcase(instance_path(device), pattern) for pattern in NOISE_DEVICES):
            for name in names:
                power += plot.vector(name) ** 2
    density = np.sqrt(power) / gain
    figure, axes = plt.subplots(figsize=SIZE)
    axes.loglog(frequency, density * 1e9)
    axes.set(xlabel="frequency (Hz)", ylabel="input-referred noise (nV/rtHz)", xlim=(1e3, 1e7))
    axes.set_title("Input-referred noise density at code 15, tt, 27 C (.noise)", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    save(figure, "noise")


def distortion():
    if not SPECTRA.is_file():
        raise MeasureError(f"{SPECTRA} does not exist: run make spectra first")
    with SPECTRA.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise MeasureError(f"{SPECTRA} holds no rows")
    amplitude = [float(row["amplitude_mvpp"]) for row in rows]
    figure, axes = plt.subplots(figsize=SIZE)
    for column, label in (("hd3_dbc", "HD3"), ("hd5_dbc", "HD5")):
        axes.semilogx(amplitude, [float(row[column]) for row in rows], marker="o", label=label)
    axes.axhline(-45, color="grey", linestyle=":", label="-45 dBc limit at 200 mVpp")
    axes.set(xlabel="differential amplitude (mVpp)", ylabel="harmonic (dBc)")
    axes.set_title("Model, code 15, tt, tone at f-3dB/10", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, "distortion")


def wake():
    plot = read_plot(curves_folder(0) / "wake.raw", "transient")
    time = plot.axis() * 1e6
    figure, (logic, analog) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.3), sharex=True)
    logic.plot(time, plot.node("xch.en"), label="EN")
    logic.plot(time, plot.node("ready"), label="READY")
    logic.set(ylabel="V")
    logic.legend(fontsize=8)
    logic.grid(True, alpha=0.3)
    analog.plot(time, plot.difference("outp", "outn") * 1e3)
    analog.set(xlabel="time (us)", ylabel="OUTP - OUTN (mV)", xlim=(0.8, 3.5))
    analog.grid(True, alpha=0.3)
    logic.set_title("Wake-up at code 15, tt, +100 mV differential input", fontsize=9)
    save(figure, "wake")


def main():
    OUTPUT.mkdir(parents=True, exist_ok=True)
    for low in RANGES:
        options = ["--out", str(RUNS / f"curves{RANGES[low][0]}")] + (["--at", "range=1"] if low else [])
        simulate("benches/datasheet.toml", "curves", *options)
    simulate("signoff/slateladder.toml", "noise")
    frequency, gains = response(0)
    response(1)
    supply_rejection(frequency, gains)
    noise_density()
    wake()
    distortion()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
