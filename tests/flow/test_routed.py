import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from flow.routed import (RoutedError, bus_to_spice, def_die, def_pins, def_special_nets, gds_labels,  # noqa: E402
                         netlist_drivers, pin_errors, pin_plan, supply_errors, wrapper_drivers)

# SMALL ROUTED BLOCK
# Two signal pins on a 20 by 30 um die, 1000 units a micron, and the two supplies.
DEF = """VERSION 5.8 ;
DESIGN small ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20000 30000 ) ;
PINS 4 ;
    - OUT + NET OUT + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER met3 ( -400 -150 ) ( 400 150 )
        + FIXED ( 19600 5340 ) N ;
    - IN + NET IN + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met3 ( -400 -150 ) ( 400 150 )
        + FIXED ( 400 5340 ) N ;
    - VDDL + NET VDDL + SPECIAL + DIRECTION INOUT + USE POWER
      + PORT
        + LAYER met5 ( -9000 -800 ) ( 9000 800 )
        + FIXED ( 10000 20000 ) N ;
    - VSS + NET VSS + SPECIAL + DIRECTION INOUT + USE GROUND
      + PORT
        + LAYER met5 ( -9000 -800 ) ( 9000 800 )
        + FIXED ( 10000 10000 ) N ;
END PINS
SPECIALNETS 2 ;
    - VDDL ( PIN VDDL ) + USE POWER ;
    - VSS ( PIN VSS ) + USE GROUND ;
END SPECIALNETS
END DESIGN
"""

PLAN = """set pin_layer      met3
set pin_pitch      6.80                 ;# ten met3 tracks
set pin_first      5.34
set pin_size       {0.80 0.30}
set pins_east      {OUT}
set pins_west      {IN}
"""


def test_pins_read_in_microns():
    pins = def_pins(DEF)
    assert def_die(DEF) == (0, 0, 20, 30)
    assert pins["OUT"] == {"use": "SIGNAL", "layer": "met3", "x": 19.6, "y": 5.34, "size": (0.8, 0.3)}
    assert pins["VDDL"]["use"] == "POWER" and pins["VSS"]["use"] == "GROUND"
    assert def_special_nets(DEF) == ["VDDL", "VSS"]


def test_pins_on_their_places_pass():
    assert pin_errors(def_pins(DEF), pin_plan(PLAN), def_die(DEF)) == []


def test_swapped_edges_and_a_track_off_fail():
    swapped = PLAN.replace("{OUT}", "{IN}").replace("set pins_west      {IN}", "set pins_west      {OUT}")
    errors = pin_errors(def_pins(DEF), pin_plan(swapped), def_die(DEF))
    assert len(errors) == 2 and all("edge" in line for line in errors)
    # one met3 track (0.68 um) up is off its place
    moved = DEF.replace("FIXED ( 400 5340 )", "FIXED ( 400 6020 )")
    errors = pin_errors(def_pins(moved), pin_plan(PLAN), def_die(moved))
    assert len(errors) == 1 and errors[0].startswith("IN: at (0.400, 6.020)")


def test_pitch_counts_from_the_first_pin():
    plan = pin_plan(PLAN.replace("{OUT}", "{SPARE OUT}"))
    errors = pin_errors(def_pins(DEF), plan, def_die(DEF))
    # OUT is now second, one pitch above its place
    assert "SPARE: not in the DEF" in errors
    assert any(line.startswith("OUT: at (19.600, 5.340) um, planned at (19.600, 12.140)") for line in errors)


def test_unplanned_signal_pin_and_wrong_layer_fail():
    extra = DEF.replace("PINS 4 ;", "PINS 5 ;").replace("END PINS", """    - SPARE + NET SPARE + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -70 -240 ) ( 70 240 )
        + PLACED ( 5000 240 ) N ;
END PINS""")
    assert pin_errors(def_pins(extra), pin_plan(PLAN), def_die(extra)) == ["SPARE: a signal pin with no planned place"]
    wrong = DEF.replace("LAYER met3 ( -400 -150 ) ( 400 150 )\n        + FIXED ( 400", "LAYER met2 ( -400 -150 ) ( 400 150 )\n        + FIXED ( 400")
    assert pin_errors(def_pins(wrong), pin_plan(PLAN), def_die(wrong)) == ["IN: on met2, planned on met3"]


def test_supplies_named_vddl_and_vss_pass():
    assert supply_errors(def_pins(DEF), def_special_nets(DEF), {"VDDL", "VSS", "IN", "OUT"}) == []


def test_supply_named_vdd_fails():
    stock = DEF.replace("VDDL", "VDD")
    errors = supply_errors(def_pins(stock), def_special_nets(stock), {"VDD", "VSS"})
    assert "power pins are ['VDD'], not VDDL" in errors
    assert "the GDS has no top-level label VDDL" in errors
    assert "the GDS has a top-level label VDD" in errors
    assert len(errors) == 4


def test_garbled_def_fails():
    with pytest.raises(RoutedError):
        def_pins(DEF.replace("PINS 4 ;", "PINS 5 ;"))
    with pytest.raises(RoutedError):
        def_pins(DEF.replace("+ FIXED ( 19600 5340 ) N ;", ""))
    with pytest.raises(RoutedError):
        def_die(DEF.replace("DIEAREA", "DIE"))
    with pytest.raises(RoutedError):
        def_pins(DEF.replace("UNITS DISTANCE MICRONS 1000 ;\n", ""))
    with pytest.raises(RoutedError):
        def_special_nets(DEF.replace("END SPECIALNETS", ""))


def test_garbled_plan_fails():
    with pytest.raises(RoutedError, match="pin_pitch"):
        pin_plan(PLAN.replace("set pin_pitch", "set pitch"))
    with pytest.raises(RoutedError, match="not a number"):
        pin_plan(PLAN.replace("6.80", "6.8um"))
    with pytest.raises(RoutedError):
        pin_plan("")


# GDS LABELS
def test_gds_labels_of_the_top_cell_only(tmp_path):
    kdb = pytest.importorskip("klayout.db")
    layout = kdb.Layout()
    top = layout.create_cell("top")
    child = layout.create_cell("child")
    layer = layout.layer(72, 5)
    top.shapes(layer).insert(kdb.Text("VDDL", 0, 0))
    top.shapes(layer).insert(kdb.Text("VSS", 0, 100))
    child.shapes(layer).insert(kdb.Text("VPWR", 0, 0))
    top.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans()))
    path = tmp_path / "small.gds"
    layout.write(str(path))
    assert gds_labels(path) == {"VDDL", "VSS"}


def test_unreadable_gds_fails(tmp_path):
    pytest.importorskip("klayout.db")
    path = tmp_path / "broken.gds"
    path.write_bytes(b"not a gds file")
    with pytest.raises(RoutedError):
        gds_labels(path)


# OUTPUT CELLS
NETLIST = """module small (IN, OUT, Q);
 input IN;
 output OUT;
 output [1:0] Q;
 sky130_fd_sc_hd__buf_2 output1 (.A(net1),
    .X(OUT));
 sky130_fd_sc_hd__clkdlybuf4s15_1 output2 (.A(net2),
    .X(Q[1]));
 sky130_fd_sc_hd__dfrtp_1 \\q[0]$_DFF_PN0_  (.D(IN),
    .Q(Q[0]),
    .RESET_B(net3),
    .CLK(clk));
 sky130_fd_sc_hd__buf_2 input1 (.A(OUT),
    .X(net9));
endmodule
"""

WRAPPER = """* other cells
.subckt sequencer A OUT Q1 Q0 VDDL VSS
xout  out_a VSS VSS VDDL VDDL OUT sky130_fd_sc_hd__buf_2
xq1   q1_a  VSS VSS VDDL VDDL Q1
+ sky130_fd_sc_hd__buf_2
xq0   q0_a  VSS VSS VDDL VDDL Q0 sky130_fd_sc_hd__buf_4
.ends sequencer
"""


def test_netlist_drivers_take_the_output_pin():
    drivers = netlist_drivers(NETLIST, ["OUT", "Q[1]", "Q[0]"])
    assert drivers == {"OUT": "sky130_fd_sc_hd__buf_2", "Q[1]": "sky130_fd_sc_hd__clkdlybuf4s15_1",
                       "Q[0]": "sky130_fd_sc_hd__dfrtp_1"}


def test_wrapper_drivers_follow_continuation_lines():
    drivers = wrapper_drivers(WRAPPER, "sequencer", ["OUT", "Q1", "Q0"])
    assert drivers == {"OUT": "sky130_fd_sc_hd__buf_2", "Q1": "sky130_fd_sc_hd__buf_2", "Q0": "sky130_fd_sc_hd__buf_4"}
    assert bus_to_spice("Q[1]") == "Q1" and bus_to_spice("PARK") == "PARK"


def test_missing_driver_or_subcircuit_fails():
    with pytest.raises(RoutedError, match="READY"):
        netlist_drivers(NETLIST, ["OUT", "READY"])
    with pytest.raises(RoutedError, match="two drivers"):
        netlist_drivers(NETLIST + NETLIST, ["OUT"])
    with pytest.raises(RoutedError, match="no subcircuit"):
        wrapper_drivers(WRAPPER, "wake", ["OUT"])
    with pytest.raises(RoutedError, match="Q2"):
        wrapper_drivers(WRAPPER, "sequencer", ["OUT", "Q2"])


# PROJECT PIN PLAN
def wrapper_bits(text, vector):
    """Port names by bit of one co-simulation vector, a bus spelt NAME[n]."""
    bits = {}
    for name, high, low in re.findall(rf"\.(\w+)\s*\(\s*{vector}\[(\d+)(?::(\d+))?\]\s*\)", text):
        high = int(high)
        low = high if low == "" else int(low)
        for bit in range(low, high + 1):
            bits[bit] = name if low == high else f"{name}[{bit - low}]"
    return [bits[bit] for bit in sorted(bits)]


def test_project_pins_follow_the_wrapper_vectors():
    plan = pin_plan((ROOT / "flow" / "pins.tcl").read_text())
    wrapper = (ROOT / "rtl" / "wake_sequencer_cosim.sv").read_text()
    assert plan["west"] == wrapper_bits(wrapper, "IN")
    assert plan["east"] == wrapper_bits(wrapper, "OUT")
    assert len(plan["west"]) == len(plan["east"]) == 8


def test_wrapper_bits_read_buses_and_single_bits():
    text = ".A (IN[2]),\n.B (IN[1:0]),\n.Y (OUT[0])"
    assert wrapper_bits(text, "IN") == ["B[0]", "B[1]", "A"]
    assert wrapper_bits(text, "OUT") == ["Y"]
