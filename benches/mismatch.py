import csv
import os
import re
import subprocess
import sys
from pathlib import Path

CONFIG = "signoff/slateladder.toml"
BENCHES = ["psrr", "step"]
# psrr runs in both ranges: low_psrr is its row in the low range.
ROWS = ["psrr", "stability", "low_psrr"]
SAMPLES = 200
OUT = Path("build/mismatch")
OUTPUT = Path("doc/mismatch.md")

HEADER = """# Mismatch

This file is written by `make mismatch` (benches/mismatch.py), which runs the psrr and step benches
at tt with {samples} fixed-seed mismatch samples by
`signoff sim {config} {benches} --corner tt --samples {samples}`, psrr in both ranges. Every analog cell is extracted
from its layout, and the closing line of `signoff sim` below names any cell that is a schematic. The
verdict lines are those that it printed, and every sample's figure is listed below them, failing
ones too.
CI runs the same rows with 20 samples at each of its corners.
"""


def main():
    cores = str(max(1, min(8, os.cpu_count() or 1)))
    done = subprocess.run(["signoff", "sim", CONFIG, *BENCHES, "--corner", "tt", "--samples", str(SAMPLES),
                           "-j", cores, "--out", str(OUT)], capture_output=True, text=True)
    print(done.stdout, end="")
    values = OUT / "spec" / "values.csv"
    if done.returncode != 0 or not values.is_file():
        print(done.stderr, end="", file=sys.stderr)
        print(f"mismatch: signoff sim exited with {done.returncode}; {OUTPUT} not written", file=sys.stderr)
        return 1

    with values.open() as handle:
        rows = list(csv.DictReader(handle))
    verdicts = [line for line in done.stdout.splitlines() if line.startswith("row ")]
    counts = {row["row"]: 0 for row in rows}
    for row in rows:
        counts[row["row"]] += 1
    short = [f"{name} has {count} samples" for name, count in counts.items() if count != SAMPLES]
    if not rows or short or sorted(counts) != sorted(ROWS) or not verdicts:
        print(f"mismatch: incomplete results in {values}: {'; '.join(short) or 'no rows or verdicts'}",
              file=sys.stderr)
        return 1

    sections = [HEADER.format(samples=SAMPLES, config=CONFIG, benches=" ".join(BENCHES)), "## Verdicts\n"]
    sections += [f"- {line}" for line in verdicts]
    names = list(counts)
    units = {row["row"]: row["unit"] for row in rows}
    table = {}
    for row in rows:
        sample = re.search(r"sample \d+$", row["where"])
        where = sample.group(0) if sample else row["where"]
        table.setdefault(where, {})[row["row"]] = f"{float(row['value']):.4g}"
    closing = [line for line in done.stdout.splitlines() if line.startswith("Not a sign-off.")]
    sections.append(f"\nsignoff sim closed with: {closing[-1] if closing else 'no closing line'}\n")
    sections.append("## Samples\n")
    sections.append("| Sample | " + " | ".join(f"{name} ({units[name]})" for name in names) + " |")
    sections.append("|---" * (len(names) + 1) + "|")
    sections += [f"| {where} | " + " | ".join(figures.get(name, "missing") for name in names) + " |"
                 for where, figures in table.items()]
    OUTPUT.write_text("\n".join(sections) + "\n")
    print(f"wrote {OUTPUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
