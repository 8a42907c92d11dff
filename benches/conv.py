"""Whole-macro conversion bench"""

import os
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import conversion, logic_power, trim  # noqa: E402

PERIOD = 1 / 32768
RAMP = 10e-6
FIRST_EDGE = 25e-6
RELEASE = 40e-6
STOP = RELEASE + (3 + conversion.CYCLES + 2) * PERIOD
CLOCK_EDGE = 2e-9
SOURCE_OHMS = 1000
STEP_MAX = 50e-9
TRIM_OHMS = 10000
SAVED = ["clk", "pd", "rst_int", "bs", "valid", *[f"code{bit}" for bit in range(11)],
         "x1p", "x1n", "e1", "e2", "supply", "logic"]


def progress(text):
    print(f"conv: {text}", file=sys.stderr, flush=True)


def deck_lines(header, netlist, workdir, code, vdd):
    """The conversion deck: models, cells, the macro, the co-simulated logic and the bench sources."""
    logic = (ROOT / "spice/padtempadc_logic.spice").read_text().replace("$ROOT", str(ROOT))
    logic_copy = Path(workdir) / "padtempadc_logic.spice"
    logic_copy.write_text(logic)
    sel = " ".join(f"sel{k}" for k in range(13))
    codes = " ".join(f"code{bit}" for bit in range(11))
    lines = ["* whole-macro conversion", *Path(header).read_text().split("\n"),
             f".include {netlist}",
             f".include {ROOT / 'spice/padtempadc_analog.spice'}",
             f".include {logic_copy}", "",
             "* supplies, the logic's own for its output cells",
             f"vsupply VDD 0 pwl(0 0 {RAMP:g} {{vdd}})",
             f"vlogic VDDL 0 pwl(0 0 {RAMP:g} {{vdd}})", "",
             "* clock and power-down through a source resistance",
             f"vclock clock_source 0 pulse(0 {{vdd}} {FIRST_EDGE:g} {CLOCK_EDGE:g} {CLOCK_EDGE:g} "
             f"{PERIOD / 2 - CLOCK_EDGE:.6e} {PERIOD:.6e})",
             f"rclock clock_source clk {SOURCE_OHMS}",
             f"vpd pd_source 0 pwl(0 0 {RAMP:g} {{vdd}} {RELEASE:g} {{vdd}} {RELEASE + CLOCK_EDGE:g} 0)",
             f"rpd pd_source pd {SOURCE_OHMS}", "",
             "* static trim pins"]
    for bit in range(4):
        level = "{vdd}" if code >> bit & 1 else "0"
        lines += [f"vtrim{bit} trim{bit}_source 0 pwl(0 0 {RAMP:g} {level})",
                  f"rtrim{bit} trim{bit}_source trim{bit} {TRIM_OHMS}"]
    lines += ["", "* macro and logic",
              f"xanalog clk pd trim0 trim1 trim2 trim3 {sel} chop rst_int bs VDD 0 padtempadc_analog",
              f"xlogic clk pd bs {sel} chop rst_int {codes} valid VDDL 0 padtempadc_logic vddl={{vdd}}", "",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save clk pd rst_int bs valid " + codes + " xanalog.xmod.x1p xanalog.xmod.x1n xanalog.e1 xanalog.e2"
              " i(vsupply) i(vlogic)",
              f"tran 10n {STOP:.6e} 0 {STEP_MAX:g}",
              "let x1p = v(xanalog.xmod.x1p)", "let x1n = v(xanalog.xmod.x1n)",
              "let e1 = v(xanalog.e1)", "let e2 = v(xanalog.e2)",
              "let supply = -i(vsupply)", "let logic = -i(vlogic)",
              "wrdata conversion.txt " + " ".join(SAVED),
              "rusage totcputime", ".endc", ".end"]
    return lines


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    workdir = Path(os.environ["SIGNOFF_DIR"])
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    started = time.time()

    # Trim at 1.8 V and 35 C, as a part is trimmed
    progress("searching the trim code at 1.8 V and 35 C")
    code, _ = trim.find_trim_code(header, netlist, workdir)
    progress(f"trim code {code}")

    # Sensor point at this corner with that code
    point = trim.sensor_point(header, netlist, workdir, code, vdd, temp)
    ideal = conversion.ideal_code(point["ve1"], point["ve2"])
    progress(f"sensor: ve1 {point['ve1']:.5f} V, ve2 {point['ve2']:.5f} V, ideal code {ideal:.2f}")

    # Whole macro from a pd release through the first conversion
    deck = workdir / "conversion.sp"
    deck.write_text("\n".join(deck_lines(header, netlist, workdir, code, vdd)) + "\n")
    progress(f"simulating {STOP * 1e3:.2f} ms of the whole macro")
    trim.run_ngspice(deck, workdir)
    table = conversion.read_table(workdir / "conversion.txt", SAVED)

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

    # Analog power from the reset cycle to E130, the logic's from its own supply and OpenSTA
    start, stop = edges[0] - period, edges[conversion.CYCLES]
    analog_uw = conversion.mean(table["time"], table["supply"], start, stop) * vdd * 1e6
    cells_uw = conversion.mean(table["time"], table["logic"], start, stop) * vdd * 1e6
    record = workdir / "logic_record.txt"
    record.write_text(f"period_ns {period * 1e9:.6f}\nfirst_edge_ns {edges[0] * 1e9:.6f}\n"
                      f"release_ns {RELEASE * 1e9:.6f}\nbits {' '.join(map(str, bits[:conversion.CYCLES + 1]))}\n")
    sta_uw = logic_power.logic_power(str(record), folder=str(workdir / "logic_power"))
    x1_peak = conversion.peak_difference(table, "x1p", "x1n", edges[0], stop)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"trim_code = {code}")
    print(f"ve1_v = {point['ve1']:.6f}")
    print(f"ve2_v = {point['ve2']:.6f}")
    print(f"code = {code_out}")
    print(f"code_ideal = {ideal:.3f}")
    print(f"code_error_lsb = {abs(code_out - ideal):.3f}")
    print(f"x1_peak_v = {x1_peak:.4f}")
    print(f"analog_power_uw = {analog_uw:.3f}")
    print(f"logic_cells_power_uw = {cells_uw:.4f}")
    print(f"logic_sta_power_uw = {sta_uw:.4f}")
    print(f"power_uw = {analog_uw + cells_uw + sta_uw:.3f}")
    print(f"cpu_minutes = {(cpu.ru_utime + cpu.ru_stime) / 60:.2f}")
    progress(f"done in {(time.time() - started) / 60:.1f} minutes of wall time")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"conv: failed: {error}", file=sys.stderr)
        sys.exit(1)
