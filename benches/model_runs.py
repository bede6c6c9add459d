import os
import re
import shutil
import subprocess
from pathlib import Path

from measure import MeasureError
from measure import spice
from measure.model_fit import read_card, settling_time
from measure.raw import read_plot

import model as bench

ROOT = spice.ROOT
CONFIG = "signoff/slateladder.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
VDD_LOGIC = {"tt": 1.8, "ss_cold": 1.71, "ff_hot": 1.89}
DOC = ROOT / "doc/model.md"
# Extra options of every signoff sim here, such as --schematic while a drawn cell lags its netlist
SIM_FLAGS = os.environ.get("MODEL_SIM_FLAGS", "").split()

WAKE = """slateladder model wake-up from park release
.include {header}
.include {card_file}
{supplies}
vsp in_p cm 50m
vsn in_n cm -50m
{copies}
.control
set num_threads=1
save {saves}
tran 1n {stop:.6g} 0 2n
write model_wake.raw {saves}
.endc
.end
"""

WAKE_COPY = """rsp{tag} in_p inp{tag} 1k
rsn{tag} in_n inn{tag} 1k
vpark{tag} park{tag} 0 pwl(0 {{vdd_logic}} {release:.6g} {{vdd_logic}} {edge:.6g} 0)
vbias{tag} bias{tag} 0 {{vdd_logic}}
vrange{tag} range{tag} 0 0
{codes}
nmodel{tag} inp{tag} inn{tag} outp{tag} outn{tag} park{tag} bias{tag} range{tag} q3_{tag} q2_{tag} q1_{tag} q0_{tag} vdd 0 \
{card}
clp{tag} outp{tag} 0 1p
cln{tag} outn{tag} 0 1p"""

WAKE_RELEASE = 0.2e-6
WAKE_STOP = {15: 4e-6, 1: 14e-6}


def signoff_sim(bench_name, corner):
    """Run one bench at one corner under signoff and return its folder, kept apart, and its figures."""
    out = ROOT / f"build/model/signoff/{bench_name}_{corner}"
    done = subprocess.run(["signoff", "sim", CONFIG, bench_name, "--corner", corner, "--out", str(out), *SIM_FLAGS],
                          cwd=ROOT, capture_output=True, text=True)
    source = out / f"spec/{bench_name}/{corner}"
    if done.returncode != 0 or not source.is_dir():
        raise MeasureError(f"signoff sim {bench_name} at {corner} failed: {done.stdout[-800:]}{done.stderr[-800:]}")
    kept = ROOT / f"build/model/runs/{bench_name}/{corner}"
    if kept.exists():
        shutil.rmtree(kept)
    shutil.copytree(source, kept)
    log = next((kept / name for name in ("command.log", "run.log") if (kept / name).is_file()), None)
    if log is None:
        raise MeasureError(f"no log in {kept}")
    figures = {match.group(1).lower(): float(match.group(2)) for match in spice.PRINTED.finditer(log.read_text())}
    return kept, figures


def fitted_corner(corner):
    """The model bench's run at one corner: its folder with header, netlist and fresh card, and figures."""
    folder, figures = signoff_sim("model", corner)
    for name in ("header.spice", "cells.spice", "fit.card"):
        if not (folder / name).is_file():
            raise MeasureError(f"the model run at {corner} left no {name}")
    read_card((folder / "fit.card").read_text())
    bench.prepare(folder)
    return folder, figures


def use_corner(folder):
    """Point the macro includes at a kept run's header and netlist."""
    os.environ["SIGNOFF_HEADER"] = str(folder / "header.spice")
    os.environ["SIGNOFF_NETLIST"] = str(folder / "cells.spice")


def model_wake(folder, corner, codes=(15, 1)):
    """Model settling of OUTP-OUTN to 1% after park release, in seconds, per code."""
    card = f"slateladder_{corner}"
    copies = "\n".join(WAKE_COPY.format(tag=code, release=WAKE_RELEASE, edge=WAKE_RELEASE + 1e-9,
                                        codes=bench.code_sources(code, code), card=card) for code in codes)
    saves = " ".join(f"v(outp{code}) v(outn{code})" for code in codes)
    deck = WAKE.format(header=folder / "header.spice", card_file=folder / "fit.card", supplies=bench.SUPPLIES,
                       copies=copies, saves=saves, stop=max(WAKE_STOP[code] for code in codes))
    spice.run(deck, folder, "model_wake")
    plot = read_plot(folder / "model_wake.raw", "transient")
    return {code: settling_time(plot.axis(), plot.difference(f"outp{code}", f"outn{code}"), WAKE_RELEASE)
            for code in codes}


def transistor_wake(bench_name, corner):
    """The wake or startup bench at one corner, rerun with the park release measured as well.

    Returns its diff_settle_us from EN, and the park release after EN in us.
    """
    folder, figures = signoff_sim(bench_name, corner)
    if "diff_settle_us" not in figures:
        raise MeasureError(f"the {bench_name} bench printed no diff_settle_us at {corner}")
    return park_release(bench_name, corner, folder, figures)


def park_release(bench_name, corner, folder, figures):
    """Rerun a wake or startup run in folder with the park release measured, after EN in us."""
    deck = (folder / "run.sp").read_text()
    saves = re.compile(r"^save v\(outp\) v\(outn\)", re.MULTILINE)
    if not saves.search(deck) or deck.count(".endc") != 1:
        raise MeasureError(f"the {bench_name} deck has no save line for the outputs, or not one .endc")
    # PARK is a net of the channel, or of the macro once the sequencer sits inside it
    top = ROOT / "build/xschem/slateladder.spice"
    inside = any(re.search(r"^x_seq ", text, re.MULTILINE) for text in (deck, top.read_text() if top.is_file() else ""))
    park = "xch.xdut.park" if inside else "xch.park"
    deck = saves.sub(f"save v(outp) v(outn) v({park})", deck, count=1)
    deck = deck.replace(".endc", f"meas tran park_time when v({park})={VDD_LOGIC[corner] / 2} fall=last\n"
                                 "let park_us = (park_time - en_time) * 1e6\nprint park_us\n.endc")
    (folder / ".spiceinit").write_text(bench.SPICEINIT.format(osdi=bench.OSDI))
    values = spice.run(deck, folder, "park")
    return figures["diff_settle_us"], spice.printed(values, "park_us")


def write_section(title, body):
    """Replace one second-level section of doc/model.md, or add it at the end."""
    text = DOC.read_text() if DOC.is_file() else "# Verilog-A model\n"
    heading = f"## {title}\n"
    section = heading + "\n" + body.strip() + "\n"
    if heading in text:
        start = text.index(heading)
        following = text.find("\n## ", start + len(heading))
        end = len(text) if following < 0 else following + 1
        text = text[:start] + section + ("\n" + text[end:] if following >= 0 else "")
    else:
        text = text.rstrip() + "\n\n" + section
    DOC.write_text(text)


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)
