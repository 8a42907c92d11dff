"""int1 chopper offset bench"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import bias_point  # noqa: E402
import phase_lines  # noqa: E402
from measure import int1_charge  # noqa: E402

BITS_FILE = ROOT / "tests" / "cases" / "int1_chop_bits.txt"
FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|failed!")


def say(text):
    print(f"int1_chop: {text}", flush=True)


def int1_deck(header, netlist, lines, vdd, bias):
    controls = " ".join(phase_lines.INT1_LINES)
    cards = [
        "* int1 chopper run",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT}/spice/int1.spice"',
        f'.include "{ROOT}/spice/int2.spice"',
        "",
        "* int1 comes first, so its ota1 takes the same mismatch draws as in the offset deck",
        f"xdut e1 e2 vcm ibias {controls} x1p x1n VDD 0 int1",
        "",
        "* int2 as the load of int1",
        "xint2 x1p x1n vcm ibias2 rst rstb phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db x2p x2n VDD 0 int2",
        "",
        "* supply, OTA references from the trimmed reference, and common mode",
        f"vdd VDD 0 {vdd}",
        *bias,
        f"vvcm vcm_src 0 {vdd / 2}",
        "rvcm vcm_src vcm 5k",
        "",
        "* Sensor pair. mult scales only the kit's mismatch terms of the pnp, so the sensor's own",
        "* mismatch is frozen and the figure holds int1 alone.",
        "ie1 VDD e1 0.25u",
        "ie2 VDD e2 2u",
        "xq1 0 0 e1 sky130_fd_pr__pnp_05v5_W3p40L3p40 mult=1e8",
        "xq2 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40 mult=1e8",
        "",
        "* comparator input gates",
        "cx1p x1p 0 5f",
        "cx1n x1n 0 5f",
        "cx2p x2p 0 3f",
        "cx2n x2n 0 3f",
        "",
        "* phase and control lines",
        *lines.sources(phase_lines.INT1_LINES + ["phi1d", "phi1db", "phi2d", "phi2db"], vdd),
        "",
        ".save v(x1p) v(x1n) v(x2p) v(x2n)",
        "",
        "* Gear keeps the charge of the long run with steps up to 1 us between edges",
        ".option method=gear klu",
        ".control",
        "set num_threads=1",
        f"tran 50n {lines.end:.6g} 0 1u",
        "let x1 = v(x1p) - v(x1n)",
        "let x2 = v(x2p) - v(x2n)",
    ]
    for index, when in enumerate(lines.sample_times()):
        cards += [f"meas tran x1_{index} find x1 at={when:.10g}", f"meas tran x2_{index} find x2 at={when:.10g}"]
    cards += [".endc"]
    return "\n".join(cards + [".end", ""])


def offset_deck(header, netlist, vdd, bias):
    return "\n".join([
        "* ota1 offset",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "",
        "* ota1 first and alone, in unity feedback: outp to inn, outn to inp",
        "xota outn outp outp outn cmc ibias VDD 0 ota1",
        f"vdd VDD 0 {vdd}",
        *bias,
        "",
        "* Hold the output common mode at vdd/2 in place of the switched-capacitor CMFB",
        f"ecm cmc 0 value={{v(ibias) + 4*((v(outp) + v(outn))/2 - {vdd / 2})}}",
        "",
        ".control",
        "set num_threads=1",
        "op",
        "print v(outp)-v(outn)",
        ".endc",
        ".end",
        "",
    ])


def simulate(deck_text, name, folder):
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(deck_text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", str(deck)], stdout=out, stderr=subprocess.STDOUT, cwd=folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = log.read_text(errors="replace")
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    if done.returncode or FAILURE.search(text):
        found = FAILURE.search(text)
        raise RuntimeError(f"ngspice failed in {name} ({found[0] if found else f'exit {done.returncode}'}); see {log}")
    return text, seconds


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    seed = os.environ.get("SIGNOFF_SEED", "")

    # Make the matched header from the seeded one
    seeded = header.read_text()
    if not seed or not re.search(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*1\s*$", seeded):
        raise SystemExit("int1_chop: needs a mismatch sample (a row with samples), since it compares one with the matched run")
    matched = folder / "header_matched.spice"
    matched.write_text(re.sub(r"(?im)^(\.param\s+MC_MM_SWITCH\s*=\s*)1\s*$", r"\g<1>0", seeded))

    bits = int1_charge.read_bits(BITS_FILE)
    lines = phase_lines.Lines(bits)
    say(f"seed {seed}, {len(bits)} cycles, {sum(bits)} ones")

    # Bias both OTAs from the reference at this seed's trimmed code
    code, point, bias = bias_point.bias_cards(header, netlist, folder, vdd, temp, {"iota1": "ibias", "iota2": "ibias2"})
    say(f"trim code {code}, master {point['master_na']:.1f} nA")

    # Measure ota1's offset at this seed
    text, seconds = simulate(offset_deck(header, netlist, vdd, bias), "offset", folder)
    found = re.search(r"(?m)^v\(outp\)-v\(outn\)\s*=\s*(\S+)", text)
    if not found:
        raise SystemExit("int1_chop: the offset run printed no output voltage")
    offset_mv = 1000 * float(found[1])
    say(f"ota1 offset {offset_mv:.3f} mV ({seconds:.0f} s)")

    # Run int1 with mismatch, then matched
    records = {}
    for name, path in (("mismatched", header), ("matched", matched)):
        text, seconds = simulate(int1_deck(path, netlist, lines, vdd, bias), name, folder)
        records[name] = int1_charge.read_samples(text)
        second = int1_charge.read_samples(text, "x2")
        ratio = int1_charge.ratio(records[name], bits)
        step = int1_charge.full_scale(records[name], bits)
        say(f"{name} run, R/F {ratio:.4f}, F {1000 * step:.3f} mV, peak x1 {max(map(abs, records[name])):.3f} V, "
            f"peak x2 {max(map(abs, second)):.3f} V ({seconds:.0f} s)")

    error = int1_charge.error_lsb(records["mismatched"], records["matched"], bits)
    print(f"ota1_offset_mv = {offset_mv:.4f}")
    print(f"chop_error_lsb = {error:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError, bias_point.trim.SimulationError) as error:
        raise SystemExit(f"int1_chop: {error}")
