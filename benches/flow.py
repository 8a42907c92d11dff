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
SDC = ROOT / "flow" / "constraint.sdc"
TOOLS = ("make", "yosys", "openroad", "klayout")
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
    env = dict(os.environ, FLOW_LIBERTY_DIR=str(libraries), FLOW_CORNERS=" ".join(TIMING_CORNERS),
               FLOW_LEAKAGE_CORNER=LEAKAGE_CORNER)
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
               FLOW_SDC=str(SDC))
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

    print(f"violations = {drc + antenna}")
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antenna}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    for check in ("setup", "hold"):
        for corner, value in slacks[check].items():
            print(f"{check}_slack_{corner}_ns = {value:.4f}")
    print(f"leakage_nw = {leakage:.1f}")
    print(f"leakage_na = {leakage / LEAKAGE_VDD:.1f}")
    print(f"cells = {cells}")
    print(f"flip_flops = {flip_flops}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, ValueError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
