"""Order of the latched controls against the phases"""

import os
import sys

from measure import conversion

LINES = ("sel0", "chop", "rst")


def order_margins(table, line, vdd):
    """For each change of a latched line, its delay after phi2d fell and its lead before phi1 falls, in s."""
    time = table["time"]
    changes = sorted(conversion.crossings(time, table[line], vdd / 2, True)
                     + conversion.crossings(time, table[line], vdd / 2, False))
    if not changes:
        raise conversion.MeasurementError(f"{line} never changes")
    opened = conversion.crossings(time, table["phi2d"], vdd / 2, False)
    sampled = conversion.crossings(time, table["phi1"], vdd / 2, False)
    margins = []
    for change in changes:
        before = [t for t in opened if t <= change]
        after = [t for t in sampled if t >= change]
        if not before or not after:
            raise conversion.MeasurementError(f"{line} changes at {change:g} s outside a phi2d fall and phi1 fall")
        margins.append((change - before[-1], after[0] - change))
    return margins


def least_margin(table, vdd):
    """The least of every delay and lead over all latched lines."""
    return min(min(pair) for line in LINES for pair in order_margins(table, line, vdd))


def main(folder):
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = conversion.read_table(os.path.join(folder, "phases.txt"), ["phi1", "phi2d", *LINES])
    for line in LINES:
        pairs = order_margins(table, line, vdd)
        text = ", ".join(f"{after * 1e9:.0f} ns after phi2d, {lead * 1e9:.0f} ns before phi1 falls" for after, lead in pairs)
        print(f"phases: {line}: {text}", file=sys.stderr)
    print(f"order_margin_ns = {least_margin(table, vdd) * 1e9:.2f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except (conversion.MeasurementError, OSError) as error:
        print(f"phases: failed: {error}", file=sys.stderr)
        sys.exit(1)
