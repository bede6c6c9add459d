import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError  # noqa: E402
from measure import spice  # noqa: E402
from measure.cli import figure, run  # noqa: E402
from measure.hd3 import hd3  # noqa: E402
from measure.raw import read_plot  # noqa: E402

PERIODS = 4
SETTLE_PERIODS = 2  # the window is the last PERIODS before the end, so a quarter period more is run
STEPS_PER_PERIOD = 500

CHANNEL = """
* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vddl vddl 0 {vdd_logic}
iref vdd iref 5u

* SOURCE, 1 KOHM PER SIDE
vcm cm 0 {vdd-0.5}
%(source)s
rsp in_p inp 1k
rsn in_n inn 1k

* MACRO AT CODE 15
xctl park bias_on range_q c3 c2 c1 c0 vddl 0 static_controls code=15 range=%(range)d
xdut inp inn outp outn iref park bias_on c0 c1 c2 c3 range_q vdd vddl 0 slateladder_analog
clp outp 0 1p
cln outn 0 1p
"""

AC = """slateladder f-3dB for the distortion run
%(includes)s
%(channel)s
.control
set num_threads=1
ac dec 100 %(start)g 100meg
let gain = vdb(outp, outn)
let cut = gain[0] - 3
meas ac f3db_hz when gain = cut fall=1
.endc
.end
"""

TRAN = """slateladder distortion at f-3dB/10
%(includes)s
%(channel)s
.control
set num_threads=1
save v(outp) v(outn)
tran %(step)g %(stop)g 0 %(step)g
write tone.raw v(outp) v(outn)
.endc
.end
"""


def signal_range():
    """The range of the run, 0 (5 MHz) or 1 (low), from SIGNOFF_RANGE; 0 when it is not set."""
    text = os.environ.get("SIGNOFF_RANGE")
    if text is None:
        return 0
    try:
        number = float(text)
    except ValueError:
        number = None
    if number not in (0.0, 1.0):
        raise MeasureError(f"SIGNOFF_RANGE is {text!r}, not 0 or 1")
    return int(number)


def main(argv=None):
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/hd3"))
    includes = spice.macro_includes()
    selected = signal_range()

    # The low range cuts off near 60 kHz, so its sweep starts lower to keep the reference flat.
    source = "vinp in_p cm dc 0 ac 0.5\nvinn in_n cm dc 0 ac 0.5 180"
    channel = CHANNEL % {"source": source, "range": selected}
    values = spice.run(AC % {"includes": includes, "channel": channel, "start": 100 if selected else 10e3},
                       folder, "ac")
    f3db = spice.printed(values, "f3db_hz")
    figure("f3db_mhz", f3db / 1e6)

    # 200 mVpp differential, 50 mV peak on each side
    tone = f3db / 10
    period = 1 / tone
    source = f"vinp in_p cm sin(0 50m {tone:.6g})\nvinn in_n cm sin(0 -50m {tone:.6g})"
    deck = TRAN % {"includes": includes, "channel": CHANNEL % {"source": source, "range": selected},
                   "step": period / STEPS_PER_PERIOD, "stop": (SETTLE_PERIODS + PERIODS + 0.25) * period}
    spice.run(deck, folder, "tone")

    plot = read_plot(folder / "tone.raw", "transient")
    result = hd3(plot.axis(), plot.difference("outp", "outn"), tone, SETTLE_PERIODS * period, PERIODS)
    figure("range", selected)
    figure("tone_khz", tone / 1e3)
    figure("fundamental_mv", result.fundamental * 1e3)
    figure("hd3_dbc", result.hd3_dbc)


if __name__ == "__main__":
    run(main)
