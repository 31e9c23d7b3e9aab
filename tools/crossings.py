"""Run each block's shortest bench at the crossings of the ranges and write what signoff printed."""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "signoff/crossings/crossings.toml"
CORNERS = {
    "slow_cold_high": "ss, VDDA 3.6 V, 0 C, VDDD 1.32 V, slow passives",
    "fast_hot_low": "ff, VDDA 3.0 V, 70 C, VDDD 1.08 V, fast passives",
    "slow_fast_passives": "ss, VDDA 3.0 V, 0 C, VDDD 1.08 V, fast passives",
    "fast_slow_passives": "ff, VDDA 3.6 V, 70 C, VDDD 1.32 V, slow passives",
}
BENCHES = {
    "level_up": "elb_level_up",
    "dac": "elb_dac",
    "sample_hold": "elb_sample_hold",
    "reset_buffer": "elb_reset_buffer",
    "injector": "elb_injector",
    "comparator": "elb_comparator",
    "loop": "elb_frontend with elb_ota",
    "electrode": "elb_frontend with elb_bias",
    "test_entry": "elb_frontend with elb_injector",
}


def run(bench, corner):
    # Each run has its own folder, so two corners of one bench can run at once.
    out = f"build/signoff/crossings/{bench}_{corner}"
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", out],
                          capture_output=True, text=True)
    lines = [line for line in (done.stdout + done.stderr).splitlines() if line.strip()]
    return bench, corner, done.returncode, lines


def report(results):
    out = [
        "# Crossings of the ranges",
        "",
        "Written by `make crossings` (tools/crossings.py), which runs each block's shortest bench once at the",
        "crossings below and copies what `signoff sim` printed, failures too. The front end's benches simulate",
        "its extracted layout, the other blocks their schematics, as each line says. These runs are outside CI.",
        "`python3 -m tools.crossings doc/crossings.md --bench NAME` runs one bench again and replaces only its section.",
        "",
        "| corner | conditions |",
        "|---|---|",
    ]
    out += [f"| {name} | {text} |" for name, text in CORNERS.items()]
    for bench, block in BENCHES.items():
        out += ["", f"## {bench} ({block})", ""]
        for _, corner, code, lines in (r for r in results if r[0] == bench):
            verdict = "ran" if code == 0 else f"exit {code}"
            out += [f"{corner} ({verdict}):", "", "```"] + lines + ["```", ""]
    return "\n".join(out).rstrip() + "\n"


def sections(text):
    """The report's text before the first bench, and each bench's section, by bench name."""
    head, *parts = text.split("\n## ")
    return head, {part.split(" ", 1)[0]: "## " + part for part in parts}


def merge(old_text, new_text, benches):
    """The old report with the sections of the given benches taken from the new one."""
    _, old = sections(old_text)
    head, new = sections(new_text)
    missing = [bench for bench in BENCHES if bench not in benches and bench not in old]
    if missing:
        raise ValueError(f"the old report has no section for {', '.join(missing)}")
    kept = [new[bench] if bench in benches else old[bench] for bench in BENCHES]
    return "\n".join([head.rstrip() + "\n"] + [part.rstrip() + "\n" for part in kept])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", type=Path)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--bench", action="append", choices=sorted(BENCHES),
                        help="run only this bench, again, and keep the other benches' sections of the report")
    arguments = parser.parse_args(argv)
    benches = arguments.bench or list(BENCHES)
    pairs = [(bench, corner) for bench in benches for corner in CORNERS]
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(lambda pair: run(*pair), pairs))
    text = report(results)
    if arguments.bench:
        text = merge(arguments.output.read_text(), text, benches)
    arguments.output.write_text(text)
    failed = [f"{bench} at {corner}" for bench, corner, code, _ in results if code != 0]
    if failed:
        print("crossings that did not run cleanly: " + ", ".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
