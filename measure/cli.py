import math
import re
import sys

from . import MeasureError

SUFFIXES = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
    "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*$")


def value(text):
    """Read a number with an optional SPICE scale suffix (460k, 2.5meg, 10u)."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    number = float(match.group(1))
    if match.group(2):
        number *= SUFFIXES[match.group(2)]
    return number


def figure(name, number):
    if not math.isfinite(number):
        raise MeasureError(f"{name} is not a finite number ({number})")
    print(f"{name} = {number:.6g}")


def run(main, argv=None):
    """Run a command-line entry, turning a MeasureError into exit status 1."""
    try:
        main(argv)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
