"""Wake time from a power-down release"""

import os
import sys

from measure import conversion

NOMINAL_A = 250e-9
STARTED = 0.5
BAND = 0.02
FINAL_WINDOW = 20e-6
CASES = ("after_edge", "before_edge")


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


def main(folder):
    """Print the later of the two releases' ready times in us; print nothing if either is not ready."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    times = []
    for case in CASES:
        table = conversion.read_table(os.path.join(folder, f"wake_{case}.txt"), ["master", "rst", "pd"])
        releases = conversion.crossings(table["time"], table["pd"], vdd / 2, False)
        if len(releases) != 1:
            raise conversion.MeasurementError(f"{case}: pd falls {len(releases)} times, not once")
        ready = ready_time(table, releases[0], vdd)
        if ready is None:
            print(f"wake: {case}: the bias is not within 2% before the first integration", file=sys.stderr)
            return
        print(f"wake: {case}: first integration {ready * 1e6:.2f} us after the release", file=sys.stderr)
        times.append(ready)
    print(f"ready_us = {max(times) * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except (conversion.MeasurementError, OSError, KeyError, IndexError) as error:
        print(f"wake: failed: {error}", file=sys.stderr)
        sys.exit(1)
