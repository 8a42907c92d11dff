"""Plots for the README: a transistor conversion and the sensor's code over temperature

Run from the project's root after `make conv`:
    python3 scripts/plot_results.py build/conv/spec/conv/tt_1v80_27C
It writes doc/plots/conversion_tt.png from the conv bench's record in that folder,
and doc/plots/sensor_code.png from the points in measure/temperature_fit.py.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import conversion, temperature_fit  # noqa: E402

NAMES = ["clk", "pd", "rst_int", "bs", "valid", *[f"code{bit}" for bit in range(11)],
         "x1p", "x1n", "e1", "e2", "supply", "logic"]


def plot_conversion(folder, out):
    table = conversion.read_table(Path(folder) / "conversion.txt", NAMES)
    time_ms = [t * 1e3 for t in table["time"]]
    x1 = [p - n for p, n in zip(table["x1p"], table["x1n"])]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4), sharex=True)
    top.plot(time_ms, x1, linewidth=0.6)
    top.set_ylabel("x1 (V)")
    top.grid(True, linewidth=0.3)
    bottom.plot(time_ms, table["bs"], linewidth=0.6, color="tab:orange", label="bs")
    bottom.plot(time_ms, table["rst_int"], linewidth=0.8, color="tab:green", label="rst_int")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (ms)")
    bottom.legend(loc="upper right", fontsize=7)
    bottom.grid(True, linewidth=0.3)
    figure.suptitle("Transistor conversion, schematic, tt 1.8 V 27 C (conv bench)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def plot_sensor(out):
    temps = [t for t, _ in temperature_fit.POINTS]
    codes = [c for _, c in temperature_fit.POINTS]
    figure, axis = plt.subplots(figsize=(5, 3.2))
    axis.plot(temps, codes, "o-", markersize=3)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("ideal code")
    axis.grid(True, linewidth=0.3)
    axis.set_title("Ideal code of the schematic sensor, tt 1.8 V (trim bench)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def main(folder):
    plots = ROOT / "doc/plots"
    plots.mkdir(parents=True, exist_ok=True)
    print("plotting the conversion")
    plot_conversion(folder, plots / "conversion_tt.png")
    print("plotting the sensor's code")
    plot_sensor(plots / "sensor_code.png")


if __name__ == "__main__":
    main(sys.argv[1])
