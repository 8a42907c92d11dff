"""Whole-macro deck for the conv and wake benches"""

from pathlib import Path

from measure import trim

ROOT = Path(__file__).resolve().parent.parent

PERIOD = 1 / 32768
RAMP = 10e-6
FIRST_EDGE = 25e-6
CLOCK_EDGE = 2e-9
SOURCE_OHMS = 1000
TRIM_OHMS = 10000
STEP_MAX = 1e-6

# Gear at reltol 1e-4 keeps every latch still between its windows; the comparison
# with 50 ns steps that chose it is in the design notes. KLU factors the matrix in
# about half the time of the default solver, at the same bits. The truncation
# tolerance stays at 1, which ngspice sets for the co-simulated logic: looser
# tolerances moved latches outside their windows.
OPTIONS = "method=gear reltol=1e-4 bypass=1 klu"

# Latched lines of phase_gen, and the nodes that tell when each latch may change
LATCHED = [*[f"sel{k}" for k in range(13)], "chop", "rst"]
MODULATOR = "xmacro.xanalog.xmod"
LATCH_PROBES = {"bs": "xmacro.bs", "phic": f"{MODULATOR}.phic", "en": f"{MODULATOR}.xphase.en",
                "enb": f"{MODULATOR}.xphase.enb", "hen": f"{MODULATOR}.xphase.hen",
                "henb": f"{MODULATOR}.xphase.henb", "bsh": f"{MODULATOR}.xphase.bsh",
                **{line: f"{MODULATOR}.{line}" for line in LATCHED}}

# The logic's switched supply, its reset and the current through the switch
SUPPLY_PROBES = {"vddl": "xmacro.vddl", "lrst": "xmacro.lrst"}
SWITCH_CURRENT = "@m.xmacro.xswitch.xmsw.msky130_fd_pr__pfet_01v8[id]"


def vectors(probes):
    """The wrdata vectors for a map of names to nodes, as lets."""
    return {name: node if node == name else f"v({node})" for name, node in probes.items()}


def deck_lines(header, netlist, workdir, code, release, stop, saves, lets, table):
    """Models, cells, the macro with its co-simulated logic, bench sources, and one transient.

    The supply ramps from 0 V with pd high, the clock's first rising edge comes at FIRST_EDGE,
    and pd falls at release. saves are the vectors kept, lets the vectors built from them,
    and table the wrdata file that holds the lets. Every source starts at 0 V, so the run starts
    from all nodes at 0 V (uic), which keeps the operating point at zero supply from placing
    floating nodes at false levels.
    """
    logic = (ROOT / "spice/padtempadc_logic.spice").read_text().replace("$ROOT", str(ROOT))
    logic_copy = Path(workdir) / "padtempadc_logic.spice"
    logic_copy.write_text(logic)
    codes = " ".join(f"code{bit}" for bit in range(11))
    lines = ["* whole macro", *Path(header).read_text().split("\n"),
             f".include {netlist}",
             f".include {ROOT / 'spice/padtempadc.spice'}",
             f".include {logic_copy}", "",
             "* supply",
             f"vsupply VDD 0 pwl(0 0 {RAMP:g} {{vdd}})", "",
             "* clock and power-down through a source resistance",
             f"vclock clock_source 0 pulse(0 {{vdd}} {FIRST_EDGE:g} {CLOCK_EDGE:g} {CLOCK_EDGE:g} "
             f"{PERIOD / 2 - CLOCK_EDGE:.6e} {PERIOD:.6e})",
             f"rclock clock_source clk {SOURCE_OHMS}",
             f"vpd pd_source 0 pwl(0 0 {RAMP:g} {{vdd}} {release:.9e} {{vdd}} {release + CLOCK_EDGE:.9e} 0)",
             f"rpd pd_source pd {SOURCE_OHMS}", "",
             "* static trim pins"]
    for bit in range(4):
        level = "{vdd}" if code >> bit & 1 else "0"
        lines += [f"vtrim{bit} trim{bit}_source 0 pwl(0 0 {RAMP:g} {level})",
                  f"rtrim{bit} trim{bit}_source trim{bit} {TRIM_OHMS}"]
    lines += ["", "* macro with its logic",
              f"xmacro clk pd trim0 trim1 trim2 trim3 {codes} valid VDD 0 padtempadc vlogic={{vdd}}", "",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(saves),
              f"option {OPTIONS}",
              f"tran 10n {stop:.6e} 0 {STEP_MAX:g} uic",
              *[f"let {name} = {value}" for name, value in lets.items() if name != value],
              f"wrdata {table} " + " ".join(lets),
              "rusage totcputime", ".endc", ".end"]
    return lines


def simulate(header, netlist, workdir, code, release, stop, saves, lets, name):
    """Write the deck as workdir/name.sp, run it and fail on any error that its log shows."""
    deck = Path(workdir) / f"{name}.sp"
    deck.write_text("\n".join(deck_lines(header, netlist, workdir, code, release, stop, saves, lets,
                                          f"{name}.txt")) + "\n")
    trim.read_values(trim.run_ngspice(deck, workdir), [])
