"""Plots for the datasheet and the README, from a sign-off run's results

Run from the project's root after a whole `signoff run` (or `make test`):
    python3 scripts/plot_results.py build/signoff/padtempadc/spec
It writes into doc/plots:
    model_code.png     the model's code against temperature at the three corners and supplies
    model_error.png    the model's error after the one-point trim, corners and mismatch samples
    conversion_tt.png  x1, bs and rst_int of the transistor conversion at tt (conv bench)
    wake_tt.png        master current, pd, the logic's supply and reset and rst_int after a pd release at tt
                       (wake bench)
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import conversion  # noqa: E402

CORNERS = ("tt_1v80_27C", "ss_1v62_0C", "ff_1v98_70C")
SUPPLIES = (1.62, 1.8, 1.98)
STYLES = {1.62: ":", 1.8: "-", 1.98: "--"}


def read_sweep(path):
    """Rows (temperature, supply, code, mu, error) of the model bench's table."""
    rows = []
    for line in Path(path).read_text().split("\n"):
        if line.strip() and not line.startswith("#"):
            temp, vdd, code, mu, error = line.split()
            rows.append((float(temp), float(vdd), int(code), float(mu), float(error)))
    if not rows:
        raise conversion.MeasurementError(f"{path} holds no rows")
    return rows


def series(rows, supply, column):
    chosen = sorted(row for row in rows if abs(row[1] - supply) < 1e-6)
    return [row[0] for row in chosen], [row[column] for row in chosen]


def plot_model_code(folder, out):
    figure, axis = plt.subplots(figsize=(5.5, 3.4))
    for corner, colour in zip(CORNERS, ("tab:blue", "tab:red", "tab:green")):
        rows = read_sweep(folder / "model" / corner / "model_sweep.txt")
        for supply in SUPPLIES:
            temps, codes = series(rows, supply, 2)
            axis.plot(temps, codes, STYLES[supply], color=colour, linewidth=0.9,
                      label=f"{corner.split('_')[0]} process, {supply:g} V")
    axis.set_xlabel("die temperature (C)")
    axis.set_ylabel("code")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=6, ncol=3, loc="upper left")
    axis.set_title("Code against temperature (model, parameters from each corner's block runs)", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def plot_model_error(folder, out):
    figure, axis = plt.subplots(figsize=(5.5, 3.4))
    samples = sorted((folder / "model").glob("tt_1v80_27C_sample_*"))
    for index, sample in enumerate(samples):
        rows = read_sweep(sample / "model_sweep.txt")
        for supply in SUPPLIES:
            temps, errors = series(rows, supply, 4)
            axis.plot(temps, errors, STYLES[supply], color="0.6", linewidth=0.6,
                      label="mismatch samples at tt" if index == 0 and supply == 1.8 else None)
    for corner, colour in zip(CORNERS, ("tab:blue", "tab:red", "tab:green")):
        rows = read_sweep(folder / "model" / corner / "model_sweep.txt")
        for supply in SUPPLIES:
            temps, errors = series(rows, supply, 4)
            axis.plot(temps, errors, STYLES[supply], color=colour, linewidth=1.0,
                      label=f"{corner.split('_')[0]}" if supply == 1.8 else None)
    for limit in (-2, 2):
        axis.axhline(limit, color="black", linewidth=0.6)
    axis.set_xlabel("die temperature (C)")
    axis.set_ylabel("error after trim (C)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=6, loc="lower left")
    axis.set_title("Error after a one-point trim at 35 C, 1.8 V (model; dotted 1.62 V, dashed 1.98 V)", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def plot_conversion(folder, out):
    names = ["rst_int", "bs", "x1p", "x1n"]
    table = conversion.read_table(folder / "conv" / "tt_1v80_27C" / "conversion.txt", names)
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
    figure.suptitle("Transistor conversion at tt, 1.8 V, 27 C (conv bench, schematic, int1 core extracted)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def plot_wake(folder, out):
    table = conversion.read_table(folder / "wake" / "tt_1v80_27C" / "wake_after_edge.txt",
                                  ["master", "pd", "rst", "vddl", "lrst"])
    time_us = [t * 1e6 for t in table["time"]]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 3.6), sharex=True)
    master = [value * 1e9 for value in table["master"]]
    top.plot(time_us, master, linewidth=0.8)
    # Clip the start-up kick's spike so that the settling shows
    top.set_ylim(0, 1.6 * master[-1])
    top.set_ylabel("master (nA)")
    top.grid(True, linewidth=0.3)
    bottom.plot(time_us, table["pd"], linewidth=0.8, label="pd")
    bottom.plot(time_us, table["vddl"], linewidth=0.8, label="vddl, the logic's supply")
    bottom.plot(time_us, table["lrst"], linewidth=0.8, label="lrst, the logic's reset")
    bottom.plot(time_us, table["rst"], linewidth=0.8, label="rst_int at int1")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="upper right", fontsize=7)
    bottom.grid(True, linewidth=0.3)
    figure.suptitle("Wake at tt, 1.8 V, 27 C: pd released 10 ns after a rising edge (wake bench, schematic)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def main(folder):
    folder = Path(folder)
    plots = ROOT / "doc" / "plots"
    plots.mkdir(parents=True, exist_ok=True)
    print("plot_results: the model's code")
    plot_model_code(folder, plots / "model_code.png")
    print("plot_results: the model's error after trim")
    plot_model_error(folder, plots / "model_error.png")
    print("plot_results: the transistor conversion")
    plot_conversion(folder, plots / "conversion_tt.png")
    print("plot_results: the wake")
    plot_wake(folder, plots / "wake_tt.png")


if __name__ == "__main__":
    main(sys.argv[1])
