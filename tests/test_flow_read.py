import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))
import read_flow  # noqa: E402
from read_flow import ReportError, corner_slacks, route_violations, worst_slacks  # noqa: E402

CLEAN_LOG = (CASES / "flow_route_clean.log").read_text()
FAILED_LOG = (CASES / "flow_route_violations.log").read_text()
FAILED_DRC = (CASES / "flow_route_violations.rpt").read_text()
REPORTS = ["flow_slack_slow_kit.rpt", "flow_slack_slow_platform.rpt", "flow_slack_fast_kit.rpt",
           "flow_slack_fast_platform.rpt"]
SLOW_KIT, SLOW_PLATFORM, FAST_KIT, FAST_PLATFORM = [(CASES / name).read_text() for name in REPORTS]


# ROUTE VIOLATIONS
def test_clean_route_reads_zero():
    # the log's first iterations left 9 and 1, so only the count before completion may be taken
    assert route_violations(CLEAN_LOG, "") == 0


def test_violations_are_counted():
    assert route_violations(FAILED_LOG, FAILED_DRC) == 8


def test_second_routing_pass_counts_in_both_orders():
    assert route_violations(FAILED_LOG + CLEAN_LOG, "") == 0
    assert route_violations(CLEAN_LOG + FAILED_LOG, FAILED_DRC) == 8


def test_report_disagreeing_with_log_fails():
    with pytest.raises(ReportError):
        route_violations(FAILED_LOG, "")
    with pytest.raises(ReportError):
        route_violations(CLEAN_LOG, FAILED_DRC)


def test_unfinished_route_fails():
    with pytest.raises(ReportError, match="did not complete"):
        route_violations(FAILED_LOG.split("[INFO DRT-0198]")[0], FAILED_DRC)


def test_route_without_count_fails():
    log = "\n".join(line for line in FAILED_LOG.splitlines() if "DRT-0199" not in line)
    with pytest.raises(ReportError):
        route_violations(log, "")


def test_garbled_count_fails():
    with pytest.raises(ReportError):
        route_violations(FAILED_LOG.replace("Number of violations = 8.", "Number of violations = eight."), FAILED_DRC)


# SLACKS
def test_known_slacks():
    assert worst_slacks(SLOW_KIT) == ("slow", "ihp-sg13g2.max.magic.rules", 200.0924, 0.4528)
    assert worst_slacks(FAST_PLATFORM) == ("fast", "rcx_patterns.rules", 199.9912, 0.1028)


def test_setup_and_hold_are_not_swapped():
    _, _, setup, hold = worst_slacks(FAST_KIT)
    assert setup > 100 > hold > 0
    with pytest.raises(ReportError, match="unreadable"):
        worst_slacks(FAST_KIT.replace("worst slack max", "worst slack tmp").replace("worst slack min", "worst slack max")
                     .replace("worst slack tmp", "worst slack min"))


def test_worst_wires_in_both_orders():
    reports = [worst_slacks(text) for text in (SLOW_KIT, SLOW_PLATFORM, FAST_KIT, FAST_PLATFORM)]
    expected = {"slow": (200.0798, 0.3880), "fast": (199.9912, 0.1028)}
    assert corner_slacks(reports) == expected
    assert corner_slacks(reports[::-1]) == expected
    # the kit's rules worst at fast
    lighter = worst_slacks(FAST_KIT.replace("worst slack min 0.1187", "worst slack min 0.0500"))
    assert corner_slacks(reports[:2] + [lighter, reports[3]])["fast"] == (199.9912, 0.05)


def test_corner_without_its_own_wires_fails():
    reports = [worst_slacks(text) for text in (SLOW_KIT, SLOW_PLATFORM, FAST_PLATFORM)]
    with pytest.raises(ReportError, match="fast is timed with"):
        corner_slacks(reports)
    swapped = worst_slacks(FAST_KIT.replace("ihp-sg13g2.min.magic.rules", "ihp-sg13g2.max.magic.rules"))
    with pytest.raises(ReportError, match="fast is timed with"):
        corner_slacks(reports + [swapped])


def test_report_given_twice_fails():
    reports = [worst_slacks(text) for text in (SLOW_KIT, SLOW_PLATFORM, FAST_KIT, FAST_PLATFORM, FAST_KIT)]
    with pytest.raises(ReportError, match="twice"):
        corner_slacks(reports)


def test_liberty_of_the_other_corner_fails():
    with pytest.raises(ReportError, match="Liberty"):
        worst_slacks(SLOW_KIT.replace("corner slow", "corner fast"))


def test_cut_report_fails():
    with pytest.raises(ReportError):
        worst_slacks(SLOW_KIT[:SLOW_KIT.index("hold")])


def test_constraint_warning_fails():
    warned = SLOW_KIT.replace("setup\n", "Warning: There are 1 input ports missing set_input_delay.\nsetup\n", 1)
    with pytest.raises(ReportError, match="check_setup"):
        worst_slacks(warned)


def test_garbled_slack_fails():
    with pytest.raises(ReportError, match="unreadable"):
        worst_slacks(SLOW_KIT.replace("0.4528", "0.45 28"))
    with pytest.raises(ReportError, match="unreadable"):
        worst_slacks(SLOW_KIT.replace("worst slack min 0.4528", "worst slack min INF"))


# COMMAND
def write_cases(tmp_path):
    for name in ["flow_route_clean.log"] + REPORTS:
        (tmp_path / name).write_text((CASES / name).read_text())
    (tmp_path / "drc.rpt").write_text("")
    return ([f"--route-log={tmp_path / 'flow_route_clean.log'}", f"--route-drc={tmp_path / 'drc.rpt'}"]
            + [str(tmp_path / name) for name in REPORTS])


def test_command_prints_every_figure(tmp_path, capsys):
    assert read_flow.main(write_cases(tmp_path)) == 0
    assert capsys.readouterr().out.splitlines()[-5:] == [
        "route_violations = 0",
        "setup_slack_slow_ns = 200.0798",
        "hold_slack_slow_ns = 0.3880",
        "setup_slack_fast_ns = 199.9912",
        "hold_slack_fast_ns = 0.1028",
    ]


@pytest.mark.parametrize("missing", ["drc.rpt", "flow_slack_fast_kit.rpt", "flow_route_clean.log"])
def test_missing_report_fails(tmp_path, capsys, missing):
    args = write_cases(tmp_path)
    (tmp_path / missing).unlink()
    assert read_flow.main(args) == 1
    assert capsys.readouterr().out == ""
