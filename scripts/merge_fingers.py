"""Parallel fingers of an extracted cell as one device each

Writes a copy of a Magic extraction in which the fingers of one transistor (the same model,
width, length, gate, body, and drain and source in either order) are one instance with mult
and m, as the schematic writes them, and devices with every terminal on one net are dropped.
Wiring capacitors, resistors and every other device are kept as they are. ngspice evaluates
each instance at every Newton iteration, so 200 fingers of a static mirror cost a whole-macro
run about a fifth of its time.

    python3 scripts/merge_fingers.py EXTRACTED.spice MERGED.spice
"""

import re
import sys
from pathlib import Path

TRANSISTOR = re.compile(r"^sky130_fd_pr__[np]fet_\w+$", re.I)
AREAS = (("ad", "as"), ("pd", "ps"))


class MergeError(RuntimeError):
    pass


def _card(line):
    fields = line.split()
    nodes_and_model = [field for field in fields[1:] if "=" not in field]
    parameters = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
    if len(nodes_and_model) < 2:
        raise MergeError(f"unreadable card: {line}")
    return fields[0], nodes_and_model[:-1], nodes_and_model[-1], parameters


def merge(text):
    """The merged netlist text, and the counts of transistor instances before and after."""
    lines = re.sub(r"\n\+", " ", text).split("\n")
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MergeError("the netlist holds no subcircuit")
    out, groups, order, before = [], {}, [], 0
    for line in lines:
        if not line.strip() or line[0] not in "xX":
            out.append(line)
            continue
        name, nodes, model, parameters = _card(line)
        if len(set(nodes)) == 1:
            continue
        if not TRANSISTOR.match(model):
            out.append(line)
            continue
        if len(nodes) != 4 or "w" not in parameters or "l" not in parameters:
            raise MergeError(f"transistor {name} has no four nodes, W and L")
        before += 1
        drain, gate, source, body = nodes
        flipped = drain > source
        if flipped:
            drain, source = source, drain
            for first, second in AREAS:
                parameters[first], parameters[second] = parameters.get(second), parameters.get(first)
        key = (model, drain, gate, source, body, parameters["w"], parameters["l"])
        if key not in groups:
            groups[key] = []
            order.append(key)
            out.append(key)
        groups[key].append((name, parameters))
    merged = []
    for line in out:
        if not isinstance(line, tuple):
            merged.append(line)
            continue
        model, drain, gate, source, body, width, length = line
        fingers = groups[line]
        count = len(fingers)
        areas = []
        for first, second in AREAS:
            for key in (first, second):
                values = [float(parameters[key]) for _, parameters in fingers if parameters.get(key) is not None]
                if values:
                    areas.append(f"{key}={sum(values) / len(values):.6g}")
        multiplier = f" mult={count} m={count}" if count > 1 else ""
        merged.append(f"{fingers[0][0]} {drain} {gate} {source} {body} {model} {' '.join(areas)} w={width} l={length}{multiplier}")
    return "\n".join(merged), before, len(order)


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    if not source.exists():
        sys.exit(f"merge_fingers: {source} is missing")
    try:
        text, before, after = merge(source.read_text())
    except MergeError as error:
        sys.exit(f"merge_fingers: {error}")
    target.write_text(f"* written by scripts/merge_fingers.py from {source.name}\n{text}")
    print(f"merge_fingers: {source.name}: {before} transistor instances as {after}")


if __name__ == "__main__":
    main()
