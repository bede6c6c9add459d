import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError  # noqa: E402
from measure import spice, terminals  # noqa: E402
from measure.cli import figure, run  # noqa: E402
from measure.raw import read_plot  # noqa: E402

CHANNEL = spice.ROOT / "benches/common/channel.spice"
COSIM = spice.ROOT / "build/rtl/wake_sequencer_cosim.vvp"
DESIGN = ("xch.xdut.",)  # the macro, its sequencer and output buffers included

DECK = """slateladder terminal voltages through power-up, wake-up, code and range steps and power-down
%(includes)s
.include sequencer.spice
.include saves.spice

* SIMULATOR
* Device bypass and KLU, as in the wake bench: the drawn tail's shunt fingers sit still through most
* of both runs, and the worst terminal voltages moved by at most 3.4 mV with bypass.
.option bypass=1 klu

* SUPPLIES AND REFERENCE
vdd vdd 0 pwl(0 0 1u {vdd})
vddl vddl 0 pwl(0 0 2u 0 3u {vdd_logic})
iref vdd iref pwl(0 0 1u 5u)

* CLOCK, RESET AND ENABLE
* A 20 MHz sine from 0 to VDDL, as in the wake bench, held at 0 until it first crosses 0.9 V rising
* at 3 us.
vclk clk_l 0 sin({vdd_logic/2} {vdd_logic/2} 20meg 2.9875u 0 -90)
vrst rst_l 0 pwl(0 0 3.5u 0 3.501u {vdd_logic})
%(controls)s

* SOURCE, 1 KOHM PER SIDE
* The input common mode stays 0.5 V under VDD as it ramps, and carries a 500 kHz tone of
* 200 mVpp differential from the start.
bcm cm 0 v = max(v(vdd) - 0.5, 0)
vinp in_p cm sin(0 50m 500k)
vinn in_n cm sin(0 -50m 500k)
rsp in_p inp 1k
rsn in_n inn 1k

* CHANNEL
xch inp inn outp outn ready iref clk_l rst_l en_l range_l code3_l code2_l code1_l code0_l vdd vddl vddl 0 channel
clp outp 0 1p
cln outn 0 1p
cready ready 0 5f

.control
set num_threads=1
* The design's worst terminal voltage holds within a few mV from a 1 ns step down to 0.1 ns. Without
* device bypass the code-step run's drivers did not converge at 1 ns and the run was bounded at
* 0.2 ns; with bypass it converges at 0.5 and 1 ns, and at 0.5 ns, with the clock through a kit
* buffer, the design's worst voltage at each corner was within 3.2 mV of the 0.2 ns run's. With the
* clock straight into CLK, as now (square or sine alike), READY's rise at ss_cold meets coarser time
* points: the READY buffer's undershoot reads 1.821 V across its PMOS at 0.5 ns and 1.775 V at
* 0.2 ns (only that node was read at 0.2 ns), so the figure there overstates it by 46 mV. The range
* run is seven times longer and, with the drawn shunt, did not finish in 30 minutes at 1 ns, so it is
* bounded at 5 ns like the low-range wake-up, and its edges are still resolved by the sources'
* breakpoints and the truncation error.
tran %(step)s %(stop)s 0 %(step)s
write %(name)s.raw
.endc
.end
"""


# EVENTS
# Times in us. In both runs VDD comes up with VDDL still at 0, then VDDL ramps and reset is
# released at 3.5 us. The code run wakes at code 15 in the 5 MHz range, steps 15 to 1 to 0 to 15
# and sleeps again. The range run steps RANGE three times while asleep, wakes at code 15 in the
# low range and steps to the 5 MHz range once READY has risen.
CODE_STEPS = """ven en_l 0 pwl(0 0 4.0125u 0 4.0135u {vdd_logic} 18.5125u {vdd_logic} 18.5135u 0)
vrange range_l 0 0
vcode3 code3_l 0 pwl(0 0 2u 0 3u {vdd_logic} 7.0125u {vdd_logic} 7.0135u 0 16.0125u 0 16.0135u {vdd_logic})
vcode2 code2_l 0 pwl(0 0 2u 0 3u {vdd_logic} 7.0125u {vdd_logic} 7.0135u 0 16.0125u 0 16.0135u {vdd_logic})
vcode1 code1_l 0 pwl(0 0 2u 0 3u {vdd_logic} 7.0125u {vdd_logic} 7.0135u 0 16.0125u 0 16.0135u {vdd_logic})
vcode0 code0_l 0 pwl(0 0 2u 0 3u {vdd_logic} 15.0125u {vdd_logic} 15.0135u 0 16.0125u 0 16.0135u {vdd_logic})"""

RANGE_STEPS = """ven en_l 0 pwl(0 0 7.0125u 0 7.0135u {vdd_logic})
vrange range_l 0 pwl(0 0 4.0125u 0 4.0135u {vdd_logic} 5.0125u {vdd_logic} 5.0135u 0
+ 6.0125u 0 6.0135u {vdd_logic} %(back)su {vdd_logic} %(back_end)su 0)
vcode3 code3_l 0 pwl(0 0 2u 0 3u {vdd_logic})
vcode2 code2_l 0 pwl(0 0 2u 0 3u {vdd_logic})
vcode1 code1_l 0 pwl(0 0 2u 0 3u {vdd_logic})
vcode0 code0_l 0 pwl(0 0 2u 0 3u {vdd_logic})"""

# The low range's settle count at code 15 (2350 cycles) puts READY about 118 us after EN, so RANGE
# steps back to the 5 MHz range 7 us later and the run ends 4 us after that step.
LOW_READY_US = 118
RANGE_BACK_US = 7.0125 + LOW_READY_US + 7
RUNS = {
    "code": ("stress", CODE_STEPS, "19.5u", "0.5n"),
    "range": ("stress_range",
              RANGE_STEPS % {"back": f"{RANGE_BACK_US:.4f}", "back_end": f"{RANGE_BACK_US + 0.001:.4f}"},
              f"{RANGE_BACK_US + 4:.4f}u", "5n"),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Scan every 1.8 V device's terminal voltages through a sequence.")
    parser.add_argument("sequence", choices=sorted(RUNS), nargs="?", default="code")
    args = parser.parse_args(argv)
    run_name, controls, stop, step = RUNS[args.sequence]

    folder = Path(os.environ.get("SIGNOFF_DIR", "build/stress"))
    folder.mkdir(parents=True, exist_ok=True)
    if not COSIM.is_file():
        raise MeasureError(f"{COSIM} does not exist: run make first")

    spice.sequencer_copy(folder)
    (folder / "saves.spice").write_text("")
    deck = folder / f"{run_name}.sp"
    deck.write_text(DECK % {"includes": spice.macro_includes() + f"\n.include {CHANNEL}",
                            "controls": controls, "stop": stop, "step": step, "name": run_name})

    # SAVE LIST
    devices = terminals.low_voltage_devices(deck, skip=[folder / "saves.spice"])
    nodes = terminals.terminal_nodes(devices)
    (folder / "saves.spice").write_text("\n".join(terminals.save_lines(nodes)) + "\n")
    design = [device for device in devices if device.path.startswith(DESIGN)]
    drivers = [device for device in devices if not device.path.startswith(DESIGN)]
    if not design or not drivers:
        raise MeasureError("the deck's devices do not split into the design and the bench's drivers")
    figure("devices", len(design))

    # The bench's own buffers stand for the chip's logic and are printed apart from the design.
    spice.run(deck.read_text(), folder, run_name)
    plot = read_plot(folder / f"{run_name}.raw", "transient")
    for name, group in (("driver_max_v", drivers), ("max_v", design)):
        worst = terminals.scan(plot, group)
        print(f"{name}: worst {worst.device} ({worst.model}) {worst.pair[0]}-{worst.pair[1]} "
              f"at {worst.time * 1e6:.4g} us")
        figure(name, worst.max_v)


if __name__ == "__main__":
    run(main)
