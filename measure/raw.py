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


# Plots whose first vector is a value, not a scale (as spicelib takes them)
NO_SCALE = ("operating point", "transfer function", "integrated noise")


def number(text, complex_values, where):
    try:
        if complex_values:
            real, imaginary = text.split(",")
            return complex(float(real), float(imaginary))
        return float(text)
    except ValueError:
        raise MeasureError(f"{where}: {text!r} is not a number") from None


def read_ascii(path, lines):
    """Every plot of an ASCII raw file.

    spicelib 1.6.4 loops forever on an ASCII file with a second plot (ngspice .noise writes two) or
    with anything after the values, so ASCII files are read here.
    """
    plots, index = [], 0

    def next_line():
        nonlocal index
        while index < len(lines) and not lines[index].strip():
            index += 1
        if index == len(lines):
            raise MeasureError(f"raw file {path} ends too early, at line {index}")
        index += 1
        return lines[index - 1].strip(), f"{path}:{index}"

    while any(line.strip() for line in lines[index:]):
        header = {}
        while True:
            line, where = next_line()
            key, colon, rest = line.partition(":")
            if not colon:
                raise MeasureError(f"{where}: {line[:40]!r} is not a raw file header line")
            if key.lower() in ("variables", "values", "binary"):
                break
            header[key.strip().lower()] = rest.strip()
        if key.lower() != "variables":
            raise MeasureError(f"{where}: {key}: before the Variables: list")
        try:
            count, points = int(header["no. variables"]), int(header["no. points"])
        except (KeyError, ValueError):
            raise MeasureError(f"{where}: the header gives no number of variables and points") from None
        names = []
        for _ in range(count):
            line, where = next_line()
            fields = line.split()
            if len(fields) < 3 or fields[0] != str(len(names)):
                raise MeasureError(f"{where}: {line[:40]!r} is not variable {len(names)}")
            names.append(fields[1])
        line, where = next_line()
        if line != "Values:":
            raise MeasureError(f"{where}: {line[:40]!r} where Values: should be (only ASCII is read here)")

        complex_values = "complex" in header.get("flags", "").lower()
        data = np.zeros((count, points), dtype=complex if complex_values else float)
        for point in range(points):
            for variable in range(count):
                line, where = next_line()
                if variable == 0:
                    fields = line.split(None, 1)
                    if len(fields) != 2 or fields[0] != str(point):
                        raise MeasureError(f"{where}: {line[:40]!r} does not start point {point}")
                    line = fields[1]
                data[variable, point] = number(line.replace(" ", "").replace("\t", ""), complex_values, where)
        name = header.get("plotname", "")
        plots.append((name, None if name.lower() in NO_SCALE else names[0], dict(zip(names, data))))
    return plots


def is_ascii(path):
    with open(path, "rb") as file:
        head = file.read(1 << 16)
    return head.startswith(b"Title:") and b"\nBinary:" not in head and b"\nValues:" in head


def read_plots(path):
    """Every plot of an ngspice raw file, binary or ASCII."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"raw file {path} does not exist")
    if is_ascii(path):
        plots = []
        for name, scale, found in read_ascii(path, path.read_text(errors="replace").splitlines()):
            if not points_in(found):
                raise MeasureError(f"plot {name!r} in {path} is empty")
            plots.append(checked(path, name, vector_key(scale) if scale else None,
                                 {vector_key(key): wave for key, wave in found.items()}))
        if not plots:
            raise MeasureError(f"raw file {path} holds no data")
        return plots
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
        plots.append(checked(path, data.get_plot_name(), vector_key(names[0]) if data.has_axis else None, vectors))
    return plots


def points_in(vectors):
    return len(next(iter(vectors.values()))) if vectors else 0


def checked(path, name, scale, vectors):
    if scale is not None and not np.all(np.isfinite(vectors[scale])):
        raise MeasureError(f"the scale of plot {name!r} in {path} is not finite")
    return Plot(name, scale, vectors)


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
    parser.add_argument("raw", help="ngspice raw file, binary or ASCII")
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
