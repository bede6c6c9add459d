import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError  # noqa: E402
from measure import spice  # noqa: E402
from measure.cli import run  # noqa: E402
from measure.noise import integrate  # noqa: E402
from measure.raw import read_plot  # noqa: E402

import model as bench  # noqa: E402
import model_runs as runs  # noqa: E402

CODES = tuple(range(1, 16))
COMMAND = "make code-sweep"
WAKE_TOLERANCE_PCT = 10

TRANSISTOR_AC = """slateladder transistor ac at every code
{includes}
{supplies}
vinp in_p cm dc 0 ac 0.5
vinn in_n cm dc 0 ac 0.5 180
{copies}
.control
set num_threads=1
ac dec 500 10k 100meg
write transistor_codes.raw {outputs}
.endc
.end
"""

TRANSISTOR_COPY = """iref{code} vdd iref{code} 5u
rsp{code} in_p inp{code} 1k
rsn{code} in_n inn{code} 1k
xctl{code} park{code} bias{code} c3_{code} c2_{code} c1_{code} c0_{code} vddl 0 static_controls code={code}
xdut{code} inp{code} inn{code} outp{code} outn{code} iref{code} park{code} bias{code} c0_{code} c1_{code} c2_{code} \
c3_{code} vdd vddl 0 slateladder_analog
clp{code} outp{code} 0 1p
cln{code} outn{code} 0 1p"""


def model_codes(folder, corner):
    """f-3dB, notch, 4x attenuation, HD3 and noise of the model at every code."""
    card = f"slateladder_{corner}"
    card_file = folder / "fit.card"
    header = folder / "header.spice"
    results = bench.model_ac(folder, header, card_file, card, CODES, with_noise=False)
    for code in CODES:
        # noise and distortion run one code at a time, at that code's own f-3dB
        results[code]["irn"] = model_noise(folder, header, card_file, card, code, results[code]["f3db"])
        results[code]["hd3"] = bench.model_hd3(folder, header, card_file, card, results[code]["f3db"], code=code)
    return results


def model_noise(folder, header, card_file, card, code, f3db):
    """Input-referred noise of the model at one code, from 1 kHz to its f-3dB."""
    deck = bench.MODEL_AC.format(header=header, card_file=card_file, supplies=bench.SUPPLIES,
                                 copies=bench.model_copy(15, code, card), prints="", outputs="v(outp15) v(outn15)")
    spice.run(deck, folder, "model_noise_code")
    plot = read_plot(folder / "model_noise.raw", "noise spectral")
    density = np.real(plot.vector("inoise_spectrum")) ** 2
    return math.sqrt(integrate(np.real(plot.axis()), density, 1e3, f3db))


def transistor_codes(folder):
    runs.use_corner(folder)
    copies = "\n".join(TRANSISTOR_COPY.format(code=code) for code in CODES)
    outputs = " ".join(f"v(outp{code}) v(outn{code})" for code in CODES)
    deck = TRANSISTOR_AC.format(includes=spice.macro_includes(), supplies=bench.SUPPLIES, copies=copies,
                                outputs=outputs)
    spice.run(deck, folder, "transistor_codes")
    results = {}
    for code in CODES:
        frequency, gain_db = bench.response(folder / "transistor_codes.raw", f"outp{code}", f"outn{code}")
        results[code] = dict(zip(("f3db", "notch", "atten"), bench.filter_figures(frequency, gain_db)))
    return results


def main(argv=None):
    fits, models, wakes, checks = {}, {}, {}, {}
    for corner in runs.CORNERS:
        folder, figures = runs.fitted_corner(corner)
        fits[corner] = figures
        models[corner] = model_codes(folder, corner)
        wakes[corner] = runs.model_wake(folder, corner)
        checks[corner] = {15: runs.transistor_wake("wake", corner), 1: runs.transistor_wake("startup", corner)}
        print(f"{corner}: model and wake-up done", flush=True)
    transistors = transistor_codes(runs.ROOT / "build/model/runs/model/tt")

    # CODE SWEEP TABLES
    sections = []
    for corner in runs.CORNERS:
        rows = []
        for code in CODES:
            model = models[corner][code]
            row = [code, f"{model['f3db'] / 1e6:.3f}", f"{model['notch'] / 1e6:.2f}", f"{model['atten']:.1f}",
                   f"{model['hd3']:.1f}", f"{model['irn'] * 1e6:.1f}"]
            if corner == "tt":
                transistor = transistors[code]
                error = abs(model["f3db"] - transistor["f3db"]) / transistor["f3db"] * 100
                row += [f"{transistor['f3db'] / 1e6:.3f}", f"{error:.2f}", f"{transistor['notch'] / 1e6:.2f}",
                        f"{transistor['atten']:.1f}"]
            rows.append(row)
        header = ["code", "f-3dB (MHz)", "notch (MHz)", "atten. 4x (dB)", "HD3 200 mVpp (dBc)", "noise (uVrms)"]
        if corner == "tt":
            header += ["transistors f-3dB (MHz)", "f-3dB error (%)", "transistors notch (MHz)",
                       "transistors atten. 4x (dB)"]
        sections.append(f"### {corner}\n\n" + runs.table(header, rows))

    # WAKE-UP
    rows, misses = [], []
    for corner in runs.CORNERS:
        for code in (15, 1):
            from_en, park = checks[corner][code]
            transistor = from_en - park
            model = wakes[corner][code] * 1e6
            error = abs(model - transistor) / transistor * 100
            verdict = "met" if error <= WAKE_TOLERANCE_PCT else "missed"
            if verdict == "missed":
                misses.append(f"{corner} code {code}")
            rows.append([corner, code, "wake" if code == 15 else "startup", f"{from_en:.3f}", f"{park:.3f}",
                         f"{transistor:.3f}", f"{model:.3f}", f"{error:.1f}", verdict])
    wake_table = runs.table(["corner", "code", "transistor bench", "diff_settle_us from EN",
                             "park release after EN (us)", "transistors from release (us)",
                             "model from release (us)", "error (%)", f"within {WAKE_TOLERANCE_PCT}%"], rows)

    body = f"""The model was fitted at each corner by the model bench and run at every code. The
transistors' ac at every code is the whole analog level at tt with the extracted core. Made by
`{COMMAND}` (python3 benches/code_sweep.py).

{chr(10).join(section + chr(10) for section in sections)}"""
    runs.write_section("Code sweep", body)

    # MODEL BENCH FIGURES
    names = ["f3db_model_mhz", "f3db_transistor_mhz", "f3db_error_pct", "notch_model_mhz", "notch_transistor_mhz",
             "notch_error_pct", "atten_4x_model_db", "atten_4x_transistor_db", "f3db_code1_model_mhz",
             "f3db_ratio_model", "output_cm_model_v", "output_cm_transistor_v", "hd3_model_dbc",
             "core_hd3_200mvpp_dbc", "irn_model_uv", "card_drift_pct"]
    rows = [[name] + [f"{fits[corner][name]:.4g}" for corner in runs.CORNERS] for name in names]
    bench_body = f"""The model bench (`signoff sim {runs.CONFIG} model --corner CORNER`) printed these figures in
the same make run. The transistor figures are the whole analog level with the extracted core.
card_drift_pct is the largest relative difference of the committed typical card from the fresh fit at
that corner, with capacitances taken against at least 10 fF. At tt it shows whether the card is
current. At ss_cold and ff_hot it shows how far the typical card is from that corner, and the bench
log names the parameter (usually the EKV specific current of M1, which trades with its threshold).

{runs.table(["figure"] + list(runs.CORNERS), rows)}
"""
    runs.write_section("Model bench", bench_body)

    wake_body = f"""We compare the differential settling to 1% after the park switches open. The transistors'
figure is the wake bench (code 15) or the startup bench (code 1), whose diff_settle_us counts from EN,
less the park release that the same deck measures from EN. The model is released from park at
{runs.WAKE_RELEASE * 1e6:.1f} us with BIAS_ON already high, as the sequencer's BIAS state leaves it, and
+100 mV differential at its input. Made by `{COMMAND}`.

{wake_table}

{"Every case is within " + str(WAKE_TOLERANCE_PCT) + "%." if not misses else "Missed: " + ", ".join(misses) + "."}
"""
    runs.write_section("Wake-up settling", wake_body)
    print("code sweep written to doc/model.md")
    if misses:
        raise MeasureError(f"wake-up settling outside {WAKE_TOLERANCE_PCT}%: {', '.join(misses)}")


if __name__ == "__main__":
    run(main)
