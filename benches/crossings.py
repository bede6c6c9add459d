import argparse
import re
import subprocess
import sys
from pathlib import Path

CONFIG = "benches/crossings.toml"
CORNERS = ["ss_hot_high_c", "ff_cold_low_c", "ff_hot_low_vdd", "tt_high_c", "tt_low_c"]
BENCHES = ["ac", "level_shifter", "park_switches", "tail_mirror"]
# The ac bench runs in both ranges, RANGE low (0) and high (1). The other benches take no range.
RANGES = {"ac": [0, 1]}
OUTPUT = Path("doc/crossings.md")
SUMMARY = re.compile(r"^(\w+) (\w+)(?: [\w.]+=[\w.+-]+)*(?: mismatch)?: (.*)$")
SECTION = re.compile(r"^## (\w+)$", re.MULTILINE)

HEADER = """# Corner crossings

This file is written by `make crossings` (benches/crossings.py), which runs each block's shortest
bench once with `signoff sim benches/crossings.toml BENCH --corner CORNER`, the ac bench once in each
range (`--at range=0` and `--at range=1`), with ladder_core,
tail_mirror, park_switches and level_shifter extracted from their layouts. The crossings are not CI corners, so
the figures are recorded here and judged by hand against the specification. A bench that failed to
run is listed with its message. `python3 benches/crossings.py --bench NAME` reruns one bench and
keeps the other sections as they were recorded.

| Corner | Process | VDD | VDDL | Temperature | R and C |
|---|---|---|---|---|---|
| ss_hot_high_c | ss | 3.135 V | 1.71 V | 85 C | high |
| ff_cold_low_c | ff | 3.465 V | 1.89 V | -40 C | low |
| ff_hot_low_vdd | ff | 3.135 V | 1.71 V | 85 C | low |
| tt_high_c | tt | 3.3 V | 1.8 V | 27 C | high |
| tt_low_c | tt | 3.3 V | 1.8 V | 27 C | low |
"""


def run(bench, corner, selected=None):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0"]
    if selected is not None:
        command += ["--at", f"range={selected}"]
    done = subprocess.run(command, capture_output=True, text=True)
    for line in done.stdout.splitlines():
        match = SUMMARY.match(line)
        if match and match.group(1) == bench and match.group(2) == corner:
            return match.group(3)
    return f"no figures (exit {done.returncode}): {done.stdout.strip().splitlines()[-1:] or done.stderr[-200:]}"


def recorded_sections(text):
    """The bench sections of an earlier record, by bench name, each with its table."""
    starts = list(SECTION.finditer(text))
    ends = [match.start() for match in starts[1:]] + [len(text)]
    return {match.group(1): "\n" + text[match.start():end].strip() for match, end in zip(starts, ends)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run each block's shortest bench at the corner crossings.")
    parser.add_argument("--bench", action="append", choices=BENCHES,
                        help="run only this bench (repeatable); the record keeps the other benches' sections")
    args = parser.parse_args(argv)
    recorded = recorded_sections(OUTPUT.read_text()) if args.bench and OUTPUT.is_file() else {}

    sections = [HEADER]
    failed = 0
    for bench in BENCHES:
        if args.bench and bench not in args.bench:
            if bench in recorded:
                sections.append(recorded[bench])
            continue
        sections.append(f"\n## {bench}\n\n| Corner | Figures |\n|---|---|")
        for corner in CORNERS:
            for selected in RANGES.get(bench, [None]):
                label = corner if selected is None else f"{corner}, range {selected}"
                figures = run(bench, corner, selected)
                failed += figures.startswith("no figures") or "ngspice" in figures
                sections.append(f"| {label} | {figures} |")
                print(f"{bench} {label}: {figures}", flush=True)
    OUTPUT.write_text("\n".join(sections) + "\n")
    print(f"wrote {OUTPUT}; {failed} runs gave no figures")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
