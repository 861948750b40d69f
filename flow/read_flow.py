import argparse
import re
import sys

CORNERS = ("slow", "fast")
GROUPS = ("clk", "asynchronous")

SECTION = re.compile(r"^(max_delay/setup|min_delay/hold) group (\S+)$")
ROW = re.compile(r"^\S+(?: \([^)]*\))?\s+-?\d+\.\d+\s+-?\d+\.\d+\s+(-?\d+\.\d+) \((MET|VIOLATED)\)$")
TABLE_HEAD = (re.compile(r"^Required\s+Actual$"), re.compile(r"^Endpoint\s+Delay\s+Delay\s+Slack$"), re.compile(r"^-+$"))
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


def worst_slacks(text, corner):
    """Worst setup and hold slack, in ns, of one corner's endpoint report."""
    lines = text.splitlines()
    if len(lines) < 2 or lines[0] != f"corner {corner}" or not lines[1].startswith("liberty "):
        raise ReportError(f"slack report: not the report of the {corner} corner")
    if f"_{corner}_" not in lines[1]:
        raise ReportError(f"slack report: {lines[1]} is not the {corner} Liberty")
    if lines[-1] != "end of report":
        raise ReportError("slack report: cut short")

    slacks = {"max_delay/setup": {}, "min_delay/hold": {}}
    section = None
    for line in lines[2:-1]:
        line = line.strip()
        match = SECTION.match(line)
        if match:
            section = slacks[match.group(1)].setdefault(match.group(2), [])
            continue
        if not line:
            continue
        if section is None:
            raise ReportError(f"slack report: '{line}' ahead of the paths")
        if any(head.match(line) for head in TABLE_HEAD):
            continue
        row = ROW.match(line)
        if not row:
            raise ReportError(f"slack report: unreadable line '{line}'")
        slack = float(row.group(1))
        if (row.group(2) == "VIOLATED") != (slack < 0):
            raise ReportError(f"slack report: {slack} marked {row.group(2)}")
        section.append(slack)

    worst = []
    for kind, groups in slacks.items():
        for group in GROUPS:
            if not groups.get(group):
                raise ReportError(f"slack report: no {kind} paths in group {group}")
        worst.append(min(slack for group in groups.values() for slack in group))
    return tuple(worst)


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
    parser.add_argument("slack_reports", nargs=len(CORNERS), help="slow, then fast")
    args = parser.parse_args(argv)

    try:
        figures = [("route_violations", route_violations(read(args.route_log), read(args.route_drc)))]
        for corner, path in zip(CORNERS, args.slack_reports):
            setup, hold = worst_slacks(read(path), corner)
            figures += [(f"setup_slack_{corner}_ns", setup), (f"hold_slack_{corner}_ns", hold)]
    except ReportError as error:
        print(f"read_flow.py: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
