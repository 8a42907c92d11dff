"""Block runs for the real-number model's parameters"""

import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import bias_point  # noqa: E402
import int1_chop  # noqa: E402
import ota_loop  # noqa: E402
from measure import extracted, margin, trim  # noqa: E402

BOLTZMANN_OVER_Q = 8.617333262e-5
KELVIN = 273.15
T35 = 308.15
UNITS = 13
SWEEP_TEMPS = [float(temp) for temp in range(0, 75, 5)]
SWEEP_SUPPLIES = (1.62, 1.8, 1.98)
REFERENCE = (35.0, 1.8)
RESISTOR_SCALE = 1.01
ARRAY_PORTS = ["tp", "tn", "sp", "sn", "x1p", "x1n", *[f"bp{unit}" for unit in range(UNITS)],
               *[f"bn{unit}" for unit in range(UNITS)], "vss"]
ARRAY_FREQUENCIES = (1e5, 5.5e5, 1e6)
EMITTER_POLE_FACTOR = 10.0
GATE_TOLERANCE = 5e-3

NAMES = ["master_code0_a", "master_log_step", "ie1_per_master", "bias_supply_slope", "bias_temp_exponent",
         "bias_resistor_exponent", "res_tc1", "res_tc2", "ie_ratio", "ie_ratio_supply", "ie_ratio_temp",
         "pnp_n", "pnp_eg", "pnp_xti", "pnp_re", "pnp_re_exponent", "pnp1_is", "pnp2_is",
         *[f"cu_p{unit}" for unit in range(UNITS)], *[f"cu_n{unit}" for unit in range(UNITS)],
         "cint_p", "cint_n", "ota1_gain", "ota1_offset", "int2_gain", "comparator_k", "comparator_offset",
         "e1_capacitance", "e2_capacitance"]

# The comparator weighs two x1 input units against one x2 unit by design, and its offset is left to the
# loop, so neither is characterised here
COMPARATOR_K = 2.0
COMPARATOR_OFFSET = 0.0

# The emitter's series term scales as (T/T35)^2. It stands for the kit's high injection and base
# current, which a constant re cannot follow: with it the fit leaves about 3 uV in VE2 - VE1 at tt
# against 53 uV with a constant re (and a negative one).
RE_EXPONENT = 2.0


class BlockRunError(RuntimeError):
    """A block run that failed, or a value that its output lacks."""


def say(text):
    print(f"model_blocks: {text}", file=sys.stderr, flush=True)


def thermal_voltage(kelvin):
    return BOLTZMANN_OVER_Q * kelvin


# Fits

def fit_master(currents_na):
    """(current at code 0 in A, log step per code) of ln I = ln a + step * code over the codes."""
    if len(currents_na) < 2 or any(not math.isfinite(value) or value <= 0 for value in currents_na):
        raise BlockRunError("the trim search needs two or more positive currents")
    codes = numpy.arange(len(currents_na), dtype=float)
    step, intercept = numpy.polyfit(codes, numpy.log(numpy.asarray(currents_na) * 1e-9), 1)
    return float(math.exp(intercept)), float(step)


def reference_point(sweep):
    """The sweep's point at 35 C and 1.8 V."""
    for point in sweep:
        if abs(point["temp"] - REFERENCE[0]) < 1e-9 and abs(point["vdd"] - REFERENCE[1]) < 1e-9:
            return point
    raise BlockRunError("the sweep has no point at 35 C and 1.8 V")


def fit_bias(sweep):
    """(supply slope in 1/V, temperature exponent) of ln(IE1 / IE1 at 35 C, 1.8 V) over the sweep."""
    reference = reference_point(sweep)["ie1"]
    rows = [[point["vdd"] - REFERENCE[1], math.log((point["temp"] + KELVIN) / T35)] for point in sweep]
    values = [math.log(point["ie1"] / reference) for point in sweep]
    (slope, exponent), *_ = numpy.linalg.lstsq(numpy.array(rows), numpy.array(values), rcond=None)
    return float(slope), float(exponent)


def fit_ratio(sweep):
    """(ratio, relative supply slope in 1/V, relative temperature slope in 1/K) of IE2 / IE1."""
    rows = [[1.0, point["vdd"] - REFERENCE[1], point["temp"] + KELVIN - T35] for point in sweep]
    values = [point["ie2"] / point["ie1"] for point in sweep]
    (ratio, supply, temp), *_ = numpy.linalg.lstsq(numpy.array(rows), numpy.array(values), rcond=None)
    return float(ratio), float(supply / ratio), float(temp / ratio)


def emitter_base(params, current, saturation35, kelvin):
    """VEB of one PNP of the sensor at a current and temperature, as the model evaluates it."""
    thermal = thermal_voltage(kelvin)
    ratio = kelvin / T35
    saturation = saturation35 * ratio ** (params["pnp_xti"] / params["pnp_n"]) * math.exp(
        (ratio - 1) * params["pnp_eg"] / (params["pnp_n"] * thermal))
    return (params["pnp_n"] * thermal * math.log(current / saturation)
            + params["pnp_re"] * ratio ** params["pnp_re_exponent"] * current)


def fit_sensor(sweep):
    """PNP parameters from every point's VE1, VE2, IE1 and IE2, and the largest residuals in uV.

    VEB = n VT ln IE - (n ln IS) VT - xti VT ln(T/T35) - eg (T/T35 - 1) + re (T/T35)^2 IE is linear in
    (n, n ln IS1, n ln IS2, xti, eg, re), so both devices are fitted together by least squares.
    """
    rows, values = [], []
    for point in sweep:
        kelvin = point["temp"] + KELVIN
        thermal = thermal_voltage(kelvin)
        for device in (1, 2):
            current = point[f"ie{device}"]
            rows.append([thermal * math.log(current), -thermal if device == 1 else 0.0,
                         -thermal if device == 2 else 0.0, -thermal * math.log(kelvin / T35),
                         -(kelvin / T35 - 1), current * (kelvin / T35) ** RE_EXPONENT])
            values.append(point[f"ve{device}"])
    matrix = numpy.array(rows)
    scale = numpy.linalg.norm(matrix, axis=0)
    solution, _, rank, _ = numpy.linalg.lstsq(matrix / scale, numpy.array(values), rcond=None)
    if rank < matrix.shape[1]:
        raise BlockRunError(f"the sensor sweep fixes only {rank} of the 6 PNP parameters")
    n, log1, log2, xti, eg, re_ = (solution / scale).tolist()
    params = {"pnp_n": n, "pnp_eg": eg, "pnp_xti": xti, "pnp_re": re_, "pnp_re_exponent": RE_EXPONENT,
              "pnp1_is": math.exp(log1 / n), "pnp2_is": math.exp(log2 / n)}

    # Residuals of each line and of their difference
    worst = {"ve1_uv": 0.0, "ve2_uv": 0.0, "dveb_uv": 0.0}
    for point in sweep:
        kelvin = point["temp"] + KELVIN
        first = emitter_base(params, point["ie1"], params["pnp1_is"], kelvin) - point["ve1"]
        second = emitter_base(params, point["ie2"], params["pnp2_is"], kelvin) - point["ve2"]
        for name, residual in (("ve1_uv", first), ("ve2_uv", second), ("dveb_uv", second - first)):
            worst[name] = max(worst[name], abs(residual) * 1e6)
    return params, worst


def resistor_quadratic(low, middle, high, span=35.0):
    """(tc1, tc2) of r(T)/r(35 C) = 1 + tc1 (T - 35) + tc2 (T - 35)^2 through r at 35 C - span, 35 C
    and 35 C + span."""
    below, above = low / middle - 1, high / middle - 1
    return (above - below) / (2 * span), (above + below) / (2 * span ** 2)


def capacitances(frequency, currents):
    """C = |i| / (2 pi f) of each named current of a 1 V AC drive. Every frequency must agree to 0.1%."""
    found = {}
    for name, values in currents.items():
        each = [abs(value) / (2 * math.pi * step) for step, value in zip(frequency, values)]
        middle = sorted(each)[len(each) // 2]
        if middle <= 0 or max(abs(value - middle) for value in each) > 1e-3 * middle:
            raise BlockRunError(f"{name} does not behave as a capacitance over the sweep: "
                                + " ".join(f"{value:.4g}" for value in each))
        found[name] = sum(each) / len(each)
    return found


def line_capacitance(frequency, impedance, factor=EMITTER_POLE_FACTOR):
    """(C, pole frequency, frequency used) of a line seen as r_e in parallel with C, with C taken
    from the admittance at factor times the frequency where |Z| has fallen by the square root of 2."""
    if len(frequency) < 3:
        raise BlockRunError("an emitter line's sweep needs three or more points")
    resistance = abs(impedance[0])
    pole = next((step for step, value in zip(frequency, impedance) if abs(value) < resistance / math.sqrt(2)), None)
    if pole is None:
        raise BlockRunError("the emitter line's impedance never falls below its low-frequency value over root 2")
    target = pole * factor
    index = min(range(len(frequency)), key=lambda k: abs(math.log(frequency[k] / target)))
    if frequency[index] < target / 2:
        raise BlockRunError(f"the sweep ends below {target:.3g} Hz, well above the line's pole at {pole:.3g} Hz")
    admittance = 1 / impedance[index]
    if admittance.imag <= 0:
        raise BlockRunError("the emitter line does not look capacitive above its pole")
    return admittance.imag / (2 * math.pi * frequency[index]), pole, frequency[index]


def area_ratio(netlist_text, subcircuit="int2_sc"):
    """Cs2 / Cint2 of int2_sc from its cap_mim_m3_1 instances: tp-bp and tn-bn sampling, s2p-x2p and
    s2n-x2n integration. Both sides must give the same ratio."""
    body = re.search(rf"(?ims)^\.subckt\s+{subcircuit}\b(.*?)^\.ends", netlist_text)
    if not body:
        raise BlockRunError(f"the netlist has no subcircuit {subcircuit}")
    text = re.sub(r"\n\+", " ", body[1])
    areas = {}
    for line in text.split("\n"):
        words = line.split()
        if len(words) < 4 or not words[0].lower().startswith("x") or words[3].lower() != "sky130_fd_pr__cap_mim_m3_1":
            continue
        settings = {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", line)}
        try:
            area = float(settings["w"]) * float(settings["l"]) * float(settings.get("mf", 1)) * float(settings.get("m", 1))
        except (KeyError, ValueError):
            raise BlockRunError(f"{subcircuit} has a capacitor without a numeric W and L: {line.strip()}") from None
        pair = tuple(sorted(node.lower() for node in words[1:3]))
        areas[pair] = areas.get(pair, 0.0) + area
    ratios = []
    for sample, integrate in ((("bp", "tp"), ("s2p", "x2p")), (("bn", "tn"), ("s2n", "x2n"))):
        if not areas.get(sample) or not areas.get(integrate):
            raise BlockRunError(f"{subcircuit} lacks the {'-'.join(sample)} or {'-'.join(integrate)} capacitor")
        ratios.append(areas[sample] / areas[integrate])
    if abs(ratios[0] - ratios[1]) > 1e-9 * ratios[0]:
        raise BlockRunError(f"{subcircuit}'s sides differ: {ratios[0]:.6g} and {ratios[1]:.6g}")
    return ratios[0]


# Decks and their outputs

def read_ac(path):
    """Frequencies and complex vectors of a wrdata file; a missing or garbled file raises BlockRunError."""
    try:
        return margin.read_ac(path)
    except (OSError, ValueError, IndexError) as error:
        raise BlockRunError(f"cannot read {path}: {error}") from None


def sweep_tag(supply_index, temp_index):
    return f"{supply_index}_{temp_index}"


def scaled_header(header, workdir):
    """A copy of the header whose res_xhigh_po sheet resistance is multiplied by the parameter xhigh_rs_scale.

    ngspice honours neither alterparam nor a later .param for the kit's sheet resistance, whose definition
    carries a GAUSS term outside the braces, so the kit's parameter file is copied with the scale written
    into that line. The GAUSS term stays, because it takes a draw and so keeps every device's mismatch
    draw the same as in the trim search.
    """
    text = Path(header).read_text()
    include = re.search(r'(?im)^\.include\s+"?([^"\s]*parameters_res_\w+\.spice)"?\s*$', text)
    if not include:
        raise BlockRunError("the header includes no resistor parameters")
    parameters = Path(include[1]).read_text()
    line = re.compile(r"(?im)^(\.param\s+sw_sky130_fd_pr__res_xhigh_po_rs\s*=\s*)\{([^}]*)\}(.*)$")
    if len(line.findall(parameters)) != 1:
        raise BlockRunError(f"{include[1]} does not define res_xhigh_po's sheet resistance once")
    copy = Path(workdir) / "parameters_res_scaled.spice"
    copy.write_text(line.sub(lambda found: f"{found[1]}{{({found[2]})*xhigh_rs_scale}}{found[3]}", parameters))
    scaled = Path(workdir) / "header_scaled.spice"
    scaled.write_text(text.replace(include[0], f".param xhigh_rs_scale=1\n.include {copy.resolve()}"))
    return scaled


def sweep_deck(header, netlist, workdir, code):
    """One deck that releases pd at every point of the sweep with the code set, then once more at 35 C
    and 1.8 V with res_xhigh_po's sheet resistance scaled."""
    circuit = [re.sub(r"^(vtrim\d trim\d 0 dc )(\S+)$", lambda found: found[1] + ("{vdd}" if float(found[2]) else "0"),
                      line) for line in trim._circuit(netlist, REFERENCE[1], code)]
    body = extracted.resistor_body(netlist, "bias_core", "xr0", "xcore")
    lines = [f"* model block sweep at trim code {code}", *trim._models(header, REFERENCE[1], REFERENCE[0]),
             *circuit, "", ".control", "set num_threads=1"]

    def release(tag):
        return [f"tran 100n {trim.STOP:g} 0 500n",
                f"meas tran master_{tag} find i(vmaster) at={trim.FINAL:g}",
                f"meas tran early_{tag} find i(vmaster) at={trim.EARLY:g}",
                f"meas tran ie1_{tag} find i(vie1) at={trim.FINAL:g}",
                f"meas tran ie2_{tag} find i(vie2) at={trim.FINAL:g}",
                f"meas tran ve1_{tag} find v(e1) at={trim.FINAL:g}",
                f"meas tran ve2_{tag} find v(e2) at={trim.FINAL:g}",
                f"meas tran ve1early_{tag} find v(e1) at={trim.EARLY:g}",
                f"meas tran ve2early_{tag} find v(e2) at={trim.EARLY:g}"]

    for supply_index, supply in enumerate(SWEEP_SUPPLIES):
        lines += [f"* {supply:g} V", f"alterparam vdd={supply:g}", "reset", "save i(vmaster) i(vie1) i(vie2) e1 e2"]
        for temp_index, temp in enumerate(SWEEP_TEMPS):
            lines += [f"option temp={temp:g}", *release(sweep_tag(supply_index, temp_index))]
            if (temp, supply) == REFERENCE:
                lines += [f"let rbody_nominal = @b.{body}[v] / @b.{body}[i]", "print rbody_nominal"]

    # Scaled sheet resistance; the printed body value shows that the scale took effect
    lines += ["* sheet resistance scaled", f"alterparam vdd={REFERENCE[1]:g}",
              f"alterparam xhigh_rs_scale={RESISTOR_SCALE:g}", "reset", "save i(vmaster) i(vie1) i(vie2) e1 e2",
              f"option temp={REFERENCE[0]:g}", *release("scaled"),
              f"let rbody_scaled = @b.{body}[v] / @b.{body}[i]", "print rbody_scaled", ".endc"]
    return trim._write(workdir, "model_sweep", lines)


def read_sweep(log):
    """The sweep's points, the scaled run's master current and the two body values, from the deck's log."""
    tags = [sweep_tag(s, t) for s in range(len(SWEEP_SUPPLIES)) for t in range(len(SWEEP_TEMPS))] + ["scaled"]
    kinds = ("master", "early", "ie1", "ie2", "ve1", "ve2", "ve1early", "ve2early")
    values = trim.read_values(log, [f"{kind}_{tag}" for tag in tags for kind in kinds] + ["rbody_nominal", "rbody_scaled"])
    sweep, drift = [], 0.0
    for supply_index, supply in enumerate(SWEEP_SUPPLIES):
        for temp_index, temp in enumerate(SWEEP_TEMPS):
            tag = sweep_tag(supply_index, temp_index)
            trim._check_settled(values[f"master_{tag}"], values[f"early_{tag}"], f"the master current at {temp:g} C, {supply:g} V")
            point = {"temp": temp, "vdd": supply, "master": values[f"master_{tag}"]}
            point.update({name: values[f"{name}_{tag}"] for name in ("ie1", "ie2", "ve1", "ve2")})
            if min(point["ie1"], point["ie2"]) <= 0:
                raise BlockRunError(f"an emitter current at {temp:g} C, {supply:g} V is not positive")
            drift = max(drift, *(abs(values[f"{line}_{tag}"] - values[f"{line}early_{tag}"]) for line in ("ve1", "ve2")))
            sweep.append(point)
    trim._check_settled(values["master_scaled"], values["early_scaled"], "the master current with the scaled resistor")
    resistor = {"master_nominal": reference_point(sweep)["master"], "master_scaled": values["master_scaled"],
                "rbody_nominal": values["rbody_nominal"], "rbody_scaled": values["rbody_scaled"]}
    return sweep, resistor, drift * 1e6


def resistor_exponent(resistor, scale=RESISTOR_SCALE):
    """p = -d ln I / d ln R from the nominal and scaled runs, once the body value shows the scale."""
    seen = resistor["rbody_scaled"] / resistor["rbody_nominal"]
    if abs(seen / scale - 1) > 1e-3:
        raise BlockRunError(f"the resistor body moved by {seen:.6f}, not {scale:g}, so the scale did not take effect")
    return -math.log(resistor["master_scaled"] / resistor["master_nominal"]) / math.log(seen)


def array_deck(header, netlist, workdir):
    """cap_array1 alone with every port on its own 0 V source, driven in turn at tp, tn, sp and sn."""
    lines = ["* cap_array1 unit capacitances", f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}",
             "", f"xarray {' '.join(ARRAY_PORTS)} cap_array1", "",
             "* every port at AC ground through its own source",
             *[f"v{port} {port} 0 dc 0 ac 0" for port in ARRAY_PORTS], "",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for drive in ("tp", "tn", "sp", "sn"):
        others = " ".join(f"i(v{port})" for port in ARRAY_PORTS if port != drive)
        lines += [f"alter @v{drive}[acmag] = 1",
                  f"ac lin {len(ARRAY_FREQUENCIES)} {ARRAY_FREQUENCIES[0]:g} {ARRAY_FREQUENCIES[-1]:g}",
                  f"wrdata array_{drive}.dat {others}", f"alter @v{drive}[acmag] = 0"]
    lines += [".endc"]
    return trim._write(workdir, "model_array", lines)


def read_array(folder):
    """Unit and integration capacitances (F) from the array deck's four outputs."""
    found = {}
    for side, top, summing, output in (("p", "tp", "sp", "x1p"), ("n", "tn", "sn", "x1n")):
        frequency, currents = read_ac(Path(folder) / f"array_{top}.dat")
        needed = {f"i(vb{side}{unit})": f"cu_{side}{unit}" for unit in range(UNITS)}
        missing = set(needed) - set(currents)
        if missing:
            raise BlockRunError(f"array_{top}.dat lacks {', '.join(sorted(missing))}")
        for current, value in capacitances(frequency, {name: currents[name] for name in needed}).items():
            found[needed[current]] = value
        frequency, currents = read_ac(Path(folder) / f"array_{summing}.dat")
        if f"i(v{output})" not in currents:
            raise BlockRunError(f"array_{summing}.dat lacks i(v{output})")
        found[f"cint_{side}"] = capacitances(frequency, {output: currents[f"i(v{output})"]})[output]
    return found


def emitter_deck(header, netlist, workdir, vdd, bias):
    """The sensor on the trimmed reference with the emitter lines' wire loads, an AC current into e1 and then e2.

    Each line holds its PNP, pnp_pair's decoupling capacitors, bias_dist's output devices and the wire
    loads from bias_dist to the sensor and from the sensor to int1. int1's bus switches are left out.
    """
    lines = ["* emitter line capacitance", f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}",
             f".include {ROOT / 'spice' / 'padtempadc_analog_wires.spice'}", "",
             f"vsupply VDD 0 {vdd:g}", *bias, "", "* sensor and the wire loads of the bias and emitter lines",
             "xsensor e1 e2 0 pnp_pair",
             "xwires bias_master e1 e2 bias_iota1 bias_iota2 bias_ivcm e1 e2 0 0 padtempadc_analog_wires", "",
             "* test currents", "iline1 0 e1 dc 0 ac 0", "iline2 0 e2 dc 0 ac 0", "",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op",
             "let op_gate_p = v(xbias_core.gate_p)", "let op_gate_n = v(xbias_core.gate_n)",
             "let op_ve1 = v(e1)", "let op_ve2 = v(e2)", "print op_gate_p op_gate_n op_ve1 op_ve2"]
    for line in (1, 2):
        lines += [f"alter @iline{line}[acmag] = 1", "ac dec 20 1k 1g", f"let z{line} = v(e{line})",
                  f"wrdata emitter_e{line}.dat z{line}", f"alter @iline{line}[acmag] = 0"]
    lines += [".endc"]
    return trim._write(workdir, "model_emitter", lines)


def read_emitter(folder):
    """(C, pole, frequency used) of e1 and e2 from the emitter deck's two outputs."""
    found = {}
    for line in (1, 2):
        frequency, vectors = read_ac(Path(folder) / f"emitter_e{line}.dat")
        if f"z{line}" not in vectors:
            raise BlockRunError(f"emitter_e{line}.dat lacks z{line}")
        found[f"e{line}"] = line_capacitance(frequency, vectors[f"z{line}"])
    return found


# Block runs

def measure(header, netlist, workdir, vdd, temp, search=None):
    """Parameters of the model from the block runs at this corner or sample, and what they came from.

    search is the trim search's (code, currents) where the bench has run it already.
    """
    workdir = Path(workdir).resolve()
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    info = {}

    # Trim search at 1.8 V and 35 C
    if search is None:
        say("searching the 16 trim codes at 1.8 V and 35 C")
        search = trim.find_trim_code(header, netlist, workdir)
    code, currents = search
    info.update(trim_code=code, search_currents_na=currents)
    master_a, master_step = fit_master(currents)
    say(f"trim code {code}; master {currents[0]:.1f} to {currents[-1]:.1f} nA, fit {master_a * 1e9:.2f} nA "
        f"times exp({master_step:.5f} code)")

    # Sweep of the reference and sensor, and the scaled resistor
    say(f"releasing pd at {len(SWEEP_TEMPS) * len(SWEEP_SUPPLIES)} points, 0 to 70 C at "
        f"{', '.join(f'{supply:g}' for supply in SWEEP_SUPPLIES)} V, then with the sheet resistance scaled")
    deck = sweep_deck(scaled_header(header, workdir), netlist, workdir, code)
    sweep, resistor, drift_uv = read_sweep(trim.run_ngspice(deck, workdir))
    reference = reference_point(sweep)
    if abs(reference["master"] * 1e9 / currents[code] - 1) > 1e-3:
        raise BlockRunError(f"the sweep's master at 35 C and 1.8 V is {reference['master'] * 1e9:.3f} nA, "
                            f"the search gave {currents[code]:.3f} nA at the same code")
    info.update(sweep=[{name: point[name] for name in ("temp", "vdd", "ie1", "ie2", "ve1", "ve2")} for point in sweep],
                resistor=resistor, ve_drift_uv=drift_uv)
    say(f"emitter voltages moved by at most {drift_uv:.2f} uV over the last 6 us of each release")

    params = {"master_code0_a": master_a, "master_log_step": master_step,
              "ie1_per_master": reference["ie1"] / (master_a * math.exp(master_step * code))}
    params["bias_supply_slope"], params["bias_temp_exponent"] = fit_bias(sweep)
    params["bias_resistor_exponent"] = resistor_exponent(resistor)
    say(f"res_xhigh_po body {resistor['rbody_nominal']:.1f} to {resistor['rbody_scaled']:.1f} ohm, master "
        f"{resistor['master_nominal'] * 1e9:.3f} to {resistor['master_scaled'] * 1e9:.3f} nA")
    params["ie_ratio"], params["ie_ratio_supply"], params["ie_ratio_temp"] = fit_ratio(sweep)

    # Sensor fit over both devices
    sensor, residuals = fit_sensor(sweep)
    params.update(sensor)
    info["sensor_residuals_uv"] = residuals
    say(f"sensor fit residuals: VE1 {residuals['ve1_uv']:.2f} uV, VE2 {residuals['ve2_uv']:.2f} uV, "
        f"VE2 - VE1 {residuals['dveb_uv']:.2f} uV")
    if residuals["dveb_uv"] > 10:
        say("the fit leaves more than 10 uV in VE2 - VE1, so the model's VEB lacks a term. The error follows "
            "temperature and the emitter current, as the kit's non-ideal base current and high injection give.")

    # Resistor coefficients, the kit's and as simulated
    say("reading res_xhigh_po's temperature coefficients")
    values = trim.resistor_tc_values(header, workdir)
    params["res_tc1"], params["res_tc2"] = resistor_quadratic(*(values[f"kit_{index}"] for index in range(3)))
    info["res_tc_sim"] = resistor_quadratic(*(values[f"sim_{index}"] for index in range(3)))

    # Array units
    say("measuring cap_array1's units from its netlist")
    trim.read_values(trim.run_ngspice(array_deck(header, netlist, workdir), workdir), [])
    params.update(read_array(workdir))

    # Emitter lines
    say(f"measuring the emitter lines' capacitance at {vdd:g} V and {temp:g} C")
    _, point, bias = bias_point.bias_cards(header, netlist, workdir, vdd, temp, {"ie1": "e1", "ie2": "e2"}, code)
    log = trim.run_ngspice(emitter_deck(header, netlist, workdir, vdd, bias), workdir)
    state = trim.read_values(log, ["op_gate_p", "op_gate_n", "op_ve1", "op_ve2"])
    for name in ("gate_p", "gate_n", "ve1", "ve2"):
        if abs(state[f"op_{name}"] - point[name]) > GATE_TOLERANCE:
            raise BlockRunError(f"the emitter deck's operating point has {name} at {state[f'op_{name}']:.4f} V, "
                                f"the release settled at {point[name]:.4f} V")
    lines = read_emitter(workdir)
    params["e1_capacitance"], params["e2_capacitance"] = lines["e1"][0], lines["e2"][0]
    info["emitter_lines"] = lines
    for name, (capacitance, pole, used) in lines.items():
        say(f"{name}: pole {pole / 1e3:.1f} kHz, {capacitance * 1e12:.4f} pF at {used / 1e6:.3f} MHz")

    # ota1 offset in unity feedback
    say("measuring ota1's offset in unity feedback")
    _, _, bias = bias_point.bias_cards(header, netlist, workdir, vdd, temp, {"iota1": "ibias"}, code)
    text, _ = int1_chop.simulate(int1_chop.offset_deck(header, netlist, vdd, bias), "ota1_offset", workdir)
    found = re.search(r"(?m)^v\(outp\)-v\(outn\)\s*=\s*(\S+)", text)
    if not found:
        raise BlockRunError("the ota1 offset run printed no output voltage")
    # outp drives inn and outn drives inp, so the output difference is the offset that adds to inp - inn
    params["ota1_offset"] = float(found[1])

    # ota1 gain in hold
    say("running ota1's loop bench for its gain in hold")
    ota_loop.run_loop(ROOT / "benches" / "ota1.sp", header, netlist, workdir, vdd, temp, code)
    # Cint alone closes the hold loop, so its feedback factor is close to 1 and the low-frequency
    # loop gain stands for ota1's own gain
    try:
        _, _, gain_db = margin.configuration(str(workdir), "hold", "dm")
    except (OSError, ValueError) as error:
        raise BlockRunError(f"ota1's hold loop gives no gain: {error}") from None
    params["ota1_gain"] = 10 ** (gain_db / 20)

    # Design constants of int2 and the comparator
    params["int2_gain"] = area_ratio(netlist.read_text())
    params["comparator_k"], params["comparator_offset"] = COMPARATOR_K, COMPARATOR_OFFSET

    missing = [name for name in NAMES if name not in params]
    if missing or any(not math.isfinite(params[name]) for name in NAMES):
        raise BlockRunError(f"parameters missing or not finite: {', '.join(missing) or 'see the fits'}")
    return {name: float(params[name]) for name in NAMES}, info


# Parameter file

def write(path, params):
    missing = [name for name in NAMES if name not in params]
    if missing:
        raise BlockRunError(f"no value for {', '.join(missing)}")
    lines = ["# padtempadc model parameters, generated by benches/model_blocks.py from block runs"]
    lines += [f"{name} {params[name]:.10g}" for name in NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    """The parameters of a file that write() made. A missing file, a garbled line or a missing name raises."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BlockRunError(f"cannot read the parameter file {path}: {error}") from None
    params = {}
    for number, line in enumerate(text.split("\n"), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 2 or words[0] not in NAMES or words[0] in params:
            raise BlockRunError(f"{path}: line {number} is not a known name and a value: {line}")
        try:
            params[words[0]] = float(words[1])
        except ValueError:
            raise BlockRunError(f"{path}: line {number} has no number: {line}") from None
        if not math.isfinite(params[words[0]]):
            raise BlockRunError(f"{path}: line {number} is not finite: {line}")
    missing = [name for name in NAMES if name not in params]
    if missing:
        raise BlockRunError(f"{path} lacks {', '.join(missing)}")
    return params


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    workdir = Path(os.environ["SIGNOFF_DIR"])
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    say(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, seed {os.environ.get('SIGNOFF_SEED') or 'none'}")
    params, _ = measure(header, netlist, workdir, vdd, temp)
    write(workdir / "model.params", params)
    for name in NAMES:
        print(f"{name} = {params[name]:.10g}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    say(f"{(used.ru_utime + used.ru_stime) / 60:.2f} minutes of ngspice CPU")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError, KeyError) as error:
        print(f"model_blocks: failed: {error}", file=sys.stderr)
        sys.exit(1)
