import argparse
import re
import sys

CORNERS = ("slow", "fast")
# the wire RC that each corner must be timed with: the kit's own rules, and the stock flow's
WIRES = {"slow": ("ihp-sg13g2.max.magic.rules", "rcx_patterns.rules"),
         "fast": ("ihp-sg13g2.min.magic.rules", "rcx_patterns.rules")}

WORST = re.compile(r"^worst slack (max|min) (-?\d+\.\d+)$")
VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
ROUTED = "[INFO DRT-0198] Complete detail routing."


class ReportError(Exception):
    pass


def route_violations(log_text, drc_text):
    # An antenna repair routes again, so the count before the last completion holds.
    count = final = None
    for line in log_text.splitlines():
        line = line.strip()
        match = VIOLATIONS.match(line)
        if match:
            count = int(match.group(1))
        elif line == ROUTED:
            if count is None:
                raise ReportError("route log: detailed routing completed without a violation count")
            final = count
    if final is None:
        raise ReportError("route log: detailed routing did not complete")

    markers = sum(1 for line in drc_text.splitlines() if line.startswith("violation type:"))
    if markers != final:
        raise ReportError(f"route log counts {final} violations but the DRC report lists {markers}")
    return final


def worst_slacks(text):
    """(corner, parasitics, worst setup slack, worst hold slack) of one slack report, in ns."""
    lines = [line.strip() for line in text.splitlines()]
    if len(lines) != 8:
        raise ReportError(f"slack report: {len(lines)} lines, not 8 (check_setup may have printed a warning)")
    head, liberty, parasitics, setup, worst_setup, hold, worst_hold, end = lines
    corner = head.removeprefix("corner ")
    if not head.startswith("corner ") or corner not in CORNERS:
        raise ReportError(f"slack report: '{head}' names no corner of {', '.join(CORNERS)}")
    if not liberty.startswith("liberty ") or f"_{corner}_" not in liberty:
        raise ReportError(f"slack report: {liberty} is not the {corner} Liberty")
    if not parasitics.startswith("parasitics ") or len(parasitics.split()) != 2:
        raise ReportError(f"slack report: unreadable line '{parasitics}'")
    if (setup, hold, end) != ("setup", "hold", "end of report"):
        raise ReportError("slack report: sections out of order or cut short")
    slacks = []
    for line, kind in ((worst_setup, "max"), (worst_hold, "min")):
        match = WORST.match(line)
        if not match or match.group(1) != kind:
            raise ReportError(f"slack report: unreadable line '{line}'")
        slacks.append(float(match.group(2)))
    return corner, parasitics.split()[1], slacks[0], slacks[1]


def corner_slacks(reports):
    """Worst setup and hold slack of each corner over the wire RC sets that it must be timed with."""
    seen = {corner: {} for corner in CORNERS}
    for corner, wires, setup, hold in reports:
        if wires in seen[corner]:
            raise ReportError(f"slack reports: {corner} with {wires} twice")
        seen[corner][wires] = (setup, hold)
    worst = {}
    for corner in CORNERS:
        if sorted(seen[corner]) != sorted(WIRES[corner]):
            raise ReportError(f"slack reports: {corner} is timed with {', '.join(sorted(seen[corner])) or 'nothing'}, "
                              f"not {', '.join(WIRES[corner])}")
        worst[corner] = tuple(min(pair[index] for pair in seen[corner].values()) for index in (0, 1))
    return worst


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--route-drc", required=True)
    parser.add_argument("slack_reports", nargs="+", help="one per corner and wire RC set")
    args = parser.parse_args(argv)

    try:
        figures = [("route_violations", route_violations(read(args.route_log), read(args.route_drc)))]
        reports = [worst_slacks(read(path)) for path in args.slack_reports]
        worst = corner_slacks(reports)
    except ReportError as error:
        print(f"read_flow.py: {error}", file=sys.stderr)
        return 1
    for corner in CORNERS:
        figures += [(f"setup_slack_{corner}_ns", worst[corner][0]), (f"hold_slack_{corner}_ns", worst[corner][1])]

    for corner, wires, setup, hold in reports:
        print(f"{corner} with {wires}: setup {setup:.4f} ns, hold {hold:.4f} ns")
    for name, value in figures:
        print(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
