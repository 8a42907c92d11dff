"""Bias trim bench"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import trim  # noqa: E402


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    workdir = Path(os.environ["SIGNOFF_DIR"])
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])

    # Search at 1.8 V and 35 C
    print(f"searching the 16 trim codes at {trim.SEARCH_VDD:g} V and {trim.SEARCH_TEMP:g} C", file=sys.stderr)
    code, currents = trim.find_trim_code(header, netlist, workdir)
    print("currents in nA by code: " + " ".join(f"{current:.1f}" for current in currents), file=sys.stderr)

    # Measure with that code at the run's own supply and temperature
    print(f"measuring code {code} at {vdd:g} V and {temp:g} C", file=sys.stderr)
    point = trim.operating_point(header, netlist, workdir, code, vdd, temp)

    margins = point["margins_mv"]
    for role in ("main", "cascode"):
        units = [name for name in margins if name.startswith(f"ie2_{role}_")]
        margins[f"ie2_{role}"] = min(margins.pop(name) for name in units)

    # Step size and order of the 16 codes
    largest_step, monotonic = trim.step_figures(currents)

    # res_xhigh_po's coefficient as simulated and as the kit states it
    print("comparing res_xhigh_po's temperature coefficient with the kit's", file=sys.stderr)
    tc_sim, tc_kit = trim.resistor_tc(header, workdir)

    print(f"code = {code}")
    print(f"largest_step_pct = {largest_step:.3f}")
    print(f"monotonic = {int(monotonic)}")
    print(f"res_tc_sim_ppm = {tc_sim:.1f}")
    print(f"res_tc_kit_ppm = {tc_kit:.1f}")
    print(f"master_search_na = {currents[code]:.3f}")
    print(f"master_na = {point['master_na']:.3f}")
    print(f"error_pct = {trim.error_pct(point['master_na']):.4f}")
    print(f"ie1_na = {point['ie1_na']:.3f}")
    print(f"ie2_na = {point['ie2_na']:.3f}")
    print(f"ie_ratio = {point['ie2_na'] / point['ie1_na']:.5f}")
    print(f"ve1 = {point['ve1']:.5f}")
    print(f"ve2 = {point['ve2']:.5f}")
    for name, margin in margins.items():
        print(f"vsd_margin_{name}_mv = {margin:.1f}")
    least = min(margins, key=margins.get)
    print(f"least VSD margin in {least}", file=sys.stderr)
    print(f"vsd_margin_least_mv = {margins[least]:.1f}")


if __name__ == "__main__":
    try:
        main()
    except trim.SimulationError as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
