"""Filter bench: the loop filter's resistor, capacitors, zero and phase lead from one AC run."""

import math
import pathlib
import re
import sys

from . import spice
from .spice import BenchError

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "filter.sp"
FIGURES = ("r_kohm", "c1_pf", "c2_pf", "c_total_pf", "zero_khz", "pole_mhz", "cap_ratio", "peak_lead_deg")
LINE = re.compile(r"^(\w+) = (.*)$")


def deck_text(header, netlist):
    return spice.fill(DECK.read_text(), {"HEADER": header, "NETLIST": netlist}, source=DECK.name)


def read_figures(text):
    """Every figure of the deck's closing group, each printed once as a finite number."""
    figures = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match or match.group(1) not in FIGURES:
            continue
        name, value = match.groups()
        if name in figures:
            raise BenchError(f"{name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"{name} is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise BenchError(f"{name} is not finite")
        figures[name] = number
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise BenchError("filter run printed no " + ", ".join(missing))
    return {name: figures[name] for name in FIGURES}


def main():
    try:
        corner = spice.corner_from_env()
        folder = corner["dir"] / "filter"
        log = spice.run(deck_text(corner["header"], corner["netlist"]), folder, "filter")
        figures = read_figures(log.read_text(errors="replace"))
    except BenchError as error:
        print(f"filter bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    print(f"cpu_min = {spice.cpu_minutes():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
