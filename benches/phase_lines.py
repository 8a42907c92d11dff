"""Phase and control lines of the integrators"""

PERIOD = 30.52e-6
EDGE = 3e-9
SOURCE_OHMS = 2000

# Event times within a cycle, from the rising edge of clk
PHI2_FALL, PHI2D_FALL = 50e-9, 150e-9
PHI1_RISE, PHI1D_RISE, LATCH = 400e-9, 500e-9, 510e-9
# From the falling edge of clk
PHI1_FALL, PHI1D_FALL, PHI2_RISE, PHI2D_RISE = 50e-9, 150e-9, 500e-9, 600e-9
# A sample switch closes this long after its move switch has opened
RECLOSE = 10e-9


def chop_state(cycle):
    """chop in integration cycle 1 to 130: count[1] xor count[0] with count = cycle - 1."""
    count = cycle - 1
    return ((count >> 1) ^ count) & 1


def pointer(cycle):
    return (cycle - 1) % 13


class Lines:
    """Logic levels of every line over a reset cycle (cycle 0) and the given integration cycles.

    The run starts inside phi1 of the reset cycle, so that every node has a driven operating point.
    bits[j - 1] is bs in the phi2 of cycle j; the reset cycle's phi2 moves the buses as for bs = 0.
    """

    def __init__(self, bits):
        self.bits, self.cycles = list(bits), len(bits)
        self.events = {}
        half = PERIOD / 2
        phi1, phi1d, phi2, phi2d = [(0.0, 1)], [(0.0, 1)], [(0.0, 0)], [(0.0, 0)]
        for cycle in range(self.cycles + 1):
            start = cycle * PERIOD
            if cycle:
                phi1.append((start + PHI1_RISE, 1))
                phi1d.append((start + PHI1D_RISE, 1))
            phi1.append((start + half + PHI1_FALL, 0))
            phi1d.append((start + half + PHI1D_FALL, 0))
            phi2.append((start + half + PHI2_RISE, 1))
            phi2d.append((start + half + PHI2D_RISE, 1))
            phi2.append((start + PERIOD + PHI2_FALL, 0))
            phi2d.append((start + PERIOD + PHI2D_FALL, 0))
        self.end = (self.cycles + 1) * PERIOD + PHI2D_FALL + 100e-9
        self._set("phi1", phi1)
        self._set("phi1d", phi1d)
        self._set("phi2", phi2)
        self._set("phi2d", phi2d)

        # Gate the buses with the held decision as phase_gen does: a line's sample switch opens
        # with phi2 only when that line moves, and closes again once its move switch has opened
        def bit_at(cycle):
            return self.bits[cycle - 1] if 1 <= cycle <= self.cycles else 0

        lines = {"dsamp": [(0.0, 1)], "dmove": [(0.0, 0)], "vsamp": [(0.0, 1)], "vmove": [(0.0, 0)]}
        for cycle in range(self.cycles + 1):
            start = cycle * PERIOD
            moving = "v" if bit_at(cycle) else "d"
            lines[moving + "samp"] += [(start + half + PHI2_RISE, 0), (start + PERIOD + PHI2D_FALL + RECLOSE, 1)]
            lines[moving + "move"] += [(start + half + PHI2D_RISE, 1), (start + PERIOD + PHI2D_FALL, 0)]
        for name, events in lines.items():
            self._set(name, events)

        # Latch sel, chop and rst as phi1d rises
        rst, chop, sel = [(0.0, 1)], [(0.0, 0)], {k: [(0.0, int(k == 0))] for k in range(13)}
        for cycle in range(1, self.cycles + 1):
            when = cycle * PERIOD + LATCH
            rst.append((when, 0))
            chop.append((when, chop_state(cycle)))
            for k in range(13):
                sel[k].append((when, int(k == pointer(cycle))))
        self._set("rst", rst)
        self._set("chop", chop)
        for k in range(13):
            self._set(f"sel{k}", sel[k])

    def _set(self, name, events):
        kept, value = [], None
        for time, new in sorted(events, key=lambda event: event[0]):
            if new != value:
                kept.append((time, new))
                value = new
        self.events[name] = kept
        complement = "selb" + name[3:] if name.startswith("sel") else name + "b"
        self.events[complement] = [(time, 1 - new) for time, new in kept]

    def pwl(self, name, vdd):
        """PWL points with linear edges of EDGE centred on each event."""
        events = self.events[name]
        points = [(0.0, events[0][1] * vdd)]
        for (time, new), (_, old) in zip(events[1:], events):
            points += [(time - EDGE / 2, old * vdd), (time + EDGE / 2, new * vdd)]
        return points

    def sources(self, names, vdd, prefix=""):
        """Bench sources, each through SOURCE_OHMS onto the line of that name."""
        cards = []
        for name in names:
            points = " ".join(f"{time:.10g} {value:.4g}" for time, value in self.pwl(name, vdd))
            cards.append(f"v{prefix}{name} {prefix}{name}_src 0 pwl({points})")
            cards.append(f"r{prefix}{name} {prefix}{name}_src {prefix}{name} {SOURCE_OHMS}")
        return cards

    def sample_times(self):
        """End of each phi2, 10 ns before it falls: cycle 0 (reset) to the last."""
        return [(cycle + 1) * PERIOD + PHI2_FALL - 10e-9 for cycle in range(self.cycles + 1)]


INT1_LINES = ([f"sel{k}" for k in range(13)] + [f"selb{k}" for k in range(13)]
              + ["chop", "chopb", "rst", "rstb", "phi1", "phi1b", "phi2", "phi2b",
                 "dsamp", "dsampb", "dmove", "dmoveb", "vsamp", "vsampb", "vmove", "vmoveb"])
INT2_LINES = ["rst", "rstb", "phi1", "phi1b", "phi1d", "phi1db", "phi2", "phi2b", "phi2d", "phi2db"]
