"""Model accuracy against the resistor coefficient and IE2/IE1"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import model  # noqa: E402
import model_blocks  # noqa: E402
import model_run  # noqa: E402
from measure import accuracy, conversion  # noqa: E402

# Each case multiplies the named parameters by its factor
CASES = [
    ("nominal", {}),
    ("res_tc x0.8", {"res_tc1": 0.8, "res_tc2": 0.8}),
    ("res_tc x1.2", {"res_tc1": 1.2, "res_tc2": 1.2}),
    ("res_tc x0", {"res_tc1": 0.0, "res_tc2": 0.0}),
    ("ie_ratio +1%", {"ie_ratio": 1.01}),
    ("ie_ratio -1%", {"ie_ratio": 0.99}),
]

# The nominal replay must give the bench's own error within this
REPLAY_TOLERANCE_C = 1e-3


class SensitivityError(RuntimeError):
    """A model run folder or a replay that cannot give the figures."""


def say(text):
    print(f"accuracy_sensitivity: {text}", file=sys.stderr, flush=True)


def run_folder(folder):
    """The one folder under folder (or folder itself) that holds a model run's model.params."""
    found = sorted(Path(folder).rglob("model.params"))
    if len(found) != 1:
        raise SensitivityError(f"{len(found)} model.params under {folder}, not one")
    return found[0].parent


def printed(log, name):
    """The one value that the bench printed as 'name = number'."""
    values = re.findall(rf"(?m)^{name} = (\S+)\s*$", log)
    if len(values) != 1:
        raise SensitivityError(f"the model bench printed {name} {len(values)} times, not once")
    try:
        return float(values[0])
    except ValueError:
        raise SensitivityError(f"{name} = {values[0]} is not a number") from None


def trim_code(log):
    code = printed(log, "trim_code")
    if code != int(code) or not 0 <= code <= 15:
        raise SensitivityError(f"trim code {code:g} is not a whole number from 0 to 15")
    return int(code)


def scaled(params, factors):
    """A copy of the parameters with each named one multiplied by its factor."""
    unknown = [name for name in factors if name not in params]
    if unknown:
        raise SensitivityError(f"no parameter {', '.join(unknown)}")
    changed = dict(params)
    for name, factor in factors.items():
        changed[name] = params[name] * factor
    return changed


def worst_errors(points):
    """(temperature, supply, error) of the largest error of the rounded and of the unrounded code."""
    return (accuracy.worst(accuracy.trimmed_errors(points)[1]),
            accuracy.worst(accuracy.unrounded_errors(points)[1]))


def replay(folder, out, params, trim):
    """The model at the bench's 45 points with the given parameters."""
    out.mkdir(parents=True, exist_ok=True)
    path = out / "model.params"
    model_blocks.write(path, params)
    points = [(temp, vdd) for vdd in model.SUPPLIES for temp in model.TEMPS]
    return model_run.convert(out, path, points, trim)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="folders of finished model bench runs, one a corner")
    parser.add_argument("--out", default=str(ROOT / "build" / "accuracy" / "replay"))
    args = parser.parse_args(argv)

    rows = []
    for given in args.runs:
        folder = run_folder(given)
        corner = folder.name
        log = (folder / "command.log").read_text()
        trim = trim_code(log)
        params = model_blocks.read(folder / "model.params")
        say(f"{corner}: trim code {trim}, res_tc1 {params['res_tc1']:.4g}/K, res_tc2 {params['res_tc2']:.4g}/K^2, "
            f"ie_ratio {params['ie_ratio']:.5g}")
        for name, factors in CASES:
            say(f"{corner}: replaying {name}")
            out = Path(args.out).resolve() / corner / re.sub(r"\W+", "_", name).strip("_")
            rounded, unrounded = worst_errors(replay(folder, out, scaled(params, factors), trim))

            # The nominal replay must reproduce the bench, or the other cases mean nothing
            if not factors and abs(abs(rounded[2]) - printed(log, "error_c")) > REPLAY_TOLERANCE_C:
                raise SensitivityError(f"{corner}: the nominal replay gives {abs(rounded[2]):.4f} C, "
                                       f"the bench {printed(log, 'error_c'):.4f} C")
            rows.append((corner, name, rounded, unrounded))

    print(f"{'corner':<14} {'case':<14} {'error_c':>8} {'at':>12} {'unrounded_c':>12} {'at':>12}")
    for corner, name, rounded, unrounded in rows:
        print(f"{corner:<14} {name:<14} {abs(rounded[2]):8.3f} {rounded[0]:5g} C {rounded[1]:4g} V "
              f"{abs(unrounded[2]):12.3f} {unrounded[0]:5g} C {unrounded[1]:4g} V")


if __name__ == "__main__":
    try:
        main()
    except (SensitivityError, model_blocks.BlockRunError, model_run.ModelError, conversion.MeasurementError,
            OSError) as error:
        print(f"accuracy_sensitivity: failed: {error}", file=sys.stderr)
        sys.exit(1)
