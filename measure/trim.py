"""Bias trim search and sensor operating point"""

import math
import os
import re
import subprocess
from pathlib import Path

from measure import extracted

NOMINAL_NA = 250.0
SEARCH_VDD = 1.8
SEARCH_TEMP = 35.0
CODES = range(16)

# The transient starts with pd high, so its operating point is the powered-down state and not the
# beta multiplier's zero-current solution. Values are taken twice to show that the bias has settled.
RELEASE = 1e-6
STOP = 30e-6
FINAL = 29.5e-6
EARLY = 23.5e-6
SETTLED = 0.002

# Current-source stacks whose VSD margin is reported, as (figure, instance, kit device)
STACKS = [
    ("master", "xcore.xmo0", "pfet_01v8"),
    ("core_mirror", "xcore.xmpa", "pfet_01v8"),
    ("core_n2", "xcore.xmn2", "nfet_01v8"),
    ("core_n2_cascode", "xcore.xmc2", "nfet_01v8_lvt"),
    ("reference_main", "xdist.xmpr", "pfet_01v8_lvt"),
    ("reference_cascode", "xdist.xmprc", "pfet_01v8_lvt"),
    ("ie1_main", "xdist.xme1", "pfet_01v8_lvt"),
    ("ie1_cascode", "xdist.xme1c", "pfet_01v8_lvt"),
    *[(f"ie2_main_{unit}", f"xdist.xme2_{unit}", "pfet_01v8_lvt") for unit in range(1, 9)],
    *[(f"ie2_cascode_{unit}", f"xdist.xme2c_{unit}", "pfet_01v8_lvt") for unit in range(1, 9)],
    ("iota1_main", "xdist.xmo1", "pfet_01v8_lvt"),
    ("iota1_cascode", "xdist.xmo1c", "pfet_01v8_lvt"),
    ("iota2_main", "xdist.xmo2", "pfet_01v8_lvt"),
    ("ivcm_main", "xdist.xmv", "pfet_01v8_lvt"),
    ("ivcm_cascode", "xdist.xmvc", "pfet_01v8_lvt"),
]

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|no such vector|is not a valid .* line, ignored|^Undefined parameter|"
                   r"Unable to open input file|could not find a valid modelname|^Too (few|many) parameters for subcircuit|"
                   r"not available or has zero length|\bfailed!|Cannot open shared library|d_cosim failed to load", re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", re.M)
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")

SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa", "set numdgt=10"]


class SimulationError(RuntimeError):
    """An ngspice run that failed, or whose log lacks a value that was asked for."""


def read_values(log, names):
    """The named values of a log's 'name = number' lines, as floats. Any error line or missing value raises."""
    errors = [line.strip() for line in log.split("\n") if ERROR.search(line)]
    if errors:
        raise SimulationError(f"ngspice reported: {errors[0]}")
    found = {}
    for match in VALUE.finditer(log):
        found[match[1].lower()] = match[2]
    values = {}
    for name in names:
        text = found.get(name.lower())
        if text is None:
            raise SimulationError(f"the log has no value for {name}")
        if not NUMBER.fullmatch(text.rstrip(",")):
            raise SimulationError(f"{name} = {text} is not a number")
        values[name] = float(text.rstrip(","))
        if not math.isfinite(values[name]):
            raise SimulationError(f"{name} = {text} is not finite")
    return values


def pick_code(currents, target=NOMINAL_NA):
    """The code whose current is nearest the target; of two equally near, the lower code."""
    if not currents:
        raise ValueError("no currents to choose from")
    return min(range(len(currents)), key=lambda code: (abs(currents[code] - target), code))


def error_pct(current, target=NOMINAL_NA):
    return abs(current - target) / target * 100


def run_ngspice(deck, workdir):
    """Run one deck in batch mode on one thread, and return its log. A non-zero exit raises."""
    workdir = Path(workdir)
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        (workdir / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
        environment["SPICE_USERINIT_DIR"] = str(workdir)
    log_path = Path(deck).with_suffix(".log")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log_path.write_text(done.stdout)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with {done.returncode}; see {log_path}")
    return done.stdout


def _models(header, vdd, temp):
    """The header's lines with this run's own supply and temperature in place of the corner's."""
    lines = [line for line in Path(header).read_text().split("\n")
             if not re.match(r"(?i)\s*\.temp\b|\s*\.param\s+vdd\s*=", line)]
    # Gear integration avoids the trapezoidal ringing that otherwise shows in the branch currents
    return lines + [f".temp {temp:g}", f".param vdd={vdd:g}", ".option method=gear"]


# The devices that each bias output drives in its block: ota1's XM0, ota2's XM0 over XM1, vcm_gen's XMNI
def _nfet(name, drain, gate, source, width, length, fingers=1):
    area, perimeter = width / fingers * 0.29, 2 * (width / fingers + 0.29)
    drains, sources = (fingers + 1) // 2, (fingers + 2) // 2
    return (f"{name} {drain} {gate} {source} 0 sky130_fd_pr__nfet_01v8 w={width:g} l={length:g} nf={fingers} "
            f"ad={drains * area:.4g} as={sources * area:.4g} pd={drains * perimeter:.4g} ps={sources * perimeter:.4g}")


def input_stacks(nodes):
    """Kit devices that load each named bias output as its block's input does; nodes maps output to net."""
    cards = []
    if "iota1" in nodes:
        cards.append(_nfet("xload_ota1", nodes["iota1"], nodes["iota1"], 0, 2, 8))
    if "iota2" in nodes:
        cards += [_nfet("xload_ota2", nodes["iota2"], nodes["iota2"], "load_ota2_ref", 8, 0.5),
                  _nfet("xload_ota2_ref", "load_ota2_ref", "load_ota2_ref", 0, 2, 8, 2)]
    if "ivcm" in nodes:
        cards.append(_nfet("xload_vcm", nodes["ivcm"], nodes["ivcm"], 0, 2, 4))
    return cards


def stack_vectors(netlist):
    """The device vector of each stack, found again in an extracted bias_core or bias_dist."""
    text = Path(netlist).read_text()
    found = {}
    for prefix, cell in (("xcore", "bias_core"), ("xdist", "bias_dist")):
        schematic = extracted.SCHEMATICS / f"{cell}.spice"
        if not schematic.exists():
            raise SimulationError(f"{schematic} is missing, run make netlists")
        found[prefix] = extracted.mapping(text, schematic.read_text(), cell)
    vectors = {}
    for figure, name, device in STACKS:
        prefix, instance = name.split(".")
        if instance not in found[prefix]:
            raise SimulationError(f"no device of {netlist} stands for {name}")
        vectors[figure] = f"@m.{prefix}.{found[prefix][instance].lower()}.msky130_fd_pr__{device}"
    return vectors


def _circuit(netlist, vdd, code):
    lines = [f".include {Path(netlist).resolve()}", "",
             "* supply, power-down release and trim pins",
             "vsupply VDD 0 {vdd}",
             f"vpd pd 0 pwl(0 {{vdd}} {RELEASE:g} {{vdd}} {RELEASE + 50e-9:g} 0)"]
    lines += [f"vtrim{bit} trim{bit} 0 dc {vdd * (code >> bit & 1):g}" for bit in range(4)]
    lines += ["", "* reference, distribution and sensor",
              "xcore pd trim0 trim1 trim2 trim3 imaster VDD 0 bias_core",
              "vmaster imaster imaster_dist 0",
              "xdist pd imaster_dist ie1_out ie2_out iota1 iota2 ivcm VDD 0 bias_dist",
              "vie1 ie1_out e1 0",
              "vie2 ie2_out e2 0",
              "xsensor e1 e2 0 pnp_pair", "",
              "* the blocks' own input stacks on iota1, iota2 and ivcm",
              *input_stacks({"iota1": "iota1", "iota2": "iota2", "ivcm": "ivcm"})]
    return lines


def _write(workdir, name, lines):
    path = Path(workdir) / f"{name}.sp"
    path.write_text("\n".join(lines + [".end"]) + "\n")
    return path


def search_deck(header, netlist, workdir):
    """One deck that releases pd once at each of the 16 codes, at 1.8 V and 35 C."""
    lines = [f"* trim search at {SEARCH_VDD:g} V and {SEARCH_TEMP:g} C", *_models(header, SEARCH_VDD, SEARCH_TEMP),
             *_circuit(netlist, SEARCH_VDD, 0), "", ".control", "set num_threads=1", "save i(vmaster)"]
    for code in CODES:
        lines += [f"* code {code}"]
        lines += [f"alter vtrim{bit} dc={SEARCH_VDD * (code >> bit & 1):g}" for bit in range(4)]
        lines += [f"tran 100n {STOP:g} 0 500n",
                  f"meas tran master_{code} find i(vmaster) at={FINAL:g}",
                  f"meas tran early_{code} find i(vmaster) at={EARLY:g}"]
    lines += [".endc"]
    return _write(workdir, "trim_search", lines)


def point_deck(header, netlist, workdir, code, vdd, temp, name="trim_point"):
    """One pd release with the code set, measuring currents, emitter voltages and stack margins."""
    probes, saves = [], []
    for figure, vector in stack_vectors(netlist).items():
        probes += [f"let margin_{figure}_v = abs({vector}[vds]) - abs({vector}[vdsat])",
                   f"meas tran margin_{figure} find margin_{figure}_v at={FINAL:g}"]
        saves += [f"{vector}[vds]", f"{vector}[vdsat]"]
    saves = " ".join(saves)
    lines = [f"* bias point at code {code}, {vdd:g} V and {temp:g} C", *_models(header, vdd, temp),
             *_circuit(netlist, vdd, code), "", ".control", "set num_threads=1",
             f"save i(vmaster) i(vie1) i(vie2) e1 e2 xcore.gate_p xcore.gate_n {saves}",
             f"tran 100n {STOP:g} 0 500n",
             f"meas tran master find i(vmaster) at={FINAL:g}",
             f"meas tran early find i(vmaster) at={EARLY:g}",
             f"meas tran ie1 find i(vie1) at={FINAL:g}",
             f"meas tran ie2 find i(vie2) at={FINAL:g}",
             f"meas tran ve1 find v(e1) at={FINAL:g}",
             f"meas tran ve2 find v(e2) at={FINAL:g}",
             f"meas tran gate_p find v(xcore.gate_p) at={FINAL:g}",
             f"meas tran gate_n find v(xcore.gate_n) at={FINAL:g}",
             *probes, ".endc"]
    return _write(workdir, name, lines)


def _check_settled(final, early, what):
    if abs(final - early) > SETTLED * abs(final):
        raise SimulationError(f"{what} moved from {early:.4g} to {final:.4g} A late in the run, so it had not settled")


def find_trim_code(header, netlist, workdir):
    """The code whose master current at 1.8 V and 35 C is nearest 250 nA, and the 16 currents in nA."""
    log = run_ngspice(search_deck(header, netlist, workdir), workdir)
    values = read_values(log, [f"{kind}_{code}" for code in CODES for kind in ("master", "early")])
    currents = []
    for code in CODES:
        _check_settled(values[f"master_{code}"], values[f"early_{code}"], f"the master current at code {code}")
        currents.append(values[f"master_{code}"] * 1e9)
    return pick_code(currents), currents


def operating_point(header, netlist, workdir, code, vdd, temp, name="trim_point"):
    """Master, emitter currents (nA), emitter voltages (V) and stack margins (mV) after a pd release."""
    log = run_ngspice(point_deck(header, netlist, workdir, code, vdd, temp, name), workdir)
    margins = [f"margin_{figure}" for figure, _, _ in STACKS]
    values = read_values(log, ["master", "early", "ie1", "ie2", "ve1", "ve2", "gate_p", "gate_n", *margins])
    _check_settled(values["master"], values["early"], "the master current")
    point = {"master_na": values["master"] * 1e9, "ie1_na": values["ie1"] * 1e9, "ie2_na": values["ie2"] * 1e9,
             "ve1": values["ve1"], "ve2": values["ve2"], "gate_p": values["gate_p"], "gate_n": values["gate_n"]}
    point["margins_mv"] = {name[len("margin_"):]: values[name] * 1e3 for name in margins}
    return point


def sensor_point(header, netlist, workdir, code, vdd, temp):
    """Settled VE1 and VE2 (V) and IE1 and IE2 (A) of bias_core, bias_dist and pnp_pair with the code set."""
    point = operating_point(header, netlist, workdir, code, vdd, temp, name=f"sensor_{code}_{vdd:g}_{temp:g}")
    return {"ve1": point["ve1"], "ve2": point["ve2"], "ie1": point["ie1_na"] * 1e-9, "ie2": point["ie2_na"] * 1e-9}


def step_figures(currents):
    """Largest step between neighbouring codes, in % of the lower current of the two, and whether the
    currents rise or fall with the code throughout (True for a strictly monotonic list)."""
    if len(currents) < 2:
        raise ValueError("a step needs at least two codes")
    if any(not math.isfinite(current) or current <= 0 for current in currents):
        raise ValueError("every current must be positive and finite")
    steps = [later - earlier for earlier, later in zip(currents, currents[1:])]
    largest = max(abs(step) / min(earlier, later) * 100
                  for step, earlier, later in zip(steps, currents, currents[1:]))
    monotonic = all(step > 0 for step in steps) or all(step < 0 for step in steps)
    return largest, monotonic


# res_xhigh_po body model as the kit writes it, and the colder and hotter ends of the bench's range
KIT_BODY = re.compile(r"(?im)^\.model\s+resbody\s+r\s+tc1\s*=\s*(\{[^}\n]*\}|\S+)\s+tc2\s*=\s*(\{[^}\n]*\}|\S+)")
TC_TEMPS = (0.0, 35.0, 70.0)


def kit_body_model(header):
    """tc1 and tc2 of res_xhigh_po's body, as text, from the resistor models that the header includes."""
    for line in Path(header).read_text().split("\n"):
        found = re.match(r'(?i)\s*\.include\s+"?([^"\s]*models_resistors\.spice)', line)
        if found:
            match = KIT_BODY.search(Path(found[1]).read_text())
            if not match:
                raise SimulationError(f"{found[1]} has no res_xhigh_po body model")
            return match[1], match[2]
    raise SimulationError("the header includes no resistor models")


def resistor_tc_deck(header, workdir):
    """res_xhigh_po as simulated, beside a plain resistor with the kit's body coefficients, at three temperatures."""
    tc1, tc2 = kit_body_model(header)
    lines = ["* res_xhigh_po temperature coefficient", f".include {Path(header).resolve()}", "",
             "* the trim string's top segment as simulated", "vsim sim 0 1",
             "xsim sim 0 0 sky130_fd_pr__res_xhigh_po w=0.69 l=88", "",
             "* the kit's stated body coefficients on a plain resistor", "vkit kit 0 1",
             "rkit kit 0 kit_body r=1", f".model kit_body r tc1={tc1} tc2={tc2} tnom=25", "",
             ".control", "set num_threads=1"]
    for index, temp in enumerate(TC_TEMPS):
        lines += [f"option temp={temp:g}", "op",
                  f"let sim_{index} = -1/vsim#branch", f"let kit_{index} = -1/vkit#branch",
                  f"print sim_{index} kit_{index}"]
    lines += [".endc"]
    return _write(workdir, "resistor_tc", lines)


def resistor_tc_values(header, workdir):
    """Resistance of res_xhigh_po as simulated (sim_0 to sim_2) and with the kit's body coefficients
    (kit_0 to kit_2) at the temperatures of TC_TEMPS, in ohms."""
    log = run_ngspice(resistor_tc_deck(header, workdir), workdir)
    names = [f"{kind}_{index}" for kind in ("sim", "kit") for index in range(len(TC_TEMPS))]
    return read_values(log, names)


def resistor_tc(header, workdir):
    """(simulated, kit) mean temperature coefficient of res_xhigh_po from 0 to 70 C, in ppm/K."""
    values = resistor_tc_values(header, workdir)
    span = TC_TEMPS[-1] - TC_TEMPS[0]
    return tuple((values[f"{kind}_2"] - values[f"{kind}_0"]) / (span * values[f"{kind}_1"]) * 1e6
                 for kind in ("sim", "kit"))
