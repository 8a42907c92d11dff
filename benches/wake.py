"""Wake bench"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import macro_deck  # noqa: E402
from measure import conversion, trim, wake  # noqa: E402

# pd falls 10 ns after one rising edge, and 1 us before another
RELEASES = {"after_edge": macro_deck.FIRST_EDGE + macro_deck.PERIOD + 10e-9,
            "before_edge": macro_deck.FIRST_EDGE + 2 * macro_deck.PERIOD - 1e-6}
AFTER_RELEASE = 6 * macro_deck.PERIOD
MASTER = "@m.xmacro.xanalog.xdist.xmni.msky130_fd_pr__nfet_01v8[id]"
PROBES = {**macro_deck.LATCH_PROBES, **macro_deck.SUPPLY_PROBES}
SAVES = ["pd", MASTER, *PROBES.values()]
LETS = {"master": MASTER, "pd": "pd", **macro_deck.vectors(PROBES)}


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    workdir = Path(os.environ["SIGNOFF_DIR"])

    # Trim at 1.8 V and 35 C, as a part is trimmed
    print("wake: searching the trim code at 1.8 V and 35 C", file=sys.stderr, flush=True)
    code, _ = trim.find_trim_code(header, netlist, workdir)

    # Release pd at each point of the clock
    for case, release in RELEASES.items():
        print(f"wake: {case}: pd falls at {release * 1e6:.3f} us, trim code {code}", file=sys.stderr, flush=True)
        macro_deck.simulate(header, netlist, workdir, code, release, release + AFTER_RELEASE,
                            SAVES, LETS, f"wake_{case}")

    wake.main(workdir)

    # Latch changes without a cause, from each release on
    vdd = float(os.environ["SIGNOFF_VDD"])
    changes = 0
    for case, release in RELEASES.items():
        table = conversion.read_table(workdir / f"wake_{case}.txt", list(LETS))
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
