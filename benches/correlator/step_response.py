import math
from pathlib import Path

STEP_NS = 10
SPAN_NS = 4000
HEADER = "us,on_mv,off_mv"
ROWS = SPAN_NS // STEP_NS + 1


class ResponseError(Exception):
    pass


class StepResponse:
    """Differential stage-2 output against the time since a carrier edge.

    on_mv starts from the settled output without carrier and off_mv from the settled output
    under carrier, both on a grid of step_ns from the edge.
    """

    def __init__(self, on_mv, off_mv, step_ns=STEP_NS, source="response"):
        if len(on_mv) != len(off_mv) or len(on_mv) < 2:
            raise ResponseError(f"{source}: on and off responses of {len(on_mv)} and {len(off_mv)} points")
        if not all(math.isfinite(value) for value in list(on_mv) + list(off_mv)):
            raise ResponseError(f"{source}: a value is not finite")
        # A file with its columns swapped would read every bit inverted, so the ends are checked.
        if not on_mv[0] < 0 < on_mv[-1]:
            raise ResponseError(f"{source}: the on response runs from {on_mv[0]:.4g} to {on_mv[-1]:.4g} mV, "
                                "not from below zero to above")
        if not off_mv[-1] < 0 < off_mv[0]:
            raise ResponseError(f"{source}: the off response runs from {off_mv[0]:.4g} to {off_mv[-1]:.4g} mV, "
                                "not from above zero to below")
        self.on_mv = list(on_mv)
        self.off_mv = list(off_mv)
        self.step_ns = step_ns
        self.source = source

    def level(self, carrier, since_ns):
        """Output in mV since_ns after the carrier switched to `carrier`, held at its last point."""
        if since_ns < 0:
            raise ValueError(f"time since the edge {since_ns} ns is negative")
        table = self.on_mv if carrier else self.off_mv
        position = since_ns / self.step_ns
        if position >= len(table) - 1:
            return table[-1]
        index = int(position)
        fraction = position - index
        return table[index] + fraction * (table[index + 1] - table[index])

    def settled(self, carrier):
        return self.on_mv[-1] if carrier else self.off_mv[-1]

    def crossing_ns(self, carrier):
        """First time after the edge at which the output has crossed zero, interpolated."""
        table = self.on_mv if carrier else self.off_mv
        for index in range(1, len(table)):
            before, after = table[index - 1], table[index]
            if (before > 0) != (after > 0):
                return self.step_ns * (index - 1 + before / (before - after))
        raise ResponseError(f"{self.source}: the {'on' if carrier else 'off'} response never crosses zero")


def read_response(path):
    """A step response CSV: a comment line naming its run, the header, then a row every 10 ns to 4 us."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ResponseError(f"{path}: {error.strerror}") from error
    if len(lines) < 2 or not lines[0].startswith("#"):
        raise ResponseError(f"{path}: no comment line naming the run")
    if lines[1].strip() != HEADER:
        raise ResponseError(f"{path}: header '{lines[1].strip()}' is not '{HEADER}'")
    rows = [line for line in lines[2:] if line.strip()]
    if len(rows) != ROWS:
        raise ResponseError(f"{path}: {len(rows)} rows, expected {ROWS}")
    on_mv, off_mv = [], []
    for index, line in enumerate(rows):
        fields = line.split(",")
        try:
            us, on, off = (float(field) for field in fields)
        except ValueError as error:
            raise ResponseError(f"{path}:{index + 3}: cannot read '{line}'") from error
        if abs(us * 1000 - index * STEP_NS) > 1e-3:
            raise ResponseError(f"{path}:{index + 3}: time {us} us is off the {STEP_NS} ns grid")
        on_mv.append(on)
        off_mv.append(off)
    return StepResponse(on_mv, off_mv, STEP_NS, str(path))


class Carrier:
    """Carrier on or off against time in ns, from its level before the first change."""

    def __init__(self, changes, initial=0):
        self.initial = initial
        self.changes = []
        level = initial
        for time, new in sorted(changes):
            if new not in (0, 1):
                raise ValueError(f"carrier level {new} at {time} ns")
            if new != level:
                self.changes.append((time, new))
                level = new

    @classmethod
    def from_bursts(cls, bursts, bit_ns=4000, initial=0):
        """Carrier of bursts of bits (start in ns, string of '0' and '1'), off between them."""
        changes = []
        end = None
        for start, bits in sorted(bursts):
            if set(bits) - {"0", "1"} or not bits:
                raise ValueError(f"burst at {start} ns holds '{bits}'")
            if end is not None and start < end:
                raise ValueError(f"burst at {start} ns overlaps the one before")
            if end is not None and start > end:
                changes.append((end, 0))
            changes += [(start + index * bit_ns, int(bit)) for index, bit in enumerate(bits)]
            end = start + len(bits) * bit_ns
            changes.append((end, 0))
        merged = {}
        for time, level in changes:
            merged[time] = level
        return cls(sorted(merged.items()), initial)

    def last_change(self, time_ns):
        """The level at time_ns and the ns since it was switched on or off (None if never)."""
        level, since = self.initial, None
        for time, new in self.changes:
            if time > time_ns:
                break
            level, since = new, time_ns - time
        return level, since


def decision(response, carrier, time_ns):
    """The comparator's decision at a rising clock edge: the sign of the output there."""
    level, since = carrier.last_change(time_ns)
    value = response.settled(level) if since is None else response.level(level, since)
    return int(value > 0)
