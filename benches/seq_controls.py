# ==========================================================================
# seq_controls.py  sequencer timing for bench-driven controls
# ==========================================================================

BITS = 10
OUTPUT_DELAY = 0.4e-9
EDGE = 0.5e-9


class Sequence:
    """Controls as the sequencer drives them, conversions back to back.

    The pair converts in cycles 0 to 10 exactly as in the product. The bench
    may shorten the hold that follows, and hands the pair to the output phase
    at transfer_cycle, one cycle before the next conversion starts.
    """

    def __init__(self, codes, period=1 / 24e6, lead_cycles=4, first_edge=5e-9,
                 cycles=24, transfer_cycle=18):
        if not BITS + 2 < transfer_cycle < cycles:
            raise ValueError(f"transfer cycle {transfer_cycle} outside {BITS + 3}..{cycles - 1}")
        if not codes:
            raise ValueError("no codes to convert")
        for code in codes:
            if not 0 <= code < 1 << BITS:
                raise ValueError(f"code {code} out of range")
        self.codes = list(codes)
        self.period = period
        self.lead_in = lead_cycles
        self.first_edge = first_edge
        self.cycles = cycles
        self.transfer_cycle = transfer_cycle
        self.pairs = ["b" if n % 2 == 0 else "a" for n in range(len(self.codes))]
        self.stop = self.edge(len(self.codes) - 1, transfer_cycle + 1)

    def edge(self, conversion, cycle=0):
        index = self.lead_in + conversion * self.cycles + cycle
        return self.first_edge + index * self.period

    def wait_window(self, conversion, margin=2e-9):
        end = self.edge(conversion, self.transfer_cycle) - margin
        return end - 2 * self.period + 2 * margin, end

    def levels(self):
        """Per rising edge index, the controls that the edge launches."""
        states = []
        xfer = 0
        for _ in range(self.lead_in):
            states.append(dict(bit=0, conva=0, convb=0, rstacc=0, xfer=xfer))
        for code, pair in zip(self.codes, self.pairs):
            for cycle in range(self.cycles):
                converting = cycle < BITS
                if cycle == self.transfer_cycle:
                    xfer = int(pair == "b")
                states.append(dict(
                    bit=(code >> cycle) & 1 if converting else 0,
                    conva=int(converting and pair == "a"),
                    convb=int(converting and pair == "b"),
                    rstacc=int(cycle == 0),
                    xfer=xfer,
                ))
        return states

    def pwl(self, vdd):
        states = self.levels()
        half = self.period / 2
        waves = {"clk": [(0.0, 0.0)]}
        for index in range(len(states) + 1):
            rise = self.first_edge + index * self.period
            waves["clk"] += [(rise, 0.0), (rise + EDGE, vdd),
                             (rise + half, vdd), (rise + half + EDGE, 0.0)]
        previous = dict(bit=0, conva=0, convb=0, rstacc=0, xfer=0)
        for name in previous:
            waves[name] = [(0.0, 0.0)]
        for index, state in enumerate(states):
            start = self.first_edge + index * self.period + OUTPUT_DELAY
            for name, value in state.items():
                if value != previous[name]:
                    waves[name] += [(start, previous[name] * vdd), (start + EDGE, value * vdd)]
            previous = state
        return waves


def pwl_text(points):
    """A PWL source's point list, times in ns to 0.1 ps.

    Times in seconds printed to a few digits collapse neighbouring points
    late in a long run (1.0150e-05, 1.0151e-05 for a 0.5 ns edge), which
    ngspice takes as non-increasing and bends the control's edge.
    """
    words = []
    last = None
    for t, v in points:
        stamp = f"{t * 1e9:.4f}"
        if last is not None and float(stamp) <= float(last):
            raise ValueError(f"PWL time {stamp} ns does not follow {last} ns")
        last = stamp
        words.append(f"{stamp}n {v:.6g}")
    return " ".join(words)
