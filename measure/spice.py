import os
import re
import subprocess
from pathlib import Path

from . import MeasureError

ROOT = Path(__file__).resolve().parent.parent
STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / \
    "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)", re.IGNORECASE | re.MULTILINE)


def macro_includes():
    """The signoff header and cells, then the macro's own levels above them."""
    header = os.environ.get("SIGNOFF_HEADER")
    cells = os.environ.get("SIGNOFF_NETLIST")
    if not header or not cells:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run under signoff)")
    files = [header, cells, ROOT / "build/xschem/slateladder.spice", ROOT / "cells/ladder_core_parasitic.spice",
             ROOT / "benches/common/controls.spice", STANDARD_CELLS]
    for path in files:
        if not Path(path).is_file():
            raise MeasureError(f"{path} does not exist")
    return "\n".join(f".include {path}" for path in files)


def sequencer_copy(folder):
    """A copy of the sequencer's co-simulation netlist in folder, with its image named by full path."""
    source = ROOT / "cells/wake_sequencer.spice"
    if not source.is_file():
        raise MeasureError(f"{source} does not exist")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / "sequencer.spice"
    copy.write_text(source.read_text().replace("$ROOT", str(ROOT)))
    return copy


def run(deck, folder, name):
    """Run a deck in batch mode in folder and return its printed values by name."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode} on {path}")
    # ngspice drops a line that it can't read with only a warning, so that fails here too.
    errors = [line for line in log.splitlines() if line.lower().startswith("error")
              or "simulation(s) aborted" in line or "measure failed" in line.lower()
              or (line.lower().startswith("warning") and "ignored" in line.lower())]
    if errors:
        raise MeasureError(f"ngspice reported on {path}: {errors[0]}")
    return {match.group(1).lower(): float(match.group(2)) for match in PRINTED.finditer(log)}


def printed(values, name):
    if name not in values:
        raise MeasureError(f"the run printed no {name}")
    return values[name]
