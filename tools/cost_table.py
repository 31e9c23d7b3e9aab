"""Wall time, ngspice analysis time and simulated span of each job of a signoff run, as a Markdown table."""

import argparse
import re
import sys
from pathlib import Path

from tools import readout

SPAN = re.compile(r"^\s*stop_us_\S+\s*=\s*(\S+)\s*$", re.M)
STARTS = ("run.log.cmd", "command.log.cmd")


class BadInput(Exception):
    pass


def job(folder):
    """(wall s, ngspice analysis s, simulated us or None) of one run folder."""
    start = next((folder / name for name in STARTS if (folder / name).is_file()), None)
    if start is None:
        raise BadInput(f"{folder}: no command file")
    files = [path for path in folder.rglob("*") if path.is_file()]
    wall = max(path.stat().st_mtime for path in files) - start.stat().st_mtime
    text = "".join(path.read_text(errors="replace") for path in files if path.suffix == ".log")
    analysis = sum(readout.analysis_seconds(text))
    spans = [float(value) for value in SPAN.findall(text)]
    return wall, analysis, sum(spans) if spans else None


def table(spec):
    """Rows of bench, corner or samples, jobs, wall, analysis time and span, longest wall first."""
    rows = {}
    for folder in sorted(path for path in spec.glob("*/*") if path.is_dir()):
        wall, analysis, span = job(folder)
        corner = re.sub(r"_sample_\d+$", "_samples", folder.name)
        key = (folder.parent.name, corner)
        jobs, walls, analyses, spans = rows.get(key, (0, 0.0, 0.0, None))
        if span is not None:
            spans = (spans or 0.0) + span
        rows[key] = (jobs + 1, walls + wall, analyses + analysis, spans)
    if not rows:
        raise BadInput(f"{spec}: no run folders")
    return sorted(((*key, *value) for key, value in rows.items()), key=lambda row: -row[3])


def markdown(rows, smallest=0.0):
    """The table, with the rows of less wall time than smallest summed into one."""
    lines = ["| Bench | Corner | Jobs | Wall (s) | ngspice analysis (s) | Simulated (us) |", "|---|---|---|---|---|---|"]
    for bench, corner, jobs, wall, analysis, span in rows:
        if wall >= smallest:
            simulated = f"{span:.1f}" if span is not None else ""
            lines.append(f"| {bench} | {corner} | {jobs} | {wall:.0f} | {analysis:.0f} | {simulated} |")
    rest = [row for row in rows if row[3] < smallest]
    if rest:
        lines.append(f"| other benches ({len({row[0] for row in rest})}) | | {sum(row[2] for row in rest)} | "
                     f"{sum(row[3] for row in rest):.0f} | {sum(row[4] for row in rest):.0f} | |")
    total_wall = sum(row[3] for row in rows)
    total_analysis = sum(row[4] for row in rows)
    lines.append(f"| all | | {sum(row[2] for row in rows)} | {total_wall:.0f} | {total_analysis:.0f} | |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="a signoff run's spec folder, e.g. build/signoff/elbion/spec")
    parser.add_argument("--smallest", type=float, default=0.0, help="wall seconds under which rows are summed")
    arguments = parser.parse_args(argv)
    try:
        print(markdown(table(arguments.spec), arguments.smallest))
    except BadInput as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
