"""Temperature error of codes after a one-point code-offset trim"""

import math

from measure import conversion, temperature_fit

TRIM_TEMP = 35.0
TRIM_VDD = 1.8


def transfer(value):
    """Temperature in C of a code, or of a trimmed code that is not a whole number, by the fixed transfer."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise conversion.MeasurementError(f"a code is a finite number, not {value!r}")
    if not 0 <= value < conversion.FULL_SCALE:
        raise conversion.MeasurementError(f"code {value} lies outside 0 to {conversion.FULL_SCALE - 1}")
    return temperature_fit.C0 + temperature_fit.C1 * value + temperature_fit.C2 * value * value


def code_for(temp):
    """The code that the fixed transfer reads as temp."""
    c0, c1, c2 = temperature_fit.C0 - temp, temperature_fit.C1, temperature_fit.C2
    return (-c1 + math.sqrt(c1 * c1 - 4 * c2 * c0)) / (2 * c2)


def trim_offset(points):
    """Code offset of the one trim point at 35 C and 1.8 V against the fixed transfer."""
    found = [point for point in points if abs(point["temp"] - TRIM_TEMP) < 1e-6 and abs(point["vdd"] - TRIM_VDD) < 1e-6]
    if len(found) != 1:
        raise conversion.MeasurementError(f"{len(found)} points at {TRIM_TEMP:g} C and {TRIM_VDD:g} V, not one")
    return found[0]["code"] - code_for(TRIM_TEMP)


def trimmed_errors(points):
    """(temperature, supply, error in C) of each point, read by the fixed transfer after the trim."""
    offset = trim_offset(points)
    errors = []
    for point in points:
        for name in ("temp", "vdd", "code"):
            value = point.get(name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise conversion.MeasurementError(f"a point's {name} is not a finite number: {point!r}")
        errors.append((point["temp"], point["vdd"], transfer(point["code"] - offset) - point["temp"]))
    return offset, errors


def unrounded_errors(points):
    """As trimmed_errors, for the unrounded code 2048·mu of each point, trimmed by its own offset."""
    unrounded = []
    for point in points:
        mu = point.get("mu")
        if isinstance(mu, bool) or not isinstance(mu, (int, float)) or not 0 < mu < 1:
            raise conversion.MeasurementError(f"a point's mu is not a number between 0 and 1: {point!r}")
        unrounded.append({"temp": point.get("temp"), "vdd": point.get("vdd"), "code": conversion.FULL_SCALE * mu})
    return trimmed_errors(unrounded)


def worst(errors):
    """The (temperature, supply, error) whose error is largest in magnitude; the first of equals."""
    if not errors:
        raise conversion.MeasurementError("no errors to choose from")
    return max(errors, key=lambda item: abs(item[2]))
