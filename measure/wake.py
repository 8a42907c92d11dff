"""Wake time from a power-down release"""

import os
import sys

from measure import conversion

NOMINAL_A = 250e-9
STARTED = 0.5
BAND = 0.02
FINAL_WINDOW = 20e-6
CASES = ("after_edge", "before_edge")
SUPPLY_READY = 0.95


def ready_time(table, release, vdd):
    """Seconds from the release to the first integration, or None where the bias is not ready by then.

    The first integration starts where phase_gen's latched rst falls. The
    bias counts as ready once the master current stays within 2% of its
    final value (the mean of the last 20 us) and the reference has reached
    half its nominal current.
    """
    time, master = table["time"], table["master"]
    if time[-1] - FINAL_WINDOW <= release:
        raise conversion.MeasurementError("the record ends too soon after the release to give a final value")
    final = conversion.mean(time, master, time[-1] - FINAL_WINDOW, time[-1])
    if final < STARTED * NOMINAL_A:
        return None
    falls = [t for t in conversion.crossings(time, table["rst"], vdd / 2, False) if t > release]
    if not falls:
        raise conversion.MeasurementError("rst never falls after the release")
    start = falls[0]
    outside = [t for t, current in zip(time, master) if t > release and abs(current - final) > BAND * final]
    settled = outside[-1] if outside else release
    if settled >= start:
        return None
    return start - release


def supply_margin(table, release, vdd):
    """Seconds from the logic's switched supply first reaching 95% of vdd to the fall of the logic's reset.

    Both are taken after the release. The margin is negative where the reset lets go first.
    """
    time = table["time"]
    rises = [t for t in conversion.crossings(time, table["vddl"], SUPPLY_READY * vdd, True) if t > release]
    if not rises:
        raise conversion.MeasurementError("the logic's supply never reaches 95% of VDD after the release")
    falls = [t for t in conversion.crossings(time, table["lrst"], vdd / 2, False) if t > release]
    if not falls:
        raise conversion.MeasurementError("the logic's reset never falls after the release")
    return falls[0] - rises[0]


def main(folder):
    """Print the later of the two releases' ready times in us, and the least margin of the logic's supply
    before its reset lets go; print no ready time if either release is not ready."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    times = []
    margins = []
    for case in CASES:
        table = conversion.read_table(os.path.join(folder, f"wake_{case}.txt"), ["master", "rst", "pd", "vddl", "lrst"])
        releases = conversion.crossings(table["time"], table["pd"], vdd / 2, False)
        if len(releases) != 1:
            raise conversion.MeasurementError(f"{case}: pd falls {len(releases)} times, not once")
        margin = supply_margin(table, releases[0], vdd)
        print(f"wake: {case}: the logic's supply reaches 95% {margin * 1e6:.3f} us before its reset falls",
              file=sys.stderr)
        margins.append(margin)
        ready = ready_time(table, releases[0], vdd)
        if ready is None:
            print(f"wake: {case}: the bias is not within 2% before the first integration", file=sys.stderr)
        else:
            print(f"wake: {case}: first integration {ready * 1e6:.2f} us after the release", file=sys.stderr)
        times.append(ready)
    print(f"logic_supply_margin_us = {min(margins) * 1e6:.4f}")
    if None not in times:
        print(f"ready_us = {max(times) * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except (conversion.MeasurementError, OSError, KeyError, IndexError) as error:
        print(f"wake: failed: {error}", file=sys.stderr)
        sys.exit(1)
