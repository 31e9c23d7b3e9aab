"""Extracted wiring capacitance of the comparator's matched pairs and of its switched nodes."""

import os
import sys
from collections import defaultdict
from pathlib import Path

PREFIX = "xcmp_"
SUPPLY = "VDDA"

PAIRS = [
    ("follow", "follow_p", "follow_n"),
    ("pre", "pre_p", "pre_n"),
    ("latch", "latch_p", "latch_n"),
]

# Nodes that swing on every clock cycle, whether or not the comparator decides
SWITCHED = ["reset_gate", "shift_a", "shift_b", "clk_d", "clk_nd", "latch_p", "latch_n", "set", "set_b",
            "arm_tail", "arm_foot", "arm_x_p", "arm_x_n"]


class BadInput(Exception):
    pass


def value(word):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    text = word.lower()
    try:
        if text[-1] in scale:
            return float(text[:-1]) * scale[text[-1]]
        return float(text)
    except (ValueError, IndexError):
        raise BadInput(f"unreadable value {word!r}") from None


def read_capacitors(path):
    """Capacitors of the netlist as (net, net, farad)."""
    capacitors = []
    text = Path(path).read_text()
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise BadInput(f"{path}:{number}: capacitor without two nets and a value: {line.strip()!r}")
        farad = value(words[3])
        if farad < 0:
            raise BadInput(f"{path}:{number}: negative capacitance")
        capacitors.append((words[1], words[2], farad))
    if not capacitors:
        raise BadInput(f"{path}: no capacitors, so not an extracted netlist")
    return capacitors


def totals(capacitors):
    """Wiring capacitance of every net, and its coupling to VDDA, in fF."""
    total = defaultdict(float)
    supply = defaultdict(float)
    for first, second, farad in capacitors:
        femto = farad * 1e15
        total[first] += femto
        total[second] += femto
        if second == SUPPLY:
            supply[first] += femto
        if first == SUPPLY:
            supply[second] += femto
    return total, supply


def mismatch(first, second):
    """Difference of two capacitances in percent of their mean."""
    mean = (first + second) / 2
    if mean <= 0:
        raise BadInput("a matched pair with no capacitance")
    return abs(first - second) / mean * 100


def figures(capacitors):
    total, supply = totals(capacitors)
    missing = [PREFIX + name for _, p, n in PAIRS for name in (p, n) if PREFIX + name not in total]
    missing += [PREFIX + name for name in SWITCHED if PREFIX + name not in total and PREFIX + name not in missing]
    if missing:
        raise BadInput("nets missing from the extracted netlist: " + ", ".join(missing))

    result = {}
    worst = 0.0
    for pair, p, n in PAIRS:
        cp, cn = total[PREFIX + p], total[PREFIX + n]
        result[f"{p}_ff"] = cp
        result[f"{n}_ff"] = cn
        result[f"{p}_vdda_ff"] = supply[PREFIX + p]
        result[f"{n}_vdda_ff"] = supply[PREFIX + n]
        result[f"{pair}_mismatch_pct"] = mismatch(cp, cn)
        result[f"{pair}_vdda_diff_ff"] = abs(supply[PREFIX + p] - supply[PREFIX + n])
        worst = max(worst, result[f"{pair}_mismatch_pct"])
    result["worst_mismatch_pct"] = worst
    result["switched_ff"] = sum(total[PREFIX + name] for name in SWITCHED)
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else os.environ.get("SIGNOFF_NETLIST")
    if not path:
        print("error: no netlist given and SIGNOFF_NETLIST unset", file=sys.stderr)
        return 1
    try:
        result = figures(read_capacitors(path))
    except (BadInput, OSError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    for name, number in result.items():
        print(f"{name} = {number:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
