"""Power-down supply current"""

import os
import sys

from measure import conversion

# Sixteen clock periods, so that each window holds whole cycles of the clock's edges
WINDOW = 16 / 32768
SETTLED = 0.03


def settled_current(table):
    """Mean supply current over the last window, after checking that it matches the window before."""
    time, current = table["time"], table["supply"]
    end = time[-1]
    if end - 2 * WINDOW < time[0]:
        raise conversion.MeasurementError("the record is shorter than two averaging windows")
    last = conversion.mean(time, current, end - WINDOW, end)
    before = conversion.mean(time, current, end - 2 * WINDOW, end - WINDOW)
    if last <= 0:
        raise conversion.MeasurementError(f"the supply delivers {last:.3g} A, not a positive current")
    if abs(last - before) > SETTLED * last:
        raise conversion.MeasurementError(f"the current moved from {before:.4g} to {last:.4g} A, so it has not settled")
    return last


def main(folder):
    table = conversion.read_table(os.path.join(folder, "powerdown.txt"), ["supply"])
    current = settled_current(table)
    print(f"pd: analog supply current {current * 1e9:.3f} nA over the last {WINDOW * 1e6:.1f} us", file=sys.stderr)
    print(f"current_na = {current * 1e9:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except (conversion.MeasurementError, OSError) as error:
        print(f"pd: failed: {error}", file=sys.stderr)
        sys.exit(1)
