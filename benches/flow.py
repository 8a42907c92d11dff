"""OpenROAD flow of padtempadc_ctrl"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import flow_reports  # noqa: E402

DESIGN = "padtempadc_ctrl"
CONFIG = ROOT / "flow" / "config.mk"
REPORT_SCRIPT = ROOT / "flow" / "report.tcl"
EXTRACT_SCRIPT = ROOT / "flow" / "extract.tcl"
SDC = ROOT / "flow" / "constraint.sdc"
TOOLS = ("make", "yosys", "openroad", "klayout", "magic", "ngspice")
POWER_NET = "VDDL"
GROUND_NET = "VSS"
CELLS_NETLIST = f"{DESIGN}_cells.v"
DECAP_HERTZ = 1e6
CORES = "2"
# The flow repairs at the first two; all four bound the range of 0 to 70 C
TIMING_CORNERS = ("ss_n40C_1v60", "ff_100C_1v95", "ss_100C_1v60", "ff_n40C_1v95")
LEAKAGE_CORNER = "ff_100C_1v95"
LEAKAGE_VDD = 1.95


class FlowError(Exception):
    pass


def environment(workdir):
    """The flow's environment, with a HOME of its own inside the run folder."""
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError(f"FLOW_HOME ({flow_home or 'unset'}) holds no OpenROAD-flow-scripts Makefile")
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    libraries = Path(pdk_root, "sky130A/libs.ref/sky130_fd_sc_hd/lib")
    for corner in TIMING_CORNERS:
        path = libraries / f"sky130_fd_sc_hd__{corner}.lib"
        if not path.is_file():
            raise FlowError(f"the Liberty {path} is missing")
    kit = {"magicrc": Path(pdk_root, "sky130A/libs.tech/magic/sky130A.magicrc"),
           "models": Path(pdk_root, "sky130A/libs.tech/combined/sky130.lib.spice"),
           "cells": Path(pdk_root, "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")}
    for path in kit.values():
        if not path.is_file():
            raise FlowError(f"the kit's {path} is missing")
    env = dict(os.environ, FLOW_LIBERTY_DIR=str(libraries), FLOW_CORNERS=" ".join(TIMING_CORNERS),
               FLOW_LEAKAGE_CORNER=LEAKAGE_CORNER, FLOW_MAGICRC=str(kit["magicrc"]), FLOW_MODELS=str(kit["models"]),
               FLOW_CELL_SPICE=str(kit["cells"]))
    home = workdir / "home"
    home.mkdir(parents=True, exist_ok=True)
    env.update(HOME=str(home), PDK_ROOT=pdk_root, FLOW_HOME=flow_home, NUM_CORES=CORES,
               WORK_HOME=str(workdir / "orfs"), DESIGN_CONFIG=str(CONFIG))
    return env


def run_flow(workdir, env):
    """Synthesis to the final report, with each stage named on stderr as it starts."""
    command = ["make", "--no-print-directory", "-f", str(Path(env["FLOW_HOME"], "Makefile")), "finish"]
    log_path = workdir / "flow.log"
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=workdir, env=env, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, errors="replace")
        for line in process.stdout:
            log.write(line)
            stage = re.match(r"^Running (\S+), stage (\S+)", line)
            if stage:
                print(f"flow: stage {stage[2]}", file=sys.stderr, flush=True)
        status = process.wait()
    if status != 0:
        tail = "".join(log_path.read_text(errors="replace").splitlines(keepends=True)[-20:])
        raise FlowError(f"the flow failed ({status}), see {log_path}:\n{tail}")


def run_report(workdir, env, results):
    """OpenSTA on the final database: slack at each corner and leakage at the hot fast corner."""
    env = dict(env, FLOW_DATABASE=str(results / "6_final.odb"), FLOW_SPEF=str(results / "6_final.spef"),
               FLOW_SDC=str(SDC), FLOW_CELLS_NETLIST=str(workdir / CELLS_NETLIST))
    for key in ("FLOW_DATABASE", "FLOW_SPEF"):
        if not Path(env[key]).is_file():
            raise FlowError(f"{env[key]} is missing")
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(REPORT_SCRIPT)]
    done = subprocess.run(command, cwd=workdir, env=env, capture_output=True, text=True, errors="replace")
    report = done.stdout + done.stderr
    (workdir / "final_report.txt").write_text(report)
    if done.returncode != 0:
        raise FlowError(f"OpenROAD failed ({done.returncode}), see {workdir / 'final_report.txt'}")
    faults = flow_reports.report_faults(report)
    if faults:
        raise FlowError("OpenSTA: " + "; ".join(line.strip() for line in faults[:5]))
    return report


def check_supply(report):
    """The block's one power net must be the switched supply and its one ground VSS, with no supply pin open."""
    supply = flow_reports.supply_nets(report)
    if list(supply["power"]) != [POWER_NET] or list(supply["ground"]) != [GROUND_NET]:
        raise FlowError(f"the final design's supplies are {', '.join(supply['power']) or 'none'} and "
                        f"{', '.join(supply['ground']) or 'none'}, not {POWER_NET} and {GROUND_NET}")
    if supply["open"]:
        raise FlowError(f"{supply['open']} supply pins of the final design are open")
    return supply


def wiring_capacitance(workdir, env, results):
    """Capacitance in F between the supply and VSS in Magic's flat extraction of the final GDS."""
    folder = workdir / "extract"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir()
    gds = results / "6_final.gds"
    if not gds.is_file():
        raise FlowError(f"{gds} is missing")
    env = dict(env, FLOW_GDS=str(gds), FLOW_DESIGN=DESIGN, FLOW_EXTRACT_DIR=str(folder))
    command = ["magic", "-dnull", "-noconsole", "-rcfile", env["FLOW_MAGICRC"], str(EXTRACT_SCRIPT)]
    done = subprocess.run(command, cwd=folder, env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                          errors="replace")
    (folder / "magic.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise FlowError(f"Magic failed ({done.returncode}), see {folder / 'magic.log'}")
    spice = flow_reports.read_report(folder / "block.spice")
    return flow_reports.extracted_capacitance(spice, POWER_NET, GROUND_NET)


def decap_capacitance(workdir, env, masters):
    """Capacitance in F of each decap master from the kit's cell SPICE, by an AC run at tt, 1.8 V and 27 C."""
    folder = workdir / "decap"
    folder.mkdir(exist_ok=True)
    ports = {}
    for line in Path(env["FLOW_CELL_SPICE"]).read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0] == ".subckt" and words[1] in masters:
            ports[words[1]] = words[2:]
    lines = ["decap cells of the routed block", f".lib {env['FLOW_MODELS']} tt", f".include {env['FLOW_CELL_SPICE']}",
             ".temp 27"]
    control = [".control", "set num_threads=1", f"ac lin 1 {DECAP_HERTZ:g} {DECAP_HERTZ:g}"]
    for index, master in enumerate(sorted(masters)):
        if sorted(ports.get(master, [])) != ["VGND", "VNB", "VPB", "VPWR"]:
            raise FlowError(f"the kit's cell SPICE has no decap {master} with the four supply pins")
        nodes = ["0" if port in ("VGND", "VNB") else f"supply{index}" for port in ports[master]]
        lines += [f"v{index} supply{index} 0 dc 1.8 ac 1", f"x{index} {' '.join(nodes)} {master}"]
        control += [f"let cap{index} = -imag(i(v{index})) / (2 * pi * {DECAP_HERTZ:g})",
                    f"echo \"cap_{master} = $&cap{index}\""]
    deck = folder / "decap.sp"
    deck.write_text("\n".join(lines + control + [".endc", ".end"]) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=env, capture_output=True, text=True,
                          errors="replace")
    (folder / "decap.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?mi)^\s*error", done.stdout + done.stderr):
        raise FlowError(f"ngspice failed on the decap cells, see {folder / 'decap.log'}")
    return flow_reports.decap_capacitance(done.stdout, masters)


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise FlowError("SIGNOFF_DIR is not set")
    workdir = Path(os.environ["SIGNOFF_DIR"]).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    env = environment(workdir)

    # Start from an empty work folder
    shutil.rmtree(workdir / "orfs", ignore_errors=True)
    print(f"flow: {DESIGN} on sky130hd in {workdir / 'orfs'}", file=sys.stderr, flush=True)
    run_flow(workdir, env)
    tail = Path("sky130hd", DESIGN, "base")
    results = workdir / "orfs" / "results" / tail
    reports = workdir / "orfs" / "reports" / tail
    logs = workdir / "orfs" / "logs" / tail

    # Routing and antenna violations
    read = flow_reports.read_report
    route_log = read(logs / "5_2_route.log")
    drc = flow_reports.route_violations(route_log, read(reports / "5_route_drc.rpt"))
    antenna = flow_reports.antenna_violations(route_log, read(reports / "drt_antennas.log"))
    print(f"flow: {drc} routing violations, {antenna} antenna violations", file=sys.stderr)

    # Slack and leakage
    print(f"flow: timing the final database at {', '.join(TIMING_CORNERS)}", file=sys.stderr, flush=True)
    report = run_report(workdir, env, results)
    supply = check_supply(report)
    print(f"flow: {POWER_NET} on {supply['power'][POWER_NET]} and {GROUND_NET} on {supply['ground'][GROUND_NET]} "
          f"supply pins, none open", file=sys.stderr)
    slacks = flow_reports.worst_slacks(report, TIMING_CORNERS)
    setup_corner, setup = flow_reports.worst(slacks["setup"])
    hold_corner, hold = flow_reports.worst(slacks["hold"])
    own_setup, own_hold = flow_reports.flow_metrics(read(logs / "6_report.json"))
    print(f"flow: worst setup slack at {setup_corner}, worst hold slack at {hold_corner}; the flow's own session "
          f"gave {own_setup:.4f} and {own_hold:.4f} ns", file=sys.stderr)
    leakage = flow_reports.leakage_uw(report) * 1000
    print(f"flow: leakage from the {LEAKAGE_CORNER} Liberty with pd high, an upper bound because that Liberty is at "
          f"100 C and the macro's range ends at 70 C", file=sys.stderr)

    # Cells of the final netlist
    cells, flip_flops = flow_reports.netlist_counts(read(results / "6_final.v"), DESIGN)
    decaps = flow_reports.decap_counts(read(workdir / CELLS_NETLIST), DESIGN)
    if not decaps:
        raise FlowError("the final netlist holds no decap cells")

    # Capacitance of the switched supply to VSS
    # A lower bound: Magic's wiring and well capacitance of the final GDS
    # plus the decap cells' MOS capacitance, without the logic cells' own
    # devices.
    print("flow: extracting the final GDS with Magic", file=sys.stderr, flush=True)
    wiring = wiring_capacitance(workdir, env, results)
    each = decap_capacitance(workdir, env, decaps)
    decap = sum(count * each[master] for master, count in decaps.items())
    for master, count in sorted(decaps.items()):
        print(f"flow: {count} {master} of {each[master] * 1e15:.2f} fF", file=sys.stderr)
    print(f"flow: {POWER_NET} to {GROUND_NET}: wiring and wells {wiring * 1e12:.3f} pF from Magic, decap cells "
          f"{decap * 1e12:.3f} pF from the kit's cell SPICE at tt, 1.8 V, 27 C", file=sys.stderr)

    figures = [f"violations = {drc + antenna}", f"drc_violations = {drc}", f"antenna_violations = {antenna}",
               f"setup_slack_ns = {setup:.4f}", f"hold_slack_ns = {hold:.4f}"]
    for check in ("setup", "hold"):
        for corner, value in slacks[check].items():
            figures.append(f"{check}_slack_{corner}_ns = {value:.4f}")
    figures += [f"leakage_nw = {leakage:.1f}", f"leakage_na = {leakage / LEAKAGE_VDD:.1f}", f"cells = {cells}",
                f"flip_flops = {flip_flops}", f"decap_cells = {sum(decaps.values())}",
                f"supply_wiring_cap_pf = {wiring * 1e12:.4f}", f"supply_decap_cap_pf = {decap * 1e12:.4f}",
                f"supply_cap_pf = {(wiring + decap) * 1e12:.4f}"]
    print("\n".join(figures))
    (workdir / "figures.txt").write_text("\n".join(figures) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, ValueError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
