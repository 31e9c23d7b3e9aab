"""Settling of WE after test-mode entry and code changes, against its DC level at each code."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

BAND_V = 0.1e-3
FRAME_S = 800e-6  # the frame held in reset after TEST rises
CODE_CHANGE_S = 10e-6  # from a TCODE change to the next release
DRIFT_S = 100e-6


class BadInput(Exception):
    pass


def check_log(text):
    # ngspice falls back to a transient when an operating point fails, and that state can be a false one.
    if "Transient op" in text:
        raise BadInput("an operating point converged only through ngspice's transient fallback")


def read_columns(path, columns):
    """wrdata output: a time column before every vector, the first one kept."""
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"no {path.name}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 2 * columns:
            raise BadInput(f"{path.name}:{number}: expected {2 * columns} numbers, got {len(words)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BadInput(f"{path.name}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise BadInput(f"{path.name}:{number}: not finite")
        rows.append([values[0]] + values[1::2])
    if not rows:
        raise BadInput(f"{path.name} is empty")
    return np.array(rows)


def read_level(path):
    """WE and M1's gate from an operating point."""
    rows = read_columns(path, 2)
    if len(rows) != 1:
        raise BadInput(f"{Path(path).name}: {len(rows)} rows where an operating point has one")
    return rows[0, 1], rows[0, 2]


def edges(time, signal, rising):
    level = 0.5 * (signal.min() + signal.max())
    above = signal > level
    turned = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    return [time[index] for index in turned]


def events(time, test, code_msb):
    """TEST rising, then TCODE's top bit rising (3 to 15) and falling (15 to 3)."""
    if len(time) < 10 or np.any(np.diff(time) <= 0):
        raise BadInput("the transient's time does not rise")
    entry = edges(time, test, rising=True)
    if len(entry) != 1 or edges(time, test, rising=False):
        raise BadInput(f"TEST must rise once and stay high, it rose {len(entry)} times")
    up = edges(time, code_msb, rising=True)
    down = edges(time, code_msb, rising=False)
    if len(up) != 1 or len(down) != 1 or not entry[0] < up[0] < down[0]:
        raise BadInput("expected TEST rising, then one step of TCODE up and one down")
    return entry[0], up[0], down[0], time[-1]


def settle(time, we, level, start, end):
    """Time from start to the last point more than the band from level, crossing interpolated; the whole
    window when WE ends it outside the band. Returns the time and WE's distance from level at the end."""
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise BadInput(f"no samples between {start * 1e6:.3f} and {end * 1e6:.3f} us")
    window_time, error = time[inside], we[inside] - level
    outside = np.abs(error) > BAND_V
    end_error = error[-1]
    if outside[-1]:
        return end - start, end_error
    if not outside.any():
        return 0.0, end_error
    last = np.flatnonzero(outside)[-1]
    before, after = abs(error[last]), abs(error[last + 1])
    share = (before - BAND_V) / (before - after)
    crossing = window_time[last] + share * (window_time[last + 1] - window_time[last])
    return crossing - start, end_error


def measure(folder):
    folder = Path(folder)
    log = folder / "run.log"
    if not log.is_file():
        raise BadInput("no run.log")
    text = log.read_text(errors="replace")
    check_log(text)

    we_3, gate_3 = read_level(folder / "test_entry_dc3.txt")
    we_15, gate_15 = read_level(folder / "test_entry_dc15.txt")
    wave = read_columns(folder / "test_entry_we.txt", 4)
    time, we, gate = wave[:, 0], wave[:, 1], wave[:, 2]
    entry, up, down, end = events(time, wave[:, 3], wave[:, 4])

    # windows long enough to fail
    if up - entry <= FRAME_S:
        raise BadInput(f"the entry window is {(up - entry) * 1e6:.1f} us, not over {FRAME_S * 1e6:.0f} us")
    for name, length in (("code up", down - up), ("code down", end - down)):
        if length <= CODE_CHANGE_S:
            raise BadInput(f"the {name} window is {length * 1e6:.1f} us, not over {CODE_CHANGE_S * 1e6:.0f} us")
    if entry <= DRIFT_S:
        raise BadInput(f"TEST rises at {entry * 1e6:.1f} us, before the state with TEST low is shown")

    low = time < entry
    figures = {"we_dc3_v": we_3, "gate_dc3_v": gate_3, "we_dc15_v": we_15, "gate_dc15_v": gate_15,
               "we_test_low_v": we[low][-1], "gate_test_low_v": gate[low][-1],
               "gate_drift_mv": 1e3 * (gate[low][-1] - np.interp(entry - DRIFT_S, time, gate))}
    for name, level, start, stop in (("entry", we_3, entry, up), ("code_up", we_15, up, down),
                                     ("code_down", we_3, down, end)):
        settled, end_error = settle(time, we, level, start, stop)
        figures[f"{name}_settle_us"] = settled * 1e6
        figures[f"{name}_end_mv"] = end_error * 1e3
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    folder = parser.parse_args(argv).folder
    if not folder:
        print("error: no folder given and SIGNOFF_DIR unset", file=sys.stderr)
        return 1
    try:
        figures = measure(folder)
    except BadInput as problem:
        print(f"error: test_entry: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
