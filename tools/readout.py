"""Readings, errors and run cost from the counts that a whole-channel deck prints."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

from tools.reference_table import COMPARATOR_LAG_CLOCKS, READING_OFFSET_CLOCKS

CALIBRATION_A = 300e-9
CONVERT_CURRENTS = {"100n": 100e-9, "600n": 600e-9, "30n": 30e-9}
INJECTOR_LSB_A = 40e-9
TEST_CODES = range(3, 16)

_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
_CPU = re.compile(r"^\s*Total analysis time \(seconds\)\s*=\s*(\S+)\s*$")


class BadInput(Exception):
    pass


def read_figures(text):
    """Every 'name = number' line, the last one winning; any value that is not a finite number is an error."""
    figures = {}
    for line in text.splitlines():
        match = _LINE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise BadInput(f"{match[1]} is {match[2]!r}, not a number") from None
        if not math.isfinite(value):
            raise BadInput(f"{match[1]} is {match[2]}")
        figures[match[1].lower()] = value
    return figures


def need(figures, name):
    if name not in figures:
        raise BadInput(f"the deck printed no {name}")
    return figures[name]


def count_of(figures, label):
    count = need(figures, f"count_{label}")
    if count != int(count) or count < 1:
        raise BadInput(f"count_{label} = {count} is no count")
    if figures.get(f"under_{label}", 0):
        raise BadInput(f"the {label} run ended under range")
    # An over-range frame stops at the first sample, so its count says nothing of the current.
    if need(figures, f"over_{label}"):
        raise BadInput(f"the {label} run was flagged over range")
    return count


def gain(calibration_count, current=CALIBRATION_A, offset=READING_OFFSET_CLOCKS):
    """G of I = G / (COUNT - 0.5 - L - D), from one frame at a known current; offset is L + D."""
    return current * (calibration_count - 0.5 - offset)


def reading(count, gain_value, offset=READING_OFFSET_CLOCKS):
    return gain_value / (count - 0.5 - offset)


def error_pct(count, gain_value, current, offset=READING_OFFSET_CLOCKS):
    return 100 * (reading(count, gain_value, offset) / current - 1)


def worst(errors):
    """Lowest and highest of a set of errors."""
    values = list(errors)
    if not values:
        raise BadInput("no errors to pick from")
    return min(values), max(values)


def cpu_per_us(text, figures):
    seconds = [float(match[1]) for match in map(_CPU.match, text.splitlines()) if match]
    simulated = sum(value for name, value in figures.items() if name.startswith("stop_us_"))
    if not seconds or simulated <= 0:
        raise BadInput("no analysis time or simulated span printed")
    return sum(seconds) / simulated


def convert(text):
    figures = read_figures(text)
    calibration = gain(count_of(figures, "300n"))
    result = {f"err_{label}_pct": error_pct(count_of(figures, label), calibration, current)
              for label, current in CONVERT_CURRENTS.items()}
    result["overrange_2u"] = need(figures, "over_2u")
    result["cpu_s_per_us"] = cpu_per_us(text, figures)
    return result


def ripple(text):
    figures = read_figures(text)
    quiet, noisy = count_of(figures, "quiet"), count_of(figures, "ripple")
    shift = 100 * ((quiet - 0.5 - READING_OFFSET_CLOCKS) / (noisy - 0.5 - READING_OFFSET_CLOCKS) - 1)
    return {"shift_pct": shift, "cpu_s_per_us": cpu_per_us(text, figures)}


def demo(text):
    figures = read_figures(text)
    calibration = gain(count_of(figures, "300n"))
    return {"reading_600n_na": 1e9 * reading(count_of(figures, "600n"), calibration),
            "err_600n_pct": error_pct(count_of(figures, "600n"), calibration, 600e-9)}


def testmode(text):
    figures = read_figures(text)
    calibration = gain(count_of(figures, "cal"))
    errors = {code: error_pct(count_of(figures, f"code{code}"), calibration, code * INJECTOR_LSB_A) for code in TEST_CODES}
    low, high = worst(errors.values())
    result = {f"err_code{code}_pct": value for code, value in errors.items()}
    result |= {"err_min_pct": low, "err_max_pct": high, "cpu_s_per_us": cpu_per_us(text, figures)}
    return result


LAG_PHASES = 8


def lag(text):
    """The lag at both slopes, the mean over evenly spread clock phases of (deciding edge - crossing) less half a
    clock, and how far each lies from the reading's constant."""
    figures = read_figures(text)
    result = {}
    for label in ("300n", "600n"):
        edges = [need(figures, f"edge_{label}_{phase}_clk") for phase in range(LAG_PHASES)]
        measured = sum(edges) / LAG_PHASES - 0.5
        result[f"lag_{label}_clk"] = measured
        result[f"residual_{label}_clk"] = measured - COMPARATOR_LAG_CLOCKS
    return result


KINDS = {"convert": convert, "lag": lag, "ripple": ripple, "testmode": testmode, "demo": demo}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=sorted(KINDS))
    parser.add_argument("log", nargs="?", type=Path)
    arguments = parser.parse_args(argv)
    log = arguments.log or (Path(os.environ["SIGNOFF_DIR"]) / "run.log" if os.environ.get("SIGNOFF_DIR") else None)
    if log is None or not log.is_file():
        print(f"error: no run log at {log}", file=sys.stderr)
        return 1
    try:
        result = KINDS[arguments.kind](log.read_text(errors="replace"))
    except BadInput as problem:
        print(f"error: {arguments.kind}: {problem}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
