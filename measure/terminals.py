import argparse
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import MeasureError
from .cli import figure, run
from .netlist import Netlist
from .raw import read_plot

TERMINALS = "dgsb"
PAIRS = [(0, 1), (0, 2), (0, 3), (1, 2), (1, 3), (2, 3)]
NODES_PER_LINE = 6


@dataclass
class Worst:
    max_v: float
    device: str
    model: str
    pair: str  # two terminal letters, such as "gd"
    time: float
    devices: int


def low_voltage_devices(deck, netlists=(), skip=()):
    """Every 1.8 V kit MOS under the top level of deck, with the flat names of its d, g, s and b nodes.

    Includes of a file in skip are passed over, so that a deck can include the save list made from it.
    """
    netlist = Netlist(skip)
    for path in netlists:
        netlist.read(path)
    netlist.read(deck, title=True)
    devices = netlist.devices()
    if not devices:
        raise MeasureError(f"{deck} instantiates no 1.8 V kit device")
    return devices


def terminal_nodes(devices):
    return sorted({node for device in devices for node in device.terminals if node != "0"})


def save_lines(nodes, control=False):
    command = "save" if control else ".save"
    return [f"{command} " + " ".join(f"v({node})" for node in nodes[start:start + NODES_PER_LINE])
            for start in range(0, len(nodes), NODES_PER_LINE)]


def scan(plot, devices):
    """Largest voltage between two terminals of any device, over the whole run."""
    time = plot.axis()
    missing = [(device, node) for device in devices for node in device.terminals
               if node != "0" and node not in plot]
    if missing:
        listed = ", ".join(f"{node} ({device.path})" for device, node in missing[:8])
        raise MeasureError(f"{len(missing)} terminal voltages are not in the raw file: {listed}")

    waves = {node: plot.node(node) for device in devices for node in device.terminals}
    worst = None
    for device in devices:
        for first, second in PAIRS:
            across = np.abs(waves[device.terminals[first]] - waves[device.terminals[second]])
            index = int(np.argmax(across))
            if not np.isfinite(across[index]):
                raise MeasureError(f"{device.path} has a non-finite terminal voltage")
            if worst is None or across[index] > worst.max_v:
                worst = Worst(float(across[index]), device.path, device.model,
                              TERMINALS[first] + TERMINALS[second], float(time[index]), len(devices))
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.terminals",
                                     description="Terminal voltages of every 1.8 V kit device in a deck.")
    commands = parser.add_subparsers(dest="command", required=True)

    savelist = commands.add_parser("savelist", help="write the save lines of every terminal node")
    savelist.add_argument("deck", help="top-level ngspice deck (its first line is the title)")
    savelist.add_argument("--netlist", action="append", default=[], help="more subcircuit files, such as the cells")
    savelist.add_argument("--control", action="store_true", help="write save commands for a .control block")
    savelist.add_argument("--output", "-o", required=True, help="include file to write")

    scanner = commands.add_parser("scan", help="largest terminal-to-terminal voltage in a transient raw file")
    scanner.add_argument("raw", help="ngspice transient raw file")
    scanner.add_argument("deck", help="the deck that made it")
    scanner.add_argument("--netlist", action="append", default=[], help="more subcircuit files, such as the cells")
    args = parser.parse_args(argv)

    devices = low_voltage_devices(args.deck, args.netlist, [args.output] if args.command == "savelist" else [])
    if args.command == "savelist":
        nodes = terminal_nodes(devices)
        lines = [] if args.control else [f"* {device.path} {device.model} " + " ".join(device.terminals)
                                         for device in devices]
        Path(args.output).write_text("\n".join(lines + save_lines(nodes, args.control)) + "\n")
        figure("devices", len(devices))
        figure("nodes", len(nodes))
    else:
        worst = scan(read_plot(args.raw, "transient"), devices)
        print(f"worst {worst.device} ({worst.model}) {worst.pair[0]}-{worst.pair[1]} at {worst.time:.6g} s")
        figure("max_v", worst.max_v)
        figure("devices", worst.devices)


if __name__ == "__main__":
    run(main)
