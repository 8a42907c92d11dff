"""Loop-gain bench of an OTA in its switched-capacitor load, biased from the reference"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import bias_point  # noqa: E402
from measure import margin, trim  # noqa: E402

# The bias outputs that each deck takes by name
NETS = {
    "ota1": {"iota1": "ibias", "ie1": "e1", "ie2": "e2"},
    "ota2": {"iota2": "ibias"},
}


def run_loop(deck, header, netlist, workdir, vdd, temp, code=None):
    """Bias the deck's OTA from the trimmed reference and run its probe runs in workdir; the trim code."""
    deck, workdir = Path(deck), Path(workdir)
    block = deck.stem
    if block not in NETS:
        raise ValueError(f"no bias nets for {deck}")

    # Trim the reference and take its bias at this corner
    if code is None:
        print(f"{block}: trimming the reference at 1.8 V and 35 C", file=sys.stderr, flush=True)
    code, point, cards = bias_point.bias_cards(header, netlist, workdir, vdd, temp, NETS[block], code)
    print(f"{block}: trim code {code}, master {point['master_na']:.1f} nA at {vdd:g} V and {temp:g} C",
          file=sys.stderr, flush=True)

    # Put the reference in front of the deck's own circuit
    title, *body = deck.read_text().split("\n")
    body = [re.sub(r"^\.include\s+(spice/\S+)", lambda found: f".include {ROOT / found[1]}", line) for line in body]
    run = workdir / f"{block}_loop.sp"
    run.write_text("\n".join([title, f".include {header}", f".include {netlist}", "", *cards, *body]))
    trim.read_values(trim.run_ngspice(run, workdir), [])
    return code


def main(arguments):
    if len(arguments) < 2:
        raise SystemExit("usage: python3 benches/ota_loop.py DECK CONFIGURATION [CONFIGURATION ...]")
    deck, configurations = Path(arguments[0]), arguments[1:]
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    workdir = Path(os.environ["SIGNOFF_DIR"])
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    code = run_loop(deck, header, netlist, workdir, vdd, temp)

    # Margins from the probe runs
    print(f"trim_code = {code}")
    margin.main([str(workdir), *configurations])


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (trim.SimulationError, OSError, ValueError) as error:
        raise SystemExit(f"ota_loop: {error}")
