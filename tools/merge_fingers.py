"""The extracted front end with the gate fingers of each transistor merged back into one multi-finger instance."""

import argparse
import sys
from pathlib import Path

from tools.wiring import BadInput, value

TRANSISTORS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")


def transistor(line):
    """(name, drain, gate, source, bulk, model, parameters) of an instance line, or None for any other line."""
    fields = line.split()
    if len(fields) < 6 or not fields[0].upper().startswith("X") or fields[5] not in TRANSISTORS:
        return None
    parameters = dict(field.split("=", 1) for field in fields[6:])
    for name in ("w", "l", "ad", "as", "pd", "ps"):
        if name not in parameters:
            raise BadInput(f"{fields[0]} has no {name}")
    if parameters.get("ng", "1") != "1" or "m" in parameters:
        raise BadInput(f"{fields[0]} is already a multi-finger or multiplied instance")
    return (*fields[:6], parameters)


def merge(text):
    """Fingers that share gate, bulk, model, length, width and the unordered pair of drain and source nets become
    one instance with ng fingers; each junction's area and perimeter go with the net that it sits on."""
    groups, lines = {}, []
    for line in text.splitlines():
        device = transistor(line)
        if device is None:
            lines.append(line)
            continue
        name, drain, gate, source, bulk, model, parameters = device
        key = (model, gate, bulk, frozenset((drain, source)), value(parameters["l"]), value(parameters["w"]))
        if key not in groups:
            groups[key] = []
            lines.append(key)
        groups[key].append((device, line))

    merged = 0
    for index, line in enumerate(lines):
        if not isinstance(line, tuple):
            continue
        if len(groups[line]) == 1:
            lines[index] = groups[line][0][1]
            continue
        fingers = [device for device, _ in groups[line]]
        name, drain, gate, source, bulk, model, parameters = fingers[0]
        area = {drain: 0.0, source: 0.0}
        perimeter = {drain: 0.0, source: 0.0}
        for _, finger_drain, _, finger_source, _, _, finger in fingers:
            area[finger_drain] += value(finger["ad"])
            perimeter[finger_drain] += value(finger["pd"])
            area[finger_source] += value(finger["as"])
            perimeter[finger_source] += value(finger["ps"])
        if drain == source:
            area[drain] /= 2
            perimeter[drain] /= 2
            area[source] = area[drain]
            perimeter[source] = perimeter[drain]
        width = value(parameters["w"]) * len(fingers)
        extra = " ".join(f"{key}={text}" for key, text in parameters.items()
                         if key not in ("w", "l", "ad", "as", "pd", "ps"))
        lines[index] = (f"{name} {drain} {gate} {source} {bulk} {model} ad={area[drain]:.6g} pd={perimeter[drain]:.6g} "
                        f"as={area[source]:.6g} ps={perimeter[source]:.6g} w={width:.6g} l={parameters['l']} "
                        f"ng={len(fingers)} {extra}").rstrip()
        merged += len(fingers) - 1
    return "\n".join(lines) + "\n", merged


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, help="Magic's extracted netlist")
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args(argv)
    try:
        text, merged = merge(arguments.netlist.read_text())
    except (OSError, BadInput) as problem:
        print(f"error: merge_fingers: {problem}", file=sys.stderr)
        return 1
    header = f"* fingers merged by tools/merge_fingers.py from {arguments.netlist.name}; generated, not edited\n"
    arguments.output.write_text(header + text)
    print(f"merge_fingers: {merged} fingers folded into their neighbours, {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
