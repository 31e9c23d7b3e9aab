"""Phase margin of a unity-feedback loop from its closed-loop response."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np


class BadInput(Exception):
    pass


def read_response(path):
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            frequency, real, imaginary = (float(word) for word in line.split())
        except ValueError:
            raise BadInput(f"{path}:{number}: expected frequency, real and imaginary part, got {line.strip()!r}") from None
        rows.append((frequency, complex(real, imaginary)))
    if len(rows) < 3:
        raise BadInput(f"{path}: too few points")
    frequency = np.array([row[0] for row in rows])
    if np.any(np.diff(frequency) <= 0):
        raise BadInput(f"{path}: frequencies do not rise")
    return frequency, np.array([row[1] for row in rows])


def loop_gain(closed):
    # The input enters only at the amplifier's non-inverting side, so H = L / (1 + L).
    return closed / (1 - closed)


def phase_margin(frequency, loop):
    """Smallest margin over every downward unity crossing, with the crossing frequency."""
    magnitude = np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    found = []
    for index in range(len(frequency) - 1):
        if magnitude[index] >= 0 > magnitude[index + 1]:
            share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
            log_f = math.log10(frequency[index]) + share * (math.log10(frequency[index + 1]) - math.log10(frequency[index]))
            angle = phase[index] + share * (phase[index + 1] - phase[index])
            found.append((180 + angle, 10 ** log_f))
    if not found:
        raise BadInput("the loop gain never falls through unity")
    return min(found)


def case_name(path):
    stem = Path(path).stem
    return stem[len("loop"):].lstrip("_")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    folder = parser.parse_args(argv).folder
    if not folder:
        print("error: no folder given and SIGNOFF_DIR unset", file=sys.stderr)
        return 1
    files = sorted(Path(folder).glob("loop*.txt"))
    if not files:
        print(f"error: no loop*.txt in {folder}", file=sys.stderr)
        return 1
    for path in files:
        try:
            margin, crossing = phase_margin(*_closed_to_loop(read_response(path)))
        except BadInput as problem:
            print(f"error: {path.name}: {problem}", file=sys.stderr)
            return 1
        case = case_name(path)
        prefix = f"pm_{case}" if case else "pm"
        print(f"{prefix}_deg = {margin:.3f}")
        print(f"{prefix.replace('pm', 'ugf', 1)}_khz = {crossing / 1e3:.3f}")
    return 0


def _closed_to_loop(response):
    frequency, closed = response
    return frequency, loop_gain(closed)


if __name__ == "__main__":
    sys.exit(main())
