#!/usr/bin/env python3

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from flow.routed import (RoutedError, bus_to_spice, def_die, def_pins, def_special_nets, gds_labels,  # noqa: E402
                         netlist_drivers, pin_errors, pin_plan, read, supply_errors, wrapper_drivers)

WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "sky130hd" / "wake_sequencer" / "base"
REPORTS = WORK / "reports" / "sky130hd" / "wake_sequencer" / "base"
LOGS = WORK / "logs" / "sky130hd" / "wake_sequencer" / "base"
CDL = WORK / "wake_sequencer.cdl"
SDC = ROOT / "flow" / "wake_sequencer.sdc"
PINS = ROOT / "flow" / "pins.tcl"
WRAPPER = ROOT / "cells" / "wake_sequencer.spice"
OUTPUTS = ["PARK", "BIAS_ON", "READY", "RANGE_Q", "CODE_Q[3]", "CODE_Q[2]", "CODE_Q[1]", "CODE_Q[0]"]

# Timing at slow and fast, each alone. Leakage at tt, ss_cold and ff_hot:
# ss_n40C_1v60 stands for ss_cold and ff_100C_1v95 for ff_hot, the nearest
# Liberty outside the 1.71 to 1.89 V logic supply.
TIMING_LIBS = {"slow": "ss_n40C_1v60", "fast": "ff_n40C_1v95"}
LEAKAGE_LIBS = {"tt": "tt_025C_1v80", "ss_cold": "ss_n40C_1v60", "ff_hot": "ff_100C_1v95"}

MEASURE_TCL = r"""
read_db $::env(FINAL_ODB)
read_liberty $::env(CORNER_LIB)
read_spef $::env(FINAL_SPEF)

set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# A load set by the SDC is timed only once the SPEF is read again.
read_spef $::env(FINAL_SPEF)

report_checks -path_delay max -format full_clock_expanded -digits 3 > $::env(REPORT_PREFIX)_setup.rpt
report_checks -path_delay min -format full_clock_expanded -digits 3 > $::env(REPORT_PREFIX)_hold.rpt
puts "figure setup_slack_ns [worst_slack -max]"
puts "figure hold_slack_ns [worst_slack -min]"
puts "figure leakage_w [lindex [sta::design_power [sta::cmd_scene]] 2]"

# LAYOUT
set block [ord::get_db_block]
puts "figure antenna_violations [check_antennas -report_file $::env(REPORT_PREFIX)_antenna.rpt]"

set unrouted 0
foreach net [$block getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    if {[$net getWire] eq "NULL"} { incr unrouted }
}
puts "figure unrouted_nets $unrouted"

set cells 0
foreach inst [$block getInsts] {
    foreach mterm [[$inst getMaster] getMTerms] {
        if {[$mterm getSigType] ni {POWER GROUND}} { incr cells; break }
    }
}
puts "figure cell_count $cells"

set core [$block getCoreArea]
set dbu [$block getDbUnitsPerMicron]
puts "figure core_area_um2 [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]"
"""



def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def need(path):
    if not path.is_file() or path.stat().st_size == 0:
        fail(f"missing or empty {path} (run make flow)")
    return path


def run(command, log, env, cwd):
    with open(log, "w") as stream:
        status = subprocess.run(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT).returncode
    if status != 0:
        sys.stderr.write("".join(open(log).readlines()[-40:]))
        fail(f"{command[0]} exited with {status}, see {log}")
    return log.read_text()


def figures(text, names, source):
    found = {}
    for name in names:
        values = re.findall(rf"^figure {name} (\S+)$", text, re.M)
        if len(values) != 1:
            fail(f"{source}: no single figure {name}")
        try:
            found[name] = float(values[0])
        except ValueError:
            fail(f"{source}: {name} is {values[0]}")
    return found


def liberty(corner):
    return need(Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / f"sky130_fd_sc_hd__{corner}.lib")


def liberty_volts(path):
    with open(path) as stream:
        for line in stream:
            match = re.match(r"\s*nom_voltage\s*:\s*([0-9.]+)", line)
            if match:
                return float(match.group(1))
    fail(f"no nom_voltage in {path}")


def routing_drc(log, report):
    counts = re.findall(r"Number of violations = (\d+)", need(log).read_text())
    if not counts:
        fail(f"no violation count in {log}")
    # An empty report is written when the last iteration is clean.
    if not report.is_file():
        fail(f"missing {report}")
    listed = len(re.findall(r"^\s*violation type:", report.read_text(), re.M))
    if listed != int(counts[-1]):
        fail(f"{report} lists {listed} violations, the router's log {counts[-1]}")
    return listed


def layout_errors():
    """Pin places, supply names and output cells of the routed block, each a list of lines."""
    try:
        text = read(RESULTS / "6_final.def")
        pins = def_pins(text)
        places = pin_errors(pins, pin_plan(read(PINS)), def_die(text))
        supplies = supply_errors(pins, def_special_nets(text), gds_labels(RESULTS / "6_final.gds"))
        routed = netlist_drivers(read(RESULTS / "6_final.v"), OUTPUTS)
        wrapped = wrapper_drivers(read(WRAPPER), "sequencer", [bus_to_spice(port) for port in OUTPUTS])
    except RoutedError as error:
        fail(str(error))
    cells = [f"{port} is driven by {routed[port]} in the layout and by {wrapped[bus_to_spice(port)]} in the "
             f"co-simulation wrapper" for port in OUTPUTS if routed[port] != wrapped[bus_to_spice(port)]]
    return places, supplies, cells


def main():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            fail(f"{name} is not set")
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow_check"))
    folder.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, TMPDIR="/tmp")

    # BUILD PRODUCTS
    odb = need(RESULTS / "6_final.odb")
    spef = need(RESULTS / "6_final.spef")
    netlist = need(RESULTS / "6_final.v")
    for path in (RESULTS / "6_final.def", RESULTS / "6_final.gds", CDL):
        need(path)

    # SIGN-OFF TIMING, ONE LIBERTY A SESSION
    script = folder / "measure.tcl"
    script.write_text(MEASURE_TCL)
    names = ["setup_slack_ns", "hold_slack_ns", "leakage_w", "antenna_violations", "unrouted_nets",
             "cell_count", "core_area_um2"]
    measured = {}
    for corner in sorted(set(TIMING_LIBS.values()) | set(LEAKAGE_LIBS.values())):
        session = dict(env, FINAL_ODB=str(odb), FINAL_SPEF=str(spef), CORNER_LIB=str(liberty(corner)),
                       SEQUENCER_SDC=str(SDC), REPORT_PREFIX=str(folder / corner))
        log = folder / f"measure_{corner}.log"
        text = run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], log, session, folder)
        measured[corner] = figures(text, names, log)
        need(folder / f"{corner}_setup.rpt")
        need(folder / f"{corner}_hold.rpt")
        # The antenna checker writes an empty report when the layout is clean.
        if not (folder / f"{corner}_antenna.rpt").is_file():
            fail(f"missing {folder / f'{corner}_antenna.rpt'}")

    for corner in TIMING_LIBS.values():
        for name in ("setup_slack_ns", "hold_slack_ns"):
            if abs(measured[corner][name]) > 1e6:
                fail(f"{name} at {corner} is {measured[corner][name]:g}: no constrained path")

    layout = measured[TIMING_LIBS["slow"]]
    drc = routing_drc(LOGS / "5_2_route.log", REPORTS / "5_route_drc.rpt")

    # PINS, SUPPLIES AND OUTPUT CELLS
    places, supplies, cells = layout_errors()
    for line in places + supplies + cells:
        print(f"flow: {line}", file=sys.stderr)

    # GATE LEVEL
    gate = subprocess.run(["make", "-s", "gate-bench", f"GATE_NETLIST={netlist}"], cwd=ROOT,
                          capture_output=True, text=True)
    counts = re.findall(r"^failures = (\d+)$", gate.stdout, re.M)
    if gate.returncode != 0 or len(counts) != 1:
        sys.stderr.write(gate.stdout[-3000:] + gate.stderr[-3000:])
        fail("the gate-level bench did not run to its count")

    # FIGURES
    print(f"setup_slack_ns = {min(measured[c]['setup_slack_ns'] for c in TIMING_LIBS.values()):.4f}")
    print(f"hold_slack_ns = {min(measured[c]['hold_slack_ns'] for c in TIMING_LIBS.values()):.4f}")
    print(f"violations = {drc + int(layout['antenna_violations']) + int(layout['unrouted_nets'])}")
    print(f"gate_failures = {counts[0]}")
    for corner, lib in TIMING_LIBS.items():
        print(f"setup_slack_{corner}_ns = {measured[lib]['setup_slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {measured[lib]['hold_slack_ns']:.4f}")
    print(f"routing_drc = {drc}")
    print(f"antenna_violations = {int(layout['antenna_violations'])}")
    print(f"unrouted_nets = {int(layout['unrouted_nets'])}")
    print(f"pins_off_place = {len(places)}")
    print(f"supply_name_errors = {len(supplies)}")
    print(f"output_cell_errors = {len(cells)}")
    print(f"cell_count = {int(layout['cell_count'])}")
    print(f"core_area_um2 = {layout['core_area_um2']:.1f}")
    for name, lib in LEAKAGE_LIBS.items():
        amps = measured[lib]["leakage_w"] / liberty_volts(liberty(lib))
        print(f"leakage_ua_{name} = {amps * 1e6:.5f}")

    if places or supplies or cells:
        fail("the routed block breaks its pin places, supply names or output cells")


if __name__ == "__main__":
    main()
