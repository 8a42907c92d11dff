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


def simulate(record, netlist, folder):
    """Replay the record on the netlist with the kit's functional cell models; the rebased VCD's path."""
    bench = os.path.join(folder, f"{BENCH}.v")
    start, stop = write_bench(record, bench)
    models = os.path.join(CELLS, "verilog")
    _run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", f"{BENCH}.vvp",
          os.path.join(models, "primitives.v"), os.path.join(models, "sky130_fd_sc_hd.v"),
          os.path.abspath(netlist), bench], folder, "iverilog.log")
    _run(["vvp", "-n", f"{BENCH}.vvp"], folder, "vvp.log")
    vcd = os.path.join(folder, f"{BENCH}.vcd")
    if not os.path.isfile(vcd):
        raise RuntimeError("the simulation wrote no VCD")
    rebase_vcd(vcd, start, stop)
    return vcd


def _design_script(record, liberty, netlist, spef):
    lines = [f"read_liberty {liberty}", f"read_verilog {os.path.abspath(netlist)}", "link_design padtempadc_ctrl",
             f"create_clock -name clk -period {record['period_ns']:.6f} [get_ports clk]"]
    if spef:
        lines.append(f"read_spef {os.path.abspath(spef)}")
    return "\n".join(lines) + "\n"


def _prepare(record_path, netlist, liberty, spef, folder, prefix):
    for tool in ("iverilog", "vvp", "sta"):
        _need(tool)
    for name, path in (("netlist", netlist), ("Liberty", liberty), ("SPEF", spef)):
        if path is not None and not os.path.isfile(path):
            raise FileNotFoundError(f"the {name} {path} is missing")
    record = read_record(record_path)
    folder = os.path.abspath(folder or tempfile.mkdtemp(prefix=prefix))
    os.makedirs(folder, exist_ok=True)
    return record, folder


def _check_sta(output, folder, log):
    annotated = re.findall(r"Annotated (\d+) pin activities", output)
    if not annotated or min(int(count) for count in annotated) == 0:
        raise RuntimeError(f"OpenSTA annotated no activity, see {folder}/{log}")
    if re.search(r"(?m)^(Error|\[ERROR)", output):
        raise RuntimeError(f"OpenSTA reported an error, see {folder}/{log}")


def measure(record_path, netlist=NETLIST, liberty=LIBERTY, folder=None, spef=None):
    """Re-simulate the netlist over the record's conversion and return report_power's groups in uW."""
    record, folder = _prepare(record_path, netlist, liberty, spef, folder, "logic_power_")
    vcd = simulate(record, netlist, folder)

    # Estimate power with OpenSTA
    script = os.path.join(folder, "power.tcl")
    with open(script, "w") as file:
        file.write(_design_script(record, liberty, netlist, spef))
        file.write(f"read_vcd -scope {BENCH}/dut {vcd}\nreport_power\nexit\n")
    output = _run(["sta", "-no_init", "-no_splash", "-exit", script], folder, "sta.log")
    _check_sta(output, folder, "sta.log")
    return parse_report(output)


def _value_lines(lines):
    """Value changes of VCD body lines as (id, text), skipping keywords."""
    for line in lines:
        line = line.strip()
        if not line or line.startswith("$"):
            continue
        if line[0] in "01xzXZ":
            yield line[1:], line
        elif line[0] in "bBrR":
            parts = line.split()
            if len(parts) != 2:
                raise RuntimeError(f"VCD: cannot read the change {line!r}")
            yield parts[1], line
        else:
            raise RuntimeError(f"VCD: cannot read the line {line!r}")


def split_vcd(path, period_ns, count, folder):
    """Cut a rebased VCD into count windows of one period, each a VCD of its own that starts from the values
    held at its start. Returns the paths in time order.

    A change that falls exactly on a window boundary raises, because it would
    belong to neither window's activity.
    """
    with open(path) as file:
        text = file.read()
    head, marker, body = text.partition("$enddefinitions $end")
    match = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", head)
    if not marker or not match:
        raise RuntimeError(f"{path} holds no VCD definitions and timescale")
    ticks_per_ns = 1 / (float(match[1]) * {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1, "ps": 1e-3, "fs": 1e-6}[match[2]])
    period = period_ns * ticks_per_ns
    if period < 2:
        raise RuntimeError(f"{path}: a period of {period_ns} ns is under two ticks")

    # Group the changes by time stamp
    stamps = []
    for line in body.split("\n"):
        if line.startswith("#"):
            stamps.append((int(line[1:]), []))
        elif line.strip() and not (not stamps and line.lstrip().startswith("$")):
            if not stamps:
                raise RuntimeError(f"{path}: a change before the first time stamp")
            stamps[-1][1].append(line)
    if not stamps or stamps[0][0] != 0:
        raise RuntimeError(f"{path} does not start at time 0")
    if stamps[-1][0] < round(count * period):
        raise RuntimeError(f"{path} ends at {stamps[-1][0]} ticks, before the {count} windows end")

    # Write each window from the values held at its start
    state = {}
    paths = []
    index = 0
    for window in range(count):
        start, stop = round(window * period), round((window + 1) * period)
        opening = dict(state)
        changes = []
        while index < len(stamps) and stamps[index][0] < stop:
            time, lines = stamps[index]
            values = list(_value_lines(lines))
            if time == start and window > 0 and values:
                raise RuntimeError(f"{path}: a change at {time} ticks, on the boundary of window {window}")
            if time == start:
                opening.update(values)
            elif values:
                changes.append(f"#{time - start}")
                changes += [line for _, line in values]
            state.update(values)
            index += 1
        if not opening:
            raise RuntimeError(f"{path} holds no values at time 0")
        window_path = os.path.join(folder, f"cycle_{window:03d}.vcd")
        with open(window_path, "w") as file:
            file.write(head + marker + "\n#0\n$dumpvars\n" + "\n".join(opening.values()) + "\n$end\n")
            file.write("\n".join(changes + [f"#{stop - start}"]) + "\n")
        paths.append(window_path)
    return paths


def cycle_energies(record_path, netlist=NETLIST, liberty=LIBERTY, folder=None, spef=None):
    """Dynamic energy of each clock cycle of the record's conversion in pJ, with the whole conversion's groups.

    Cycle k runs from half a period before E_k to half a period after it, so
    it holds the falling edge before E_k and E_k itself. Its energy is
    report_power's internal plus switching power over that window times the
    period. Returns {"conversion": groups, "cycles": [{part: pJ}, ...]}.
    """
    record, folder = _prepare(record_path, netlist, liberty, spef, folder, "logic_cycles_")
    vcd = simulate(record, netlist, folder)
    windows = os.path.join(folder, "cycles")
    os.makedirs(windows, exist_ok=True)
    paths = split_vcd(vcd, record["period_ns"], EDGES, windows)

    # One OpenSTA session, the whole conversion first
    script = os.path.join(folder, "cycles.tcl")
    with open(script, "w") as file:
        file.write(_design_script(record, liberty, netlist, spef))
        for name, path in [("conversion", vcd)] + [(f"cycle {index}", path) for index, path in enumerate(paths)]:
            file.write(f"read_vcd -scope {BENCH}/dut {path}\nputs \"power: {name}\"\nreport_power -digits 6\n")
        file.write("exit\n")
    output = _run(["sta", "-no_init", "-no_splash", "-exit", script], folder, "cycles.log")
    _check_sta(output, folder, "cycles.log")

    # Energy of each window
    parts = re.split(r"(?m)^power: (.+)$", output)
    sections = dict(zip(parts[1::2], parts[2::2]))
    if "conversion" not in sections:
        raise RuntimeError(f"OpenSTA gave no power of the conversion, see {folder}/cycles.log")
    conversion = parse_report(sections["conversion"])
    cycles = []
    for index in range(EDGES):
        name = f"cycle {index}"
        if name not in sections:
            raise RuntimeError(f"OpenSTA gave no power of {name}, see {folder}/cycles.log")
        total = parse_report(sections[name])["Total"]
        energy = {part: total[part] * record["period_ns"] * 1e-3 for part in ("internal", "switching")}
        energy["dynamic"] = energy["internal"] + energy["switching"]
        cycles.append(energy)

    # The cycles must add up to the conversion
    whole = (conversion["Total"]["internal"] + conversion["Total"]["switching"]) * record["period_ns"] * EDGES * 1e-3
    summed = sum(cycle["dynamic"] for cycle in cycles)
    if not abs(summed - whole) <= 0.02 * whole:
        raise RuntimeError(f"the cycles add up to {summed:.4g} pJ, the conversion to {whole:.4g} pJ")
    return {"conversion": conversion, "cycles": cycles}


def worst_cycle(cycles):
    """Index and energies of the cycle with the most dynamic energy."""
    if not cycles:
        raise ValueError("no cycles")
    index = max(range(len(cycles)), key=lambda position: cycles[position]["dynamic"])
    return index, cycles[index]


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
