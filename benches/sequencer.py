import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure import spice  # noqa: E402
from measure.cli import figure, run  # noqa: E402
from measure.raw import read_plot  # noqa: E402
from measure.sequencing import high_intervals, settle_failures, sleep_failures  # noqa: E402

PERIOD = 50e-9
OFFSET = 12.5e-9                  # inputs change this long after a rising clock edge, clear of both edges
EDGE = 1e-9
LATENCY = 10e-9                   # EN_L to PARK, BIAS_ON and READY through two kit buffers, two bridges and d_cosim
JUDGE_FROM = 0.25e-6              # RST_N is released at 0.2 us
SETTLE = [140, 140, 100, 80, 64, 56, 48, 44, 40, 36, 32, 30, 28, 26, 25, 24]
MODEL_CARD = ROOT / "model/slateladder_tt.card"
RTL_FAILURES = re.compile(r"^failures = (\d+)$", re.MULTILINE)

DECK = """slateladder sequencer around the Verilog-A model
.include %(header)s
.include %(cells)s
.include %(standard_cells)s
.include %(sequencer)s
.include %(card)s

* SUPPLIES
vdd vdd 0 {vdd}
vddl vddl 0 {vdd_logic}

* CLOCK, RESET, ENABLE AND CODE
vclk clk_l 0 pulse(0 {vdd_logic} 0 1n 1n 24n 50n)
vrst rst_l 0 pwl(0 0 0.2u 0 0.201u {vdd_logic})
ven en_l 0 pwl(%(enable)s)
vrange range_l 0 0
vcode3 code3_l 0 pwl(%(code3)s)
vcode2 code2_l 0 pwl(%(code2)s)
vcode1 code1_l 0 pwl(%(code1)s)
vcode0 code0_l 0 pwl(%(code0)s)

* KIT BUFFERS FOR THE CHIP'S LOGIC
xclk   clk_l   0 0 vddl vddl clk   sky130_fd_sc_hd__buf_2
xrst   rst_l   0 0 vddl vddl rst_n sky130_fd_sc_hd__buf_2
xen    en_l    0 0 vddl vddl en    sky130_fd_sc_hd__buf_2
xrange range_l 0 0 vddl vddl range sky130_fd_sc_hd__buf_2
xcode3 code3_l 0 0 vddl vddl code3 sky130_fd_sc_hd__buf_2
xcode2 code2_l 0 0 vddl vddl code2 sky130_fd_sc_hd__buf_2
xcode1 code1_l 0 0 vddl vddl code1 sky130_fd_sc_hd__buf_2
xcode0 code0_l 0 0 vddl vddl code0 sky130_fd_sc_hd__buf_2

* SEQUENCER AND FILTER MODEL
xseq clk rst_n en range code3 code2 code1 code0 park bias_on ready range_q code_q3 code_q2 code_q1 code_q0 vddl 0 sequencer
nfilter inp inn outp outn park bias_on range_q code_q3 code_q2 code_q1 code_q0 vdd 0 slateladder_tt
cready ready 0 5f

* SOURCE, 1 KOHM PER SIDE, +100 MV DIFFERENTIAL
vcm cm 0 {vdd-0.5}
vinp in_p cm 50m
vinn in_n cm -50m
rsp in_p inp 1k
rsn in_n inn 1k
clp outp 0 1p
cln outn 0 1p

.control
set num_threads=1
save v(en_l) v(ready) v(park) v(bias_on) v(outp) v(outn)
tran 1n %(stop)g 0 2n
write sequence.raw v(en_l) v(ready) v(park) v(bias_on) v(outp) v(outn)
.endc
.end
"""


class Scenario:
    """EN and CODE levels as PWL corner lists, changed a fixed time after a clock edge."""

    def __init__(self, logic):
        self.logic = logic
        self.cycle = 0
        self.enable = [(0.0, 0.0)]
        self.code = [(0.0, 0)]
        self.readies = 0                               # READY rises that a correct sequencer gives

    def at(self, cycle):
        return cycle * PERIOD + OFFSET

    def wait(self, cycles):
        self.cycle += cycles

    def set_enable(self, level):
        self.enable.append((self.at(self.cycle), level))

    def set_code(self, code):
        self.code.append((self.at(self.cycle), code))

    def pwl(self, points):
        corners = [f"0 {points[0][1]:g}"]
        for (time, level), (_, before) in zip(points[1:], points[:-1]):
            corners.append(f"{time:.9g} {before:g} {time + EDGE:.9g} {level:g}")
        return " ".join(corners)

    def enable_pwl(self):
        return self.pwl([(time, level * self.logic) for time, level in self.enable])

    def code_pwl(self, bit):
        return self.pwl([(time, ((code >> bit) & 1) * self.logic) for time, code in self.code])

    def stop(self):
        return self.at(self.cycle)


def scenario(logic):
    """Code changes while READY and in SETTLE, EN dropped in SETTLE and READY, then a wake-up at every code."""
    plan = Scenario(logic)
    ready_hold = 16                                   # cycles held after READY, the last 4 give the final value
    wake = 3 + 4                                       # synchroniser and BIAS

    # CODE CHANGES
    plan.wait(10)
    plan.set_code(15)
    plan.wait(6)
    plan.set_enable(1)
    plan.wait(wake + SETTLE[15] + 30)
    plan.readies += 1
    for new in (1, 15, 8, 3):
        plan.set_code(new)
        plan.wait(4 + SETTLE[new] + 6 + ready_hold)
        plan.readies += 1
    plan.set_code(12)
    plan.wait(12)                                     # CODE_Q takes 12 after 4 edges and SETTLE runs 28
    plan.set_code(6)
    plan.wait(4 + SETTLE[6] + 6 + ready_hold)
    plan.readies += 1
    plan.set_enable(0)                                 # EN drop in READY
    plan.wait(10)

    # EN DROP IN SETTLE
    plan.set_code(15)
    plan.wait(10)
    plan.set_enable(1)
    plan.wait(wake + 8)
    plan.set_enable(0)
    plan.wait(10)

    # WAKE-UP AT EVERY CODE
    for code in range(15, 0, -1):
        plan.set_code(code)
        plan.wait(8)
        plan.set_enable(1)
        plan.wait(wake + SETTLE[code] + 6 + ready_hold)
        plan.readies += 1
        plan.set_enable(0)
        plan.wait(10)
    return plan


def rtl_failures():
    done = subprocess.run(["make", "-s", "rtl-bench"], cwd=ROOT, capture_output=True, text=True)
    # The Icarus log is passed on with a prefix, so that its count line is not read as a figure.
    for line in (done.stdout + done.stderr).splitlines():
        print(f"rtl: {line}")
    counts = RTL_FAILURES.findall(done.stdout)
    if done.returncode != 0 or len(counts) != 1:
        raise MeasureError(f"the Icarus bench did not give one failure count (exit {done.returncode})")
    return int(counts[0])


def model_failures(folder):
    header = os.environ.get("SIGNOFF_HEADER")
    cells = os.environ.get("SIGNOFF_NETLIST")
    if not header or not cells:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run under signoff)")
    for path in (MODEL_CARD, ROOT / "build/rtl/wake_sequencer_cosim.vvp"):
        if not path.is_file():
            raise MeasureError(f"{path} does not exist")
    logic = float(os.environ.get("SIGNOFF_VDD_LOGIC", "nan"))
    if not logic > 0:
        raise MeasureError("SIGNOFF_VDD_LOGIC is not set")

    sequencer = spice.sequencer_copy(folder)

    plan = scenario(logic)
    deck = DECK % {"header": header, "cells": cells, "sequencer": sequencer, "card": MODEL_CARD,
                   "standard_cells": spice.STANDARD_CELLS,
                   "enable": plan.enable_pwl(), "code3": plan.code_pwl(3), "code2": plan.code_pwl(2),
                   "code1": plan.code_pwl(1), "code0": plan.code_pwl(0), "stop": plan.stop()}
    spice.run(deck, folder, "sequence")

    plot = read_plot(folder / "sequence.raw", "transient")
    time = plot.axis()
    keep = time >= JUDGE_FROM
    time = time[keep]
    level = logic / 2
    ready = plot.node("ready")[keep]
    enable = plot.node("en_l")[keep]
    settle = settle_failures(time, ready, plot.difference("outp", "outn")[keep], level, enable)
    outputs = {"PARK": (plot.node("park")[keep], True), "BIAS_ON": (plot.node("bias_on")[keep], False),
               "READY": (ready, False)}
    sleep = sleep_failures(time, enable, outputs, level, LATENCY)
    readies = len(high_intervals(time, ready, level))
    missing = [f"READY rose {readies} times where {plan.readies} were due"] if readies != plan.readies else []
    for line in settle + sleep + missing:
        print(f"FAIL model bench: {line}")
    figure("ready_intervals", readies)
    return len(settle) + len(sleep) + len(missing)


def main(argv=None):
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/sequencer"))
    rtl = rtl_failures()
    model = model_failures(folder)
    figure("rtl_failures", rtl)
    figure("model_failures", model)
    figure("failures", rtl + model)


if __name__ == "__main__":
    run(main)
