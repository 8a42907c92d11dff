"""Schematic devices found again in an extracted netlist"""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCHEMATICS = ROOT / "build" / "xschem"


class ExtractionError(RuntimeError):
    pass


def _family(model):
    """A kit model name without the width suffix that the extraction adds to res_xhigh_po."""
    return re.sub(r"^(sky130_fd_pr__res_xhigh_po)_\d+p\d+$", r"\1", model.lower())


def devices(text, cell):
    """(instance, nodes, model, parameters) of each X card in the cell's subcircuit, in order."""
    joined = re.sub(r"\n\+", " ", text)
    found = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\b.*?^\.ends\b", joined)
    if not found:
        raise ExtractionError(f"the netlist has no subcircuit {cell}")
    cards = []
    for line in found[0].split("\n")[1:-1]:
        line = re.sub(r"'[^']*'", "0", line.strip())
        if not line or line[0] in "*":
            continue
        if line[0] not in "xX":
            continue
        fields = [field for field in line.split() if "=" not in field]
        if len(fields) < 3:
            raise ExtractionError(f"unreadable card in {cell}: {line}")
        parameters = dict((key.lower(), value) for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", line))
        cards.append((fields[0], [node.lower() for node in fields[1:-1]], fields[-1].lower(), parameters))
    return cards


def _named(cards):
    return {node for _, nodes, _, _ in cards for node in nodes}


def _bind(pairs, known, unknown, bound):
    """The lost nets' bindings under which every (schematic, extracted) pair of nets agrees, or None.
    A schematic net matches the same name, or, where the extraction lost it, one net that the
    schematic does not name, the same one wherever that net appears."""
    binding = dict(bound)
    taken = set(bound.values())
    for wanted, got in pairs:
        if wanted == got and wanted not in unknown:
            continue
        if wanted not in unknown or got in known:
            return None
        if wanted in binding:
            if binding[wanted] != got:
                return None
        elif got in taken:
            return None
        else:
            binding[wanted] = got
            taken.add(got)
    return binding


def _orders(nodes):
    """The node orders under which two devices are the same: a transistor's drain and source, and
    a resistor's two ends, may come either way round."""
    if len(nodes) == 4:
        return [nodes, [nodes[2], nodes[1], nodes[0], nodes[3]]]
    if len(nodes) == 3:
        return [nodes, [nodes[1], nodes[0], nodes[2]]]
    return [nodes]


def mapping(netlist_text, schematic_text, cell):
    """Each schematic instance of the cell with the extracted instance that stands for it.

    Devices tied to the rarest named nets are placed first, so that a net that the extraction
    lost is bound by the device that pins it down (a cascode by its named drain, say) before the
    devices that share it. Each extracted device stands for one schematic device at most. Where
    the netlist holds the schematic itself, every instance maps to itself.
    """
    extracted = devices(netlist_text, cell)
    schematic = devices(schematic_text, cell)
    known = _named(schematic)
    unknown = known - _named(extracted)
    uses = {}
    for _, nodes, _, _ in schematic:
        for node in set(nodes):
            uses[node] = uses.get(node, 0) + 1

    def rarity(card):
        return min((uses[node] for node in card[1] if node not in unknown), default=len(schematic) + 1)

    used, result, bound = set(), {}, {}
    for name, nodes, model, _ in sorted(schematic, key=rarity):
        for other, other_nodes, other_model, _ in extracted:
            if other.lower() in used or _family(other_model) != _family(model) or len(other_nodes) != len(nodes):
                continue
            binding = next((found for order in _orders(other_nodes)
                            if (found := _bind(zip(nodes, order), known, unknown, bound)) is not None), None)
            if binding is not None:
                result[name.lower()] = other
                used.add(other.lower())
                bound = binding
                break
    return result


def instance(netlist, cell, name, schematic=None):
    """The instance in netlist (a path) that stands for the schematic's instance name in cell."""
    schematic = Path(schematic) if schematic else SCHEMATICS / f"{cell}.spice"
    if not schematic.exists():
        raise ExtractionError(f"{schematic} is missing, run make netlists")
    found = mapping(Path(netlist).read_text(), schematic.read_text(), cell)
    if name.lower() not in found:
        raise ExtractionError(f"no device in {cell} of {netlist} stands for {name}")
    return found[name.lower()]


def resistor_body(netlist, cell, name, prefix, schematic=None):
    """The ngspice name of the behavioural body of a res_xhigh_po, for @b.NAME[v] and [i]."""
    found = instance(netlist, cell, name, schematic)
    model = next(card[2] for card in devices(Path(netlist).read_text(), cell) if card[0] == found)
    found = found.lower()
    if model == "sky130_fd_pr__res_xhigh_po":
        return f"{prefix}.{found}.brbody"
    if _family(model) == "sky130_fd_pr__res_xhigh_po":
        return f"{prefix}.{found}.x0.brbody"
    raise ExtractionError(f"{found} in {cell} is a {model}, not a res_xhigh_po")


def resistors(text, cell):
    """(instance, node, node, width, length, multiplier) of each res_xhigh_po in the cell."""
    found = []
    for name, nodes, model, parameters in devices(text, cell):
        if _family(model) != "sky130_fd_pr__res_xhigh_po":
            continue
        width = parameters.get("w")
        suffix = re.search(r"_(\d+)p(\d+)$", model)
        if width is None and suffix:
            width = f"{suffix[1]}.{suffix[2]}"
        if width is None or "l" not in parameters:
            raise ExtractionError(f"{name} in {cell} has no W and L")
        found.append((name, nodes[0], nodes[1], float(width), float(parameters["l"]),
                      float(parameters.get("mult", parameters.get("m", 1)))))
    if not found:
        raise ExtractionError(f"{cell} holds no res_xhigh_po")
    return found
