"""Conversion measurements"""

import bisect
import math

ALPHA = 12
FULL_SCALE = 2048
CYCLES = 130
WEIGHT_SUM = CYCLES * (CYCLES + 1) // 2
CODE_BITS = 11

# Time after a latch window closes in which its line may still finish an edge
GUARD = 20e-9


class MeasurementError(ValueError):
    """A record that cannot give the figure asked for."""


def ideal_code(ve1, ve2):
    """2048 times 12 dVEB / (12 dVEB + VEB2), from the emitter voltages."""
    for name, value in (("ve1", ve1), ("ve2", ve2)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasurementError(f"{name} is not a finite number: {value!r}")
    delta = ve2 - ve1
    if not 0 < delta < ve2:
        raise MeasurementError(f"emitter voltages out of order: ve1 {ve1}, ve2 {ve2}")
    return FULL_SCALE * ALPHA * delta / (ALPHA * delta + ve2)


def decimate(bits):
    """D and code of the bits registered at E1 to E130, by the filter's own definition."""
    if len(bits) != CYCLES or any(bit not in (0, 1) for bit in bits):
        raise MeasurementError(f"a conversion holds {CYCLES} bits of 0 or 1, not {bits!r}")
    weighted = sum((CYCLES + 1 - j) * bit for j, bit in enumerate(bits, 1))
    return weighted, min(FULL_SCALE - 1, round(FULL_SCALE * weighted / WEIGHT_SUM))


def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as file:
        header = file.readline().split()
        rows = [line.split() for line in file if line.strip()]
    if not header or not rows:
        raise MeasurementError(f"{path} holds no table")
    columns = {name.lower(): index for index, name in enumerate(header)}
    table = {}
    for name in ["time", *names]:
        if name.lower() not in columns:
            raise MeasurementError(f"{path} has no column {name}")
        index = columns[name.lower()]
        try:
            table[name] = [float(row[index]) for row in rows]
        except (IndexError, ValueError):
            raise MeasurementError(f"{path}: column {name} has a short or garbled row") from None
    time = table["time"]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasurementError(f"{path}: time goes backwards")

    # Keep the later of two rows that print the same time (a breakpoint's two sides)
    keep = [index for index in range(len(time)) if index + 1 == len(time) or time[index + 1] > time[index]]
    return {name: [column[index] for index in keep] for name, column in table.items()}


def crossings(time, values, level, rising):
    """Times at which values cross level upward (rising) or downward, linearly interpolated."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0 <= after) if rising else (before >= 0 > after):
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def value_at(time, values, instant):
    """The value at an instant, linearly interpolated."""
    if not time[0] <= instant <= time[-1]:
        raise MeasurementError(f"{instant:g} s lies outside the record ({time[0]:g} to {time[-1]:g} s)")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= instant:
            low = middle
        else:
            high = middle
    share = (instant - time[low]) / (time[high] - time[low])
    return values[low] + share * (values[high] - values[low])


def mean(time, values, start, stop):
    """Time average over start to stop, by the trapezoid rule with interpolated ends."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s is not inside the record")
    points = [(start, value_at(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    points.append((stop, value_at(time, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def conversion_edges(table, vdd, release):
    """Rising clock edges E0 to E131 of the first conversion after the release.

    E0 is the clock edge at which the logic releases rst_int. The fall of
    rst_int must follow a rising edge by less than a quarter cycle.
    """
    edges = [t for t in crossings(table["time"], table["clk"], vdd / 2, True) if t > release]
    falls = [t for t in crossings(table["time"], table["rst_int"], vdd / 2, False) if t > release]
    if len(edges) < 3 or not falls:
        raise MeasurementError("the record holds no release of rst_int after pd")
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    before = [edge for edge in edges if edge <= falls[0]]
    if not before or falls[0] - before[-1] > period / 4:
        raise MeasurementError("rst_int does not fall just after a rising clock edge")
    first = edges.index(before[-1])
    if len(edges) < first + CYCLES + 2:
        raise MeasurementError("the record ends before E131")
    return edges[first:first + CYCLES + 2], period


def bits_at_edges(table, edges, period, vdd):
    """The bs that each edge registers, read a quarter cycle before it."""
    return [int(value_at(table["time"], table["bs"], edge - period / 4) > vdd / 2) for edge in edges]


def code_at(table, instant, vdd):
    """The code lines and valid at an instant, as an integer and a flag."""
    code = 0
    for bit in range(CODE_BITS):
        level = value_at(table["time"], table[f"code{bit}"], instant)
        if vdd * 0.1 < level < vdd * 0.9:
            raise MeasurementError(f"code{bit} sits at {level:.3f} V, between the rails")
        code |= (level > vdd / 2) << bit
    return code, value_at(table["time"], table["valid"], instant) > vdd / 2


def peak_difference(table, positive, negative, start, stop):
    """Largest absolute difference of two columns within a window."""
    spans = [abs(p - n) for t, p, n in zip(table["time"], table[positive], table[negative]) if start <= t <= stop]
    if not spans:
        raise MeasurementError(f"no samples of {positive} within the window")
    return max(spans)


def closed_spans(time, window, level, start):
    """Spans (from, to) that begin after start, during which window sits below level."""
    falls = [t for t in crossings(time, window, level, False) if t > start]
    rises = crossings(time, window, level, True)
    spans = []
    for fall in falls:
        later = [rise for rise in rises if rise > fall]
        spans.append((fall, later[0] if later else time[-1]))
    return spans


def changes_outside(table, line, window, vdd, start, guard=GUARD):
    """Closed spans of window, after start, in which line moved by more than a quarter of the supply.

    A line may finish an edge that began inside its window, so each span is
    read from guard after the window closed.
    """
    time, values = table["time"], table[line]
    spans = closed_spans(time, table[window], vdd / 2, start)
    if not spans:
        raise MeasurementError(f"the window of {line} never closes after {start:g} s")
    moved = 0
    for begin, end in spans:
        if end - begin <= guard:
            continue
        held = value_at(time, values, begin + guard)
        first, last = bisect.bisect_right(time, begin + guard), bisect.bisect_right(time, end)
        if any(abs(value - held) > vdd / 4 for value in values[first:last]):
            moved += 1
    return moved


def sampled_mean(table, column, instants):
    """Mean of a column read at the given instants."""
    if not instants:
        raise MeasurementError(f"no instants to read {column} at")
    return sum(value_at(table["time"], table[column], instant) for instant in instants) / len(instants)


def gated_peak(table, names, reference, gate, vdd, start, stop):
    """Largest |column - reference| over the named columns, while gate is high within start to stop."""
    peaks = [abs(table[name][index] - table[reference][index])
             for index, t in enumerate(table["time"]) if start <= t <= stop and table[gate][index] > vdd / 2
             for name in names]
    if not peaks:
        raise MeasurementError(f"{gate} is never high within the window")
    return max(peaks)


def lowest(table, name, start, stop):
    """Least value of a column within a window."""
    values = [value for t, value in zip(table["time"], table[name]) if start <= t <= stop]
    if not values:
        raise MeasurementError(f"no samples of {name} within the window")
    return min(values)


def pass_gate_open(table, enable, enable_inverse, vdd):
    """A column that is high while either device of a latch's pass gate is on."""
    return [max(on, vdd - off) for on, off in zip(table[enable], table[enable_inverse])]


def latch_changes(table, latched, vdd, start):
    """Changes without a cause of the comparator's bs, the held decision and each latched line.

    bs may change only while phic is high, the held decision only while its
    latch is open, and each of the latched lines only while theirs is.
    """
    table = dict(table, hold_open=pass_gate_open(table, "hen", "henb", vdd),
                 latch_open=pass_gate_open(table, "en", "enb", vdd))
    changes = {"bs": changes_outside(table, "bs", "phic", vdd, start),
               "bsh": changes_outside(table, "bsh", "hold_open", vdd, start)}
    for line in latched:
        changes[line] = changes_outside(table, line, "latch_open", vdd, start)
    return changes
