"""Bias of a block bench from bias_core and bias_dist at the corner's trimmed code"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import trim  # noqa: E402

OUTPUTS = ("ie1", "ie2", "iota1", "iota2", "ivcm")


def bias_cards(header, netlist, workdir, vdd, temp, nets, code=None):
    """The trim code and the cards of the reference, with each bias output on its net in nets.

    An output that nets leaves out drives its block's own input stack on a net of its own. The code comes
    from the trim search at 1.8 V and 35 C, as a part is trimmed, which runs here unless the bench passes
    the code it has found. The reference's two gate voltages at the run's supply and temperature become
    node sets, so that the operating point lands on the running state of the beta multiplier and not on
    its zero-current one.
    """
    unknown = set(nets) - set(OUTPUTS)
    if unknown:
        raise ValueError(f"bias_dist has no output {', '.join(sorted(unknown))}")
    if code is None:
        code, _ = trim.find_trim_code(header, netlist, workdir)
    point = trim.operating_point(header, netlist, workdir, code, vdd, temp, name="bias_point")
    ports = {name: nets.get(name, f"bias_{name}") for name in OUTPUTS}
    cards = [f"* bias_core and bias_dist at trim code {code}",
             "vbias_pd bias_pd 0 0"]
    cards += [f"vbias_trim{bit} bias_trim{bit} 0 {vdd * (code >> bit & 1):g}" for bit in range(4)]
    cards += ["xbias_core bias_pd bias_trim0 bias_trim1 bias_trim2 bias_trim3 bias_master VDD 0 bias_core",
              f"xbias_dist bias_pd bias_master {' '.join(ports[name] for name in OUTPUTS)} VDD 0 bias_dist",
              f".nodeset v(xbias_core.gate_p)={point['gate_p']:.6f} v(xbias_core.gate_n)={point['gate_n']:.6f}",
              *trim.input_stacks({name: ports[name] for name in ("iota1", "iota2", "ivcm") if name not in nets})]
    for name in ("ie1", "ie2"):
        if name not in nets:
            cards.append(f"rbias_{name} {ports[name]} 0 1e6")
    return code, point, cards
