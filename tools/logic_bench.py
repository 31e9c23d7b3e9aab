"""Controller testbench and reset test in Icarus, on the RTL or on a gate-level netlist."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from tools import logic_vectors

RTL = ["rtl/elb_table_pkg.sv", "rtl/elb_controller.sv"]
BENCH = ["tb/elb_frontend_model.sv", "tb/elb_controller_tb.sv"]
RESET = ["tb/elb_reset_tb.sv"]
CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
CELL_FILES = ["sg13g2_udp.v", "sg13g2_stdcell.v"]


class BenchError(Exception):
    pass


def read_result(text, name):
    """The one 'name = N' line of a run, N a whole number; a bench that printed an ERROR line did not run."""
    errors = [line for line in text.splitlines() if line.startswith("ERROR")]
    if errors:
        raise BenchError(errors[0])
    values = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"the run printed {len(values)} lines of {name}")
    if not values[0].isdigit():
        raise BenchError(f"{name} is {values[0]!r}, not a count")
    return int(values[0])


def design_sources(netlist, cells):
    if netlist is None:
        return RTL
    models = [cells / name for name in CELL_FILES]
    for path in models + [netlist]:
        if not path.is_file():
            raise BenchError(f"no file {path}")
    return [str(path) for path in models + [netlist]]


def compile_bench(sources, image, log):
    command = ["iverilog", "-g2012", "-o", str(image)] + list(sources)
    done = subprocess.run(command, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        errors = [line for line in (done.stdout + done.stderr).splitlines() if "error" in line.lower()]
        raise BenchError(f"iverilog failed on {image.name}, see {log}:\n" + "\n".join(errors[:10]))


def simulate(image, arguments, log):
    done = subprocess.run(["vvp", "-n", str(image)] + arguments, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise BenchError(f"vvp stopped with status {done.returncode} on {image.name}, see {log}")
    return text


def run(folder, netlist=None, cells=None):
    folder.mkdir(parents=True, exist_ok=True)
    design = design_sources(netlist, cells)
    vectors = folder / "logic_vectors.txt"
    vectors.write_text(logic_vectors.vectors_text())

    compile_bench(design + BENCH, folder / "logic_bench.vvp", folder / "logic_bench_compile.log")
    compile_bench(design + RESET, folder / "logic_reset.vvp", folder / "logic_reset_compile.log")
    bench = simulate(folder / "logic_bench.vvp", [f"+vectors={vectors}"], folder / "logic_bench.log")
    reset = simulate(folder / "logic_reset.vvp", [], folder / "logic_reset.log")
    return read_result(bench, "failures"), read_result(reset, "unknowns"), bench, reset


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", "build/logic")))
    parser.add_argument("--netlist", type=Path, help="gate-level netlist of elb_controller in place of the RTL")
    parser.add_argument("--cells", type=Path, help="folder of the standard-cell Verilog models for --netlist")
    options = parser.parse_args(argv)
    cells = options.cells
    if options.netlist is not None and cells is None:
        if "PDK_ROOT" not in os.environ:
            print("ERROR: PDK_ROOT is not set, so the cell models cannot be found", file=sys.stderr)
            return 1
        cells = Path(os.environ["PDK_ROOT"]) / CELLS
    try:
        failures, unknowns, bench, reset = run(options.out, options.netlist, cells)
    except (BenchError, OSError) as error:
        print(f"ERROR: {error}", file=sys.stderr)
        return 1
    for line in (bench + reset).splitlines():
        if line.startswith(("FAIL", "UNKNOWN")) or line.endswith(("checks", "looks")):
            print(line)
    print(f"failures = {failures}")
    print(f"unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
