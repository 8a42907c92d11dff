"""Wake bench"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import macro_deck  # noqa: E402
from measure import conversion, extracted, trim, wake  # noqa: E402

# pd falls 10 ns after one rising edge, and 1 us before another
RELEASES = {"after_edge": macro_deck.FIRST_EDGE + macro_deck.PERIOD + 10e-9,
            "before_edge": macro_deck.FIRST_EDGE + 2 * macro_deck.PERIOD - 1e-6}
AFTER_RELEASE = 6 * macro_deck.PERIOD
PROBES = {**macro_deck.LATCH_PROBES, **macro_deck.SUPPLY_PROBES}


def master_current(netlist):
    """The drain current of bias_dist's input diode, found again in an extracted bias_dist."""
    diode = extracted.instance(netlist, "bias_dist", "xmni").lower()
    return f"@m.xmacro.xanalog.xdist.{diode}.msky130_fd_pr__nfet_01v8[id]"


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    workdir = Path(os.environ["SIGNOFF_DIR"])

    master = master_current(netlist)
    saves = ["pd", master, *PROBES.values()]
    lets = {"master": master, "pd": "pd", **macro_deck.vectors(PROBES)}

    # Trim at 1.8 V and 35 C, as a part is trimmed
    print("wake: searching the trim code at 1.8 V and 35 C", file=sys.stderr, flush=True)
    code, _ = trim.find_trim_code(header, netlist, workdir)

    # Release pd at each point of the clock
    for case, release in RELEASES.items():
        print(f"wake: {case}: pd falls at {release * 1e6:.3f} us, trim code {code}", file=sys.stderr, flush=True)
        macro_deck.simulate(header, netlist, workdir, code, release, release + AFTER_RELEASE,
                            saves, lets, f"wake_{case}")

    wake.main(workdir)

    # Latch changes without a cause, from each release on
    vdd = float(os.environ["SIGNOFF_VDD"])
    changes = 0
    for case, release in RELEASES.items():
        table = conversion.read_table(workdir / f"wake_{case}.txt", list(lets))
        for line, count in conversion.latch_changes(table, macro_deck.LATCHED, vdd, release).items():
            if count:
                print(f"wake: {case}: {line} changed {count} times outside its window", file=sys.stderr)
            changes += count
    print(f"latch_changes = {changes}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError, KeyError) as error:
        print(f"wake: failed: {error}", file=sys.stderr)
        sys.exit(1)
