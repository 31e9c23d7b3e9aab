"""Conversion error and resolution of the Elbion channel from its block parameters, and the model bench."""

import argparse
import bisect
import math
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from tools import readout
from tools.readout import fit_line
from tools.reference_table import (CLOCK_PERIOD_S, CODES, COMPARATOR_LAG_CLOCKS, FIRST_SAMPLE, HOLD_LEAD,
                                   LAST_SAMPLE, LSB, RAMP_DELAY_CLOCKS, READING_OFFSET_CLOCKS, V0, steps)

T = CLOCK_PERIOD_S
VRST_NOMINAL = 2 * V0
STEPS = steps()

# Statistical terms, reported apart at the limits of the rows that hold them: the comparator's offset sigma
# (comparator_offset), the reset buffer's (reset_buffer_offset), and the offset-current copy that makes VRST,
# about 0.1% of 2 V0 (architecture, error budgets).
COMPARATOR_OFFSET_SIGMA_V = 2e-3
RESET_BUFFER_OFFSET_SIGMA_V = 0.6e-3
OFFSET_COPY_SIGMA_V = 1e-3 * VRST_NOMINAL

REPORTED_CURRENTS = {"20p": 20e-12, "50p": 50e-12, "100p": 100e-12, "200p": 200e-12, "500p": 500e-12,
                     "1n": 1e-9, "2n": 2e-9, "5n": 5e-9, "10n": 10e-9, "30n": 30e-9, "100n": 100e-9,
                     "300n": 300e-9, "600n": 600e-9}


class BadInput(Exception):
    pass


@dataclass
class Parameters:
    capacitance: float                  # F on VINT
    vrst: float                         # V, reset buffer output
    reset_pedestal: float               # V, VINT step at the release
    release_delay: float                # s, releasing clock edge to the start of the ramp
    delay: float                        # s, comparator tracking delay
    offset: float                       # V, comparator offset at this corner and seed
    levels: dict                        # code -> VREF while tracking, V
    hold_pedestal: float = 0.0          # V, held less tracked VREF
    leakage: tuple = ((1.0, 0.0), (2.0, 0.0))  # (VINT, current drawn from VINT), two levels
    noise: list = field(default_factory=list)  # (Hz, A/sqrt(Hz)) into the integrator

    def __post_init__(self):
        if 0 not in self.levels or CODES not in self.levels:
            raise BadInput("the reference levels need codes 0 and 255")
        self.codes = sorted(self.levels)

    @property
    def v0(self):
        return self.levels[0]

    @property
    def lsb(self):
        return (self.levels[CODES] - self.levels[0]) / CODES


def nominal(**changes):
    """Parameters of a channel whose delays are the reading's own constants, for tests."""
    values = dict(capacitance=200e-15, vrst=VRST_NOMINAL, reset_pedestal=0.0,
                  release_delay=RAMP_DELAY_CLOCKS * T, delay=COMPARATOR_LAG_CLOCKS * T, offset=0.0,
                  levels={code: V0 + LSB * code for code in (0, 128, CODES)})
    values.update(changes)
    return Parameters(**values)


# REFERENCE
def level(p, code):
    """VREF at a code, between measured codes along the straight line through them."""
    if code in p.levels:
        return p.levels[code]
    above = bisect.bisect(p.codes, code)
    low, high = p.codes[above - 1], p.codes[above]
    share = (code - low) / (high - low)
    return p.levels[low] + share * (p.levels[high] - p.levels[low])


def reference_intervals(p):
    """(start, end, VREF) in clocks after the release: each code tracked, then held a clock before the next code
    arrives, HOLD_LEAD clocks before its step."""
    intervals, start = [], 0.0
    for code, step in enumerate(STEPS, 1):
        hold = step - HOLD_LEAD - 1
        intervals.append((start, hold, level(p, code - 1)))
        intervals.append((hold, step, level(p, code - 1) + p.hold_pedestal))
        start = step
    intervals.append((start, math.inf, level(p, CODES)))
    return intervals


# INTEGRATOR
def leakage(p, vint):
    (v_low, i_low), (v_high, i_high) = p.leakage
    return i_low + (vint - v_low) * (i_high - i_low) / (v_high - v_low)


def start_level(p):
    return p.vrst + p.reset_pedestal


def vint(p, current, clocks, leak=0.0):
    """VINT at a time in clocks after the releasing edge."""
    ramp = max(clocks * T - p.release_delay, 0.0)
    return start_level(p) - (current + leak) * ramp / p.capacitance


# COMPARATOR
def decision(p, current):
    """Clock edge, counted from the release, at which the comparator decides VINT < VREF.

    At edge n the comparator acts on its inputs as they were a tracking delay earlier, and needs VREF above VINT
    by its offset. The leakage is taken at the level where the ramp meets the reference, found twice over."""
    lag = p.delay / T
    leak = 0.0
    for _ in range(2):
        crossing = None
        for start, end, vref in reference_intervals(p):
            threshold = vref - p.offset
            if vint(p, current, start, leak) < threshold:
                crossing = start
                break
            if current + leak <= 0:
                continue
            clocks = (start_level(p) - threshold) * p.capacitance / (current + leak) / T
            clocks += p.release_delay / T
            if clocks < end:
                crossing = max(clocks, start)
                break
        if crossing is None:
            return math.inf
        leak = leakage(p, vint(p, current, crossing))
    return math.floor(crossing + lag) + 1


def frame(p, current):
    """COUNT, OVER and UNDER as the controller reports them."""
    edge = decision(p, current)
    if edge > LAST_SAMPLE:
        return LAST_SAMPLE, False, True
    if edge <= FIRST_SAMPLE:
        return FIRST_SAMPLE, True, False
    return edge, False, False


# READING
def table_level(count, offset=READING_OFFSET_CLOCKS):
    """The table's VREF for a crossing decided at count: V0 before the first step, then the middle of the step
    that VREF last took."""
    seen = count - 0.5 - offset
    code = bisect.bisect_left(STEPS, seen)
    return V0 if code == 0 else V0 + LSB * (code - 0.5)


def reading(count, gain, offset=READING_OFFSET_CLOCKS):
    """I = G / (COUNT - 0.5 - L - D) above 6 nA, scaled by the table's window below."""
    window = (VRST_NOMINAL - table_level(count, offset)) / (VRST_NOMINAL - V0)
    return gain * window / (count - 0.5 - offset)


def calibration(p):
    count, over, under = frame(p, readout.CALIBRATION_A)
    if over or under:
        raise BadInput("the 300 nA calibration frame is out of range")
    return readout.gain(count)


def error_pct(p, current, gain=None):
    gain = calibration(p) if gain is None else gain
    count, over, under = frame(p, current)
    if over or under:
        return math.nan
    return 100 * (reading(count, gain) / current - 1)


# RESOLUTION
def noise_sigma(p, seconds):
    """RMS current error of an integration over this time: the noise into the integrator weighted by the
    integrator's response, sin(pi f t) / (pi f), and divided by t."""
    if not p.noise:
        raise BadInput("no noise spectrum")
    total, previous = 0.0, None
    for frequency, density in p.noise:
        phase = math.pi * frequency * seconds
        weight = (math.sin(phase) / (math.pi * frequency)) ** 2 if phase < 4 else 0.5 / (math.pi * frequency) ** 2
        point = density * density * weight
        if previous:
            total += 0.5 * (point + previous[1]) * (frequency - previous[0])
        previous = (frequency, point)
    return math.sqrt(total) / seconds


def resolution_pct(p, current):
    """Time quantisation of one clock and the noise estimate, added in power, as a share of the current."""
    count, over, under = frame(p, current)
    if over or under:
        return math.nan
    quantisation = 1 / math.sqrt(12) / (count - 0.5 - READING_OFFSET_CLOCKS)
    seconds = count * T
    return 100 * math.hypot(quantisation, noise_sigma(p, seconds) / current)


def window(p, current):
    """VRST less the VREF at which the current crosses."""
    count, over, under = frame(p, current)
    return p.vrst - table_level(count) * p.v0 / V0


def statistical_pct(p, current, sigma_v):
    """One sigma of a level error, as a share of the reading."""
    return 100 * sigma_v / window(p, current)


def lowest_current(p, high=1e-9):
    """Smallest current that crosses before UNDER."""
    low = 1e-13
    if frame(p, low)[2] is False:
        return low
    for _ in range(60):
        middle = math.sqrt(low * high)
        if frame(p, middle)[2]:
            low = middle
        else:
            high = middle
    return high


def predictions(p):
    """Every figure the model reports at one corner."""
    gain = calibration(p)
    result = {}
    for label, current in REPORTED_CURRENTS.items():
        result[f"err_{label}_pct"] = error_pct(p, current, gain)
        result[f"res_{label}_pct"] = resolution_pct(p, current)
    result["lowest_pa"] = 1e12 * lowest_current(p)
    for label in ("20p", "100n"):
        current = REPORTED_CURRENTS[label]
        result[f"sigma_cmp_offset_{label}_pct"] = statistical_pct(p, current, COMPARATOR_OFFSET_SIGMA_V)
        result[f"sigma_buffer_offset_{label}_pct"] = statistical_pct(p, current, RESET_BUFFER_OFFSET_SIGMA_V)
        result[f"sigma_offset_copy_{label}_pct"] = statistical_pct(p, current, OFFSET_COPY_SIGMA_V)
    return result


# BLOCK MEASUREMENTS
def ramp_parameters(runs, vrst, v0, pedestal):
    """Capacitance and release delay from full-swing runs, and the pedestal measured apart.

    Each run gives the current, the releasing clock edge and the time at which VINT meets V0. Every current
    above 6 nA crosses there at t_rel + t_d + Q / I, so a line through the currents' reciprocals has the charge Q
    as its slope and a constant delay t_d as its intercept. That delay holds the release through the level
    shifter and the switch, the drop across the switch (C R), and the conveyor's lag behind a fast ramp, which
    all move a crossing by a fixed time. C is Q over the swing from the released level to V0."""
    xs = [1 / run["current"] for run in runs]
    ys = [run["t_cross"] - run["t_rel"] for run in runs]
    release_delay, charge = fit_line(xs, ys)
    capacitance = charge / (vrst + pedestal - v0)
    return dict(capacitance=capacitance, release_delay=release_delay, reset_pedestal=pedestal)


def lag_parameters(lags):
    """Tracking delay and offset from the mean lag at several slopes: L T = t_d + V_os / s."""
    xs = [1 / slope for slope, _ in lags]
    ys = [clocks * T for _, clocks in lags]
    delay, offset = fit_line(xs, ys)
    return dict(delay=delay, offset=offset)


def noise_of(text):
    """The noise spectrum that the deck prints as 'noise_point = frequency density' lines."""
    points = []
    for line in text.splitlines():
        if line.startswith("noise_point"):
            fields = line.split("=", 1)[1].split()
            if len(fields) != 2:
                raise BadInput(f"garbled noise line {line!r}")
            frequency, density = map(float, fields)
            if not (frequency > 0 and math.isfinite(density) and density >= 0):
                raise BadInput(f"garbled noise line {line!r}")
            points.append((frequency, density))
    if len(points) < 10:
        raise BadInput("fewer than ten noise points")
    return sorted(points)


# THE BENCH
ROOT = Path(__file__).resolve().parent.parent
STANDARD_CELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
RAMP_CURRENTS = {"300n": 300e-9, "600n": 600e-9, "100n": 100e-9}
# The slowest ramp takes two phases half a clock apart, the others four.
LAG_PHASES = {"300n": (0, 0.25, 0.5, 0.75), "600n": (0, 0.25, 0.5, 0.75), "100n": (0, 0.5)}
LEVEL_CODES = sorted(set(range(0, 256, 16)) | {1, 2, 4, 8, 31, 32, 63, 64, 95, 96, 127, 159, 191, 223}
                     | set(range(240, 256)))
_INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)


def inline(path):
    """A deck file with its own includes written in place, as signoff does for a deck."""
    lines = []
    for line in path.read_text().splitlines():
        match = _INCLUDE.match(line)
        if match and not match[1].startswith("/"):
            lines.append(inline((path.parent / match[1]).resolve()))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines)


CODE_BITS = [(f"b{i}", lambda code, i=i: code >> i & 1) for i in range(5)]
CODE_BITS += [(f"t{i}", lambda code, i=i: (code >> 5) >= i) for i in range(1, 8)]


def code_control(code):
    """alter lines that set the reference deck's bit sources to a code; the vector logic holds VDDD."""
    control = []
    for name, on in CODE_BITS:
        control.append(f"alter v{name} dc = {'$&logic' if on(code) else '0'}")
        control.append(f"alter v{name}n dc = {'0' if on(code) else '$&logic'}")
    return control


class Bench:
    def __init__(self, folder):
        self.folder = folder
        self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.cpu = {}

    def deck(self, name, body, control, standard_cells=False):
        text = [f"Elbion model {name}", self.header, f".include {self.netlist}"]
        if standard_cells:
            text.append(f".include {os.path.expandvars(STANDARD_CELLS)}")
        text += [body, ".control", control, ".endc", ".end", ""]
        path = self.folder / f"model_{name}.sp"
        path.write_text("\n".join(text))
        return path

    def run(self, name, body, control, standard_cells=False, minutes=30, steady=False):
        """Runs one deck; its printed figures come back from standard output, and ngspice's notes, which can land
        in the middle of a printed line when both streams share a file, go to a file of their own."""
        path = self.deck(name, body, control, standard_cells)
        log, notes = path.with_suffix(".log"), path.with_suffix(".err")
        with log.open("w") as output, notes.open("w") as errors:
            process = subprocess.Popen(["ngspice", "-b", path.name], cwd=self.folder, stdout=output, stderr=errors)
            expired = threading.Event()
            timer = threading.Timer(60 * minutes, lambda: (expired.set(), process.kill()))
            timer.start()
            _, wait_status, usage = os.wait4(process.pid, 0)
            timer.cancel()
        process.returncode = status = os.waitstatus_to_exitcode(wait_status)
        if expired.is_set():
            raise BadInput(f"the {name} deck ran past {minutes} minutes, see {log}")
        self.cpu[name] = usage.ru_utime + usage.ru_stime
        print(f"{name}: {self.cpu[name]:.1f} s of CPU", file=sys.stderr)
        text = log.read_text(errors="replace")
        both = text + notes.read_text(errors="replace")
        if status or re.search(r"^\s*(error|Error)\b", both, re.MULTILINE):
            raise BadInput(f"the {name} deck failed, see {log} and {notes}")
        if steady and "Transient op" in both:
            raise BadInput(f"an operating point of the {name} deck converged only through a transient")
        return text

    # reference path
    def reference(self):
        control = ["option noopiter", "let logic = @vb0n[dc]"]
        for code in LEVEL_CODES:
            control += code_control(code)
            control += ["op", "let value = v(vref)", f'echo "level_{code} = $&value"']
            if code == 0:
                control += ["let value = v(vrst)", 'echo "vrst = $&value"']
        # back to code 0, then track and hold
        control += code_control(0)
        control += ["alterparam hold = 1", "reset", "tran 1n 1u",
                    "meas tran tracked find v(vref) at=0.45u", "meas tran held find v(vref) at=0.95u",
                    "let value = held - tracked", 'echo "hold_pedestal = $&value"', "rusage time"]
        text = self.run("reference", inline(ROOT / "benches/model/reference.inc"), "\n".join(control),
                        standard_cells=True, steady=True)
        figures = readout.read_figures(text)
        levels = {code: readout.need(figures, f"level_{code}") for code in LEVEL_CODES}
        return levels, readout.need(figures, "vrst"), readout.need(figures, "hold_pedestal")

    # front end ramps
    def ramps(self, levels, vrst):
        """Full-swing ramps at each current, the release moved by parts of a clock so that the crossings spread
        over a clock for the lag; the run at phase 0 is released at a clock edge, as in the channel. A last run
        at 20 pA gives the release pedestal, VINT's mean over five clocks after the release less that over five
        clocks before it, with the comparator clocked in both."""
        v0 = levels[0]
        control = ["save v(clk) v(cmp) v(xfe.vint) v(vref) v(vddd)", f"alterparam vstart = {vrst:.6f}",
                   f"alterparam vlevel = {v0:.6f}"]
        for label, current in RAMP_CURRENTS.items():
            stop = 62.5e-9 + 4 * 200e-15 * (vrst - v0) / current + 60e-9
            for phase in LAG_PHASES[label]:
                tag = f"{label}_{round(100 * phase)}"
                control += [f"alterparam ifar = {current}", f"alterparam phase = {phase}", "reset",
                            "stop when v(decided) > 0.5", f"tran 1n {stop:.4g}", "let half = 0.5 * v(vddd)[0]",
                            "meas tran t_rel when v(clk)=$&half rise=6",
                            "meas tran t_cross when v(xfe.vint)=v(vref) fall=1 td=53n",
                            "meas tran t_decided when v(cmp)=$&half rise=1 td=53n",
                            "meas tran t_edge when v(clk)=$&half rise=last from=53n to=$&t_decided",
                            "let lag = (t_edge - t_cross) / 10n"]
                for name in ("t_rel", "t_cross", "lag"):
                    control.append(f'echo "{name}_{tag} = $&{name}"')
                control.append("delete all")
        control += ["alterparam ifar = 20p", "alterparam phase = 0", "reset", "tran 1n 120n",
                    "meas tran before avg v(xfe.vint) from=2.5n to=52.5n",
                    "meas tran after avg v(xfe.vint) from=62.5n to=112.5n",
                    "let step = after - before", 'echo "pedestal = $&step"', "rusage time"]
        text = self.run("ramps", inline(ROOT / "benches/model/frontend.inc"), "\n".join(control),
                           standard_cells=True)
        figures = readout.read_figures(text)
        runs = []
        for label, current in RAMP_CURRENTS.items():
            run = {name: readout.need(figures, f"{name}_{label}_0") for name in ("t_rel", "t_cross")}
            runs.append(run | dict(current=current))
        ramp = ramp_parameters(runs, vrst, v0, readout.need(figures, "pedestal"))
        lags = []
        for label, current in RAMP_CURRENTS.items():
            phases = LAG_PHASES[label]
            mean = sum(readout.need(figures, f"lag_{label}_{round(100 * phase)}") for phase in phases) / len(phases) - 0.5
            lags.append((current / ramp["capacitance"], mean))
        return ramp | lag_parameters(lags), runs, lags

    # leakage and noise
    def rest(self, levels, vrst):
        """Leakage into VINT at two levels with no current, and the noise spectrum at 20 pA.

        The upper level is seven tenths of the way from V0 to VRST: above about 2.0 V at the slow corner every
        stepping method ended on a false operating point that drew 1.5 uA from VINT. The second level starts
        from the first one's solution, and the model draws the leakage as a straight line through both."""
        v0 = levels[0]
        low, high = v0 + 0.05, v0 + 0.7 * (vrst - v0)
        control = ["option noopiter", f"alterparam vstart = {vrst:.6f}", f"alterparam vlevel = {v0:.6f}",
                   f"alterparam vhold = {low:.6f}", "reset", "op", "let value = -i(vhold)",
                   'echo "leak_low = $&value"', f'echo "leak_low_v = {low:.6f}"',
                   f"alter vhold dc = {high:.6f}", "op", "let value = -i(vhold)",
                   'echo "leak_high = $&value"', f'echo "leak_high_v = {high:.6f}"']
        control += ["alterparam ifar = 20p", f"alterparam vhold = {high:.6f}", "reset",
                    "noise v(noise_out) ifar dec 50 1 10meg", "setplot previous", "let points = length(frequency)",
                    "let index = 0", "while index < points",
                    "  let f = frequency[index]", "  let d = onoise_spectrum[index]",
                    '  echo "noise_point = $&f $&d"', "  let index = index + 1", "end", "rusage time"]
        text = self.run("rest", inline(ROOT / "benches/model/leak_noise.inc"), "\n".join(control), steady=True)
        figures = readout.read_figures(text)
        leak = ((readout.need(figures, "leak_low_v"), readout.need(figures, "leak_low")),
                (readout.need(figures, "leak_high_v"), readout.need(figures, "leak_high")))
        return leak, noise_of(text)

    # whole channel
    def channel(self):
        body = "\n".join([".param vset=0.7 ifar=300n rsol=50k ripple=0 test=0 tcode=0",
                          inline(ROOT / "cells/elb_top.spice"), inline(ROOT / "benches/common_channel.inc"),
                          f'.model elb_ctl d_cosim simulation="{ROOT}/build/elb_cosim.so" delay=10p'])
        frame_read = inline(ROOT / "benches/frame_read.inc")
        control = []
        for label in ("300n", "100n"):
            control += [f"alterparam ifar = {label}", f'set label = "{label}"', frame_read]
        text = self.run("channel", body, "\n".join(control), standard_cells=True, minutes=60)
        figures = readout.read_figures(text)
        counts = {label: readout.count_of(figures, label) for label in ("300n", "100n")}
        simulated = sum(readout.need(figures, f"stop_us_{label}") for label in counts)
        return counts, simulated


def bench(folder):
    runner = Bench(folder)

    # The whole-channel run needs nothing from the block runs, so it runs beside them and the bench takes about
    # half the time.
    with ThreadPoolExecutor(max_workers=1) as pool:
        channel = pool.submit(runner.channel)
        levels, vrst, hold = runner.reference()
        ramp, runs, lags = runner.ramps(levels, vrst)
        leak, noise = runner.rest(levels, vrst)
        counts, simulated = channel.result()
    p = Parameters(vrst=vrst, levels=levels, hold_pedestal=hold, leakage=leak, noise=noise, **ramp)

    result = {}
    measured_gain = readout.gain(counts["300n"])
    measured = readout.error_pct(counts["100n"], measured_gain, 100e-9)
    predicted = error_pct(p, 100e-9)
    result["agree_100n_pp"] = predicted - measured
    result["transistor_err_100n_pct"] = measured
    result["transistor_count_300n"] = counts["300n"]
    result["transistor_count_100n"] = counts["100n"]
    result["count_300n"] = frame(p, 300e-9)[0]
    result["count_100n"] = frame(p, 100e-9)[0]
    result |= predictions(p)

    inl = max(abs((level(p, code) - p.v0) / p.lsb - code) for code in p.codes)
    result |= {"cap_ff": 1e15 * p.capacitance, "vrst_v": p.vrst, "v0_v": p.v0, "lsb_mv": 1e3 * p.lsb,
               "inl_max_lsb": inl, "reset_pedestal_mv": 1e3 * p.reset_pedestal,
               "hold_pedestal_mv": 1e3 * p.hold_pedestal, "release_delay_ns": 1e9 * p.release_delay,
               "cmp_delay_ns": 1e9 * p.delay,
               "cmp_offset_mv": 1e3 * p.offset, "leak_top_fa": 1e15 * p.leakage[1][1],
               "noise_1k_fa_rthz": 1e15 * min(p.noise, key=lambda point: abs(point[0] - 1e3))[1]}
    for (slope, clocks), label in zip(lags, RAMP_CURRENTS):
        result[f"lag_{label}_clk"] = clocks
    result["channel_cpu_s_per_us"] = runner.cpu["channel"] / simulated
    result["blocks_cpu_s"] = sum(value for name, value in runner.cpu.items() if name != "channel")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            print(f"error: {name} is not set; the model bench runs under signoff", file=sys.stderr)
            return 1
    try:
        result = bench(Path(os.environ["SIGNOFF_DIR"]))
    except (BadInput, readout.BadInput) as problem:
        print(f"error: model: {problem}", file=sys.stderr)
        return 1
    print("# every figure below but transistor_* comes from the model; noise is an estimate from .noise")
    for name, value in result.items():
        if isinstance(value, float) and math.isnan(value):
            print(f"# {name}: out of range, no figure")
            continue
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
