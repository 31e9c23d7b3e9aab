"""The drawn comparator inside the extracted front end, at the corner's V0 and code-255 levels."""

import argparse
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from tools import readout
from tools.model import ROOT, BadInput, Bench, code_control, inline
from tools.reference_table import CLOCK_PERIOD_S, CODES

LEVELS = {"v0": 0, "top": CODES}

# STIMULI
# VREF ramps through VINT and back, and the mean of the two decisions holds the offset without the lag. The
# full bench ramps 8 mV either side at 20 mV/us, 0.2 mV a clock, for the systematic offset. The mismatch
# samples ramp 10 mV either side at 60 mV/us for a third of the cost; their 0.6 mV a clock adds about 0.17 mV
# rms to a sample, which the sigma takes in quadrature. With 6 mV either side, two of 30 samples of the drawn
# cell never decided on one of their ramps.
# Before its ramps the full bench gates the clock, steps VREF 10 mV either side of VINT and lets one clock
# edge through for each delay (an enable pulse rising in a low phase), then clocks freely from 418 ns.
@dataclass
class Stimulus:
    ramp_start: float
    span: float
    slope: float
    enable: str
    steps: list

    @property
    def ramp_top(self):
        return self.ramp_start + 2 * self.span / self.slope

    @property
    def ramp_end(self):
        return self.ramp_top + 2 * self.span / self.slope

    def sources(self):
        points = [(0, -OVERDRIVE_V if self.steps else -self.span)] + self.steps
        points += [(self.ramp_start - 1e-9, points[-1][1]), (self.ramp_start, -self.span),
                   (self.ramp_top, self.span), (self.ramp_end, -self.span)]
        pwl = " ".join(f"{time:.6g} {{vlevel{level:+.6g}}}" for time, level in points)
        return f"vrefsrc vrefsrc 0 pwl({pwl})\nven en_src 0 {self.enable}"


OVERDRIVE_V = 10e-3
ENABLE_PULSES = ("pwl(0 0 158n 0 158.1n {vddd} 170n {vddd} 170.1n 0 278n 0 278.1n {vddd} 290n {vddd} 290.1n 0 "
                 "398n 0 398.1n {vddd} 410n {vddd} 410.1n 0 418n 0 418.1n {vddd})")
FULL = Stimulus(ramp_start=600e-9, span=8e-3, slope=20e3, enable=ENABLE_PULSES,
                steps=[(180e-9, -OVERDRIVE_V), (181e-9, OVERDRIVE_V), (300e-9, OVERDRIVE_V), (301e-9, -OVERDRIVE_V)])
OFFSET_ONLY = Stimulus(ramp_start=50e-9, span=10e-3, slope=60e3, enable="{vddd}", steps=[])


def reference_levels(runner):
    """VREF at codes 0 and 255 and VRST, from operating points of the reference path at this corner and seed."""
    control = ["option noopiter", "let logic = @vb0n[dc]"]
    for name, code in LEVELS.items():
        control += code_control(code) + ["op", "let value = v(vref)", f'echo "level_{name} = $&value"']
    control += ["let value = v(vrst)", 'echo "vrst = $&value"']
    text = runner.run("levels", inline(ROOT / "benches/model/reference.inc"), "\n".join(control),
                      standard_cells=True, steady=True)
    figures = readout.read_figures(text)
    return {name: readout.need(figures, f"level_{name}") for name in LEVELS}, readout.need(figures, "vrst")


def offset_control(name, stimulus):
    """Offset from the up and down ramps of VREF: VREF less VINT at the clock edge that decided each way."""
    start, top = f"{stimulus.ramp_start:.6g}", f"{stimulus.ramp_top:.6g}"
    return ["let half = 0.5 * v(vddd)[0]",
            f"meas tran t_up when v(cmp)=$&half rise=1 td={start}",
            f"meas tran edge_up when v(clk)=$&half rise=last from={start} to=$&t_up",
            "meas tran ref_up find v(vref) at=$&edge_up", "meas tran int_up find v(xfe.vint) at=$&edge_up",
            f"meas tran t_down when v(cmp)=$&half fall=1 td={top}",
            f"meas tran edge_down when v(clk)=$&half rise=last from={top} to=$&t_down",
            "meas tran ref_down find v(vref) at=$&edge_down", "meas tran int_down find v(xfe.vint) at=$&edge_down",
            "let up = (ref_up - int_up) * 1e3", "let down = (ref_down - int_down) * 1e3",
            "let offset = 0.5 * (up + down)", "let spread = 0.5 * (up - down)",
            f'echo "offset_{name}_mv = $&offset"', f'echo "ramp_spread_{name}_mv = $&spread"']


def clocked_control(name):
    """Delay at 10 mV either way, supply current gated and clocked, and the kick on the floating integrator."""
    return ["meas tran t_set when v(cmp)=$&half rise=1 td=270n",
            "meas tran edge_set when v(clk)=$&half rise=1 td=278n",
            "meas tran t_clear when v(cmp)=$&half fall=1 td=390n",
            "meas tran edge_clear when v(clk)=$&half rise=1 td=398n",
            "let rise_ns = (t_set - edge_set) * 1e9", "let fall_ns = (t_clear - edge_clear) * 1e9",
            "meas tran gated avg i(vdda) from=52.5n to=152.5n",
            "meas tran clocked avg i(vdda) from=432.5n to=492.5n",
            "let clocked_ua = (gated - clocked) * 1e6",
            "meas tran kick_max max v(xfe.vint) from=432.5n to=492.5n",
            "meas tran kick_min min v(xfe.vint) from=432.5n to=492.5n",
            "meas tran kick_avg avg v(xfe.vint) from=432.5n to=492.5n",
            "let kick = 1e3 * (kick_max - kick_avg)", "let kick_low = 1e3 * (kick_avg - kick_min)",
            "if kick_low gt kick", "  let kick = kick_low", "end",
            f'echo "delay_rise_{name}_ns = $&rise_ns"', f'echo "delay_fall_{name}_ns = $&fall_ns"',
            f'echo "clocked_{name}_ua = $&clocked_ua"', f'echo "kickback_{name}_mv = $&kick"']


def frontend(runner, levels, vrst, full):
    stimulus = FULL if full else OFFSET_ONLY
    body = inline(ROOT / "benches/comparator/frontend.inc") + "\n" + stimulus.sources()
    control = ["save v(clk) v(cmp) v(xfe.vint) v(vref) v(vddd) i(vdda)", f"alterparam vreset = {vrst:.6f}"]
    for name, value in levels.items():
        control += [f"alterparam vlevel = {value:.6f}", "reset", f"tran 0.2n {stimulus.ramp_end:.6g}"]
        control += offset_control(name, stimulus) + (clocked_control(name) if full else []) + ["rusage time"]
    text = runner.run("frontend", body, "\n".join(control), standard_cells=True, steady=True)
    return readout.read_figures(text)


def input_load(runner, levels):
    """Small-signal load on INN of the schematic comparator held in reset, at each level."""
    control = []
    for name, value in levels.items():
        control += [f"alter vcopy_p dc = {value:.6f}", f"alter vcopy_n dc = {value:.6f}", "ac lin 1 1meg 1meg",
                    "let load = -imag(i(vcopy_n)) / (2 * pi * 1e6) * 1e15", f'echo "input_{name}_ff = $&load"']
    text = runner.run("load", inline(ROOT / "benches/comparator/load.inc"), "\n".join(control),
                      standard_cells=True, steady=True)
    return readout.read_figures(text)


def summary(figures, full):
    """The worst of both levels for each row's figure."""
    def both(stem, unit):
        return [readout.need(figures, f"{stem}_{name}_{unit}") for name in LEVELS]

    offsets = both("offset", "mv")
    result = {"offset_mv": max(offsets, key=abs)}
    if full:
        result["delay_ns"] = max(both("delay_rise", "ns") + both("delay_fall", "ns"))
        result["kickback_mv"] = max(both("kickback", "mv"))
        clocked = max(both("clocked", "ua"))
        result["clocked_ua"] = clocked
        vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
        result["switched_ff"] = 1e15 * clocked * 1e-6 / (vdd / CLOCK_PERIOD_S)
        result["input_ff"] = max(both("input", "ff"))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--offset-only", action="store_true", help="the offset ramps alone, for mismatch samples")
    arguments = parser.parse_args(argv)
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            print(f"error: {name} is not set; the comparator bench runs under signoff", file=sys.stderr)
            return 1
    full = not arguments.offset_only
    runner = Bench(Path(os.environ["SIGNOFF_DIR"]))
    try:
        levels, vrst = reference_levels(runner)
        figures = frontend(runner, levels, vrst, full)
        if full:
            figures |= input_load(runner, levels)
        result = summary(figures, full)
    except (BadInput, readout.BadInput, subprocess.TimeoutExpired) as problem:
        print(f"error: comparator: {problem}", file=sys.stderr)
        return 1
    for name, value in levels.items():
        print(f"level_{name}_v = {value:.6g}")
    for name, value in sorted(figures.items()):
        print(f"{name} = {value:.6g}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {sum(runner.cpu.values()):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
