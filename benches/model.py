import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError  # noqa: E402
from measure import model_fit, spice  # noqa: E402
from measure.cli import figure, run  # noqa: E402
from measure.hd3 import hd3  # noqa: E402
from measure.noise import integrate  # noqa: E402
from measure.raw import read_plot  # noqa: E402

ROOT = spice.ROOT
OSDI = ROOT / "build/model/slateladder.osdi"
TYPICAL_CARD = ROOT / "model/slateladder_tt.card"
CARD_COMMAND = "make model-card"

# The kit needs signoff's ngspice settings, also in the runs that the code sweep and spectra make outside it.
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
osdi '{osdi}'
"""

SUPPLIES = """vdd vdd 0 {vdd}
vddl vddl 0 {vdd_logic}
vcm cm 0 {vdd-0.5}
"""

MODEL_COPY = """rsp{tag} in_p inp{tag} 1k
rsn{tag} in_n inn{tag} 1k
vpark{tag} park{tag} 0 0
vbias{tag} bias{tag} 0 {{vdd_logic}}
{codes}
nmodel{tag} inp{tag} inn{tag} outp{tag} outn{tag} park{tag} bias{tag} q3_{tag} q2_{tag} q1_{tag} q0_{tag} vdd 0 {card}
clp{tag} outp{tag} 0 1p
cln{tag} outn{tag} 0 1p"""

MODEL_AC = """slateladder model ac and noise
.include {header}
.include {card_file}
{supplies}
vin in_p in_n dc 0 ac 1
rin in_n cm 1e-3
{copies}
.control
set num_threads=1
op
{prints}
ac dec 1000 10k 100meg
write model_ac.raw {outputs}
noise v(outp15, outn15) vin dec 40 1k 100meg
setplot noise1
write model_noise.raw all
.endc
.end
"""

MODEL_TONE = """slateladder model distortion at f-3dB/10
.include {header}
.include {card_file}
{supplies}
vsp in_p cm sin(0 {half:.6g} {tone:.8g})
vsn in_n cm sin(0 {minus:.6g} {tone:.8g})
{copy}
.control
set num_threads=1
save v(outp15) v(outn15)
tran {step:.6g} {stop:.6g} 0 {step:.6g}
write model_tone.raw v(outp15) v(outn15)
.endc
.end
"""

TRANSISTOR_AC = """slateladder transistor ac at code 15 for the model comparison
{includes}
{supplies}
iref vdd iref 5u
vinp in_p cm dc 0 ac 0.5
vinn in_n cm dc 0 ac 0.5 180
rsp in_p inp 1k
rsn in_n inn 1k
xctl park bias_on c3 c2 c1 c0 vddl 0 static_controls code={code}
xdut inp inn outp outn iref park bias_on c0 c1 c2 c3 vdd vddl 0 slateladder_analog
clp outp 0 1p
cln outn 0 1p
.control
set num_threads=1
op
let transistor_cm_v = (v(outp) + v(outn)) / 2
print transistor_cm_v
ac dec 1000 10k 100meg
write transistor_ac.raw v(outp) v(outn)
.endc
.end
"""

HD3_SETTLE = 2
HD3_PERIODS = 4
HD3_STEPS = 500
HD3_AMPLITUDE = 0.2  # differential peak to peak


def prepare(folder):
    if not OSDI.is_file():
        raise MeasureError(f"{OSDI} does not exist: run make")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(osdi=OSDI))
    return folder


def code_sources(tag, code):
    return "\n".join(f"vq{bit}_{tag} q{bit}_{tag} 0 {{vdd_logic*{code >> bit & 1}}}" for bit in range(4))


def model_copy(tag, code, card):
    return MODEL_COPY.format(tag=tag, codes=code_sources(tag, code), card=card)


def response(path, positive, negative):
    """Frequency and differential gain in dB from an ac raw file."""
    plot = read_plot(path, "ac")
    frequency = np.real(plot.axis())
    gain = np.abs(plot.difference(positive, negative))
    if not np.all(gain > 0):
        raise MeasureError(f"zero gain in {path}")
    return frequency, 20 * np.log10(gain)


def filter_figures(frequency, gain_db):
    f3db = model_fit.cutoff_frequency(frequency, gain_db)
    notch = model_fit.notch_frequency(frequency, gain_db, f3db)
    attenuation = gain_db[0] - model_fit.gain_at(frequency, gain_db, 4 * f3db)
    return f3db, notch, attenuation


def model_ac(folder, header, card_file, card, codes, with_noise=True):
    """f-3dB, notch and 4x attenuation of the model at each code, and its noise at the first."""
    copies = "\n".join(model_copy(code, code, card) for code in codes)
    outputs = " ".join(f"v(outp{code}) v(outn{code})" for code in codes)
    prints = "\n".join(f"let model_cm{code}_v = (v(outp{code}) + v(outn{code})) / 2\nprint model_cm{code}_v"
                       for code in codes)
    deck = MODEL_AC.format(header=header, card_file=card_file, supplies=SUPPLIES, copies=copies,
                           prints=prints, outputs=outputs)
    if not with_noise or 15 not in codes:
        deck = deck.replace("noise v(outp15, outn15) vin dec 40 1k 100meg\nsetplot noise1\n"
                            "write model_noise.raw all\n", "")
    values = spice.run(deck, folder, "model_ac")
    results = {}
    for code in codes:
        frequency, gain_db = response(folder / "model_ac.raw", f"outp{code}", f"outn{code}")
        f3db, notch, attenuation = filter_figures(frequency, gain_db)
        results[code] = {"f3db": f3db, "notch": notch, "atten": attenuation,
                         "cm": spice.printed(values, f"model_cm{code}_v")}
    if with_noise and 15 in codes:
        plot = read_plot(folder / "model_noise.raw", "noise spectral")
        frequency = np.real(plot.axis())
        density = np.real(plot.vector("inoise_spectrum")) ** 2
        results[15]["irn"] = math.sqrt(integrate(frequency, density, 1e3, results[15]["f3db"]))
    return results


def model_hd3(folder, header, card_file, card, f3db, amplitude=HD3_AMPLITUDE, code=15):
    tone = f3db / 10
    period = 1 / tone
    deck = MODEL_TONE.format(header=header, card_file=card_file, supplies=SUPPLIES, half=amplitude / 4,
                             minus=-amplitude / 4, tone=tone, copy=model_copy(15, code, card),
                             step=period / HD3_STEPS, stop=(HD3_SETTLE + HD3_PERIODS + 0.25) * period)
    spice.run(deck, folder, "model_tone")
    plot = read_plot(folder / "model_tone.raw", "transient")
    return hd3(plot.axis(), plot.difference("outp15", "outn15"), tone, HD3_SETTLE * period, HD3_PERIODS).hd3_dbc


def card_header(corner):
    return [f"Generated by `{CARD_COMMAND}` from block simulations at the {corner} corner; edits are overwritten.",
            "Instantiate as: nname inp inn outp outn park bias_on code_q3 code_q2 code_q1 code_q0 vdd vss "
            f"slateladder_{corner}"]


def corner_values():
    try:
        return float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]), \
            float(os.environ["SIGNOFF_VDD_LOGIC"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"the corner's SIGNOFF_TEMP, SIGNOFF_VDD or SIGNOFF_VDD_LOGIC is missing: {error}") from None


def main(argv=None):
    folder = prepare(os.environ.get("SIGNOFF_DIR", "build/model/bench"))
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    includes = spice.macro_includes()
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    temperature, vdd, vdd_logic = corner_values()

    # FIT FROM BLOCK SIMULATIONS
    parameters, _ = model_fit.fit(folder, header, netlist, temperature, vdd, vdd_logic, report=figure)
    card = f"slateladder_{corner}"
    card_file = folder / "fit.card"
    card_file.write_text(model_fit.card_text(parameters, card, card_header(corner)))
    written = os.environ.get("SLATELADDER_WRITE_CARD")
    if written:
        if corner != "tt":
            raise MeasureError("the committed card is the typical one: write it at tt only")
        Path(written).write_text(card_file.read_text())

    # MODEL
    model = model_ac(folder, header, card_file, card, (15, 1))
    hd3_dbc = model_hd3(folder, header, card_file, card, model[15]["f3db"])

    # TRANSISTORS
    values = spice.run(TRANSISTOR_AC.format(includes=includes, supplies=SUPPLIES, code=15), folder, "transistor_ac")
    transistor = filter_figures(*response(folder / "transistor_ac.raw", "outp", "outn"))

    # TYPICAL CARD AGAINST THIS FIT
    if not TYPICAL_CARD.is_file():
        raise MeasureError(f"{TYPICAL_CARD} does not exist: run {CARD_COMMAND}")
    drift, worst = model_fit.drift_pct(model_fit.read_card(TYPICAL_CARD.read_text()), parameters)
    print(f"# largest card drift in {worst}")

    f3db_model, f3db_transistor = model[15]["f3db"], transistor[0]
    figure("f3db_model_mhz", f3db_model / 1e6)
    figure("f3db_transistor_mhz", f3db_transistor / 1e6)
    figure("f3db_error_pct", abs(f3db_model - f3db_transistor) / f3db_transistor * 100)
    figure("notch_model_mhz", model[15]["notch"] / 1e6)
    figure("notch_transistor_mhz", transistor[1] / 1e6)
    figure("notch_error_pct", abs(model[15]["notch"] - transistor[1]) / transistor[1] * 100)
    figure("atten_4x_model_db", model[15]["atten"])
    figure("atten_4x_transistor_db", transistor[2])
    figure("f3db_code1_model_mhz", model[1]["f3db"] / 1e6)
    figure("f3db_ratio_model", f3db_model / model[1]["f3db"])
    figure("output_cm_model_v", model[15]["cm"])
    figure("output_cm_transistor_v", spice.printed(values, "transistor_cm_v"))
    figure("hd3_model_dbc", hd3_dbc)
    figure("irn_model_uv", model[15]["irn"] * 1e6)
    figure("card_drift_pct", drift)


if __name__ == "__main__":
    run(main)
