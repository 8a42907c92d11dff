"""Ramp-weighted charge of the first integrator"""

import re

CYCLES = 130
WEIGHT_SUM = 8515
CODE_SCALE = 2048


def read_bits(path):
    """The bit of each integration cycle from a file of 0s and 1s, with # comment lines."""
    with open(path) as file:
        text = "".join(line.strip() for line in file if not line.lstrip().startswith("#"))
    if not re.fullmatch(r"[01]+", text):
        raise ValueError(f"{path}: a bit file holds only 0 and 1")
    return [int(bit) for bit in text]


def read_samples(text, name="x1", count=CYCLES + 1):
    """Values printed as 'name_J = value' for J from 0 to count - 1. Any missing or garbled one raises."""
    found = {}
    for index, value in re.findall(rf"(?m)^\s*{name}_(\d+)\s*=\s*(\S+)", text):
        try:
            found[int(index)] = float(value)
        except ValueError:
            raise ValueError(f"{name}_{index} is not a number: {value!r}") from None
    missing = [index for index in range(count) if index not in found]
    if missing:
        raise ValueError(f"{len(missing)} of {count} samples of {name} are missing, first {name}_{missing[0]}")
    return [found[index] for index in range(count)]


def _check(x1, bits):
    if len(bits) != CYCLES or any(bit not in (0, 1) for bit in bits):
        raise ValueError(f"a conversion has {CYCLES} bits of 0 or 1, not {len(bits)}")
    if len(x1) != CYCLES + 1:
        raise ValueError(f"x1 needs the reset value and one sample a cycle ({CYCLES + 1}), not {len(x1)}")
    if not 0 < sum(bits) < CYCLES:
        raise ValueError("the bits need cycles of both values to measure the full-scale step")


def ramp_charge(x1, bits):
    """R, the sum of x1 at the end of cycles 1 to 130. x1[0] is the value at the end of the reset cycle."""
    _check(x1, bits)
    return sum(x1[1:])


def chopper_sign(cycle):
    """+1 while chop is low in integration cycle 1 to 130, else -1 (chop = count[1] xor count[0], count = cycle - 1)."""
    count = cycle - 1
    return -1 if ((count >> 1) ^ count) & 1 else 1


def _solve(matrix, vector):
    """Gaussian elimination with partial pivoting; a singular system raises."""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-12:
            raise ValueError("the bits leave the full-scale step undetermined")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(size):
            if row != column:
                factor = rows[row][column] / rows[column][column]
                rows[row] = [a - factor * b for a, b in zip(rows[row], rows[column])]
    return [rows[row][size] / rows[row][row] for row in range(size)]


def full_scale(x1, bits):
    """F, the mean x1 step of bs = 0 cycles less that of bs = 1 cycles. A step that is not positive raises.

    The means come from a least-squares fit of the steps of cycles 2 to 130 that also carries ota1's
    chopped offset step and the jump of x1 where the chopper changes state. Plain means would take part
    of the chopped offset into F wherever the bits follow the chopper pattern.
    """
    _check(x1, bits)
    columns, steps = [], []
    for cycle in range(2, CYCLES + 1):
        bit, sign, before = bits[cycle - 1], chopper_sign(cycle), chopper_sign(cycle - 1)
        columns.append((1 - bit, -bit, sign, (sign - before) / 2))
        steps.append(x1[cycle] - x1[cycle - 1])
    normal = [[sum(row[i] * row[j] for row in columns) for j in range(4)] for i in range(4)]
    right = [sum(row[i] * step for row, step in zip(columns, steps)) for i in range(4)]
    rising, falling, _, _ = _solve(normal, right)
    step = rising + falling
    if not step > 0:
        raise ValueError(f"the full-scale step is {step:g}, so x1 does not integrate with the expected sign")
    return step


def ratio(x1, bits):
    return ramp_charge(x1, bits) / full_scale(x1, bits)


def error_lsb(mismatched, matched, bits):
    """2048 |R_m/F_m - R_0/F_0| / 8515 for two x1 records of the same bits."""
    return CODE_SCALE * abs(ratio(mismatched, bits) - ratio(matched, bits)) / WEIGHT_SUM
