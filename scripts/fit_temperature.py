"""Writes measure/temperature_fit.py: temperature as a function of the code, from the schematic sensor.

Runs the trim bench at the typical corner and 1.8 V over 0 to 70 C without mismatch, takes each
point's emitter voltages, turns them into the ideal code, and fits temperature to the code with a
second-order polynomial. Run it from the project's root: python3 scripts/fit_temperature.py
"""

import re
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import conversion  # noqa: E402

TEMPS = [0, 10, 20, 27, 35, 45, 55, 70]
COMMAND = ["signoff", "sim", "signoff/padtempadc.toml", "trim", "--corner", "tt_1v80_27C",
           "--at", "temp=" + ",".join(map(str, TEMPS)), "--at", "vdd=1.8", "--samples", "0",
           "--out", "build/temperature_fit"]
LINE = re.compile(r"^trim tt_1v80_27C temp=([-\d.]+) vdd=1\.8: (.*)$", re.M)


def points(text):
    """(temperature, ideal code) of each nominal line that the trim bench printed."""
    found = []
    for temp, figures in LINE.findall(text):
        values = dict(item.split("=", 1) for item in figures.split(", "))
        found.append((float(temp), conversion.ideal_code(float(values["ve1"]), float(values["ve2"]))))
    if sorted(t for t, _ in found) != [float(t) for t in TEMPS]:
        raise conversion.MeasurementError(f"the run gave points at {sorted(t for t, _ in found)}, not at {TEMPS}")
    return sorted(found)


def main():
    done = subprocess.run(COMMAND, cwd=ROOT, capture_output=True, text=True)
    # signoff sim exits with 1 when a row misses, and the bias_trim row is judged at these
    # temperatures too (it holds only at 35 C); the points themselves must all be there
    if done.returncode not in (0, 1):
        sys.exit(f"{' '.join(COMMAND)} exited with {done.returncode}:\n{done.stdout}{done.stderr}")
    pairs = points(done.stdout)
    temps = numpy.array([t for t, _ in pairs])
    codes = numpy.array([c for _, c in pairs])
    c2, c1, c0 = numpy.polyfit(codes, temps, 2)
    worst = max(abs(c0 + c1 * c + c2 * c * c - t) for t, c in pairs)
    lines = [
        '"""Temperature from the code at the typical corner (generated file; do not edit)',
        "",
        "Written by scripts/fit_temperature.py from the trim bench's sensor points on the schematic",
        f"(signoff sim ... trim, tt_1v80_27C, 1.8 V, no mismatch); the fit's largest residual is {worst:.3f} C.",
        '"""',
        "",
        "# (temperature in C, ideal code) at each point",
        "POINTS = [" + ", ".join(f"({t:g}, {c:.3f})" for t, c in pairs) + "]",
        "",
        "# temperature = C0 + C1 * code + C2 * code ** 2",
        f"C0 = {float(c0)!r}",
        f"C1 = {float(c1)!r}",
        f"C2 = {float(c2)!r}",
        "",
    ]
    (ROOT / "measure/temperature_fit.py").write_text("\n".join(lines))
    print(f"wrote measure/temperature_fit.py, largest residual {worst:.3f} C")


if __name__ == "__main__":
    main()
