"""Writes measure/temperature_fit.py: the fixed transfer from code to temperature, from the model.

Runs the model bench at the typical corner without mismatch, takes the model's ideal code 2048 mu at
1.8 V over 0 to 70 C (the bench's table model_sweep.txt), and fits temperature to the code with a
second-order polynomial. Run it from the project's root: python3 scripts/fit_temperature.py
"""

import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import conversion  # noqa: E402

OUT = ROOT / "build" / "temperature_fit"
COMMAND = ["signoff", "sim", "signoff/padtempadc.toml", "model", "--corner", "tt_1v80_27C", "--samples", "0",
           "--out", str(OUT)]
TEMPS = [float(temp) for temp in range(0, 75, 5)]


def points(table):
    """(temperature, ideal code) of each 1.8 V row of the model bench's table."""
    found = []
    for line in table.split("\n"):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 5:
            raise conversion.MeasurementError(f"unreadable row of the model's table: {line}")
        temp, vdd, _, mu, _ = map(float, fields)
        if abs(vdd - 1.8) < 1e-6:
            found.append((temp, conversion.FULL_SCALE * mu))
    if sorted(t for t, _ in found) != TEMPS:
        raise conversion.MeasurementError(f"the table holds 1.8 V points at {sorted(t for t, _ in found)}, not at {TEMPS}")
    return sorted(found)


def main():
    print("fit_temperature: running the model bench at tt_1v80_27C", flush=True)
    done = subprocess.run(COMMAND, cwd=ROOT, capture_output=True, text=True)
    # signoff sim exits with 1 when a row misses; the table itself must be there
    if done.returncode not in (0, 1):
        sys.exit(f"{' '.join(COMMAND)} exited with {done.returncode}:\n{done.stdout}{done.stderr}")
    tables = sorted(OUT.rglob("model_sweep.txt"))
    if len(tables) != 1:
        sys.exit(f"fit_temperature: {len(tables)} model tables under {OUT}, not one")
    pairs = points(tables[0].read_text())
    temps = numpy.array([t for t, _ in pairs])
    codes = numpy.array([c for _, c in pairs])
    c2, c1, c0 = numpy.polyfit(codes, temps, 2)
    worst = max(abs(c0 + c1 * c + c2 * c * c - t) for t, c in pairs)
    lines = [
        '"""Fixed transfer from code to temperature (generated file; do not edit)',
        "",
        "Written by scripts/fit_temperature.py from the model bench at the typical corner (signoff sim ...",
        "model, tt_1v80_27C, no mismatch): the model's ideal code 2048 mu at 1.8 V, with its parameters from",
        "the corner's block runs and res_xhigh_po's coefficient as the kit states it. The fit's largest",
        f"residual is {worst:.3f} C.",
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
    print(f"fit_temperature: wrote measure/temperature_fit.py, largest residual {worst:.3f} C")


if __name__ == "__main__":
    main()
