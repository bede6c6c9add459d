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
from measure.noise import input_noise, integrate  # noqa: E402
from measure.raw import read_plot  # noqa: E402

ROOT = spice.ROOT
OSDI = ROOT / "build/model/slateladder.osdi"
CARD_COMMAND = "make model-card"
CARD_CORNERS = {"tt": "tt", "ss": "ss_cold", "ff": "ff_hot"}  # the corner at which each process card is fitted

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
vrange{tag} range{tag} 0 {{vdd_logic*{low}}}
{codes}
nmodel{tag} inp{tag} inn{tag} outp{tag} outn{tag} park{tag} bias{tag} range{tag} q3_{tag} q2_{tag} q1_{tag} q0_{tag} vdd 0 \
{card}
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
ac dec 1000 {sweep}
write model_ac.raw {outputs}
noise v(outp15, outn15) vin dec 40 {noise_sweep}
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
xctl park bias_on range_q c3 c2 c1 c0 vddl 0 static_controls code={code} range={low}
xdut inp inn outp outn iref park bias_on c0 c1 c2 c3 range_q vdd vddl 0 slateladder_analog
clp outp 0 1p
cln outn 0 1p
.control
set num_threads=1
op
let transistor_cm_v = (v(outp) + v(outn)) / 2
print transistor_cm_v
ac dec 1000 {sweep}
write transistor_ac{low}.raw v(outp) v(outn)
.endc
.end
"""

# The noise bench's own circuit and definition: input-referred to vinp alone, summed over the core,
# the tail and the source resistors, from 1 kHz to the f-3dB of the noise gain.
TRANSISTOR_NOISE = """slateladder transistor noise at code 15 for the model comparison
{includes}
{supplies}
iref vdd iref 5u
vinp in_p cm dc 0 ac 1
vinn in_n cm dc 0
rsp in_p inp 1k
rsn in_n inn 1k
xctl park bias_on range_q c3 c2 c1 c0 vddl 0 static_controls code=15 range={low}
xdut inp inn outp outn iref park bias_on c0 c1 c2 c3 range_q vdd vddl 0 slateladder_analog
clp outp 0 1p
cln outn 0 1p
.control
set num_threads=1
noise v(outp, outn) vinp dec 20 {sweep} 1
setplot noise1
write transistor_noise{low}.raw all
.endc
.end
"""
# The same devices as the noise bench's sum.
NOISE_DEVICES = ("xdut.x_core.*", "xdut.x_tail.*", "rs*")

# Code 1 in the low range around the co-simulated sequencer, timed and measured as the startup bench.
STARTUP = """slateladder model start-up at code 1 in the low range with the sequencer
.include {header}
.include {standard_cells}
.include {sequencer}
.include {card_file}
{supplies}
* The clock is a 20 MHz sine from 0 to VDDL straight into the sequencer, as in the wake bench: its
* 0.9 V crossings fall where a square clock's edges did and set no breakpoints. The 800 us run took
* 422 s of one core with a square clock through a kit buffer, and 46 s with the sine, with READY
* 0.3 ns apart. Reset, enable and the static range and code lines come from sources with 1 ns edges.
vclk clk 0 sin({{vdd_logic/2}} {{vdd_logic/2}} 20meg)
vrst rst_n 0 pwl(0 0 0.2u 0 0.201u {{vdd_logic}})
ven en 0 pwl(0 0 1.0125u 0 1.0135u {{vdd_logic}})
vrange range 0 {{vdd_logic}}
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 {{vdd_logic}}
xseq clk rst_n en range code3 code2 code1 code0 park bias_on ready range_q code_q3 code_q2 code_q1 code_q0 vddl 0 \
sequencer
nfilter inp inn outp outn park bias_on range_q code_q3 code_q2 code_q1 code_q0 vdd 0 {card}
cready ready 0 5f
vsp in_p cm 50m
vsn in_n cm -50m
rsp in_p inp 1k
rsn in_n inn 1k
clp outp 0 1p
cln outn 0 1p
.control
set num_threads=1
save v(outp) v(outn) v(ready) v(en)
tran 1n {stop} 0 {step}
let diff = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2
meas tran diff_final avg diff from={final_from} to={stop}
meas tran cm_final avg common from={final_from} to={stop}
meas tran en_time when v(en)=0.9 rise=1
meas tran ready_time when v(ready)=0.9 rise=1
meas tran diff_ready find diff at=ready_time
meas tran cm_ready find common at=ready_time
let diff_out = abs(diff - diff_final) - 0.01 * abs(diff_final)
meas tran diff_time when diff_out=0 cross=last
let diff_error_pct = 100 * abs(diff_ready - diff_final) / abs(diff_final)
let cm_error_pct = 100 * abs(cm_ready - cm_final) / abs(cm_final)
let startup_error_pct = max(diff_error_pct, cm_error_pct)
let startup_ready_us = (ready_time - en_time) * 1e6
let startup_settle_us = (diff_time - en_time) * 1e6
print startup_error_pct diff_error_pct cm_error_pct startup_ready_us startup_settle_us
.endc
.end
"""
STARTUP_STOP = 800e-6       # as the startup bench in the low range
STARTUP_FINAL_FROM = 760e-6
STARTUP_STEP = 10e-9
SWEEPS = {0: "10k 100meg", 1: "100 10meg"}
NOISE_SWEEPS = {0: "1k 100meg", 1: "1k 10meg"}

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


def model_copy(tag, code, card, low=0):
    return MODEL_COPY.format(tag=tag, codes=code_sources(tag, code), card=card, low=low)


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


def model_ac(folder, header, card_file, card, codes, with_noise=True, low=0):
    """f-3dB, notch and 4x attenuation of the model at each code of one range, and its noise at code 15."""
    copies = "\n".join(model_copy(code, code, card, low) for code in codes)
    outputs = " ".join(f"v(outp{code}) v(outn{code})" for code in codes)
    prints = "\n".join(f"let model_cm{code}_v = (v(outp{code}) + v(outn{code})) / 2\nprint model_cm{code}_v"
                       for code in codes)
    deck = MODEL_AC.format(header=header, card_file=card_file, supplies=SUPPLIES, copies=copies,
                           prints=prints, outputs=outputs, sweep=SWEEPS[low], noise_sweep=NOISE_SWEEPS[low])
    if not with_noise or 15 not in codes:
        deck = deck.replace(f"noise v(outp15, outn15) vin dec 40 {NOISE_SWEEPS[low]}\nsetplot noise1\n"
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


def transistor_ac(folder, includes, low):
    """f-3dB, notch, 4x attenuation and output common mode of the analog level at code 15."""
    values = spice.run(TRANSISTOR_AC.format(includes=includes, supplies=SUPPLIES, code=15, low=low,
                                            sweep=SWEEPS[low]), folder, f"transistor_ac{low}")
    figures = filter_figures(*response(folder / f"transistor_ac{low}.raw", "outp", "outn"))
    return figures + (spice.printed(values, "transistor_cm_v"),)


def transistor_noise(folder, includes, low=0):
    """Input-referred noise of the analog level at code 15 as the noise bench defines it, in V rms."""
    spice.run(TRANSISTOR_NOISE.format(includes=includes, supplies=SUPPLIES, low=low, sweep=NOISE_SWEEPS[low]),
              folder, f"transistor_noise{low}")
    plot = read_plot(folder / f"transistor_noise{low}.raw", "noise spectral")
    result = input_noise(plot, NOISE_DEVICES)
    left_out = sorted(item.path for item in result.left_out if item.path.startswith("xdut.x_tail."))
    print(f"# tail devices left out of the noise sum: {', '.join(left_out)}")
    return result.irn_v


def model_startup(folder, header, card_file, card):
    """Output error at READY in percent, and READY and the differential settling to 1% after EN in us,
    code 1 in the low range."""
    for path in (card_file, ROOT / "build/rtl/wake_sequencer_cosim.vvp"):
        if not Path(path).is_file():
            raise MeasureError(f"{path} does not exist: run make")
    deck = STARTUP.format(header=header, standard_cells=spice.STANDARD_CELLS, sequencer=spice.sequencer_copy(folder),
                          card_file=card_file, card=card, supplies=SUPPLIES, stop=f"{STARTUP_STOP:g}",
                          final_from=f"{STARTUP_FINAL_FROM:g}", step=f"{STARTUP_STEP:g}")
    values = spice.run(deck, folder, "model_startup")
    return tuple(spice.printed(values, name) for name in ("startup_error_pct", "startup_ready_us", "startup_settle_us"))


def process_of(corner):
    process = corner.split("_")[0]
    if process not in CARD_CORNERS:
        raise MeasureError(f"corner {corner} names no process of {', '.join(CARD_CORNERS)}")
    return process


def card_path(process):
    return ROOT / f"model/slateladder_{process}.card"


def card_header(process, corner, temperature):
    return [f"Generated by `{CARD_COMMAND}` from block simulations at the {corner} corner; edits are overwritten.",
            f"Fitted at {temperature:g} C (tnom), covering the 5 MHz range and the low range.",
            "Instantiate as: nname inp inn outp outn park bias_on range_q code_q3 code_q2 code_q1 code_q0 vdd vss "
            f"slateladder_{process}"]


def corner_values():
    try:
        return float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]), \
            float(os.environ["SIGNOFF_VDD_LOGIC"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"the corner's SIGNOFF_TEMP, SIGNOFF_VDD or SIGNOFF_VDD_LOGIC is missing: {error}") from None


def error_pct(model, transistor):
    return abs(model - transistor) / transistor * 100


def main(argv=None):
    folder = prepare(os.environ.get("SIGNOFF_DIR", "build/model/bench"))
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    process = process_of(corner)
    includes = spice.macro_includes()
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    temperature, vdd, vdd_logic = corner_values()

    # FIT FROM BLOCK SIMULATIONS
    parameters, _ = model_fit.fit(folder, header, netlist, temperature, vdd, vdd_logic, report=figure)
    card = f"slateladder_{corner}"
    card_file = folder / "fit.card"
    card_file.write_text(model_fit.card_text(parameters, card, card_header(process, corner, temperature)))
    written = os.environ.get("SLATELADDER_WRITE_CARD")
    if written:
        if corner != CARD_CORNERS[process]:
            raise MeasureError(f"the {process} card is fitted at {CARD_CORNERS[process]}, not at {corner}")
        Path(written).write_text(model_fit.card_text(parameters, f"slateladder_{process}",
                                                     card_header(process, corner, temperature)))

    # MODEL, BOTH RANGES
    model = model_ac(folder, header, card_file, card, (15, 1))
    model_low = model_ac(folder, header, card_file, card, (15, 1), low=1)
    hd3_dbc = model_hd3(folder, header, card_file, card, model[15]["f3db"])

    # TRANSISTORS
    transistor = transistor_ac(folder, includes, 0)
    transistor_low = transistor_ac(folder, includes, 1)
    irn_transistor = transistor_noise(folder, includes)

    # COMMITTED CARD OF THIS PROCESS
    committed = card_path(process)
    if not committed.is_file():
        raise MeasureError(f"{committed} does not exist: run {CARD_COMMAND}")
    committed_parameters = model_fit.read_card(committed.read_text())
    drift, worst = model_fit.drift_pct(committed_parameters, parameters)
    print(f"# largest card drift in {worst}")
    committed_name = f"slateladder_{process}"
    card_model = model_ac(folder, header, committed, committed_name, (15,), with_noise=False)
    card_model_low = model_ac(folder, header, committed, committed_name, (15,), with_noise=False, low=1)
    startup_error, startup_ready, startup_settle = model_startup(folder, header, committed, committed_name)

    f3db_model, f3db_transistor = model[15]["f3db"], transistor[0]
    f3db_low_model, f3db_low_transistor = model_low[15]["f3db"], transistor_low[0]
    figure("f3db_model_mhz", f3db_model / 1e6)
    figure("f3db_transistor_mhz", f3db_transistor / 1e6)
    figure("f3db_error_pct", error_pct(f3db_model, f3db_transistor))
    figure("notch_model_mhz", model[15]["notch"] / 1e6)
    figure("notch_transistor_mhz", transistor[1] / 1e6)
    figure("notch_error_pct", error_pct(model[15]["notch"], transistor[1]))
    figure("atten_4x_model_db", model[15]["atten"])
    figure("atten_4x_transistor_db", transistor[2])
    figure("f3db_code1_model_mhz", model[1]["f3db"] / 1e6)
    figure("f3db_ratio_model", f3db_model / model[1]["f3db"])
    figure("output_cm_model_v", model[15]["cm"])
    figure("output_cm_transistor_v", transistor[3])
    figure("f3db_low_model_khz", f3db_low_model / 1e3)
    figure("f3db_low_transistor_khz", f3db_low_transistor / 1e3)
    figure("f3db_low_error_pct", error_pct(f3db_low_model, f3db_low_transistor))
    figure("notch_low_error_pct", error_pct(model_low[15]["notch"], transistor_low[1]))
    figure("atten_4x_low_model_db", model_low[15]["atten"])
    figure("atten_4x_low_transistor_db", transistor_low[2])
    figure("f3db_ratio_low_model", f3db_low_model / model_low[1]["f3db"])
    figure("output_cm_low_model_v", model_low[15]["cm"])
    figure("output_cm_low_transistor_v", transistor_low[3])
    figure("hd3_model_dbc", hd3_dbc)
    figure("irn_model_uv", model[15]["irn"] * 1e6)
    figure("irn_transistor_uv", irn_transistor * 1e6)
    figure("noise_error_pct", error_pct(model[15]["irn"], irn_transistor))
    figure("irn_low_model_uv", model_low[15]["irn"] * 1e6)
    figure("card_f3db_mhz", card_model[15]["f3db"] / 1e6)
    figure("card_error_pct", error_pct(card_model[15]["f3db"], f3db_transistor))
    figure("card_f3db_low_khz", card_model_low[15]["f3db"] / 1e3)
    figure("card_error_low_pct", error_pct(card_model_low[15]["f3db"], f3db_low_transistor))
    figure("card_drift_pct", drift)
    figure("startup_low_ready_us", startup_ready)
    figure("startup_low_settle_us", startup_settle)
    figure("startup_low_error_pct", startup_error)


if __name__ == "__main__":
    run(main)
