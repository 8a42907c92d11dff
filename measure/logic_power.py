"""Power of padtempadc_ctrl over one conversion"""

import argparse
import os
import re
import shutil
import subprocess
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
CELLS = os.path.join(PDK_ROOT, "sky130A/libs.ref/sky130_fd_sc_hd")
LIBERTY = os.path.join(CELLS, "lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
NETLIST = os.path.join(ROOT, "build/synth/padtempadc_ctrl.v")
EDGES = 131
BENCH = "logic_power_bench"
GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad", "Total")
PARTS = ("internal", "switching", "leakage", "total")


def read_record(path):
    """Stimulus of one conversion from the conversion bench.

    The file holds 'period_ns T', 'first_edge_ns t' (any rising edge of clk),
    'release_ns t' (pd falls) and 'bits b0 b1 ... b130', the value of bs at
    the rising edges E0 to E130, where E0 is the third edge after the release.
    Lines starting with # are comments. Anything missing or garbled raises.
    """
    with open(path) as file:
        lines = [line.split() for line in file if line.strip() and not line.lstrip().startswith("#")]
    found = {}
    for words in lines:
        if words[0] in found:
            raise ValueError(f"{path}: {words[0]} is given twice")
        found[words[0]] = words[1:]
    wanted = ("period_ns", "first_edge_ns", "release_ns", "bits")
    if sorted(found) != sorted(wanted):
        raise ValueError(f"{path}: a record holds exactly {', '.join(wanted)}, not {', '.join(found) or 'nothing'}")
    record = {}
    for key in wanted[:3]:
        if len(found[key]) != 1:
            raise ValueError(f"{path}: {key} takes one number")
        try:
            record[key] = float(found[key][0])
        except ValueError:
            raise ValueError(f"{path}: {key} is not a number: {found[key][0]!r}") from None
    if not record["period_ns"] > 0 or record["release_ns"] < 0:
        raise ValueError(f"{path}: the period must be positive and the release not negative")
    if any(bit not in ("0", "1") for bit in found["bits"]) or len(found["bits"]) != EDGES:
        raise ValueError(f"{path}: bits holds {EDGES} values of 0 or 1, one for each edge E0 to E130")
    record["bits"] = [int(bit) for bit in found["bits"]]
    return record


def edge_times(record):
    """Times of E0 to E130 in ns."""
    period = record["period_ns"]
    after = int((record["release_ns"] - record["first_edge_ns"]) // period) + 1
    first = record["first_edge_ns"] + after * period
    if first <= record["release_ns"]:
        first += period
    return [first + (2 + index) * period for index in range(EDGES)]


def write_bench(record, path):
    """A Verilog bench that replays the record and dumps from E0 - T/2 to E131 - T/2."""
    period = record["period_ns"]
    edges = edge_times(record)
    start, stop = edges[0] - period / 2, edges[-1] + period / 2
    steps = []

    # Schedule clk, pd and bs in time order. The dump opens 1 ps before the
    # clock falls at E0 - T/2 and closes before it falls at E130 + T/2, so it
    # holds 131 rising and 131 falling edges.
    events = [(record["release_ns"], 1, "pd = 1'b0;")]
    edge = edges[0] - 3 * period
    while edge > 0:
        edge -= period
    while edge < stop:
        if edge >= 0:
            events.append((edge, 1, "clk = 1'b1;"))
        if 0 <= edge + period / 2 < stop:
            events.append((edge + period / 2, 1, "clk = 1'b0;"))
        edge += period
    events += [(time - period / 2, 1, f"bs = 1'b{bit};") for time, bit in zip(edges, record["bits"])]
    events.append((start - 0.001, 0, f'$dumpfile("{BENCH}.vcd"); $dumpvars(0, dut);'))
    events.append((stop, 2, "$finish;"))
    now = 0
    for time, _, action in sorted(events, key=lambda event: event[:2]):
        picoseconds = round(time * 1000)
        steps.append(f"    #({(picoseconds - now) / 1000:.3f}) {action}")
        now = picoseconds

    text = f"""`timescale 1ns / 1ps
module {BENCH};
  reg clk = 1'b0;
  reg pd = 1'b1;
  reg bs = 1'b{record["bits"][0]};
  wire [12:0] sel;
  wire [10:0] code;
  wire chop, rst_int, valid;
  padtempadc_ctrl dut (.clk(clk), .pd(pd), .bs(bs), .sel(sel), .chop(chop), .rst_int(rst_int),
                       .code(code), .valid(valid));
  initial begin
{chr(10).join(steps)}
  end
endmodule
"""
    with open(path, "w") as file:
        file.write(text)
    return start, stop


def rebase_vcd(path, start, stop):
    """Shift the dump so that it runs from 0 to the window's length, which some OpenSTA versions take as its
    duration in place of the span between its first and last times."""
    with open(path) as file:
        text = file.read()
    head, marker, body = text.partition("$enddefinitions $end")
    if not marker or "$var" not in head:
        raise RuntimeError(f"{path} holds no VCD definitions")
    match = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", head)
    if not match:
        raise RuntimeError(f"{path} gives no timescale")
    ticks = float(match[1]) * {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1, "ps": 1e-3, "fs": 1e-6}[match[2]]
    stamps = re.findall(r"(?m)^#(\d+)", body)
    if not stamps:
        raise RuntimeError(f"{path} holds no time")
    offset = int(stamps[0])
    length = round((round(stop * 1000) - round(start * 1000) + 1) / 1000 / ticks)
    lines = []
    for line in body.split("\n"):
        if line.startswith("#"):
            line = f"#{max(0, int(line[1:]) - offset)}"
        lines.append(line)
    while lines and not lines[-1].strip():
        lines.pop()
    if not any(line.startswith("#") and line != "#0" for line in lines):
        raise RuntimeError(f"{path} records no change inside the conversion")
    if not lines[-1].startswith("#") or int(lines[-1][1:]) < length:
        lines.append(f"#{length}")
    with open(path, "w") as file:
        file.write(head + marker + "\n".join(lines) + "\n")


def parse_report(text):
    """Power groups of an OpenSTA report_power, in uW: {group: {part: value}}."""
    number = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
    if not re.search(r"Power\s*\(Watts\)", text):
        raise ValueError("the report gives no power in watts")
    found = {}
    for group in GROUPS:
        match = re.search(rf"(?m)^\s*{group}\s+{number}\s+{number}\s+{number}\s+{number}\s+", text)
        if match:
            found[group] = {part: float(value) * 1e6 for part, value in zip(PARTS, match.groups())}
    if "Total" not in found:
        raise ValueError("the report has no Total row of four numbers")
    total = found["Total"]
    if abs(total["internal"] + total["switching"] + total["leakage"] - total["total"]) > 0.02 * abs(total["total"]) + 1e-9:
        raise ValueError("the Total row does not add up")
    return found


def _need(tool):
    if shutil.which(tool) is None:
        raise RuntimeError(f"{tool} is not on PATH")


def _run(command, folder, log):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, log), "w") as file:
        file.write(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"{command[0]} failed ({done.returncode}): {(done.stderr or done.stdout).strip()[-400:]}")
    return done.stdout + done.stderr


def measure(record_path, netlist=NETLIST, liberty=LIBERTY, folder=None):
    """Re-simulate the synthesised netlist over the record's conversion and return report_power's groups in uW."""
    for tool in ("iverilog", "vvp", "sta"):
        _need(tool)
    for name, path in (("netlist", netlist), ("Liberty", liberty)):
        if not os.path.isfile(path):
            raise FileNotFoundError(f"the {name} {path} is missing")
    record = read_record(record_path)
    folder = os.path.abspath(folder or tempfile.mkdtemp(prefix="logic_power_"))
    os.makedirs(folder, exist_ok=True)
    bench = os.path.join(folder, f"{BENCH}.v")
    start, stop = write_bench(record, bench)

    # Simulate on the kit's functional cell models
    models = os.path.join(CELLS, "verilog")
    _run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", f"{BENCH}.vvp",
          os.path.join(models, "primitives.v"), os.path.join(models, "sky130_fd_sc_hd.v"),
          os.path.abspath(netlist), bench], folder, "iverilog.log")
    _run(["vvp", "-n", f"{BENCH}.vvp"], folder, "vvp.log")
    vcd = os.path.join(folder, f"{BENCH}.vcd")
    if not os.path.isfile(vcd):
        raise RuntimeError("the simulation wrote no VCD")
    rebase_vcd(vcd, start, stop)

    # Estimate power with OpenSTA
    script = os.path.join(folder, "power.tcl")
    with open(script, "w") as file:
        file.write(f"""read_liberty {liberty}
read_verilog {os.path.abspath(netlist)}
link_design padtempadc_ctrl
create_clock -name clk -period {record["period_ns"]:.6f} [get_ports clk]
read_vcd -scope {BENCH}/dut {vcd}
report_power
exit
""")
    output = _run(["sta", "-no_init", "-no_splash", "-exit", script], folder, "sta.log")
    annotated = re.search(r"Annotated (\d+) pin activities", output)
    if not annotated or int(annotated[1]) == 0:
        raise RuntimeError(f"OpenSTA annotated no activity from {vcd}")
    if re.search(r"(?m)^(Error|\[ERROR)", output):
        raise RuntimeError(f"OpenSTA reported an error, see {folder}/sta.log")
    return parse_report(output)


def logic_power(record_path, netlist=NETLIST, liberty=LIBERTY, folder=None):
    """Total power of the logic over one conversion in uW, with its parts printed."""
    groups = measure(record_path, netlist, liberty, folder)
    for group, parts in groups.items():
        print(f"logic power {group.lower()}: " + ", ".join(f"{part} {value:.4g} uW" for part, value in parts.items()))
    return groups["Total"]["total"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="stimulus record of one conversion")
    parser.add_argument("--netlist", default=NETLIST)
    parser.add_argument("--folder", help="work folder, kept for its logs")
    arguments = parser.parse_args()
    total = logic_power(arguments.record, arguments.netlist, folder=arguments.folder)
    print(f"logic power: {total:.4g} uW at tt_025C_1v80 (OpenSTA estimate from switching activity)")


if __name__ == "__main__":
    main()
