"""Noise of one conversion from .noise spectra, an estimate"""

import cmath
import math

from measure import int1_charge, temperature_fit

CLOCK_HZ = 32768.0
PERIOD = 1 / CLOCK_HZ
CYCLES = 130
ALPHA = 12
FULL_SCALE = 2048
WEIGHTS = [CYCLES + 1 - cycle for cycle in range(1, CYCLES + 1)]
WEIGHT_SUM = sum(WEIGHTS)

# One conversion with its reset cycle
CONVERSION_S = (CYCLES + 1) * PERIOD
CONVERSION_HZ = 1 / CONVERSION_S

# Every conversion starts from reset, so noise below the conversion rate does not cancel between
# readings. The figure counts down to the lowest frequency that the spread of 100 back-to-back
# readings sees, and the bands from 0.1 Hz (drift) and from the conversion rate go beside it.
READINGS = 100
SPREAD_HZ = CONVERSION_HZ / READINGS
DRIFT_HZ = 0.1
BANDS = (("", SPREAD_HZ), ("_0p1hz", DRIFT_HZ), ("_250hz", CONVERSION_HZ))

# The response of the weighted samples is integrated exactly up to SPLIT_HZ. Above it the samples
# are taken as uncorrelated, which holds for any spectrum that is smooth over a clock frequency.
SPLIT_HZ = 8 * CLOCK_HZ
STEP_HZ = 16.0
POINTS_PER_DECADE = 100

# Largest share of a spectrum allowed beyond the end of the .noise sweep
TAIL_SHARE = 0.05

BOLTZMANN = 1.380649e-23
KELVIN = 273.15


class NoiseError(ValueError):
    """A spectrum or record that cannot give the figure asked for."""


def read_table(path):
    """Frequency and columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as file:
        header = file.readline().split()
        rows = [line.split() for line in file if line.strip()]
    if len(header) < 2 or header[0].lower() != "frequency":
        raise NoiseError(f"{path} does not begin with a frequency column")
    if not rows:
        raise NoiseError(f"{path} holds no rows")
    columns = {name: [] for name in header[1:]}
    for number, row in enumerate(rows, 2):
        if len(row) != len(header):
            raise NoiseError(f"{path} line {number} has {len(row)} fields, not {len(header)}")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise NoiseError(f"{path} line {number} holds a field that is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise NoiseError(f"{path} line {number} holds a value that is not finite")
        for name, value in zip(header[1:], values[1:]):
            columns[name].append(value)
    frequency = [float(row[0]) for row in rows]
    if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])) or frequency[0] <= 0:
        raise NoiseError(f"{path}: the frequencies must be positive and rising")
    return frequency, columns


def device_parts(columns):
    """Each device's own noise sources (name to density in V/sqrt(Hz)), without the device totals.

    ngspice writes a total for each device beside its parts (id, 1overf, thermal and so on), named as
    the total with a '.' or '_' and the part's name after it, so a column that begins another is a total.
    """
    names = [name for name in columns if name.lower().startswith("onoise") and name.lower() != "onoise_spectrum"]
    totals = {name for name in names for other in names
              if other != name and other.startswith(name) and other[len(name)] in "._"}
    return {name: columns[name] for name in names if name not in totals}


def device_path(part):
    """The instance path of a part's device, such as xdut.xota.xm2 for onoise.m.xdut.xota.xm2.msky..."""
    body = part[len("onoise") + 1:]
    kind, _, path = body.partition(".")
    if not path or len(kind) != 1:
        raise NoiseError(f"cannot read a device from {part}")
    return path.lower()


def is_flicker(part):
    return part.lower().endswith("1overf")


def group_spectra(columns, classify):
    """Power spectra (V^2/Hz) by (group, kind), kind 'thermal' or 'flicker', with classify(path) naming
    the group. The parts must add up to the run's own output spectrum."""
    if "onoise_spectrum" not in columns:
        raise NoiseError("the table has no onoise_spectrum column")
    parts = device_parts(columns)
    if not parts:
        raise NoiseError("the table has no device noise columns")
    total = [value * value for value in columns["onoise_spectrum"]]
    groups = {}
    for name, density in parts.items():
        key = (classify(device_path(name)), "flicker" if is_flicker(name) else "thermal")
        psd = groups.setdefault(key, [0.0] * len(total))
        for index, value in enumerate(density):
            psd[index] += value * value
    summed = [sum(psd[index] for psd in groups.values()) for index in range(len(total))]
    for index, (whole, added) in enumerate(zip(total, summed)):
        if abs(whole - added) > 0.01 * whole + 1e-40:
            raise NoiseError(f"the device parts add up to {added:.4g} V^2/Hz, not {whole:.4g}, at point {index}")
    return groups


def interpolate(frequency, psd, point):
    """The spectrum at one frequency, along a power law between the sweep's points (a cross spectrum
    may be negative, and one that changes sign is interpolated linearly)."""
    if not frequency[0] <= point <= frequency[-1]:
        raise NoiseError(f"{point:g} Hz lies outside the sweep, {frequency[0]:g} to {frequency[-1]:g} Hz")
    low, high = 0, len(frequency) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if frequency[middle] <= point:
            low = middle
        else:
            high = middle
    f0, f1, s0, s1 = frequency[low], frequency[high], psd[low], psd[high]
    if s0 * s1 <= 0:
        return s0 + (s1 - s0) * (point - f0) / (f1 - f0)
    return s0 * math.exp(math.log(s1 / s0) * math.log(point / f0) / math.log(f1 / f0))


def band_integral(frequency, psd, start, stop):
    """Integral of the spectrum from start to stop, each segment along a power law."""
    if start >= stop:
        return 0.0
    edges = [start] + [value for value in frequency if start < value < stop] + [stop]
    total = 0.0
    for f0, f1 in zip(edges, edges[1:]):
        s0, s1 = interpolate(frequency, psd, f0), interpolate(frequency, psd, f1)
        if s0 <= 0 or s1 <= 0:
            total += (s0 + s1) / 2 * (f1 - f0)
            continue
        slope = math.log(s1 / s0) / math.log(f1 / f0)
        ratio = f1 / f0
        if abs(slope + 1) < 1e-9:
            total += s0 * f0 * math.log(ratio)
        else:
            total += s0 * f0 / (slope + 1) * (ratio ** (slope + 1) - 1)
    return total


def beyond_sweep(frequency, psd):
    """Integral above the sweep's end, along the power law of its last segment. Where the spectrum
    falls slower than f^-1.5 there, twice the last point's S·f is taken, and the caller's share check
    decides whether that is small enough."""
    (f0, f1), (s0, s1) = frequency[-2:], psd[-2:]
    if s1 <= 0:
        return 0.0
    if s0 <= 0:
        raise NoiseError("a spectrum rises from zero at the sweep's end")
    slope = math.log(s1 / s0) / math.log(f1 / f0)
    return s1 * f1 / max(-slope - 1, 0.5)


class Sampler:
    """Weighted samples of the conversion, as streams of (first sample time, coefficients), one sample
    a clock period, and the variance that spectra give through them."""

    def __init__(self, streams, low_hz=SPREAD_HZ):
        if not streams or any(len(coefficients) == 0 for _, coefficients in streams):
            raise NoiseError("a sampler needs streams with coefficients")
        if not 0 < low_hz < SPLIT_HZ:
            raise NoiseError(f"the lowest frequency must lie between 0 and {SPLIT_HZ:g} Hz, not {low_hz:g}")
        self.streams, self.low_hz = streams, low_hz
        decades = math.log10(SPLIT_HZ / low_hz)
        logarithmic = [low_hz * 10 ** (index / POINTS_PER_DECADE)
                       for index in range(int(decades * POINTS_PER_DECADE) + 1)]
        linear = [STEP_HZ * index for index in range(1, int(SPLIT_HZ / STEP_HZ) + 1)]
        self.grid = sorted(set(point for point in logarithmic + linear if low_hz <= point <= SPLIT_HZ) | {SPLIT_HZ})
        self.responses = [[self._response(start, coefficients, point) for point in self.grid]
                          for start, coefficients in streams]
        self.energy = [sum(value * value for value in coefficients) for _, coefficients in streams]

    @staticmethod
    def _response(start, coefficients, point):
        step = cmath.exp(-2j * math.pi * point * PERIOD)
        total = 0j
        for value in reversed(coefficients):
            total = total * step + value
        return total * cmath.exp(-2j * math.pi * point * start)

    def variance(self, frequency, psds, cross=None):
        """Variance of the weighted sum for one spectrum a stream, and real cross spectra keyed by
        stream pairs (i, k) with i < k. Above SPLIT_HZ cross terms average out."""
        if len(psds) != len(self.streams):
            raise NoiseError(f"{len(psds)} spectra for {len(self.streams)} streams")
        cross = cross or {}
        for psd in list(psds) + list(cross.values()):
            if len(psd) != len(frequency):
                raise NoiseError(f"a spectrum of {len(psd)} points on a sweep of {len(frequency)}")
            if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in psd):
                raise NoiseError("a spectrum holds a value that is not a finite number")
        if any(not 0 <= first < second < len(psds) for first, second in cross):
            raise NoiseError(f"cross spectra must pair two streams (i, k) with i < k, not {sorted(cross)}")
        if frequency[0] > self.low_hz:
            raise NoiseError(f"the sweep starts at {frequency[0]:g} Hz, above {self.low_hz:g} Hz")
        if frequency[-1] <= SPLIT_HZ:
            raise NoiseError(f"the sweep ends at {frequency[-1]:g} Hz, below {SPLIT_HZ:g} Hz")
        values = []
        for index, point in enumerate(self.grid):
            total = 0.0
            for stream, psd in enumerate(psds):
                total += interpolate(frequency, psd, point) * abs(self.responses[stream][index]) ** 2
            for (first, second), psd in cross.items():
                product = self.responses[first][index] * self.responses[second][index].conjugate()
                total += 2 * interpolate(frequency, psd, point) * product.real
            values.append(total)
        result = sum((a + b) / 2 * (f1 - f0) for a, b, f0, f1 in zip(values, values[1:], self.grid, self.grid[1:]))
        for stream, psd in enumerate(psds):
            beyond = beyond_sweep(frequency, psd)
            whole = band_integral(frequency, psd, self.low_hz, frequency[-1]) + beyond
            if whole > 0 and beyond > TAIL_SHARE * whole:
                raise NoiseError(f"{beyond / whole:.0%} of a spectrum lies beyond the sweep's end, so the sweep is too short")
            result += self.energy[stream] * (band_integral(frequency, psd, SPLIT_HZ, frequency[-1]) + beyond)
        if result < 0:
            raise NoiseError(f"the variance came out negative ({result:g}); a cross spectrum exceeds its pair")
        return result


def loop_bits(mu):
    """Bits of an ideal second-order loop (C2s/C2i = 0.5, k = 2) for an input ratio mu."""
    if not 0 < mu < 1:
        raise NoiseError(f"mu must lie between 0 and 1, not {mu!r}")
    first = second = 0.0
    bits = []
    for _ in range(CYCLES):
        bit = 1 if second + 2 * first > 0 else 0
        second += 0.5 * first
        first += 0.4 * (mu - bit)
        bits.append(bit)
    return bits


def lsb_per_volt(full_scale_v):
    """Code (LSB) per volt of per-cycle charge error, as charge over one unit capacitor.

    A cycle's error charge q·Cu moves the ramp-weighted bit sum by its weight times q / (2 VFS), since
    a full-scale step of the integrator is 2·Cu·(12 dVEB + VEB2)."""
    if not full_scale_v > 0:
        raise NoiseError(f"the full-scale voltage must be positive, not {full_scale_v!r}")
    return FULL_SCALE / (WEIGHT_SUM * 2 * full_scale_v)


def sample_starts():
    """Times of the first cycle's two samples: phi1 ends at half a period, phi2 at the period."""
    return PERIOD / 2, PERIOD


def sensor_streams(bits, full_scale_v):
    """Streams of the sensor lines: A = 12 dVEB - VEB2 sampled as phi1 ends, and B = 12 dVEB + VEB2 as
    phi2 ends, whose sign follows the bit (+ for bs = 0, - for bs = 1)."""
    scale = lsb_per_volt(full_scale_v)
    first, second = sample_starts()
    return [(first, [scale * weight for weight in WEIGHTS]),
            (second, [scale * weight * (1 - 2 * bit) for weight, bit in zip(WEIGHTS, bits)])]


def sensor_cross(delta_psd, veb2_psd):
    """Real cross spectrum of A and B from the spectra of dVEB and VEB2: (S(A+B) - S(A-B)) / 4."""
    return [144 * delta - veb2 for delta, veb2 in zip(delta_psd, veb2_psd)]


def check_sensor_spectra(a_psd, b_psd, delta_psd, veb2_psd):
    """S(A) + S(B) must equal 2 (144 S(dVEB) + S(VEB2)) at every point."""
    for index, (a, b, delta, veb2) in enumerate(zip(a_psd, b_psd, delta_psd, veb2_psd)):
        expected = 2 * (144 * delta + veb2)
        if abs(a + b - expected) > 0.01 * expected + 1e-40:
            raise NoiseError(f"the sensor probes disagree at point {index}: S(A) + S(B) = {a + b:.4g}, "
                             f"2 (144 S(dVEB) + S(VEB2)) = {expected:.4g}")


def integrator_streams(bits, full_scale_v, signs=None):
    """Streams of the integrator's charge, in units of Cu: the top plates' charge as phi1 ends, then
    Cint's charge as phi2 ends with bs = 0 and with bs = 1. signs, if given, multiply every sample
    (the chopper's sign for ota1's own noise)."""
    scale = lsb_per_volt(full_scale_v)
    signs = signs or [1] * CYCLES
    first, second = sample_starts()
    base = [scale * weight * sign for weight, sign in zip(WEIGHTS, signs)]
    return [(first, base),
            (second, [value * (1 - bit) for value, bit in zip(base, bits)]),
            (second, [value * bit for value, bit in zip(base, bits)])]


def chopper_signs():
    return [int1_charge.chopper_sign(cycle) for cycle in range(1, CYCLES + 1)]


def correlated(first_psd, second_psd):
    """Cross spectrum of two runs of the same sources taken as fully correlated."""
    return [math.sqrt(max(a, 0.0) * max(b, 0.0)) for a, b in zip(first_psd, second_psd)]


def kelvin_per_lsb(code):
    """Temperature step of one LSB at a code, by the typical corner's fit."""
    if not 0 < code < FULL_SCALE:
        raise NoiseError(f"a code lies between 0 and {FULL_SCALE}, not {code!r}")
    return temperature_fit.C1 + 2 * temperature_fit.C2 * code


def thermal_density(resistance, temp_c):
    """4kTR, as V/sqrt(Hz)."""
    if not resistance > 0:
        raise NoiseError(f"a resistance must be positive, not {resistance!r}")
    return math.sqrt(4 * BOLTZMANN * (temp_c + KELVIN) * resistance)


def resistor_ratio(simulated, plain, resistance, temp_c):
    """Density of res_xhigh_po over that of a plain resistor of its value. The plain resistor must
    itself make 4kTR, within 2%, or the comparison means nothing."""
    expected = thermal_density(resistance, temp_c)
    if not abs(plain - expected) <= 0.02 * expected:
        raise NoiseError(f"the plain resistor makes {plain:.4g} V/sqrt(Hz), not 4kTR = {expected:.4g}")
    if not simulated >= 0:
        raise NoiseError(f"a noise density cannot be {simulated!r}")
    return simulated / plain


def rss(values):
    values = list(values)
    if not values or any(not math.isfinite(value) or value < 0 for value in values):
        raise NoiseError(f"cannot add {values!r} as root-sum-square")
    return math.sqrt(sum(value * value for value in values))


def largest(parts):
    """(name, value) of the largest of named parts; the first of equals."""
    if not parts:
        raise NoiseError("no parts to choose from")
    for name, value in parts.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise NoiseError(f"part {name} is {value!r}, not a finite rms value")
    return max(parts.items(), key=lambda item: item[1])
