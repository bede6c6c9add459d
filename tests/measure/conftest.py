import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure.cli import run  # noqa: E402


# NGSPICE

def write_deck(path, deck, ascii=False):
    """Write a deck given without .control or .end, adding both."""
    control = ".control\nset num_threads=1\n" + ("set filetype=ascii\n" if ascii else "") + ".endc\n"
    path.write_text(deck.rstrip() + "\n" + control + ".end\n")
    return path


def run_deck(path):
    """Run a deck in ngspice batch mode; return the raw file next to it."""
    raw = path.with_suffix(".raw")
    done = subprocess.run(["ngspice", "-b", "-r", str(raw), str(path)], cwd=path.parent,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0 and raw.is_file(), done.stdout[-2000:] + done.stderr[-2000:]
    return raw


@pytest.fixture
def ngspice():
    """write_deck and run_deck, for a test that edits files between the two."""
    return write_deck, run_deck


@pytest.fixture
def spice(tmp_path):
    """Write and run a deck (title line first, no .end); return the raw file."""

    def simulate(deck, name="run", ascii=False):
        return run_deck(write_deck(tmp_path / f"{name}.sp", deck, ascii))

    return simulate


# HAND-WRITTEN RAW FILES

def raw_bytes(plots):
    """Binary raw file in ngspice's layout; plots is a list of (plot name, {vector: values})."""
    out = b""
    for name, vectors in plots:
        names = list(vectors)
        columns = np.array([np.asarray(vectors[key], dtype=float) for key in names])
        kind = "frequency" if "noise" in name.lower() else "time"
        header = ["Title: test", "Date: today", "Command: ngspice-45", f"Plotname: {name}", "Flags: real",
                  f"No. Variables: {len(names)}", f"No. Points: {columns.shape[1]}", "Variables:"]
        header += [f"\t{index}\t{key}\t{kind if index == 0 else 'voltage-density'}" for index, key in enumerate(names)]
        out += ("\n".join(header) + "\nBinary:\n").encode() + columns.T.astype("<f8").tobytes()
    return out


@pytest.fixture
def write_raw(tmp_path):
    def write(plots, name="hand.raw"):
        path = tmp_path / name
        path.write_bytes(raw_bytes(plots))
        return path

    return write


# COMMAND LINES

@pytest.fixture
def cli(capsys):
    """Run a measure CLI in this process; return (exit status, {figure: value}, stdout, stderr)."""

    def call(main, *argv):
        try:
            run(main, [str(arg) for arg in argv])
            status = 0
        except SystemExit as leave:
            status = leave.code
        out, err = capsys.readouterr()
        figures = {}
        for line in out.splitlines():
            name, equals, number = line.partition(" = ")
            if equals:
                figures[name] = float(number)
        return status, figures, out, err

    return call


@pytest.fixture
def module_cli():
    """Run python3 -m measure.<module> in a child process, with a timeout in case a reader hangs."""

    def call(module, *argv, timeout=30):
        return subprocess.run([sys.executable, "-m", f"measure.{module}", *map(str, argv)], cwd=ROOT,
                              capture_output=True, text=True, timeout=timeout)

    return call
