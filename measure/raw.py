import argparse
import logging
from pathlib import Path

import numpy as np
from spicelib import RawRead

from . import MeasureError
from .cli import figure, run

# spicelib reports through logging, and a half-read file is reported to us as an exception
logging.getLogger("spicelib").setLevel(logging.ERROR)


def vector_key(name):
    """Canonical vector name: lower case, node voltages without v()."""
    key = name.strip().lower()
    if key.startswith("v(") and key.endswith(")"):
        key = key[2:-1]
    return key


class Plot:
    """One analysis of a raw file: its name, its scale and its vectors by canonical name."""

    def __init__(self, name, scale, vectors):
        self.name = name
        self.scale = scale
        self.vectors = vectors

    def __contains__(self, name):
        return vector_key(name) in self.vectors

    def names(self):
        return list(self.vectors)

    def vector(self, name):
        key = vector_key(name)
        if key not in self.vectors:
            near = [other for other in self.vectors if key.split(".")[-1] in other][:5]
            hint = f" (similar: {', '.join(near)})" if near else ""
            raise MeasureError(f"vector {name!r} is not in plot {self.name!r}{hint}")
        return self.vectors[key]

    def axis(self):
        if self.scale is None:
            raise MeasureError(f"plot {self.name!r} has no scale vector")
        return self.vectors[self.scale]

    def difference(self, positive, negative=None):
        """A node voltage, or the difference of two (ground reads as 0 V)."""
        values = self.node(positive)
        if negative is not None:
            values = values - self.node(negative)
        return values

    def node(self, name):
        if vector_key(name) in ("0", "gnd"):
            return np.zeros(len(self.axis()))
        return self.vector(name)


def is_ascii(path):
    """True where the header of the first plot ends in Values: rather than Binary:."""
    with open(path, "rb") as file:
        for line in file:
            if line.startswith(b"Binary:"):
                return False
            if line.startswith(b"Values:"):
                return True
    return False


def read_plots(path):
    """Every plot of a binary ngspice raw file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"raw file {path} does not exist")
    # spicelib 1.6.4 loops forever on an ASCII file with a second plot or with text after the
    # values, so only binary files (ngspice's default) are read.
    if is_ascii(path):
        raise MeasureError(f"raw file {path} is ASCII: write it binary (ngspice's default filetype)")
    try:
        raw = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)
    except Exception as error:
        raise MeasureError(f"raw file {path} can't be read: {error}") from error
    if raw.get_nr_plots() == 0:
        raise MeasureError(f"raw file {path} holds no data")

    plots = []
    for data in raw.plots:
        names = data.get_trace_names()
        if not names or data.nPoints == 0:
            raise MeasureError(f"plot {data.get_plot_name()!r} in {path} is empty")
        vectors = {}
        for name in names:
            wave = np.asarray(data.get_wave(name))
            if len(wave) != data.nPoints:
                raise MeasureError(f"vector {name!r} in {path} has {len(wave)} of {data.nPoints} points")
            vectors[vector_key(name)] = wave
        scale = vector_key(names[0]) if data.has_axis else None
        if scale is not None and not np.all(np.isfinite(vectors[scale])):
            raise MeasureError(f"the scale of plot {data.get_plot_name()!r} in {path} is not finite")
        plots.append(Plot(data.get_plot_name(), scale, vectors))
    return plots


def read_plot(path, kind=None):
    """The first plot of a raw file, or the first whose name contains kind (Transient, AC, Noise Spectral)."""
    plots = read_plots(path)
    if kind is None:
        return plots[0]
    for plot in plots:
        if kind.lower() in plot.name.lower():
            return plot
    found = ", ".join(plot.name for plot in plots)
    raise MeasureError(f"raw file {path} has no {kind!r} plot (it has {found})")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.raw",
                                     description="Check an ngspice raw file and print its size and chosen vectors.")
    parser.add_argument("raw", help="binary ngspice raw file")
    parser.add_argument("--plot", help="part of the plot name, for example Transient or Noise Spectral")
    parser.add_argument("--vector", action="append", default=[], help="vector to print (repeatable)")
    args = parser.parse_args(argv)

    plot = read_plot(args.raw, args.plot)
    print(f"plot {plot.name}")
    figure("points", len(plot.axis()) if plot.scale else len(next(iter(plot.vectors.values()))))
    figure("vectors", len(plot.vectors))
    for index, name in enumerate(args.vector, start=1):
        wave = plot.vector(name)
        if np.iscomplexobj(wave):
            wave = np.abs(wave)
        figure(f"vector{index}_min", float(np.min(wave)))
        figure(f"vector{index}_max", float(np.max(wave)))
        figure(f"vector{index}_last", float(wave[-1]))


if __name__ == "__main__":
    run(main)
