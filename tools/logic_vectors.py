"""Frames and expected results for the controller's Icarus testbench, from the reference table."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from tools import reference_table as table
from tools.readout import INJECTOR_LSB_A

VRST_V = 2 * table.V0
CAPACITANCE_F = 200e-15
RESET_CLOCKS = 25

# A decision closer than this to a clock edge would be a race in the testbench, so such a case is refused.
EDGE_GUARD_CLK = 1e-3


@dataclass
class Frame:
    label: str
    electrode_a: float
    pins_at: int = -1          # frame clock at which TEST and TCODE take the values below
    test: int = 0
    tcode: int = 0
    reset_at: int = -1         # frame clock at which RST_N falls and the frame is abandoned

    def __post_init__(self):
        # the file carries nine digits, and the results are worked out from exactly what it carries
        self.electrode_a = float(f"{self.electrode_a:.9g}")


def ramp_slope(current):
    """Volts that VINT falls in one clock."""
    return current * table.CLOCK_PERIOD_S / CAPACITANCE_F


def meet_clock(current):
    """Clocks after release at which VINT first lies below VREF, or None within the frame."""
    if current <= 0:
        return None
    slope = ramp_slope(current)
    bounds = [0] + table.steps() + [math.inf]
    for code in range(table.CODES + 1):
        start, end = bounds[code], bounds[code + 1]
        ramp = (VRST_V - table.code_voltage(code)) / slope
        if abs(ramp - end) < EDGE_GUARD_CLK:
            raise ValueError(f"{current:g} A meets code {code} at its step")
        meet = max(ramp, start)
        if meet < end:
            return meet
    return None


def decision_clock(current, lag=table.COMPARATOR_LAG_CLOCKS):
    """First clock edge after VINT has lain below VREF for the comparator's lag."""
    meet = meet_clock(current)
    if meet is None:
        return None
    decided = meet + lag
    if abs(decided - round(decided)) < EDGE_GUARD_CLK:
        raise ValueError(f"{current:g} A is decided on a clock edge")
    return math.floor(decided) + 1


def result(current, lag=table.COMPARATOR_LAG_CLOCKS):
    """COUNT, OVER and UNDER of one frame."""
    decided = decision_clock(current, lag)
    if decided is None or decided > table.LAST_SAMPLE:
        return table.LAST_SAMPLE, 0, 1
    if decided <= table.FIRST_SAMPLE:
        return table.FIRST_SAMPLE, 1, 0
    return decided, 0, 0


def step_current(code):
    """A current whose ramp lies between the levels of code - 1 and code at that code's step."""
    clock = table.step_clock(code)
    low = (VRST_V - table.code_voltage(code)) / clock
    high = (VRST_V - table.code_voltage(code - 1)) / clock
    return (low + high) / 2 * CAPACITANCE_F / table.CLOCK_PERIOD_S


def meeting_current(code, clock):
    """The current whose ramp meets the level of this code at the given clock."""
    return (VRST_V - table.code_voltage(code)) / clock * CAPACITANCE_F / table.CLOCK_PERIOD_S


def ramp_current(code):
    """A current whose ramp meets the level of this code halfway between its step and the next."""
    start = table.step_clock(code)
    end = table.step_clock(code + 1) if code < table.CODES else table.LAST_SAMPLE
    return meeting_current(code, (start + end) / 2)


def decided_current(code, edge, lag=table.COMPARATOR_LAG_CLOCKS):
    """A current on the ramp of this code that the comparator decides at the given edge, mid-clock."""
    return meeting_current(code, edge - 0.5 - lag)


def frames():
    hold_128 = table.RELEASE_CLOCKS + table.step_clock(128) - 50
    return [
        Frame("over_2u", 2e-6),
        Frame("over_at_first", decided_current(0, table.FIRST_SAMPLE)),
        Frame("after_first", decided_current(0, table.FIRST_SAMPLE + 1)),
        Frame("ramp_600n", 600e-9),
        Frame("ramp_300n", 300e-9),
        Frame("ramp_100n", 100e-9),
        Frame("ramp_30n", 30e-9),
        Frame("step_128", step_current(128)),
        Frame("carry_step_32", step_current(32)),
        Frame("carry_ramp_32", ramp_current(32)),
        Frame("extension_20p", 20e-12),
        Frame("extension_step_250", step_current(250)),
        Frame("extension_ramp_255", ramp_current(255)),
        Frame("at_last", decided_current(table.CODES, table.LAST_SAMPLE)),
        Frame("under_after_last", decided_current(table.CODES, table.LAST_SAMPLE + 1)),
        Frame("under_10p", 10e-12),

        # test mode with the pin open
        Frame("test_rises", 1e-9, pins_at=1000, test=1, tcode=3),
        Frame("test_settle", 0.0),
        Frame("test_code_3", 0.0, pins_at=100, test=1, tcode=15),
        Frame("test_code_15", 0.0, pins_at=20, test=0, tcode=0),
        Frame("test_left", 100e-9),

        # reset inside the hold before step 128
        Frame("reset_in_hold", 10e-12, reset_at=hold_128),
        Frame("after_reset", 300e-9),
    ]


def expected(frame_list):
    """Each frame with its kind, results, decision clock and the injector state before and after its finish."""
    rows = []
    test = tcode = 0
    injector = (0, 0)
    settle_next = False
    for frame in frame_list:
        settle, settle_next = settle_next, False
        row = {"frame": frame, "injector": injector}
        if frame.reset_at >= 0:
            row.update(kind="reset", count=0, over=0, under=0, valid_at=-1)
            if frame.pins_at >= 0:
                test, tcode = frame.test, frame.tcode
            # the pins pass through under reset and are taken at the first clock after it
            injector = (test, tcode)
            row["after"] = injector
        elif settle:
            if frame.pins_at >= 0:
                test, tcode = frame.test, frame.tcode
            row.update(kind="settle", count=0, over=0, under=0, valid_at=-1, after=injector)
        else:
            current = frame.electrode_a + (injector[1] * INJECTOR_LSB_A if injector[0] else 0.0)
            count, over, under = result(current)
            valid_at = count + table.SYNC_LATENCY + 1
            finish = table.RELEASE_CLOCKS + valid_at
            if frame.pins_at >= 0:
                if frame.pins_at >= finish:
                    raise ValueError(f"{frame.label}: pins change after the finish, which no case needs")
                test, tcode = frame.test, frame.tcode
            settle_next = bool(test and not injector[0])
            injector = (test, tcode)
            row.update(kind="measure", count=count, over=over, under=under, valid_at=valid_at, after=injector)
        rows.append(row)
    return rows


def vectors_text(frame_list=None):
    rows = expected(frames() if frame_list is None else frame_list)
    lines = [
        f"constant period_ns {table.CLOCK_PERIOD_S * 1e9:.6g}",
        f"constant vrst_v {VRST_V:.9g}",
        f"constant capacitance_f {CAPACITANCE_F:.9g}",
        f"constant v0_v {table.V0:.9g}",
        f"constant lsb_v {table.LSB:.12g}",
        f"constant lag_clk {table.COMPARATOR_LAG_CLOCKS:.9g}",
        f"constant injector_lsb_a {INJECTOR_LSB_A:.9g}",
        f"constant frame_clk {table.FRAME_CLOCKS}",
        f"constant release_clk {table.RELEASE_CLOCKS}",
        f"constant reset_clk {RESET_CLOCKS}",
    ]
    lines += [f"step {code} {clock} {clock - table.HOLD_LEAD} {clock - table.HOLD_LEAD - 1}"
              for code, clock in enumerate(table.steps(), 1)]
    for row in rows:
        frame = row["frame"]
        lines.append(
            f"frame {frame.label} {row['kind']} {frame.electrode_a:.9g} {frame.pins_at} {frame.test} {frame.tcode} "
            f"{frame.reset_at} {row['count']} {row['over']} {row['under']} {row['valid_at']} "
            f"{row['injector'][0]} {row['injector'][1]} {row['after'][0]} {row['after'][1]}")
    lines.append(f"end {len(rows)}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", type=Path)
    target = parser.parse_args(argv).output
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(vectors_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
