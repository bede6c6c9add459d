import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure import spice  # noqa: E402
from measure.cli import figure, run  # noqa: E402

MODEL_CARD = ROOT / "model/slateladder_tt.card"
CODES = range(1, 16)
# Each copy of the analog level takes about 600 MB in ngspice with the kit's continuous models, so
# the response runs a few codes at a time.
CODES_PER_RUN = 3
# The low range's cut-off sits near 4 kHz at code 1 and 60 kHz at code 15.
SWEEPS = {0: "ac dec 50 1k 1g", 1: "ac dec 50 10 100meg"}

SOURCE = """
* SUPPLIES
vdd vdd 0 dc {vdd} ac %(supply_ac)g
vddl vddl 0 {vdd_logic}

* SOURCE, WITH 1 KOHM PER SIDE AT EACH INSTANCE
vcm cm 0 {vdd-0.5}
vinp in_p cm dc 0 ac %(signal_ac)g
vinn in_n cm dc 0 ac %(signal_ac)g 180

* MODEL CONTROLS
vpark park_m 0 0
vbias bias_m 0 {vdd_logic}
vhigh high_m 0 {vdd_logic}
vlow low_m 0 0
"""


def transistors(code, low=0):
    return (f"rtp{code} in_p tip{code} 1k\nrtn{code} in_n tin{code} 1k\n"
            f"iref{code} vdd iref{code} 5u\n"
            f"xctl{code} park{code} bias{code} rq{code} c{code}_3 c{code}_2 c{code}_1 c{code}_0 vddl 0 static_controls "
            f"code={code} range={low}\n"
            f"xdut{code} tip{code} tin{code} tp{code} tn{code} iref{code} park{code} bias{code} c{code}_0 c{code}_1 c{code}_2 "
            f"c{code}_3 rq{code} vdd vddl 0 slateladder_analog\n"
            f"ctp{code} tp{code} 0 1p\nctn{code} tn{code} 0 1p\n")


def model(code, low=0):
    bits = " ".join("high_m" if (code >> bit) & 1 else "low_m" for bit in (3, 2, 1, 0))
    range_q = "high_m" if low else "low_m"
    return (f"rmp{code} in_p mip{code} 1k\nrmn{code} in_n min{code} 1k\n"
            f"nmodel{code} mip{code} min{code} mp{code} mn{code} park_m bias_m {range_q} {bits} vdd 0 slateladder_tt\n"
            f"cmp{code} mp{code} 0 1p\ncmn{code} mn{code} 0 1p\n")


def deck(title, body, analysis, saved, name, supply_ac=0, signal_ac=0.5):
    return "\n".join([
        title, spice.macro_includes(), f".include {MODEL_CARD}",
        SOURCE % {"supply_ac": supply_ac, "signal_ac": signal_ac}, body,
        ".control", "set num_threads=1", analysis, f"write {name}.raw {saved}", ".endc", ".end", ""])


def wake_deck(folder):
    """The wake bench's own deck, with the signoff header and cells ahead of it, writing its waveforms."""
    header = os.environ.get("SIGNOFF_HEADER")
    cells = os.environ.get("SIGNOFF_NETLIST")
    if not header or not cells:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run under signoff)")
    sequencer = spice.sequencer_copy(folder)

    title, _, text = (ROOT / "benches/wake.sp").read_text().partition("\n")
    text = text.replace(".include ../cells/wake_sequencer.spice", f".include {sequencer}")
    text = text.replace(".include common/", f".include {ROOT}/benches/common/")
    transient = re.findall(r"^tran .*$", text, re.MULTILINE)
    if len(transient) != 1 or str(sequencer) not in text:
        raise MeasureError("benches/wake.sp no longer has the lines that this copy edits")
    saved = "v(xch.en) v(ready) v(outp) v(outn)"
    text = text.replace(transient[0], f"{transient[0]}\nwrite wake.raw {saved}")
    return f"{title}\n.include {header}\n.include {cells}\n{text}"


def main(argv=None):
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/curves"))
    if not MODEL_CARD.is_file():
        raise MeasureError(f"{MODEL_CARD} does not exist")
    try:
        low = int(float(os.environ.get("SIGNOFF_RANGE", "0")))
    except ValueError:
        raise MeasureError(f"SIGNOFF_RANGE is not a number: {os.environ['SIGNOFF_RANGE']!r}") from None
    if low not in (0, 1):
        raise MeasureError(f"SIGNOFF_RANGE must be 0 or 1, not {low}")

    # RESPONSE AT EVERY CODE
    names = []
    for first in CODES[::CODES_PER_RUN]:
        codes = [code for code in CODES if first <= code < first + CODES_PER_RUN]
        body = "".join(transistors(code, low) + model(code, low) for code in codes)
        saved = " ".join(f"v(tp{c}) v(tn{c}) v(mp{c}) v(mn{c})" for c in codes)
        name = f"response_{first}"
        spice.run(deck(f"slateladder response at codes {codes[0]} to {codes[-1]}, range {low}", body, SWEEPS[low],
                       saved, name), folder, name)
        names.append(name)

    # The supply rejection and the wake-up are drawn in the 5 MHz range only, because a low-range
    # wake-up alone costs about 600 s of CPU.
    if not low:
        # SUPPLY TO DIFFERENTIAL OUTPUT AT CODE 15
        spice.run(deck("slateladder supply rejection against frequency", transistors(15), "ac dec 20 1 100meg",
                       "v(tp15) v(tn15)", "supply", supply_ac=1, signal_ac=0), folder, "supply")

        # WAKE-UP WAVEFORM
        spice.run(wake_deck(folder), folder, "wake")
        names += ["supply", "wake"]

    for name in names:
        if not (folder / f"{name}.raw").is_file():
            raise MeasureError(f"the {name} run wrote no raw file")
    figure("curves", len(names))


if __name__ == "__main__":
    run(main)
