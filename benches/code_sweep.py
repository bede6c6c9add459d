import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError  # noqa: E402
from measure import model_fit, spice  # noqa: E402
from measure.cli import run  # noqa: E402
from measure.hd3 import hd3  # noqa: E402
from measure.noise import integrate  # noqa: E402
from measure.raw import read_plot  # noqa: E402

import model as bench  # noqa: E402
import model_runs as runs  # noqa: E402

CODES = tuple(range(1, 16))
COMMAND = "make code-sweep"
WAKE_TOLERANCE_PCT = 10
TEMPERATURES = (-40.0, 0.0, 27.0, 60.0, 85.0)
TYPICAL_CARD = bench.card_path("tt")
# Each copy of the analog level takes about 600 MB in ngspice with the kit's continuous models, so
# the transistors' code sweep runs a few codes at a time.
CODES_PER_RUN = 3
RANGES = {0: ("5 MHz range", "MHz", 1e6), 1: ("low range", "kHz", 1e3)}

TRANSISTOR_AC = """slateladder transistor ac at codes {first} to {last}, range {low}
{includes}
{supplies}
vinp in_p cm dc 0 ac 0.5
vinn in_n cm dc 0 ac 0.5 180
{copies}
.control
set num_threads=1
ac dec 500 {sweep}
write {name}.raw {outputs}
.endc
.end
"""

TEMPERATURE_AC = """slateladder transistor ac at codes 15 and 1 in both ranges
{includes}
{supplies}
vinp in_p cm dc 0 ac 0.5
vinn in_n cm dc 0 ac 0.5 180
{copies}
.control
set num_threads=1
ac dec 200 100 100meg
write transistor_temperature.raw {outputs}
.endc
.end
"""

TRANSISTOR_COPY = """iref{tag} vdd iref{tag} 5u
rsp{tag} in_p inp{tag} 1k
rsn{tag} in_n inn{tag} 1k
xctl{tag} park{tag} bias{tag} rq{tag} c3_{tag} c2_{tag} c1_{tag} c0_{tag} vddl 0 static_controls code={code} \
range={low}
xdut{tag} inp{tag} inn{tag} outp{tag} outn{tag} iref{tag} park{tag} bias{tag} c0_{tag} c1_{tag} c2_{tag} c3_{tag} \
rq{tag} vdd vddl 0 slateladder_analog
clp{tag} outp{tag} 0 1p
cln{tag} outn{tag} 0 1p"""


def commit():
    """The commit that the run starts from, marked when tracked files other than doc/model.md differ from it."""
    def git(*words):
        done = subprocess.run(["git", *words], cwd=runs.ROOT, capture_output=True, text=True)
        if done.returncode != 0:
            raise MeasureError(f"git {' '.join(words)} failed: {done.stderr.strip()}")
        return done.stdout.strip()

    changed = [line for line in git("status", "--porcelain", "--untracked-files=no").splitlines()
               if not line.endswith("doc/model.md")]
    return git("rev-parse", "--short=7", "HEAD") + (" with local changes" if changed else "")


def invocation():
    flags = " ".join(f"{name}={value}" for name, value in (("MODEL_SIM_FLAGS", " ".join(runs.SIM_FLAGS)),) if value)
    return " ".join(part for part in (flags, "python3 benches/code_sweep.py", *sys.argv[1:]) if part)


def made_by(revision):
    return f"Made by `{COMMAND}` ({invocation()}) on commit {revision}"


def temperature_sweep(folder):
    """f-3dB at codes 15 and 1 in both ranges, the typical card against the transistors, per temperature."""
    if not TYPICAL_CARD.is_file():
        raise MeasureError(f"{TYPICAL_CARD} does not exist: run {bench.CARD_COMMAND}")
    results = {}
    cases = [(low, code) for low in (0, 1) for code in (15, 1)]
    for temperature in TEMPERATURES:
        header = model_fit.header_at(folder, folder / "header.spice", temperature)
        model = {low: bench.model_ac(folder, header, TYPICAL_CARD, "slateladder_tt", (15, 1), with_noise=False,
                                     low=low) for low in (0, 1)}
        os.environ["SIGNOFF_HEADER"] = str(header)
        os.environ["SIGNOFF_NETLIST"] = str(folder / "cells.spice")
        copies = "\n".join(TRANSISTOR_COPY.format(tag=f"{low}_{code}", code=code, low=low) for low, code in cases)
        outputs = " ".join(f"v(outp{low}_{code}) v(outn{low}_{code})" for low, code in cases)
        spice.run(TEMPERATURE_AC.format(includes=spice.macro_includes(), supplies=bench.SUPPLIES, copies=copies,
                                        outputs=outputs), folder, "transistor_temperature")
        for low, code in cases:
            frequency, gain_db = bench.response(folder / "transistor_temperature.raw", f"outp{low}_{code}",
                                                f"outn{low}_{code}")
            results[temperature, low, code] = (model[low][code]["f3db"], model_fit.cutoff_frequency(frequency, gain_db))
        print(f"{temperature:g} C done", flush=True)
    return results


def temperature_section(results, run_folder, revision):
    rows = []
    for low, unit, scale in ((0, "MHz", 1e6), (1, "kHz", 1e3)):
        for temperature in TEMPERATURES:
            row = ["5 MHz" if low == 0 else "low", f"{temperature:g}"]
            for code in (15, 1):
                model, transistor = results[temperature, low, code]
                row += [f"{model / scale:.4g}", f"{transistor / scale:.4g}", f"{(model / transistor - 1) * 100:+.2f}"]
            ratio = results[temperature, low, 15][0] / results[temperature, low, 1][0]
            rows.append(row + [f"{ratio:.2f}"])
    worst = max(abs(model / transistor - 1) * 100 for model, transistor in results.values())
    header = ["range", "T (C)", "card code 15", "transistors code 15", "error (%)", "card code 1",
              "transistors code 1", "error (%)", "card ratio 15/1"]
    return f"""The typical card (model/slateladder_tt.card, fitted at 27 C) was run at each temperature on the
tt process, and the whole analog level on transistors beside it, both with the tt corner's supplies
and R and C. Frequencies are f-3dB in MHz for the 5 MHz range and in kHz for the low range. The
largest error is {worst:.2f}%. {made_by(revision)}, with the model run in
{run_folder.relative_to(runs.ROOT)}.

{runs.table(header, rows)}
"""


def model_codes(folder, corner, low):
    """f-3dB, notch, 4x attenuation, HD3 and noise of the model at every code of one range."""
    card = f"slateladder_{corner}"
    card_file = folder / "fit.card"
    header = folder / "header.spice"
    results = bench.model_ac(folder, header, card_file, card, CODES, with_noise=False, low=low)
    for code in CODES:
        # noise and distortion run one code at a time, at that code's own f-3dB
        results[code]["irn"] = model_noise(folder, header, card_file, card, code, results[code]["f3db"], low)
        results[code]["hd3"] = model_hd3(folder, header, card_file, card, code, results[code]["f3db"], low)
    return results


def model_noise(folder, header, card_file, card, code, f3db, low):
    """Input-referred noise of the model at one code, from 1 kHz to its f-3dB."""
    deck = bench.MODEL_AC.format(header=header, card_file=card_file, supplies=bench.SUPPLIES,
                                 copies=bench.model_copy(15, code, card, low), prints="",
                                 outputs="v(outp15) v(outn15)", sweep=bench.SWEEPS[low],
                                 noise_sweep=bench.NOISE_SWEEPS[low])
    spice.run(deck, folder, "model_noise_code")
    plot = read_plot(folder / "model_noise.raw", "noise spectral")
    density = np.real(plot.vector("inoise_spectrum")) ** 2
    return math.sqrt(integrate(np.real(plot.axis()), density, 1e3, f3db))


def model_hd3(folder, header, card_file, card, code, f3db, low):
    """HD3 of the model at 200 mVpp and f-3dB/10, as the model bench runs it, at one code of one range."""
    tone = f3db / 10
    period = 1 / tone
    amplitude = bench.HD3_AMPLITUDE
    deck = bench.MODEL_TONE.format(header=header, card_file=card_file, supplies=bench.SUPPLIES, half=amplitude / 4,
                                   minus=-amplitude / 4, tone=tone, copy=bench.model_copy(15, code, card, low),
                                   step=period / bench.HD3_STEPS,
                                   stop=(bench.HD3_SETTLE + bench.HD3_PERIODS + 0.25) * period)
    spice.run(deck, folder, "model_tone")
    plot = read_plot(folder / "model_tone.raw", "transient")
    return hd3(plot.axis(), plot.difference("outp15", "outn15"), tone, bench.HD3_SETTLE * period,
               bench.HD3_PERIODS).hd3_dbc


def transistor_codes(folder, low):
    """f-3dB, notch and 4x attenuation of the whole analog level at every code of one range."""
    runs.use_corner(folder)
    results = {}
    for first in CODES[::CODES_PER_RUN]:
        codes = [code for code in CODES if first <= code < first + CODES_PER_RUN]
        name = f"transistor_codes{low}_{first}"
        deck = TRANSISTOR_AC.format(first=codes[0], last=codes[-1], low=low, includes=spice.macro_includes(),
                                    supplies=bench.SUPPLIES, sweep=bench.SWEEPS[low], name=name,
                                    copies="\n".join(TRANSISTOR_COPY.format(tag=code, code=code, low=low) for code in codes),
                                    outputs=" ".join(f"v(outp{code}) v(outn{code})" for code in codes))
        spice.run(deck, folder, name)
        for code in codes:
            frequency, gain_db = bench.response(folder / f"{name}.raw", f"outp{code}", f"outn{code}")
            results[code] = dict(zip(("f3db", "notch", "atten"), bench.filter_figures(frequency, gain_db)))
    return results


def transistor_wake(bench_name, corner):
    """The wake or startup bench at one corner in the 5 MHz range, rerun with the park release measured.

    Returns its diff_settle_us from EN, and the park release after EN in us. signoff sim runs every row
    of a bench, the low range's among them, and the 5 MHz range's run is the one named by the corner
    alone. Holding the run to range 0 with --at put the low range's power row on the 5 MHz range,
    where it misses its limit, so signoff sim exited non-zero.
    """
    out = runs.ROOT / f"build/model/signoff/{bench_name}_{corner}"
    if out.exists():
        shutil.rmtree(out)
    done = subprocess.run(["signoff", "sim", runs.CONFIG, bench_name, "--corner", corner,
                           "--out", str(out), *runs.SIM_FLAGS], cwd=runs.ROOT, capture_output=True, text=True)
    found = [folder for folder in (out / f"spec/{bench_name}").glob(corner) if folder.is_dir()]
    if done.returncode != 0 or len(found) != 1:
        raise MeasureError(f"signoff sim {bench_name} at {corner} failed or left no 5 MHz range run: "
                           f"{done.stdout[-800:]}{done.stderr[-800:]}")
    folder = runs.ROOT / f"build/model/runs/{bench_name}/{corner}"
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(found[0], folder)
    figures = {match.group(1).lower(): float(match.group(2))
               for match in spice.PRINTED.finditer((folder / "run.log").read_text())}
    if "diff_settle_us" not in figures:
        raise MeasureError(f"the {bench_name} bench printed no diff_settle_us at {corner}")

    return runs.park_release(bench_name, corner, folder, figures)


def code_tables(models, transistors):
    """One table for each corner and range, the transistors beside the model at tt."""
    sections = []
    for corner in runs.CORNERS:
        for low, (title, unit, scale) in RANGES.items():
            rows = []
            for code in CODES:
                model = models[corner, low][code]
                row = [code, f"{model['f3db'] / scale:.4g}", f"{model['notch'] / scale:.4g}", f"{model['atten']:.1f}",
                       f"{model['hd3']:.1f}", f"{model['irn'] * 1e6:.1f}"]
                if corner == "tt":
                    transistor = transistors[low][code]
                    row += [f"{transistor['f3db'] / scale:.4g}",
                            f"{(model['f3db'] / transistor['f3db'] - 1) * 100:+.2f}",
                            f"{transistor['notch'] / scale:.4g}", f"{transistor['atten']:.1f}"]
                rows.append(row)
            header = ["code", f"f-3dB ({unit})", f"notch ({unit})", "atten. 4x (dB)", "HD3 200 mVpp (dBc)",
                      "noise (uVrms)"]
            if corner == "tt":
                header += [f"transistors f-3dB ({unit})", "f-3dB error (%)", f"transistors notch ({unit})",
                           "transistors atten. 4x (dB)"]
            sections.append(f"### {corner}, {title}\n\n" + runs.table(header, rows))
    return sections


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/code_sweep.py")
    parser.add_argument("--temperature-only", action="store_true",
                        help="run only the typical card over temperature against the transistors")
    args = parser.parse_args(argv)
    revision = commit()
    if args.temperature_only:
        folder, _ = runs.fitted_corner("tt")
        runs.write_section("Temperature sweep", temperature_section(temperature_sweep(folder), folder, revision))
        print("temperature sweep written to doc/model.md")
        return

    fits, models, wakes, checks = {}, {}, {}, {}
    for corner in runs.CORNERS:
        folder, figures = runs.fitted_corner(corner)
        fits[corner] = figures
        for low in RANGES:
            models[corner, low] = model_codes(folder, corner, low)
        wakes[corner] = runs.model_wake(folder, corner)
        checks[corner] = {15: transistor_wake("wake", corner), 1: transistor_wake("startup", corner)}
        print(f"{corner}: model and wake-up done", flush=True)
    typical = runs.ROOT / "build/model/runs/model/tt"
    transistors = {low: transistor_codes(typical, low) for low in RANGES}
    temperatures = temperature_sweep(typical)

    # CODE SWEEP TABLES
    body = f"""The model was fitted at each corner by the model bench and run at every code in both ranges.
The transistors' ac at every code is the whole analog level at tt with the drawn cells extracted, and
its error is the model's f-3dB against it. HD3 is at 200 mVpp differential and f-3dB/10, and the noise
is input-referred from 1 kHz to f-3dB. {made_by(revision)}.

{chr(10).join(section + chr(10) for section in code_tables(models, transistors))}"""
    runs.write_section("Code sweep", body)

    # MODEL BENCH FIGURES
    names = ["f3db_model_mhz", "f3db_transistor_mhz", "f3db_error_pct", "notch_error_pct", "atten_4x_model_db",
             "atten_4x_transistor_db", "f3db_ratio_model", "output_cm_model_v", "output_cm_transistor_v",
             "f3db_low_model_khz", "f3db_low_transistor_khz", "f3db_low_error_pct", "notch_low_error_pct",
             "atten_4x_low_model_db", "atten_4x_low_transistor_db", "f3db_ratio_low_model", "output_cm_low_model_v",
             "output_cm_low_transistor_v", "hd3_model_dbc", "irn_model_uv", "irn_transistor_uv", "noise_error_pct",
             "irn_low_model_uv", "card_f3db_mhz", "card_error_pct", "card_f3db_low_khz", "card_error_low_pct",
             "card_drift_pct", "startup_low_ready_us", "startup_low_settle_us", "startup_low_error_pct"]
    missing = sorted({name for name in names for corner in runs.CORNERS if name not in fits[corner]})
    if missing:
        raise MeasureError(f"the model bench printed no {', '.join(missing)}")
    rows = [[name] + [f"{fits[corner][name]:.4g}" for corner in runs.CORNERS] for name in names]
    bench_body = f"""The model bench (`signoff sim {runs.CONFIG} model --corner CORNER`{" " + " ".join(runs.SIM_FLAGS)
    if runs.SIM_FLAGS else ""}) printed these figures in the same run of `{COMMAND}`, on commit {revision}. The
transistor figures are the whole analog level with the drawn cells extracted. The card figures are the
committed card of the corner's process, and card_drift_pct is its largest relative difference from the
fresh fit, with capacitances taken against at least 10 fF.

{runs.table(["figure"] + list(runs.CORNERS), rows)}
"""
    runs.write_section("Model bench", bench_body)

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

    # WAKE-UP
    wake_body = f"""We compare the differential settling to 1% after the park switches open, in the 5 MHz range.
The transistors' figure is the wake bench (code 15) or the startup bench (code 1), whose
diff_settle_us counts from EN, less the park release that the same deck measures from EN. The model
is released from park at {runs.WAKE_RELEASE * 1e6:.1f} us with BIAS_ON already high, as the sequencer's BIAS
state leaves it, and +100 mV differential at its input. The low range is compared at code 1 by the
model bench's startup_low_error_pct alone, because its transistor runs are too long for this sweep.
{made_by(revision)}.

{wake_table}

{"Every case is within " + str(WAKE_TOLERANCE_PCT) + "%." if not misses else "Missed: " + ", ".join(misses) + "."}
"""
    runs.write_section("Wake-up settling", wake_body)
    runs.write_section("Temperature sweep", temperature_section(temperatures, typical, revision))
    print("code sweep written to doc/model.md")
    if misses:
        raise MeasureError(f"wake-up settling outside {WAKE_TOLERANCE_PCT}%: {', '.join(misses)}")


if __name__ == "__main__":
    run(main)
