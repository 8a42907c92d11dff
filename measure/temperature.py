"""Temperature of a conversion's code, and the code that the conv bench printed

python3 -m measure.temperature FOLDER reads the conv bench's log in FOLDER and prints the code
and its temperature by the fit in measure/temperature_fit.py (typical corner, schematic sensor).
"""

import re
import sys
from pathlib import Path

from measure import conversion, temperature_fit

CODE = re.compile(r"^code = (\d+)\s*$", re.M)


def temperature_c(code):
    """Temperature in C that a code stands for, by the typical corner's second-order fit."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < conversion.FULL_SCALE:
        raise conversion.MeasurementError(f"a code is an integer from 0 to {conversion.FULL_SCALE - 1}, not {code!r}")
    return temperature_fit.C0 + temperature_fit.C1 * code + temperature_fit.C2 * code * code


def code_in_log(text):
    """The one code that a conv bench log printed."""
    found = CODE.findall(text)
    if len(found) != 1:
        raise conversion.MeasurementError(f"the log holds {len(found)} 'code = N' lines, not one")
    return int(found[0])


def main(folder):
    logs = sorted(Path(folder).rglob("command.log"))
    if len(logs) != 1:
        raise conversion.MeasurementError(f"{folder} holds {len(logs)} conv logs, not one")
    code = code_in_log(logs[0].read_text())
    print(f"code {code}, {temperature_c(code):.2f} C by the typical-corner fit")


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except (conversion.MeasurementError, OSError) as error:
        print(f"temperature: failed: {error}", file=sys.stderr)
        sys.exit(1)
