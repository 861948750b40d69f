PERIOD_NS = 1000
GUARD_NS = 1

# CYCLES AFTER EN
BIAS_CYCLE = 2
RST1_CYCLE = 10
RST2_CYCLE = 11
TRIM_CYCLE = 12
VALID_CYCLE = 14

OUTPUTS = ("bias_en", "rst1_n", "rst2_n", "trim", "comp_en", "valid")


def outputs(cycle, code):
    """Outputs once `cycle` rising clock edges have met en high since it last rose."""
    if not 0 <= code <= 15:
        raise ValueError(f"code {code} is not 4 bits")
    if cycle < 0:
        raise ValueError(f"negative cycle {cycle}")
    return {
        "bias_en": int(cycle >= BIAS_CYCLE),
        "rst1_n": int(cycle >= RST1_CYCLE),
        "rst2_n": int(cycle >= RST2_CYCLE),
        "trim": code if cycle >= TRIM_CYCLE else 0,
        "comp_en": int(cycle >= VALID_CYCLE),
        "valid": int(cycle >= VALID_CYCLE),
    }


class Waveform:
    """en and clk of one run, with times in ns from a rising clock edge at 0."""

    def __init__(self, changes, period=PERIOD_NS):
        self.period = period
        self.changes = sorted(changes)
        level = 0
        for time, new in self.changes:
            if new not in (0, 1):
                raise ValueError(f"en level {new} at {time} ns")
            if new == level:
                raise ValueError(f"en change at {time} ns keeps it at {new}")
            if time < 0:
                raise ValueError(f"en change at {time} ns before the first edge")
            self.near_edge(time, "en change")
            level = new

    def near_edge(self, time, what):
        # An en change on a clock edge leaves the synchroniser to chance, so refuse it.
        offset = time % self.period
        if offset < GUARD_NS or offset > self.period - GUARD_NS:
            raise ValueError(f"{what} at {time} ns is within {GUARD_NS} ns of a clock edge")

    def cycle(self, time):
        """Rising edges at or before `time` that met en high since it last rose."""
        self.near_edge(time, "sample")
        rose = None
        for when, new in self.changes:
            if when > time:
                break
            rose = when if new else None
        if rose is None:
            return 0
        return int(time // self.period) - int(rose // self.period)

    def expected(self, time, code):
        return outputs(self.cycle(time), code)
