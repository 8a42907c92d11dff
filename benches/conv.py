"""Whole-macro conversion bench"""

import os
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import macro_deck  # noqa: E402
import model_blocks  # noqa: E402
import model_run  # noqa: E402
from measure import conversion, logic_power, trim  # noqa: E402

RELEASE = 40e-6
STOP = RELEASE + (3 + conversion.CYCLES + 2) * macro_deck.PERIOD
LOGIC = ["clk", "pd", "valid", *[f"code{bit}" for bit in range(11)]]
ANALOG = "xmacro.xanalog"
MODULATOR = macro_deck.MODULATOR
PROBES = {"x1p": f"{MODULATOR}.x1p", "x1n": f"{MODULATOR}.x1n", "e1": f"{ANALOG}.e1", "e2": f"{ANALOG}.e2",
          "vcm": f"{ANALOG}.vcm", "sp": f"{MODULATOR}.xint1.sp", "sn": f"{MODULATOR}.xint1.sn",
          "phi1": f"{MODULATOR}.phi1", "phi2": f"{MODULATOR}.phi2", "rst_int": "xmacro.rst_int",
          **macro_deck.LATCH_PROBES, **macro_deck.SUPPLY_PROBES}
EDGE_LOAD = "i(v.xmacro.xlogic.v_edge)"
SAVES = [*LOGIC, *PROBES.values(), "i(vsupply)", macro_deck.SWITCH_CURRENT, EDGE_LOAD]
LETS = {**{name: name for name in LOGIC}, **macro_deck.vectors(PROBES),
        "supply": "-i(vsupply)", "switch": macro_deck.SWITCH_CURRENT, "edge_load": EDGE_LOAD}


def progress(text):
    print(f"conv: {text}", file=sys.stderr, flush=True)


def evaluate(workdir, vdd):
    """Code, sensor voltages, node excursions, latch changes and power of the conversion in workdir."""
    table = conversion.read_table(workdir / "conversion.txt", list(LETS))

    # Edges, bits and the code that the logic wrote
    edges, period = conversion.conversion_edges(table, vdd, RELEASE)
    bits = conversion.bits_at_edges(table, edges, period, vdd)
    weighted, expected = conversion.decimate(bits[1:conversion.CYCLES + 1])
    code_out, valid = conversion.code_at(table, edges[conversion.CYCLES] + period / 4, vdd)
    if not valid:
        raise conversion.MeasurementError("valid is low a quarter cycle after E130")
    if code_out != expected:
        raise conversion.MeasurementError(f"the logic wrote {code_out}, its bits give {expected} (D = {weighted})")
    progress(f"bits give D = {weighted}; the logic wrote code {code_out}")

    # Power from the reset cycle to E130. The switch carries the logic's output cells and the stand-in
    # for the logic's own edges, whose place OpenSTA's estimate takes.
    start, stop = edges[0] - period, edges[conversion.CYCLES]
    supply, switch, edge_load = (conversion.mean(table["time"], table[name], start, stop) * vdd * 1e6
                                 for name in ("supply", "switch", "edge_load"))
    analog_uw = supply - switch
    cells_uw = switch - edge_load
    droop = 1 - conversion.lowest(table, "vddl", start, stop) / vdd
    record = workdir / "logic_record.txt"
    record.write_text(f"period_ns {period * 1e9:.6f}\nfirst_edge_ns {edges[0] * 1e9:.6f}\n"
                      f"release_ns {RELEASE * 1e9:.6f}\nbits {' '.join(map(str, bits[:conversion.CYCLES + 1]))}\n")
    sta_uw = logic_power.logic_power(str(record), folder=str(workdir / "logic_power"))
    x1_peak = conversion.peak_difference(table, "x1p", "x1n", edges[0], stop)

    # Sensor voltages as the array sampled them, at the end of each counted phi1
    samples = [t for t in conversion.crossings(table["time"], table["phi1"], vdd / 2, False) if edges[0] < t < stop]
    if len(samples) != conversion.CYCLES:
        raise conversion.MeasurementError(f"{len(samples)} ends of phi1 between E0 and E130, not {conversion.CYCLES}")
    ve1, ve2 = (conversion.sampled_mean(table, name, samples) for name in ("e1", "e2"))

    # Summing nodes in phi2 and the lowest emitter lines
    excursion = conversion.gated_peak(table, ["sp", "sn"], "vcm", "phi2", vdd, edges[0], stop)
    differential = conversion.gated_peak(table, ["sp"], "sn", "phi2", vdd, edges[0], stop)
    e1_low, e2_low = (conversion.lowest(table, name, edges[0], stop) for name in ("e1", "e2"))

    # Latch changes without a cause, from the release on
    changes = conversion.latch_changes(table, macro_deck.LATCHED, vdd, RELEASE)
    for line, count in changes.items():
        if count:
            progress(f"{line} changed {count} times outside its window")
    return {"code": code_out, "x1_peak": x1_peak, "analog_uw": analog_uw, "cells_uw": cells_uw, "sta_uw": sta_uw,
            "edge_uw": edge_load, "droop": droop,
            "ve1": ve1, "ve2": ve2, "excursion": excursion, "differential": differential,
            "e1_low": e1_low, "e2_low": e2_low, "changes": sum(changes.values())}


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    workdir = Path(os.environ["SIGNOFF_DIR"])
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    started = time.time()

    # Trim at 1.8 V and 35 C, as a part is trimmed
    progress("searching the trim code at 1.8 V and 35 C")
    search = trim.find_trim_code(header, netlist, workdir)
    code = search[0]
    progress(f"trim code {code}")

    # Sensor point at this corner with that code, unloaded
    point = trim.sensor_point(header, netlist, workdir, code, vdd, temp)
    ideal_dc = conversion.ideal_code(point["ve1"], point["ve2"])
    progress(f"sensor: ve1 {point['ve1']:.5f} V, ve2 {point['ve2']:.5f} V, unloaded ideal code {ideal_dc:.2f}")

    # The model at this corner, from its own block runs. The resistor keeps the coefficient that the
    # simulator gives it, so that the model and the transistors see the same bias.
    progress("block runs for the model's parameters")
    folder = workdir / "model"
    folder.mkdir(exist_ok=True)
    params, info = model_blocks.measure(header, netlist, folder, vdd, temp, search)
    params["res_tc1"], params["res_tc2"] = info["res_tc_sim"]
    model_blocks.write(folder / "model.params", params)
    [model_point] = model_run.convert(folder, folder / "model.params", [(temp, vdd)], code)
    progress(f"model: code {model_point['code']}, 2048 mu {2048 * model_point['mu']:.2f}")

    # Whole macro from a pd release through the first conversion
    progress(f"simulating {STOP * 1e3:.2f} ms of the whole macro")
    macro_deck.simulate(header, netlist, workdir, code, RELEASE, STOP, SAVES, LETS, "conversion")
    figures = evaluate(workdir, vdd)
    ideal = conversion.ideal_code(figures["ve1"], figures["ve2"])
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"trim_code = {code}")
    print(f"ve1_v = {figures['ve1']:.6f}")
    print(f"ve2_v = {figures['ve2']:.6f}")
    print(f"ve1_unloaded_v = {point['ve1']:.6f}")
    print(f"ve2_unloaded_v = {point['ve2']:.6f}")
    print(f"code = {figures['code']}")
    print(f"code_ideal = {ideal:.3f}")
    print(f"code_ideal_unloaded = {ideal_dc:.3f}")
    print(f"sensor_loading_lsb = {ideal_dc - ideal:.3f}")
    print(f"code_error_lsb = {abs(figures['code'] - ideal):.3f}")
    print(f"model_code = {model_point['code']}")
    print(f"model_code_ideal = {2048 * model_point['mu']:.3f}")
    print(f"model_error_lsb = {abs(figures['code'] - model_point['code'])}")
    print(f"x1_peak_v = {figures['x1_peak']:.4f}")
    print(f"summing_excursion_mv = {figures['excursion'] * 1e3:.2f}")
    print(f"summing_differential_mv = {figures['differential'] * 1e3:.2f}")
    print(f"e1_lowest_v = {figures['e1_low']:.4f}")
    print(f"e2_lowest_v = {figures['e2_low']:.4f}")
    print(f"latch_changes = {figures['changes']}")
    print(f"analog_power_uw = {figures['analog_uw']:.3f}")
    print(f"logic_cells_power_uw = {figures['cells_uw']:.4f}")
    print(f"logic_sta_power_uw = {figures['sta_uw']:.4f}")
    print(f"logic_edge_load_uw = {figures['edge_uw']:.4f}")
    print(f"logic_supply_droop_pct = {figures['droop'] * 100:.3f}")
    print(f"power_uw = {figures['analog_uw'] + figures['cells_uw'] + figures['sta_uw']:.3f}")
    print(f"cpu_minutes = {(cpu.ru_utime + cpu.ru_stime) / 60:.2f}")
    progress(f"done in {(time.time() - started) / 60:.1f} minutes of wall time")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"conv: failed: {error}", file=sys.stderr)
        sys.exit(1)
