"""res_xhigh_po with the kit's temperature coefficient"""

import argparse
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import model_blocks  # noqa: E402
from measure import trim  # noqa: E402

KIT_DEVICE = "sky130_fd_pr__res_xhigh_po"
KIT_MODELS = {KIT_DEVICE: None, **{f"{KIT_DEVICE}_{name}": width for name, width in
                                   (("0p35", 0.35), ("0p69", 0.69), ("1p41", 1.41), ("2p85", 2.85), ("5p73", 5.73))}}
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
REFERENCE_TEMP = 35.0
MEASURE_VOLTS = 0.1
DEVICE_SUFFIX = "_res_xhigh_po_tc"


class RewriteError(ValueError):
    """A netlist, kit file or configuration that the rewrite can't read."""


def say(text):
    print(f"silicon resistor: {text}", file=sys.stderr, flush=True)


def logical_lines(text):
    """Groups of physical lines, each a line with the '+' lines that continue it."""
    groups = []
    for number, line in enumerate(text.split("\n"), 1):
        if line.startswith("+") and groups:
            groups[-1][1].append(line)
        else:
            groups.append((number, [line]))
    return groups


def joined(lines):
    return " ".join([lines[0]] + [line[1:] for line in lines[1:]])


def parse_instance(line, number):
    """Name, nodes, width, length, parameter tokens and whether the model fixes the width, of one kit
    res_xhigh_po instance line."""
    tokens = line.split()
    models = [index for index, token in enumerate(tokens) if KIT_DEVICE in token.lower()]
    if models != [4] or not tokens[0].lower().startswith("x"):
        raise RewriteError(f"line {number} names res_xhigh_po but is not an instance with three nodes: {line.strip()}")
    model = tokens[4].lower()
    if model not in KIT_MODELS:
        raise RewriteError(f"line {number} holds an unknown res_xhigh_po variant {tokens[4]}")
    fixed = KIT_MODELS[model] is not None

    # Read the geometry, numbers only
    values = {}
    for token in tokens[5:]:
        key, equals, value = token.partition("=")
        if not equals or not NUMBER.fullmatch(value):
            raise RewriteError(f"line {number} has a parameter that is not name=number: {token}")
        values[key.lower()] = float(value)
    allowed = {"l", "mult", "m"} if fixed else {"w", "l", "mult", "m"}
    unknown = sorted(set(values) - allowed)
    if unknown:
        raise RewriteError(f"line {number} sets {', '.join(unknown)}, which {tokens[4]} does not take")
    if "l" not in values or (not fixed and "w" not in values):
        raise RewriteError(f"line {number} lacks the resistor's length or width: {line.strip()}")
    if any(value <= 0 for value in values.values()):
        raise RewriteError(f"line {number} has a size that is not positive: {line.strip()}")
    width = KIT_MODELS[model] if fixed else values["w"]
    return {"name": tokens[0], "nodes": tokens[1:4], "w": width, "l": values["l"], "parameters": tokens[5:],
            "fixed": fixed}


def rewrite_netlist(text, device):
    """The netlist with every kit res_xhigh_po instance moved onto device, and the instances found."""
    out, found = [], []
    for number, lines in logical_lines(text):
        line = joined(lines)
        if line.lstrip().startswith("*") or KIT_DEVICE not in line.lower():
            out += lines
            continue
        instance = parse_instance(line, number)
        parameters = instance["parameters"]
        if instance["fixed"]:
            parameters = [f"W={instance['w']:g}"] + parameters
        out.append(" ".join([instance["name"], *instance["nodes"], device, *parameters]))
        found.append(instance)
    if not found:
        raise RewriteError("the netlist has no res_xhigh_po instance")
    return "\n".join(out), found


def model_value(model_line, key):
    found = re.search(rf"(?i)\b{key}\s*=\s*(\{{[^}}]*\}}|{NUMBER.pattern})", model_line)
    if not found:
        raise RewriteError(f"the body model states no {key}: {model_line.strip()}")
    return found[1].strip("{}")


def silicon_subckt(kit_text, device):
    """The kit's res_xhigh_po renamed as device, its behavioural body now a plain resistor of the body's
    zero-bias value at 35 C under the kit's own body model, so that ngspice applies tc1 and tc2."""
    block = re.search(rf"(?ims)^\.subckt\s+{KIT_DEVICE}\s.*?^\.ends\b[^\n]*", kit_text)
    if not block:
        raise RewriteError(f"the kit file defines no {KIT_DEVICE}")
    groups = logical_lines(block[0])

    # Find the one behavioural body and its model
    bodies = [index for index, (_, lines) in enumerate(groups)
              if re.match(r"(?i)\s*r\w*\s", lines[0]) and "v(" in joined(lines).lower()]
    if len(bodies) != 1:
        raise RewriteError(f"the kit's {KIT_DEVICE} has {len(bodies)} voltage-dependent resistors, not one body")
    body = joined(groups[bodies[0]][1])
    element, first, second, model = body.split()[:4]
    value = re.search(r"(?i)\br\s*=\s*\{(.*)\}\s*$", body)
    models = [joined(lines) for _, lines in groups
              if re.match(rf"(?i)\s*\.model\s+{re.escape(model)}\s+r\b", lines[0])]
    if not value or len(models) != 1:
        raise RewriteError(f"the kit's body {element} has no r = {{...}} value or no single model {model}")
    tc1, tc2 = model_value(models[0], "tc1"), model_value(models[0], "tc2")
    offset = REFERENCE_TEMP - float(model_value(models[0], "tnom"))

    # Take the voltage terms at zero bias, and divide out the model's own rise from tnom to 35 C
    zero_bias = re.sub(r"(?i)\bv\([^()]*\)", "0", value[1])
    if "v(" in zero_bias.lower():
        raise RewriteError(f"the kit's body value keeps a voltage term: {zero_bias}")
    plain = (f"{element} {first} {second} {model} r = {{({zero_bias})/"
             f"(1+({tc1})*{offset:g}+({tc2})*{offset * offset:g})}}")

    lines = []
    for index, (_, group) in enumerate(groups):
        if index == bodies[0]:
            lines.append(plain)
        else:
            lines += group
    lines[0] = re.sub(rf"(?i)^\.subckt\s+{KIT_DEVICE}\b", f".subckt {device}", lines[0])
    lines[-1] = f".ends {device}"
    return "\n".join(lines)


def rewrite_cell(netlist_text, kit_text, cell, source):
    """A cell's netlist copy with its own silicon device, and the instances moved onto it."""
    device = f"{cell}{DEVICE_SUFFIX}"
    text, found = rewrite_netlist(netlist_text, device)
    head = (f"* Generated by scripts/silicon_resistor.py from {source}: each res_xhigh_po body is a plain\n"
            f"* resistor of its 35 C value that carries the kit's tc1 and tc2\n")
    return head + text.rstrip("\n") + "\n\n" + silicon_subckt(kit_text, device) + "\n", found


def has_kit_resistor(text):
    return any(KIT_DEVICE in joined(lines).lower() and not joined(lines).lstrip().startswith("*")
               for _, lines in logical_lines(text))


def rewrite_configuration(config_path, kit_path, out, root=ROOT):
    """Copies of the cells that hold res_xhigh_po, and a copy of the configuration that simulates them."""
    config_path, out = Path(config_path), Path(out)
    config_text = config_path.read_text()
    config = tomllib.loads(config_text)
    kit_text = Path(kit_path).read_text()
    netlists = out / "netlists"
    netlists.mkdir(parents=True, exist_ok=True)

    rewritten = []
    for cell in config.get("cell", []):
        source = cell.get("schematic")
        if not source:
            continue
        text = (root / source).read_text()
        if not has_kit_resistor(text):
            continue
        if "layout" in cell:
            raise RewriteError(f"{cell['name']} is simulated from its layout, so a copy of its schematic changes nothing")
        copy_text, found = rewrite_cell(text, kit_text, cell["name"], source)
        target = netlists / f"{cell['name']}.spice"
        target.write_text(copy_text)
        say(f"{cell['name']}: {len(found)} res_xhigh_po bodies rewritten into {target}")

        # Point the cell at its copy
        line = f'schematic = "{source}"'
        if config_text.count(line) != 1:
            raise RewriteError(f"{config_path} names {source} {config_text.count(line)} times, not once")
        config_text = config_text.replace(line, f'schematic = "{target.as_posix()}"')
        rewritten.append(cell["name"])
    if not rewritten:
        raise RewriteError(f"no cell of {config_path} holds res_xhigh_po")

    # Add the bench that measures the copies against the kit's device
    cells = ", ".join(f'"{name}"' for name in rewritten)
    config_text = (f"# Generated by scripts/silicon_resistor.py from {config_path.as_posix()}, with the cells that hold\n"
                   f"# res_xhigh_po pointing at copies whose bodies carry the kit's temperature coefficient\n"
                   + config_text.rstrip("\n") + "\n\n"
                   "# Rewritten devices against the kit's\n"
                   "[[bench]]\n"
                   'name = "silicon_resistor"\n'
                   'command = "python3 scripts/silicon_resistor.py measure"\n'
                   f"cell = [{cells}]\n")
    check = tomllib.loads(config_text)
    for cell in check["cell"]:
        if cell["name"] in rewritten and not cell["schematic"].startswith(netlists.as_posix()):
            raise RewriteError(f"the copy of the configuration still points {cell['name']} at {cell['schematic']}")
    target = out / "silicon.toml"
    target.write_text(config_text)
    say(f"configuration written to {target}")
    return target, rewritten


def silicon_devices(netlist_text):
    """Each generated device of a netlist with the distinct sizes that its instances take, as (w, l)."""
    devices = {}
    for device in re.findall(rf"(?im)^\.subckt\s+(\w+{DEVICE_SUFFIX})\s", netlist_text):
        sizes = set()
        for _, lines in logical_lines(netlist_text):
            line = joined(lines)
            tokens = line.split()
            if len(tokens) > 4 and tokens[4] == device:
                width = re.search(r"(?i)\bw=(\S+)", line)
                length = re.search(r"(?i)\bl=(\S+)", line)
                if not width or not length:
                    raise RewriteError(f"an instance of {device} lacks its width or length: {line}")
                sizes.add((float(width[1]), float(length[1])))
        if not sizes:
            raise RewriteError(f"{device} has no instance")
        devices[device] = sorted(sizes)
    if not devices:
        raise RewriteError("the netlist defines no rewritten res_xhigh_po")
    return devices


def measure_deck(header, netlist, devices, workdir):
    """Each size as the kit simulates it and as rewritten, across MEASURE_VOLTS, at 0, 35 and 70 C."""
    lines = ["* res_xhigh_po as the kit simulates it and as rewritten", f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}", ""]
    pairs = []
    for device, sizes in devices.items():
        for width, length in sizes:
            index = len(pairs)
            pairs.append((device, width, length))
            lines += [f"* {device} w={width:g} l={length:g}",
                      f"vkit{index} kit{index} 0 {MEASURE_VOLTS:g}",
                      f"xkit{index} kit{index} 0 0 {KIT_DEVICE} w={width:g} l={length:g}",
                      f"vsilicon{index} silicon{index} 0 {MEASURE_VOLTS:g}",
                      f"xsilicon{index} silicon{index} 0 0 {device} w={width:g} l={length:g}"]
    lines += ["", ".control", "set num_threads=1"]
    for step, temp in enumerate(trim.TC_TEMPS):
        lines += [f"option temp={temp:g}", "op"]
        for index in range(len(pairs)):
            lines += [f"let kit{index}_{step} = -{MEASURE_VOLTS:g}/vkit{index}#branch",
                      f"let silicon{index}_{step} = -{MEASURE_VOLTS:g}/vsilicon{index}#branch",
                      f"print kit{index}_{step} silicon{index}_{step}"]
    lines += [".endc", ".end"]
    path = Path(workdir) / "silicon_resistor.sp"
    path.write_text("\n".join(lines) + "\n")
    return path, pairs


def size_figures(kit, silicon):
    """35 C shift of the rewritten device from the kit's in ppm, and each one's (tc1, tc2) about 35 C in
    ppm/K and ppm/K^2, from resistances at 0, 35 and 70 C."""
    if any(value <= 0 for value in (*kit, *silicon)):
        raise RewriteError("a resistance is not positive")
    shift = (silicon[1] / kit[1] - 1) * 1e6
    kit_tc = model_blocks.resistor_quadratic(*kit)
    silicon_tc = model_blocks.resistor_quadratic(*silicon)
    return shift, tuple(value * 1e6 for value in kit_tc), tuple(value * 1e6 for value in silicon_tc)


def measure():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    workdir = Path(os.environ["SIGNOFF_DIR"])
    devices = silicon_devices(Path(netlist).read_text())
    deck, pairs = measure_deck(header, netlist, devices, workdir)
    say(f"measuring {len(pairs)} sizes at {', '.join(f'{temp:g}' for temp in trim.TC_TEMPS)} C")
    log = trim.run_ngspice(deck, workdir)
    names = [f"{kind}{index}_{step}" for index in range(len(pairs)) for kind in ("kit", "silicon")
             for step in range(len(trim.TC_TEMPS))]
    values = trim.read_values(log, names)

    # Report each cell's largest size, and the worst 35 C shift of all
    worst = 0.0
    for index, (device, width, length) in enumerate(pairs):
        kit = [values[f"kit{index}_{step}"] for step in range(3)]
        silicon = [values[f"silicon{index}_{step}"] for step in range(3)]
        shift, kit_tc, silicon_tc = size_figures(kit, silicon)
        worst = max(worst, abs(shift))
        say(f"{device} w={width:g} l={length:g}: {silicon[1] / 1e3:.3f} kohm at 35 C ({shift:+.0f} ppm from the kit's), "
            f"tc1 {silicon_tc[0]:.0f} ppm/K and tc2 {silicon_tc[1]:.2f} ppm/K2, kit as simulated {kit_tc[0]:.1f} ppm/K")
        if (width, length) == devices[device][-1]:
            cell = device[:-len(DEVICE_SUFFIX)]
            print(f"{cell}_r35_kohm = {silicon[1] / 1e3:.4f}")
            print(f"{cell}_tc1_ppm = {silicon_tc[0]:.1f}")
            print(f"{cell}_tc2_ppm = {silicon_tc[1]:.3f}")
            print(f"{cell}_sim_tc1_ppm = {kit_tc[0]:.1f}")
    print(f"r35_shift_ppm = {worst:.1f}")


def main():
    parser = argparse.ArgumentParser(description="res_xhigh_po with the kit's temperature coefficient")
    commands = parser.add_subparsers(dest="command", required=True)
    rewrite = commands.add_parser("rewrite", help="copy the cells and the configuration")
    rewrite.add_argument("--config", required=True)
    rewrite.add_argument("--kit", required=True, help="the kit's resistor models, as signoff's header includes them")
    rewrite.add_argument("--out", required=True)
    commands.add_parser("measure", help="a bench: the copies against the kit's device")
    arguments = parser.parse_args()
    if arguments.command == "rewrite":
        rewrite_configuration(arguments.config, arguments.kit, arguments.out)
    else:
        measure()


if __name__ == "__main__":
    try:
        main()
    except (RewriteError, trim.SimulationError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"silicon resistor: failed: {error}", file=sys.stderr)
        sys.exit(1)
