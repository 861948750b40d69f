from correlator_model import BITS, Correlator
from step_response import Carrier, decision

PERIOD_NS = 1000
BIT_NS = 4000
PHASES_NS = tuple(range(0, PERIOD_NS, 100))
DRIVE_NS = 50               # dout and valid change after the rising edge
RESET_NS = 200              # en_seq changes after the rising edge
CHECK_NS = 900              # match is read after the falling edge
VALID_CYCLES = 14           # en_seq rising to valid, as in the sequencer

WAKE = 1
VALID = WAKE + VALID_CYCLES
WINDOW_END = WAKE + 100     # en_seq falls 100 us after it rose


class Scenario:
    """A transmission seen by one correlator setting, with the matches that it must give.

    Bursts are (start in us after the first rising clock edge, bits sent in order); the phase
    is added to every start. expect names the bursts that are a copy of the address and must
    match, within two clocks of the sample of the second decision in their last bit.
    """

    def __init__(self, name, addr, tol, bursts=(), expect=(), wakes=((WAKE, WINDOW_END),),
                 carrier_before=0, cycles=None):
        self.name = name
        self.addr = addr
        self.tol = tol
        self.bursts = list(bursts)
        self.expect = list(expect)
        self.wakes = list(wakes)
        self.carrier_before = carrier_before
        self.cycles = cycles if cycles is not None else self.wakes[-1][1] + 2
        Correlator(addr, tol)
        for index in self.expect:
            if len(self.bursts[index][1]) != BITS:
                raise ValueError(f"{name}: burst {index} that must match is not {BITS} bits")

    def carrier(self, phase_ns):
        bursts = [(start * PERIOD_NS + phase_ns, bits) for start, bits in self.bursts]
        return Carrier.from_bursts(bursts, BIT_NS, self.carrier_before)

    def levels(self, cycle):
        """en_seq and valid as the falling edge of this cycle sees them."""
        for rise, fall in self.wakes:
            if rise <= cycle < fall:
                return 1, int(cycle >= rise + VALID_CYCLES)
        return 0, 0

    def inputs(self, response, phase_ns):
        """(dout, valid, en_seq) at each falling edge.

        dout carries the decision made at the cycle's rising edge even before valid, so the
        count alone keeps those decisions out of every window.
        """
        carrier = self.carrier(phase_ns)
        rows = []
        for cycle in range(self.cycles):
            en_seq, valid = self.levels(cycle)
            rows.append((decision(response, carrier, cycle * PERIOD_NS), valid, en_seq))
        return rows

    def completion(self, index, phase_ns):
        """Cycle whose falling edge samples the second decision inside the burst's last bit."""
        start, bits = self.bursts[index]
        last_bit = start * PERIOD_NS + phase_ns + (len(bits) - 1) * BIT_NS
        return last_bit // PERIOD_NS + 2


def run_model(scenario, response, phase_ns):
    correlator = Correlator(scenario.addr, scenario.tol)
    return [correlator.sample(*row) for row in scenario.inputs(response, phase_ns)]


def outcome_errors(scenario, matches, phase_ns):
    """How the model's match differs from the outcome that the scenario intends."""
    rises = [cycle for cycle, level in enumerate(matches) if level and (cycle == 0 or not matches[cycle - 1])]
    errors = []
    for index in scenario.expect:
        done = scenario.completion(index, phase_ns)
        inside = [cycle for cycle in rises if done < cycle <= done + 2]
        if len(inside) != 1:
            errors.append(f"burst {index} completes at cycle {done}, match rises at {rises or 'no cycle'}")
        for cycle in inside:
            rises.remove(cycle)
    errors += [f"match rises at cycle {cycle}, where none is intended" for cycle in rises]
    return errors


def address(addr, errors=()):
    """The bits sent for addr, with the bits at these positions (0 is sent first) inverted."""
    bits = [str((addr >> (BITS - 1 - k)) & 1) for k in range(BITS)]
    for position in errors:
        bits[position] = "1" if bits[position] == "0" else "0"
    return "".join(bits)


def at_valid(us):
    return VALID + us


# ADDRESSES AT THE LEGAL LIMIT
# each has exactly 2 tol + 3 transitions
LIMIT = {0: 0x0F0F, 1: 0x3C6F, 2: 0x36C3, 3: 0x3CB5}
ILLEGAL = {0: 0x0FF0, 1: 0x3C3C, 2: 0x1B3C, 3: 0x5A3C}     # 2 tol + 2 transitions
ERRORS = {0: [0], 1: [15, 6], 2: [0, 9, 4], 3: [3, 8, 15, 12]}
START = {0: 4, 1: 9, 2: 14, 3: 21}

SCENARIOS = []

# BIT ERRORS UP TO TOL AND ONE MORE
for tol in range(4):
    addr, errors, start = LIMIT[tol], ERRORS[tol], at_valid(START[tol])
    SCENARIOS += [
        Scenario(f"tol{tol}_errors{tol}", addr, tol, [(start, address(addr, errors[:tol]))], expect=[0]),
        Scenario(f"tol{tol}_errors{tol + 1}", addr, tol, [(start, address(addr, errors))]),
    ]

# ANOTHER NODE ONE BIT AWAY
# 0x0E0F ends its '1's one bit early, which a decision just after the falling edge reads as 0x0F0F
SCENARIOS += [
    Scenario("near_late_fall", 0x0F0F, 0, [(at_valid(6), address(0x0E0F))]),
    Scenario("near_early_rise", 0x0E0F, 0, [(at_valid(6), address(0x0F0F))]),
    Scenario("near_last_bit", 0x0F0F, 0, [(at_valid(6), address(0x0F0E))]),
]

# FILL BOUNDARY
# The copy at VALID - 1 has its first two decisions on the first two counted samples, so it
# completes as the window fills. One bit earlier, every pair of its first bit holds a decision
# from before valid.
SCENARIOS += [
    Scenario("fill_exact", 0xB2D3, 0, [(VALID - 1, address(0xB2D3))], expect=[0]),
    Scenario("fill_exact_tol3", 0xB2D3, 3, [(VALID - 1, address(0xB2D3, [1, 7, 14]))], expect=[0]),
    Scenario("fill_one_bit_early", 0xB2D3, 0, [(VALID - 5, address(0xB2D3))]),
]

# CARRIER WITHOUT AN ADDRESS
SCENARIOS += [
    Scenario("silence", LIMIT[3], 3),
    Scenario("steady_carrier", LIMIT[3], 3, carrier_before=1),
    Scenario("carrier_starts", LIMIT[3], 3, [(at_valid(40), "1" * 20)]),
    Scenario("carrier_stops", LIMIT[3], 3, [(at_valid(40), "0")], carrier_before=1),
    Scenario("carrier_burst", LIMIT[3], 3, [(at_valid(30), "1" * 5)]),
    Scenario("carrier_starts_illegal", 0x0001, 0, [(at_valid(64), "1" * 8)]),
]

# ILLEGAL ADDRESSES SENT EXACTLY
SCENARIOS += [Scenario(f"illegal_tol{tol}", ILLEGAL[tol], tol, [(at_valid(8), address(ILLEGAL[tol]))])
              for tol in range(4)]

# EN_SEQ FALLING AND RISING AGAIN
SCENARIOS += [
    Scenario("en_drop_mid_address", LIMIT[1], 1, [(at_valid(4), address(LIMIT[1]))],
             wakes=[(WAKE, VALID + 30), (VALID + 33, VALID + 133)]),
    Scenario("en_drop_after_match", LIMIT[2], 2, [(at_valid(2), address(LIMIT[2]))], expect=[0],
             wakes=[(WAKE, VALID + 75), (VALID + 78, VALID + 120)]),
    Scenario("en_drop_then_copy", LIMIT[0], 0,
             [(at_valid(10), address(LIMIT[0])), (VALID + 55 + VALID_CYCLES + 8, address(LIMIT[0]))],
             expect=[1], wakes=[(WAKE, VALID + 40), (VALID + 55, VALID + 155)]),
]

NAMES = [scenario.name for scenario in SCENARIOS]
