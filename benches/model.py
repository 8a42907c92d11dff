"""Model bench: block runs for the parameters, then the model over temperature and supply"""

import os
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import model_blocks  # noqa: E402
import model_run  # noqa: E402
from measure import accuracy, conversion  # noqa: E402

TEMPS = [float(temp) for temp in range(0, 75, 5)]
SUPPLIES = (1.62, 1.8, 1.98)


def say(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    workdir = Path(os.environ["SIGNOFF_DIR"])
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    started = time.time()

    # Parameters of this corner or sample from its block runs
    say(f"block runs at corner {os.environ.get('SIGNOFF_CORNER', '?')}, seed {os.environ.get('SIGNOFF_SEED', 'none')}")
    params, info = model_blocks.measure(header, netlist, workdir, vdd, temp)
    parameters = workdir / "model.params"
    model_blocks.write(parameters, params)
    say(f"trim code {info['trim_code']}, parameters in {parameters}")

    # One conversion at each point, with the part's trim code
    points = [(point_temp, point_vdd) for point_vdd in SUPPLIES for point_temp in TEMPS]
    say(f"running the model at {len(points)} points, 0 to 70 C, {SUPPLIES[0]:g} to {SUPPLIES[-1]:g} V")
    results = model_run.convert(workdir, parameters, points, info["trim_code"])

    # Trim at 35 C and 1.8 V, then read every code by the fixed transfer
    offset, errors = accuracy.trimmed_errors(results)
    worst_temp, worst_vdd, worst_error = accuracy.worst(errors)

    # The same for the unrounded code 2048·mu, which leaves out the code's rounding
    unrounded_offset, unrounded = accuracy.unrounded_errors(results)
    unrounded_temp, unrounded_vdd, unrounded_error = accuracy.worst(unrounded)
    rows = ["# temp_c vdd_v code mu error_c (model, one-point trim at 35 C and 1.8 V)"]
    for point, (_, _, error) in zip(results, errors):
        rows.append(f"{point['temp']:g} {point['vdd']:g} {point['code']} {point['mu']:.9f} {error:.4f}")
    (workdir / "model_sweep.txt").write_text("\n".join(rows) + "\n")
    say(f"trim offset {offset:+.2f} codes; largest error {worst_error:+.3f} C at {worst_temp:g} C, {worst_vdd:g} V")
    say(f"unrounded: trim offset {unrounded_offset:+.3f} codes; largest error {unrounded_error:+.3f} C at "
        f"{unrounded_temp:g} C, {unrounded_vdd:g} V")
    for supply in SUPPLIES:
        line = " ".join(f"{error:+.2f}" for _, point_vdd, error in errors if point_vdd == supply)
        say(f"errors in C at {supply:g} V, 0 to 70 C: {line}")
        line = " ".join(f"{error:+.2f}" for _, point_vdd, error in unrounded if point_vdd == supply)
        say(f"unrounded errors in C at {supply:g} V, 0 to 70 C: {line}")

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"trim_code = {info['trim_code']}")
    print(f"trim_offset_codes = {offset:.3f}")
    print(f"code_35c = {[p['code'] for p in results if p['temp'] == 35.0 and p['vdd'] == 1.8][0]}")
    print(f"x1_peak_v = {max(point['x1_peak'] for point in results):.4f}")
    for supply in SUPPLIES:
        tag = f"{supply:g}".replace(".", "v")
        print(f"error_{tag}_c = {max(abs(error) for _, point_vdd, error in errors if point_vdd == supply):.4f}")
    print(f"error_c = {abs(worst_error):.4f}")
    print(f"trim_offset_unrounded_codes = {unrounded_offset:.3f}")
    print(f"error_unrounded_c = {abs(unrounded_error):.4f}")
    print(f"cpu_minutes = {(cpu.ru_utime + cpu.ru_stime) / 60:.2f}")
    say(f"done in {(time.time() - started) / 60:.1f} minutes of wall time")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError, KeyError, conversion.MeasurementError) as error:
        print(f"model: failed: {error}", file=sys.stderr)
        sys.exit(1)
