"""Noise estimate of one conversion

Every figure is an estimate from .noise, because ngspice has no periodic noise analysis and its
devices are silent in a transient.
"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import bias_point  # noqa: E402
from measure import conversion, extracted, noise_fold, trim  # noqa: E402

SWEEP = "dec 10 0.1 1e10 1"
TEST_CURRENT = 0.25e-6
SILENT_RATIO = 0.5
OPERATING_LIMIT = 0.2

CORE = re.compile(r"(?ims)^\.subckt\s+bias_core\b.*?^\.ends\b")

# Outputs of the phase-1 network, and the phase-2 runs as (name, bit)
SENSOR_OUTPUTS = [("q1", "v(q1)"), ("delta", "v(e2,e1)"), ("veb2", "v(e2)"), ("a", "v(probe_a)"), ("b", "v(probe_b)")]
PHASE2_RUNS = [("q2_bit0", 0), ("q2_bit1", 1)]

HIGH = {
    "sel0": "1", "phi1": "p1", "phi1d": "p1", "phi2": "(1-p1)", "phi2d": "(1-p1)",
    "dsamp": "(p1+(1-p1)*b)", "dmove": "((1-p1)*(1-b))", "vsamp": "(p1+(1-p1)*(1-b))", "vmove": "((1-p1)*b)",
}
TRUE_LINES = ("chop", "rst", "phi1", "phi2", "phi1d", "phi2d", "dsamp", "dmove", "vsamp", "vmove")
INT1_PORTS = ([f"sel{unit}" for unit in range(13)] + [f"selb{unit}" for unit in range(13)]
              + ["chop", "chopb", "rst", "rstb", "phi1", "phi1b", "phi2", "phi2b",
                 "dsamp", "dsampb", "dmove", "dmoveb", "vsamp", "vsampb", "vmove", "vmoveb"])
CONTROL_LINES = INT1_PORTS + ["phi1d", "phi1db", "phi2d", "phi2db"]

# Parts of the total, as (group, kind)
PARTS = [(group, kind) for group in ("sensor", "bias_resistor", "sampling", "ota1") for kind in ("thermal", "flicker")]


def say(text):
    print(f"noise: {text}", file=sys.stderr, flush=True)


def level(name):
    """DC level, in units of vdd, of a control line in phase p1 (1 in phi1, 0 in phi2) with bit b.
    Unit 0 is the VEB2 unit."""
    complement = re.fullmatch(r"selb(\d+)", name)
    if complement:
        return f"(1-{level('sel' + complement[1])})"
    if name.endswith("b") and name[:-1] in TRUE_LINES:
        return f"(1-{level(name[:-1])})"
    return HIGH.get(name, "0")


def resistor_lines(netlist):
    """(instance, node, node, width, length, multiplier) of each res_xhigh_po in bias_core."""
    try:
        return extracted.resistors(Path(netlist).read_text(), "bias_core")
    except extracted.ExtractionError as error:
        raise noise_fold.NoiseError(str(error)) from error


def resistor_deck(header, workdir, sizes):
    """One res_xhigh_po of each size on a test current, and a plain resistor of the first one's value."""
    lines = ["* res_xhigh_po noise against a plain resistor", f".include {Path(header).resolve()}", ""]
    for index, (width, length) in enumerate(sizes):
        lines += [f"itest{index} 0 node{index} dc {TEST_CURRENT:g} ac 1",
                  f"xtest{index} node{index} 0 0 sky130_fd_pr__res_xhigh_po w={width:g} l={length:g}"]
    lines += [f"iplain 0 plain dc {TEST_CURRENT:g} ac 1", "rplain plain 0 1k", "",
              ".control", "set num_threads=1", "op"]
    lines += [f"let resistance{index} = v(node{index}) / {TEST_CURRENT:g}" for index in range(len(sizes))]
    lines += [f"print resistance{index}" for index in range(len(sizes))]
    lines += ["alter rplain = $&resistance0",
              "noise v(node0) itest0 lin 1 1k 1k",
              "let simulated_density = onoise_spectrum", "print simulated_density",
              "noise v(plain) iplain lin 1 1k 1k",
              "let plain_density = onoise_spectrum", "print plain_density", ".endc", ".end"]
    path = Path(workdir) / "resistor_noise.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def noise_netlist(netlist, workdir, resistors, resistances):
    """A copy of the netlist whose bias_core carries a plain resistor's noise current across each
    res_xhigh_po, with a noiseless source that cancels the plain resistor's conductance."""
    text = Path(netlist).read_text()
    core = CORE.search(text)
    added = []
    for name, first, second, width, length, multiplier in resistors:
        value = resistances[(width, length)] / multiplier
        added += [f"rnoise_{name} {first} {second} {value:.6g}",
                  f"gnoise_{name} {first} {second} {first} {second} {-1 / value:.6g}"]
    body = core[0]
    ends = re.search(r"(?im)^\.ends\b", body)
    body = body[:ends.start()] + "\n".join(added) + "\n" + body[ends.start():]
    path = Path(workdir) / "cells_noise.spice"
    path.write_text(text[:core.start()] + body + text[core.end():])
    return path


def network_deck(header, netlist, workdir, vdd, cards):
    lines = ["* int1 and sensor noise at static phases", f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}", f".include {ROOT / 'spice' / 'int1.spice'}", "",
             *cards, "",
             "* phase p1 (1 in phi1, 0 in phi2) and held decision b", ".param p1=1 b=0", "",
             "* int1 with its own ota1, the sensor, and int2's sampling capacitors as load",
             f"xdut e1 e2 vcm ibias {' '.join(INT1_PORTS)} x1p x1n VDD 0 int1",
             "xsensor e1 e2 0 pnp_pair",
             "xint2 x1p x1n vcm vcm vcm vcm vcm phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db rst rstb VDD 0 int2_sc",
             "cx1p x1p 0 5f", "cx1n x1n 0 5f", "",
             "* DC paths for the floating nodes: 1 Gohm across Cint, and cmc on the law that the switched-",
             "* capacitor CMFB holds at DC. Each path is noiseless, and its series inductor opens it above",
             "* about 1e-4 Hz, so that the charge on Cint is not shunted anywhere in the sweep.",
             "rsp xdut.sp sp_path 1e9 noisy=0", "lsp sp_path x1p 1e15",
             "rsn xdut.sn sn_path 1e9 noisy=0", "lsn sn_path x1n 1e15",
             "ecm cmcdc 0 value={v(ibias) + (v(x1p) + v(x1n))/2 - v(vcm)}",
             "rcm cmcdc cmc_path 1e9 noisy=0", "lcm cmc_path xdut.cmc 1e15", "",
             "* Supply and common mode. The bench's own source resistors are noiseless.",
             "vdd VDD 0 {vdd}", "vvcm vcm_src 0 dc {vdd/2} ac 1", "rvcm vcm_src vcm 5k noisy=0", "",
             "* phase and control lines"]
    for name in CONTROL_LINES:
        lines += [f"v{name} {name}_src 0 dc {{{level(name)}*vdd}}", f"r{name} {name}_src {name} 2k noisy=0"]
    charge = " ".join(f"- v(xdut.xcore.bp{unit})" for unit in range(13))
    opposite = " ".join(f"+ v(xdut.xcore.bn{unit})" for unit in range(13))
    lines += ["", "* Probes in units of Cu: top-plate charge as phi1 ends, Cint's charge as phi2 ends",
              f"bq1 q1 0 v = 13*v(xdut.xcore.tp) {charge} - 13*v(xdut.xcore.tn) {opposite}",
              "bq2 q2 0 v = 5*(v(x1p) - v(xdut.sp)) - 5*(v(x1n) - v(xdut.sn))",
              "* sensor combinations sampled as phi1 ends (A) and phi2 ends (B)",
              "bprobe_a probe_a 0 v = 11*v(e2) - 12*v(e1)",
              "bprobe_b probe_b 0 v = 13*v(e2) - 12*v(e1)", "",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op",
              "let ve1 = v(e1)", "let ve2 = v(e2)", "let x1_dc_q1 = v(x1p) - v(x1n)", "let x1_cm_q1 = (v(x1p) + v(x1n))/2",
              "print ve1 ve2 x1_dc_q1 x1_cm_q1"]
    # Clear the plots before each run, so that its spectra are the only plot before its integrated one
    for name, output in SENSOR_OUTPUTS:
        lines += ["destroy all", f"noise {output} vvcm {SWEEP}", "setplot previous", f"wrdata {name}.dat all"]
    for name, bit in PHASE2_RUNS:
        lines += ["alterparam p1=0", f"alterparam b={bit}", "reset", "op",
                  f"let x1_dc_{name} = v(x1p) - v(x1n)", f"let x1_cm_{name} = (v(x1p) + v(x1n))/2",
                  f"print x1_dc_{name} x1_cm_{name}",
                  "destroy all", f"noise v(q2) vvcm {SWEEP}", "setplot previous", f"wrdata {name}.dat all"]
    lines += ["echo noise_runs_done = 1", ".endc", ".end"]
    path = Path(workdir) / "noise_network.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def classify(path):
    # The resistor's heads sit inside its kit subcircuit, one level deeper in an extraction
    if path.startswith("xbias_core.rnoise") or (path.startswith("xbias_core.x") and ".rend" in path):
        return "bias_resistor"
    if path.startswith(("xbias_core.", "xbias_dist.", "xsensor.", "xload_")):
        return "sensor"
    if path.startswith("xdut.xota."):
        return "ota1"
    if path.startswith(("xdut.", "xint2.")):
        return "sampling"
    return "bench"


def spectrum(groups, group, kind, length):
    return groups.get((group, kind), [0.0] * length)


def main():
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    workdir = Path(os.environ["SIGNOFF_DIR"])
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    say("an estimate from .noise: ngspice has no periodic noise analysis, so each phase is a static network")

    # Compare res_xhigh_po with a plain resistor
    resistors = resistor_lines(netlist)
    sizes = sorted({(width, length) for _, _, _, width, length, _ in resistors}, key=lambda size: -size[1])
    log = trim.run_ngspice(resistor_deck(header, workdir, sizes), workdir)
    values = trim.read_values(log, [f"resistance{index}" for index in range(len(sizes))]
                              + ["simulated_density", "plain_density"])
    resistances = {size: values[f"resistance{index}"] for index, size in enumerate(sizes)}
    ratio = noise_fold.resistor_ratio(values["simulated_density"], values["plain_density"],
                                      resistances[sizes[0]], temp)
    silent = ratio < SILENT_RATIO
    say(f"res_xhigh_po w={sizes[0][0]:g} l={sizes[0][1]:g} ({resistances[sizes[0]] / 1e3:.1f} kohm): "
        f"{values['simulated_density'] * 1e9:.2f} nV/rtHz against {values['plain_density'] * 1e9:.2f} for a plain resistor")
    if silent:
        say("res_xhigh_po is silent, so bias_core's resistors get plain resistors' noise currents in the noise run")
        run_netlist = noise_netlist(netlist, workdir, resistors, resistances)
    else:
        run_netlist = netlist

    # Trim the reference and take its bias at this corner
    say("trimming the reference at 1.8 V and 35 C")
    code, point, cards = bias_point.bias_cards(header, netlist, workdir, vdd, temp,
                                               {"iota1": "ibias", "ie1": "e1", "ie2": "e2"})
    say(f"trim code {code}, master {point['master_na']:.1f} nA at {vdd:g} V and {temp:g} C")

    # Run .noise of the sensor lines and of int1 in each phase, with the resistors' noise where needed
    say("running .noise of the sensor lines and of int1 in phi1, and in phi2 with bs = 0 and bs = 1")
    log = trim.run_ngspice(network_deck(header, run_netlist, workdir, vdd, cards), workdir)
    states = ["q1"] + [name for name, _ in PHASE2_RUNS]
    point_values = trim.read_values(log, ["ve1", "ve2", "noise_runs_done"] + [f"x1_{kind}_{state}" for state in states
                                                                             for kind in ("dc", "cm")])
    for state in states:
        differential, common = point_values[f"x1_dc_{state}"], point_values[f"x1_cm_{state}"]
        say(f"{state} operating point: x1 {differential * 1e3:.2f} mV, common mode {common:.4f} V")
        if abs(differential) > OPERATING_LIMIT or abs(common - vdd / 2) > OPERATING_LIMIT:
            raise noise_fold.NoiseError(f"int1 is out of its range in the {state} state (x1 {differential:.3f} V, "
                                        f"common mode {common:.3f} V), so the operating point is false")
    say(f"ve1 {point_values['ve1']:.5f} V, ve2 {point_values['ve2']:.5f} V")

    figures, largest = fold(workdir, point_values["ve1"], point_values["ve2"])
    print(f"trim_code = {code}")
    print(f"res_xhigh_po_density_nv = {values['simulated_density'] * 1e9:.4f}")
    print(f"plain_resistor_density_nv = {values['plain_density'] * 1e9:.4f}")
    print(f"res_xhigh_po_noise_ratio = {ratio:.4f}")
    print(f"res_xhigh_po_noise_added = {int(silent)}")
    for name, value in figures.items():
        print(f"{name} = {value:.5f}")
    # The name goes on a line of its own without '=', so that it is not read as a figure
    print(f"largest part: {largest}, {figures['largest_part_rms_c']:.5f} C")
    say(f"rms_c {figures['rms_c']:.4f} C from {noise_fold.SPREAD_HZ:.2f} Hz up, {figures['rms_0p1hz_c']:.4f} C from "
        f"{noise_fold.DRIFT_HZ:g} Hz, {figures['rms_250hz_c']:.4f} C from {noise_fold.CONVERSION_HZ:.0f} Hz; largest part "
        f"{largest} (schematic, ota1, cmfb1 and cap_array1 as the netlist gives them)")


def fold(workdir, ve1, ve2):
    """Figures in C, and the name of the largest part, from the spectra that the noise runs wrote in
    workdir, at the sensor's operating point."""
    workdir = Path(workdir)
    ideal = conversion.ideal_code(ve1, ve2)
    full_scale = noise_fold.ALPHA * (ve2 - ve1) + ve2
    per_lsb = noise_fold.kelvin_per_lsb(ideal)
    bits = noise_fold.loop_bits(ideal / noise_fold.FULL_SCALE)
    say(f"ideal code {ideal:.2f}, {per_lsb:.4f} C per LSB")

    # Read and group every run's spectra
    tables, sweeps = {}, {}
    for name in [name for name, _ in SENSOR_OUTPUTS] + [name for name, _ in PHASE2_RUNS]:
        sweeps[name], columns = noise_fold.read_table(workdir / f"{name}.dat")
        tables[name] = noise_fold.group_spectra(columns, classify)
    frequency = sweeps["q1"]
    if any(sweep != frequency for sweep in sweeps.values()):
        raise noise_fold.NoiseError("the .noise runs were not made on one sweep")
    length = len(frequency)

    say("folding the spectra through the sampling instants and the decimation filter, from "
        + ", ".join(f"{low:.3g} Hz" for _, low in noise_fold.BANDS))
    results = {}
    for suffix, low in noise_fold.BANDS:
        sensor = noise_fold.Sampler(noise_fold.sensor_streams(bits, full_scale), low)
        plain = noise_fold.Sampler(noise_fold.integrator_streams(bits, full_scale), low)
        chopped = noise_fold.Sampler(noise_fold.integrator_streams(bits, full_scale, noise_fold.chopper_signs()), low)

        # Fold the sensor lines through both samples of every cycle
        for group in ("sensor", "bias_resistor"):
            for kind in ("thermal", "flicker"):
                a, b, delta, veb2 = (spectrum(tables[name], group, kind, length) for name in ("a", "b", "delta", "veb2"))
                noise_fold.check_sensor_spectra(a, b, delta, veb2)
                results[(group, kind, suffix)] = sensor.variance(
                    frequency, [a, b], {(0, 1): noise_fold.sensor_cross(delta, veb2)})

        # Fold the integrator's own charge, ota1 through the chopper's signs and held still
        for group, sampler in (("sampling", plain), ("ota1", chopped), ("ota1_unchopped", plain), ("bench", plain)):
            source = "ota1" if group == "ota1_unchopped" else group
            for kind in ("thermal", "flicker"):
                q1, q2_0, q2_1 = (spectrum(tables[name], source, kind, length) for name in ("q1", "q2_bit0", "q2_bit1"))
                results[(group, kind, suffix)] = sampler.variance(
                    frequency, [q1, q2_0, q2_1], {(1, 2): noise_fold.correlated(q2_0, q2_1)})

    def rms_c(suffix, *pairs):
        return per_lsb * sum(results[(group, kind, suffix)] for group, kind in pairs) ** 0.5

    # Total of each band, and the chopper held still in the row's band
    totals = {suffix: rms_c(suffix, *PARTS) for suffix, _ in noise_fold.BANDS}
    bench = rms_c("", ("bench", "thermal"), ("bench", "flicker"))
    if bench > 0.1 * totals[""]:
        raise noise_fold.NoiseError(f"devices outside the blocks make {bench:.3g} C of {totals['']:.3g} C")
    held = [pair if pair != ("ota1", "flicker") else ("ota1_unchopped", "flicker") for pair in PARTS]
    parts = {f"{group}_{kind}": rms_c("", (group, kind)) for group, kind in PARTS}
    largest, largest_c = noise_fold.largest(parts)

    figures = {
        "band_low_hz": noise_fold.SPREAD_HZ,
        "ideal_code": ideal,
        "kelvin_per_lsb": per_lsb,
        "sensor_thermal_rms_c": parts["sensor_thermal"],
        "sensor_flicker_rms_c": parts["sensor_flicker"],
        "sensor_rms_c": rms_c("", ("sensor", "thermal"), ("sensor", "flicker")),
        "bias_resistor_rms_c": rms_c("", ("bias_resistor", "thermal"), ("bias_resistor", "flicker")),
        "sampling_rms_c": rms_c("", ("sampling", "thermal"), ("sampling", "flicker")),
        "ota1_rms_c": parts["ota1_thermal"],
    }
    for suffix, _ in noise_fold.BANDS:
        figures[f"ota1_flicker{suffix}_rms_c"] = rms_c(suffix, ("ota1", "flicker"))
        figures[f"ota1_flicker_unchopped{suffix}_rms_c"] = rms_c(suffix, ("ota1_unchopped", "flicker"))
    figures["rms_unchopped_c"] = rms_c("", *held)
    figures["largest_part_rms_c"] = largest_c
    figures["rms_0p1hz_c"] = totals["_0p1hz"]
    figures["rms_250hz_c"] = totals["_250hz"]
    figures["rms_c"] = totals[""]
    return figures, largest


if __name__ == "__main__":
    try:
        main()
    except (trim.SimulationError, noise_fold.NoiseError, conversion.MeasurementError, OSError, KeyError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
