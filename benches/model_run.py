"""Conversions of the real-number model in Icarus or Verilator"""

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "benches" / "model_sweep.sv", ROOT / "rtl" / "padtempadc_model.sv", ROOT / "rtl" / "padtempadc_ctrl.sv"]
FIELDS = ("code", "weighted", "mu", "dveb", "veb2", "ie1", "ie2", "x1_peak")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
POINT = re.compile(rf"^point ({NUMBER}) ({NUMBER})" + "".join(rf" {name} ({NUMBER})" for name in FIELDS) + r"\s*$")
SIMULATORS = ("icarus", "verilator")


class ModelError(RuntimeError):
    """A model run that failed, or whose output cannot be read."""


def build(folder, simulator="icarus"):
    """Compile the sweep bench with the model in folder, and return the command that runs it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if simulator == "icarus":
        image = folder / "model_sweep.vvp"
        command = ["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)]
        run = ["vvp", "-n", str(image)]
    elif simulator == "verilator":
        objects = folder / "verilator"
        shutil.rmtree(objects, ignore_errors=True)
        command = ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style", "-O1",
                   "--top-module", "model_sweep", "--Mdir", str(objects), "-o", "model_sweep", *map(str, SOURCES)]
        run = [str(objects / "model_sweep")]
    else:
        raise ModelError(f"no simulator {simulator!r}; use one of {', '.join(SIMULATORS)}")
    if shutil.which(command[0]) is None:
        raise ModelError(f"{command[0]} is not on PATH")
    done = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / f"model_build_{simulator}.log").write_text(done.stdout)
    if done.returncode != 0:
        raise ModelError(f"{simulator} could not build the model:\n{done.stdout[-2000:]}")
    return run


def read_points(text):
    """The 'point' lines of a sweep's output, as dicts, in order. A garbled point line or no 'done' raises."""
    points = []
    for line in text.split("\n"):
        if not line.startswith("point"):
            continue
        found = POINT.match(line)
        if not found:
            raise ModelError(f"unreadable point line: {line}")
        values = [float(value) for value in found.groups()]
        point = {"temp": values[0], "vdd": values[1]}
        point.update(zip(FIELDS, values[2:]))
        for name in ("code", "weighted"):
            if point[name] != int(point[name]):
                raise ModelError(f"{name} is not an integer: {line}")
            point[name] = int(point[name])
        points.append(point)
    if not re.search(r"(?m)^model_sweep: done\s*$", text):
        raise ModelError("the sweep did not finish")
    return points


def convert(folder, parameters, points, trim_code, simulator="icarus"):
    """One conversion from a pd release at each (temperature in C, supply in V), with the parameter file."""
    folder = Path(folder)
    if not Path(parameters).is_file():
        raise ModelError(f"no parameter file {parameters}")
    if not points:
        raise ModelError("no points to convert")
    if not 0 <= trim_code <= 15:
        raise ModelError(f"trim code {trim_code} is not 0 to 15")
    run = build(folder, simulator)
    listing = folder / f"model_points_{simulator}.txt"
    listing.write_text("".join(f"{temp:g} {vdd:g}\n" for temp, vdd in points))
    done = subprocess.run([*run, f"+model_params={Path(parameters).resolve()}", f"+points={listing.resolve()}",
                           f"+trim={trim_code}"], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / f"model_run_{simulator}.log").write_text(done.stdout)
    if done.returncode != 0 or re.search(r"(?im)^(fatal|error)\b|\$fatal|FATAL", done.stdout):
        raise ModelError(f"the model run failed (exit {done.returncode}):\n{done.stdout[-2000:]}")
    found = read_points(done.stdout)
    if len(found) != len(points):
        raise ModelError(f"{len(found)} conversions for {len(points)} points")
    for point, (temp, vdd) in zip(found, points):
        if abs(point["temp"] - temp) > 1e-3 or abs(point["vdd"] - vdd) > 1e-4:
            raise ModelError(f"the sweep answered {point['temp']} C, {point['vdd']} V for {temp} C, {vdd} V")
    return found
