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
xctl park bias_on c3 c2 c1 c0 vddl 0 static_controls code=15
xdut inp inn outp outn iref park bias_on c0 c1 c2 c3 vdd vddl 0 slateladder_analog
clp outp 0 1p
cln outn 0 1p
"""

AC = """slateladder f-3dB for the distortion run
%(includes)s
%(channel)s
.control
set num_threads=1
ac dec 100 10k 100meg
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


def main(argv=None):
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/hd3"))
    includes = spice.macro_includes()

    source = "vinp in_p cm dc 0 ac 0.5\nvinn in_n cm dc 0 ac 0.5 180"
    values = spice.run(AC % {"includes": includes, "channel": CHANNEL % {"source": source}}, folder, "ac")
    f3db = spice.printed(values, "f3db_hz")
    figure("f3db_mhz", f3db / 1e6)

    # 200 mVpp differential, 50 mV peak on each side
    tone = f3db / 10
    period = 1 / tone
    source = f"vinp in_p cm sin(0 50m {tone:.6g})\nvinn in_n cm sin(0 -50m {tone:.6g})"
    deck = TRAN % {"includes": includes, "channel": CHANNEL % {"source": source},
                   "step": period / STEPS_PER_PERIOD, "stop": (SETTLE_PERIODS + PERIODS + 0.25) * period}
    spice.run(deck, folder, "tone")

    plot = read_plot(folder / "tone.raw", "transient")
    result = hd3(plot.axis(), plot.difference("outp", "outn"), tone, SETTLE_PERIODS * period, PERIODS)
    figure("tone_khz", tone / 1e3)
    figure("fundamental_mv", result.fundamental * 1e3)
    figure("hd3_dbc", result.hd3_dbc)


if __name__ == "__main__":
    run(main)
