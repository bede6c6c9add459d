import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError  # noqa: E402
from measure import spice  # noqa: E402
from measure.cli import run  # noqa: E402
from measure.raw import read_plot  # noqa: E402
from measure.waveform import resample  # noqa: E402

import model as bench  # noqa: E402
import model_runs as runs  # noqa: E402

COMMAND = "make spectra"
POINTS = 65536
CYCLES = 131  # prime, so no harmonic of the tone falls on another's bin
SETTLE = 10e-6
AMPLITUDES = (0.05, 0.1, 0.2, 0.4, 0.8, 1.6)  # differential peak to peak
NOISE_STEP = 4  # trrandom holds each sample for this many output samples
SEED = 1  # the header's .option seed is 1 as well

TONES = """slateladder model long spectrum
.include {header}
.include {card_file}
.options reltol=1e-6
{supplies}
{sources}
{copies}
.control
set num_threads=1
set rndseed={seed}
save {saves}
tran {step:.8g} {stop:.8g} 0 {step:.8g}
write spectrum.raw {saves}
.endc
.end
"""

NOISY_INPUT = """vnp{tag} in_p in_p{tag} trrandom(2 {hold:.6g} 0 {sigma:.6g} 0)
vnn{tag} in_n in_n{tag} trrandom(2 {hold:.6g} 0 {sigma:.6g} 0)"""


def copy(tag, card, noisy):
    text = bench.model_copy(tag, 15, card)
    if noisy:
        text = text.replace(f"rsp{tag} in_p ", f"rsp{tag} in_p{tag} ").replace(f"rsn{tag} in_n ", f"rsn{tag} in_n{tag} ")
    return text


def spectrum(folder, header, card_file, card, tones, sample_rate, density):
    """Coherent spectra of a clean and a noisy model copy, as complex peak amplitudes per bin."""
    sources = []
    for k, (frequency, amplitude) in enumerate(tones):
        sources.append(f"vsp{k} {'cm' if k == 0 else f'sp{k - 1}'} {f'sp{k}'} sin(0 {-amplitude / 4:.6g} "
                       f"{frequency:.10g})")
        sources.append(f"vsn{k} {'cm' if k == 0 else f'sn{k - 1}'} {f'sn{k}'} sin(0 {amplitude / 4:.6g} "
                       f"{frequency:.10g})")
    last = len(tones) - 1
    sources.append(f"vtop_p sp{last} in_p 0\nvtop_n sn{last} in_n 0")
    hold = NOISE_STEP / sample_rate
    # a held random sequence has a one-sided density of 2 sigma^2 hold; each side carries half
    sigma = math.sqrt(density / 2 / (2 * hold))
    copies = [copy(15, card, False), NOISY_INPUT.format(tag=1, hold=hold, sigma=sigma), copy(1, card, True)]
    saves = "v(outp15) v(outn15) v(outp1) v(outn1)"
    record = POINTS / sample_rate
    step = 1 / sample_rate
    deck = TONES.format(header=header, card_file=card_file, seed=SEED, supplies=bench.SUPPLIES,
                        sources="\n".join(sources), copies="\n".join(copies), saves=saves, step=step,
                        stop=SETTLE + record + 2 * step)
    spice.run(deck, folder, "spectrum")
    plot = read_plot(folder / "spectrum.raw", "transient")
    fastest = sample_rate / 16
    found = []
    for tag in (15, 1):
        _, samples = resample(plot.axis(), plot.difference(f"outp{tag}", f"outn{tag}"), SETTLE, SETTLE + record,
                              POINTS, fastest)
        found.append(np.fft.rfft(samples) * 2 / POINTS)
    return found


def band_power(bins, low, high, skip):
    power = np.abs(bins[low:high + 1]) ** 2 / 2
    for k in skip:
        if low <= k <= high:
            power[k - low] = 0
    return float(np.sum(power))


def main(argv=None):
    folder, figures = runs.fitted_corner("tt")
    header, card_file, card = folder / "header.spice", folder / "fit.card", "slateladder_tt"
    f3db = figures["f3db_model_mhz"] * 1e6
    irn = figures["irn_model_uv"] * 1e-6
    # white density that gives the model's own in-band noise, 1 kHz to f-3dB
    density = irn ** 2 / (f3db - 1e3)
    tone = f3db / 10
    sample_rate = POINTS * tone / CYCLES
    resolution = sample_rate / POINTS
    top = int(f3db / resolution)

    # ONE TONE AGAINST AMPLITUDE
    rows = []
    for amplitude in AMPLITUDES:
        clean, noisy = spectrum(folder, header, card_file, card, [(tone, amplitude)], sample_rate, density)
        fundamental = abs(clean[CYCLES])
        hd3 = 20 * math.log10(abs(clean[3 * CYCLES]) / fundamental)
        hd5 = 20 * math.log10(abs(clean[5 * CYCLES]) / fundamental)
        signal = abs(noisy[CYCLES]) ** 2 / 2
        sndr = 10 * math.log10(signal / band_power(noisy, 1, top, [CYCLES]))
        rows.append([f"{amplitude * 1e3:.0f}", f"{fundamental * 2e3:.1f}", f"{hd3:.1f}", f"{hd5:.1f}", f"{sndr:.1f}"])
        print(f"{amplitude * 1e3:.0f} mVpp: HD3 {hd3:.1f} dBc, HD5 {hd5:.1f} dBc, SNDR {sndr:.1f} dB", flush=True)

    # The datasheet's distortion curve is drawn from this table.
    table = spice.ROOT / "build/model/spectra.csv"
    table.parent.mkdir(parents=True, exist_ok=True)
    table.write_text("amplitude_mvpp,output_mvpp,hd3_dbc,hd5_dbc,sndr_db\n"
                     + "".join(",".join(row) + "\n" for row in rows))

    # TWO TONES IN BAND, EACH HALF THE 200 MVPP POINT
    first = round(f3db / 5 / resolution)
    second = first + round(f3db / 50 / resolution)
    clean, _ = spectrum(folder, header, card_file, card,
                        [(first * resolution, 0.1), (second * resolution, 0.1)], sample_rate, density)
    carrier = min(abs(clean[first]), abs(clean[second]))
    im3 = 20 * math.log10(max(abs(clean[2 * first - second]), abs(clean[2 * second - first])) / carrier)

    # TRANSISTOR CHECK POINT
    _, transistor = runs.signoff_sim("hd3", "tt")
    if "hd3_dbc" not in transistor:
        raise MeasureError("the hd3 bench printed no hd3_dbc")
    model_hd3 = float(rows[AMPLITUDES.index(0.2)][2])

    body = f"""The model is fitted at tt and driven at code 15 with one tone at f-3dB/10 ({tone / 1e3:.1f} kHz,
{CYCLES} cycles in {POINTS} points at {sample_rate / 1e6:.2f} MHz, coherent, no window). Each run holds
a clean copy for the harmonics and a copy with seeded trrandom sources (seed {SEED}) at its inputs for
SNDR. Their white density, {math.sqrt(density) * 1e9:.1f} nV/sqrt(Hz) differential, gives the
{irn * 1e6:.1f} uVrms that the model's .noise integrates from 1 kHz to f-3dB, so the flicker shape is
left out. SNDR counts every bin from {resolution / 1e3:.2f} kHz to f-3dB ({f3db / 1e6:.3f} MHz). Made by
`{COMMAND}` (python3 benches/spectra.py).

{runs.table(["input (mVpp diff.)", "output (mVpp diff.)", "HD3 (dBc)", "HD5 (dBc)", "SNDR (dB)"], rows)}

- HD5 readings under about -140 dBc no longer fall with amplitude and are the numerical floor of the
  transient (reltol 1e-6).
- Above 400 mVpp the harmonics extrapolate the cubic fitted at 200 and 400 mVpp, together with the
  model's own branch limiting. They have no transistor counterpart.
- Two tones of 100 mVpp each at {first * resolution / 1e6:.4f} and {second * resolution / 1e6:.4f} MHz give
  IM3 of {im3:.1f} dBc, the larger product against the smaller tone. At twice the frequency of the
  single tone the capacitor currents, and so the followers' VGS swing, are twice as large, and the
  branch limiting adds to the fitted cubic. This figure is not compared with transistors.
- Check point: the hd3 bench reads {transistor['hd3_dbc']:.1f} dBc on the transistors at 200 mVpp, and the
  model reads {model_hd3:.1f} dBc ({model_hd3 - transistor['hd3_dbc']:+.1f} dB).
"""
    runs.write_section("Long spectra", body)
    print(f"IM3 {im3:.1f} dBc; hd3 bench {transistor['hd3_dbc']:.1f} dBc; written to doc/model.md")


if __name__ == "__main__":
    run(main)
