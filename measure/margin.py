"""Loop gain and stability margins from a loop-break probe"""

import cmath
import math
import os
import sys


def read_ac(path):
    """Complex vectors of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as file:
        rows = [line.split() for line in file if line.strip()]
    if len(rows) < 3 or rows[0][0] != "frequency":
        raise ValueError(f"{path}: no wrdata table with a frequency column")
    names = rows[0][1:]
    if len(names) % 2 or any(names[k] != names[k + 1] for k in range(0, len(names), 2)):
        raise ValueError(f"{path}: the vectors are not complex pairs")
    vectors = {name: [] for name in names[::2]}
    frequency = []
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(names) + 1:
            raise ValueError(f"{path}: line {number} has {len(row)} columns, not {len(names) + 1}")
        try:
            values = [float(word) for word in row]
        except ValueError:
            raise ValueError(f"{path}: line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}: line {number} holds a value that is not finite")
        frequency.append(values[0])
        for index, name in enumerate(names[::2]):
            vectors[name].append(complex(values[1 + 2 * index], values[2 + 2 * index]))
    if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])):
        raise ValueError(f"{path}: the frequencies do not rise")
    return frequency, vectors


def loop_gain(voltage_run, current_run):
    """Loop gain from a voltage injection and a current injection at the same break (Middlebrook).

    Each run gives the vectors va (the driving side of the break), vb (the driven side) and ip (the probe
    current into the driving side), for an injection of 1 V or 1 A. A negative feedback loop comes out
    with a positive real loop gain at low frequency.
    """
    frequency, first = voltage_run
    again, second = current_run
    if len(frequency) != len(again) or any(abs(x - y) > 1e-9 * abs(x) for x, y in zip(frequency, again)):
        raise ValueError("the voltage and current injections were not swept at the same frequencies")
    for vectors in (first, second):
        if not {"va", "vb", "ip"} <= set(vectors):
            raise ValueError("a probe run needs the vectors va, vb and ip")
    gain = []
    for a, b, i in zip(first["va"], first["vb"], second["ip"]):
        if b == 0 or i == 1:
            raise ValueError("the probe runs hold a zero where the injection must show")
        voltage_ratio, current_ratio = -a / b, i / (1 - i)
        gain.append((voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2))
    return frequency, gain


def margins(frequency, gain):
    """(phase margin in degrees, unity-gain frequency in Hz, low-frequency gain in dB)."""
    if abs(cmath.phase(gain[0])) > math.pi / 4:
        raise ValueError(f"the loop gain has a phase of {math.degrees(cmath.phase(gain[0])):.0f} degrees at "
                         f"{frequency[0]:g} Hz, so the loop is not negative feedback there")
    if abs(gain[0]) <= 1:
        raise ValueError("the loop gain is below unity at the lowest frequency")
    phase, unwrapped = cmath.phase(gain[0]), []
    for value in gain:
        step = cmath.phase(value) - phase
        step -= 2 * math.pi * round(step / (2 * math.pi))
        phase += step
        unwrapped.append(phase)
    for k in range(1, len(gain)):
        if abs(gain[k]) < 1 <= abs(gain[k - 1]):
            # Interpolate on log frequency and log magnitude
            low, high = math.log(abs(gain[k - 1])), math.log(abs(gain[k]))
            share = low / (low - high)
            crossing = math.exp(math.log(frequency[k - 1]) + share * (math.log(frequency[k]) - math.log(frequency[k - 1])))
            angle = unwrapped[k - 1] + share * (unwrapped[k] - unwrapped[k - 1])
            # Take the lag at the crossing within one turn. A whole turn that the
            # phase makes where the gain is far above unity (an open loop with a
            # pair of right-half-plane poles, such as a DC law on a floating node)
            # does not change the margin.
            lag = (-math.degrees(angle)) % 360
            return 180 - lag, crossing, 20 * math.log10(abs(gain[0]))
    raise ValueError("the loop gain never falls through unity in the sweep")


def configuration(folder, name, mode):
    """Margins of one static configuration (for example hold) in one mode (dm or cm)."""
    base = os.path.join(folder, f"{name}_{mode}")
    return margins(*loop_gain(read_ac(base + "_v.dat"), read_ac(base + "_i.dat")))


def least(results):
    """The name and result of the configuration with the least phase margin."""
    if not results:
        raise ValueError("no configuration to compare")
    return min(results.items(), key=lambda item: item[1][0])


def main(arguments):
    if len(arguments) < 2:
        raise SystemExit("usage: python3 -m measure.margin FOLDER CONFIGURATION [CONFIGURATION ...]")
    folder, names = arguments[0], arguments[1:]
    found = {}
    for mode in ("dm", "cm"):
        found[mode] = {}
        for name in names:
            pm, crossing, gain = found[mode][name] = configuration(folder, name, mode)
            print(f"{mode} loop in {name}: {pm:.1f} degrees at {crossing / 1e6:.3f} MHz, {gain:.1f} dB at the lowest frequency")
    name, (pm, crossing, _) = least(found["dm"])
    print(f"least differential margin in {name}")
    print(f"pm_deg = {pm:.2f}")
    print(f"ugf_mhz = {crossing / 1e6:.4f}")
    print(f"gain_db = {min(result[2] for result in found['dm'].values()):.2f}")
    print(f"cm_pm_deg = {least(found['cm'])[1][0]:.2f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, ValueError) as error:
        raise SystemExit(f"margin: {error}")
