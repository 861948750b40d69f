import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))
import read_flow  # noqa: E402
from read_flow import ReportError, route_violations, worst_slacks  # noqa: E402

CLEAN_LOG = (CASES / "flow_route_clean.log").read_text()
FAILED_LOG = (CASES / "flow_route_violations.log").read_text()
FAILED_DRC = (CASES / "flow_route_violations.rpt").read_text()
SLOW = (CASES / "flow_slack_slow.rpt").read_text()
FAST = (CASES / "flow_slack_fast.rpt").read_text()

CLK_HOLD_ROWS = """count[3]$_DFFE_PN0P_/D (sg13g2_dfrbpq_1)    0.3003    0.6839    0.3836 (MET)
comp_en$_DFF_PN0_/D (sg13g2_dfrbpq_1)    0.3050    0.6998    0.3949 (MET)
"""


def hold_section(text, group):
    """The start and end of one hold group's block in a slack report."""
    start = text.index(f"min_delay/hold group {group}")
    end = text.find("\n\n", text.index("-----", start))
    return start, end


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
    assert worst_slacks(SLOW, "slow") == (598.8410, 0.3836)
    assert worst_slacks(FAST, "fast") == (599.4487, 0.1016)


def test_worst_row_in_both_orders():
    rows = CLK_HOLD_ROWS.splitlines()
    swapped = SLOW.replace(CLK_HOLD_ROWS, rows[1] + "\n" + rows[0] + "\n")
    assert swapped != SLOW
    assert worst_slacks(swapped, "slow")[1] == 0.3836


def test_worst_group_in_both_orders():
    # a removal miss makes the asynchronous group the worst, placed before and after the clock group
    late = SLOW.replace("0.6819    0.4848 (MET)", "0.0970   -0.1000 (VIOLATED)", 1)
    assert worst_slacks(late, "slow")[1] == -0.1
    async_start, async_end = hold_section(late, "asynchronous")
    clk_start, clk_end = hold_section(late, "clk")
    moved = late[:async_start] + late[clk_start:clk_end] + "\n\n" + late[async_start:async_end] + late[clk_end:]
    assert moved.index("group clk") < moved.index("hold group asynchronous")
    assert worst_slacks(moved, "slow") == (598.8410, -0.1)


def test_setup_and_hold_are_not_swapped():
    setup, hold = worst_slacks(SLOW, "slow")
    assert setup > 500 > hold > 0


def test_sign_disagreeing_with_verdict_fails():
    with pytest.raises(ReportError, match="marked"):
        worst_slacks(SLOW.replace("0.3836 (MET)", "-0.3836 (MET)"), "slow")


def test_report_of_the_other_corner_fails():
    with pytest.raises(ReportError):
        worst_slacks(FAST, "slow")
    with pytest.raises(ReportError):
        worst_slacks(SLOW.replace("corner slow", "corner fast"), "fast")


def test_cut_report_fails():
    with pytest.raises(ReportError, match="cut short"):
        worst_slacks(SLOW[:SLOW.index("min_delay/hold group clk")], "slow")


def test_missing_group_fails():
    start, end = hold_section(SLOW, "asynchronous")
    with pytest.raises(ReportError, match="asynchronous"):
        worst_slacks(SLOW[:start] + SLOW[end:], "slow")


def test_constraint_warning_fails():
    warned = SLOW.replace("max_delay/setup group asynchronous",
                          "Warning: There are 1 input ports missing set_input_delay.\n  en\n"
                          "max_delay/setup group asynchronous", 1)
    with pytest.raises(ReportError, match="ahead of the paths"):
        worst_slacks(warned, "slow")


def test_garbled_row_fails():
    with pytest.raises(ReportError, match="unreadable"):
        worst_slacks(SLOW.replace("0.3836 (MET)", "0.38 36 (MET)"), "slow")


def test_no_paths_fails():
    with pytest.raises(ReportError):
        worst_slacks(SLOW.replace(CLK_HOLD_ROWS, "No paths found.\n"), "slow")


# COMMAND
def write_cases(tmp_path):
    for name in ("flow_route_clean.log", "flow_slack_slow.rpt", "flow_slack_fast.rpt"):
        (tmp_path / name).write_text((CASES / name).read_text())
    (tmp_path / "drc.rpt").write_text("")
    return [f"--route-log={tmp_path / 'flow_route_clean.log'}", f"--route-drc={tmp_path / 'drc.rpt'}",
            str(tmp_path / "flow_slack_slow.rpt"), str(tmp_path / "flow_slack_fast.rpt")]


def test_command_prints_every_figure(tmp_path, capsys):
    assert read_flow.main(write_cases(tmp_path)) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 0",
        "setup_slack_slow_ns = 598.8410",
        "hold_slack_slow_ns = 0.3836",
        "setup_slack_fast_ns = 599.4487",
        "hold_slack_fast_ns = 0.1016",
    ]


def test_corners_given_in_the_wrong_order_fail(tmp_path, capsys):
    args = write_cases(tmp_path)
    args[2], args[3] = args[3], args[2]
    assert read_flow.main(args) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("missing", ["drc.rpt", "flow_slack_fast.rpt", "flow_route_clean.log"])
def test_missing_report_fails(tmp_path, capsys, missing):
    args = write_cases(tmp_path)
    (tmp_path / missing).unlink()
    assert read_flow.main(args) == 1
    assert capsys.readouterr().out == ""
