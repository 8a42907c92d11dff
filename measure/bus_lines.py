"""Bus lines of int1 with bs between the rails"""

import os
import sys

from measure import conversion

LINES = ("d", "v")


def line_overlap(table, vdd):
    """Highest level that the sample and move lines of one bus reach together, in V.

    Each line's move switch must close at least once, so that a record in
    which nothing moves cannot pass.
    """
    worst = 0.0
    for line in LINES:
        sample, move = table[line + "samp"], table[line + "move"]
        if not conversion.crossings(table["time"], move, vdd / 2, True):
            raise conversion.MeasurementError(f"{line}move never closes")
        worst = max(worst, max(min(a, b) for a, b in zip(sample, move)))
    return worst


def main(folder):
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = conversion.read_table(os.path.join(folder, "bus_lines.txt"), ["dsamp", "dmove", "vsamp", "vmove"])
    print(f"bus_overlap_v = {line_overlap(table, vdd):.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except (conversion.MeasurementError, OSError, KeyError) as error:
        print(f"bus_lines: failed: {error}", file=sys.stderr)
        sys.exit(1)
