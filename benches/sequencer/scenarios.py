from sequence_model import PERIOD_NS


class Scenario:
    def __init__(self, name, code, changes, cycles):
        self.name = name
        self.code = code
        self.changes = changes          # (ns from the first rising edge, en level)
        self.cycles = cycles

    def samples(self):
        """Two points in every cycle, and either side of each en change."""
        times = []
        for cycle in range(self.cycles):
            times += [cycle * PERIOD_NS + PERIOD_NS // 4, cycle * PERIOD_NS + 3 * PERIOD_NS // 4]
        for time, _ in self.changes:
            times += [time - 2, time + 2]
        return sorted(set(times))


def wake(code, rise, fall, cycles):
    return Scenario(f"wake_code_{code}", code, [(rise, 1), (fall, 0)], cycles)


# FULL WAKE-UPS
# en rises and falls at a different clock phase for each code, in both halves of the cycle.
SCENARIOS = [
    wake(0, 2100, 22400, 26),
    wake(1, 2350, 23650, 27),
    wake(2, 2600, 22900, 26),
    wake(4, 2850, 23150, 27),
    wake(8, 2250, 24700, 28),
    wake(5, 2450, 22800, 26),
    wake(10, 2750, 23300, 27),
    wake(15, 2950, 22600, 26),
]

# EN DROPPED AND RAISED AGAIN
SCENARIOS += [
    Scenario("drop_after_trim", 9, [(1300, 1), (13800, 0), (16400, 1), (36600, 0)], 40),
    Scenario("drop_between_resets", 6, [(700, 1), (10500, 0), (11700, 1), (30200, 0)], 33),
    Scenario("drop_before_bias", 11, [(400, 1), (1600, 0), (3300, 1), (23900, 0)], 27),
]

# EN PULSES SHORTER THAN A CYCLE
SCENARIOS += [
    Scenario("short_high_no_edge", 15, [(2200, 1), (2500, 0), (5300, 1), (25800, 0)], 28),
    Scenario("short_high_one_edge", 15, [(3700, 1), (4300, 0), (7100, 1), (27400, 0)], 30),
    Scenario("short_low_no_edge", 12, [(600, 1), (12200, 0), (12700, 1), (34300, 0)], 37),
    Scenario("short_low_one_edge", 3, [(800, 1), (14600, 0), (15300, 1), (35500, 0)], 38),
]

NAMES = [scenario.name for scenario in SCENARIOS]
