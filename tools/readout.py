"""Readings, errors and run cost from the counts that a whole-channel deck prints."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

from tools.reference_table import CLOCK_PERIOD_S, COMPARATOR_LAG_CLOCKS, READING_OFFSET_CLOCKS

CALIBRATION_A = 300e-9
CONVERT_CURRENTS = {"100n": 100e-9, "600n": 600e-9, "30n": 30e-9}
INJECTOR_LSB_A = 40e-9
TEST_CODES = range(3, 16)

_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
_ANALYSIS = re.compile(r"^\s*Total analysis time \(seconds\)\s*=\s*(\S+)\s*$")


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


def analysis_seconds(text):
    """ngspice's printed analysis times of a log; this build measures them as wall time."""
    return [float(match[1]) for match in map(_ANALYSIS.match, text.splitlines()) if match]


def cost(text, figures):
    """Analysis seconds, simulated microseconds and accepted time points per clock cycle of a deck's frames; the
    analysis time is close to CPU time only with a core for each run."""
    seconds = analysis_seconds(text)
    simulated = sum(value for name, value in figures.items() if name.startswith("stop_us_"))
    points = sum(value for name, value in figures.items() if name.startswith("points_"))
    if not seconds or simulated <= 0:
        raise BadInput("no analysis time or simulated span printed")
    result = {"analysis_s": sum(seconds), "sim_us": simulated, "analysis_s_per_us": sum(seconds) / simulated}
    if points:
        result["points_per_cycle"] = points / (simulated * 1e-6 / CLOCK_PERIOD_S)
    return result


def convert(text):
    figures = read_figures(text)
    calibration = gain(count_of(figures, "300n"))
    result = {f"err_{label}_pct": error_pct(count_of(figures, label), calibration, current)
              for label, current in CONVERT_CURRENTS.items()}
    result["overrange_2u"] = need(figures, "over_2u")
    result |= cost(text, figures)
    return result


def ripple(text):
    figures = read_figures(text)
    quiet, noisy = count_of(figures, "quiet"), count_of(figures, "ripple")
    shift = 100 * ((quiet - 0.5 - READING_OFFSET_CLOCKS) / (noisy - 0.5 - READING_OFFSET_CLOCKS) - 1)
    return {"shift_pct": shift} | cost(text, figures)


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
    result |= {"err_min_pct": low, "err_max_pct": high} | cost(text, figures)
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


RAMP_FITS = {"electrode": ("100n", "300n", "600n"), "open": ("code3", "code8", "code15")}
RAMP_EXTRA = {"electrode": ("30n",), "open": ()}
RAMP_PHASES = 8
_RAMP_LINE = re.compile(r"^(edge|cross|current)_(\w+?)_(\d+)_(clk|na)$")


def ramp_runs(figures):
    """Each ramp's phases as {label: {phase: (edge, cross, current)}}; a phase missing any of its three lines is
    an error."""
    seen = {}
    for name in figures:
        match = _RAMP_LINE.match(name)
        if match:
            seen.setdefault(match[2], set()).add(int(match[3]))
    runs = {}
    for label, phases in seen.items():
        runs[label] = {}
        for phase in sorted(phases):
            if phase >= RAMP_PHASES:
                raise BadInput(f"{label} has a phase {phase} beyond the clock")
            edge = need(figures, f"edge_{label}_{phase}_clk")
            cross = need(figures, f"cross_{label}_{phase}_clk")
            current = 1e-9 * need(figures, f"current_{label}_{phase}_na")
            if current <= 0:
                raise BadInput(f"{label} ran at {current} A")
            runs[label][phase] = (edge, cross, current)
    return runs


def spread_evenly(label, phases):
    count = len(phases)
    if RAMP_PHASES % count or any(phase % (RAMP_PHASES // count) for phase in phases):
        raise BadInput(f"the phases of {label} ({sorted(phases)}) are not spread evenly over a clock")


def fit_line(xs, ys):
    """Least-squares intercept and slope."""
    if len(set(xs)) < 2:
        raise BadInput("a line needs two distinct points")
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / sum((x - mean_x) ** 2 for x in xs)
    return mean_y - slope * mean_x, slope


def ramp(text):
    """The reading's offset on the front end's own ramps, and its residual against the constant L + D.

    The charge line t_cross = t0 + Q / I is fitted through the mean crossings against 1/I, in clocks from the
    releasing edge, so no separately measured C enters. A ramp's offset is the mean deciding edge less half a
    clock less Q / (I T), which is what COUNT - 0.5 - G / I would need to be; t0 is the ramp delay D and the rest
    the lag L."""
    figures = read_figures(text)
    runs = ramp_runs(figures)
    result = {}
    for group, fitted in RAMP_FITS.items():
        labels = fitted + RAMP_EXTRA[group]
        present = [label for label in labels if label in runs]
        if group == "open" and not present:
            continue
        for label in labels:
            if label not in runs:
                raise BadInput(f"the deck printed no {label} ramp")
            spread_evenly(label, runs[label])
        means = {}
        for label in labels:
            values = list(runs[label].values())
            means[label] = [sum(value[index] for value in values) / len(values) for index in range(3)]
        delay, slope = fit_line([1 / means[label][2] for label in fitted], [means[label][1] for label in fitted])
        if slope <= 0:
            raise BadInput(f"the {group} charge line falls with the charge time")
        suffix = "" if group == "electrode" else "_open"
        result[f"delay{suffix}_clk"] = delay
        result[f"charge{suffix}_fc"] = 1e15 * slope * CLOCK_PERIOD_S
        result[f"line_worst{suffix}_clk"] = max(abs(means[label][1] - delay - slope / means[label][2])
                                                for label in fitted)
        for label in labels:
            edge, cross, current = means[label]
            offset = edge - 0.5 - slope / current
            result[f"offset_{label}_clk"] = offset
            result[f"residual_{label}_clk"] = offset - READING_OFFSET_CLOCKS
            result[f"lag_{label}_clk"] = edge - 0.5 - cross
    seconds = analysis_seconds(text)
    if not seconds:
        raise BadInput("no analysis time printed")
    result["analysis_s"] = sum(seconds)
    return result


def frame_cost(text):
    """The cost figures alone, for benches whose deck prints its own rows."""
    return cost(text, read_figures(text))


KINDS = {"convert": convert, "cost": frame_cost, "lag": lag, "ramp": ramp, "ripple": ripple, "testmode": testmode, "demo": demo}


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
