import json
from pathlib import Path

import pytest

from halic import flowreport

CASES = Path(__file__).parent / "cases"
EXCERPT = (CASES / "flow_corners.rpt").read_text()
ROUTE = (CASES / "flow_route.json").read_text()
RULE = "=" * 74
DASHES = "-" * 74


def path_text(corner, check, slack):
    path_type = flowreport.CHECKS[check]
    verdict = "VIOLATED" if slack < 0 else "MET"
    return (f"Startpoint: tdi (input port clocked by tclk)\n"
            f"Endpoint: tm$_DFFE_PN0P_ (rising edge-triggered flip-flop clocked by tclk)\n"
            f"Path Group: tclk\nPath Type: {path_type}\nCorner: {corner}\n\n"
            f"{slack:19.4f}   slack ({verdict})\n\n")


def report(slacks, order=None):
    """A corner report in the layout of flow/corners.tcl, from {(corner, check): [slack, ...]}."""
    text = ""
    for corner, check in order or slacks:
        text += f"\n{RULE}\n{corner} {check} report_checks -path_delay {flowreport.CHECKS[check]}\n{DASHES}\n"
        for slack in slacks[(corner, check)]:
            text += path_text(corner, check, slack)
    return text


def even(setup=15.0, hold=0.5):
    return {(corner, check): [setup if check == "setup" else hold]
            for corner in flowreport.CORNERS for check in flowreport.CHECKS}


def work_tree(root, corners=EXCERPT, route=ROUTE):
    run = ("ihp-sg13g2", "halic_tmc", "base")
    reports = root.joinpath("reports", *run)
    logs = root.joinpath("logs", *run)
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    if corners is not None:
        (reports / "6_corners.rpt").write_text(corners)
    if route is not None:
        (logs / "5_2_route.json").write_text(route)
    return root


# KNOWN ANSWERS

def test_excerpt_known_answer():
    worst = flowreport.worst_slacks(EXCERPT)
    assert worst["setup"] == pytest.approx(15.2522)
    assert worst["hold"] == pytest.approx(0.1969)


def test_route_excerpt_known_answer():
    assert flowreport.route_violations(ROUTE) == 0


def test_route_counts_violations():
    metrics = json.loads(ROUTE)
    metrics["detailedroute__route__drc_errors"] = 3
    assert flowreport.route_violations(json.dumps(metrics)) == 3


# WORST OVER THE CORNERS

@pytest.mark.parametrize("worse", flowreport.CORNERS)
@pytest.mark.parametrize("check", list(flowreport.CHECKS))
def test_worst_corner_is_picked(worse, check):
    slacks = even()
    slacks[(worse, check)] = [slacks[(worse, check)][0] - 0.25]
    worst = flowreport.worst_slacks(report(slacks))
    expected = {"setup": 15.0, "hold": 0.5}
    expected[check] -= 0.25
    assert worst == pytest.approx(expected)


def test_section_order_does_not_matter():
    slacks = even()
    slacks[("fast", "setup")] = [14.1]
    slacks[("slow", "hold")] = [0.3]
    order = [("fast", "hold"), ("slow", "hold"), ("fast", "setup"), ("slow", "setup")]
    worst = flowreport.worst_slacks(report(slacks, order))
    assert worst == pytest.approx({"setup": 14.1, "hold": 0.3})


def test_worst_path_within_a_section():
    slacks = even()
    slacks[("slow", "setup")] = [15.7, 12.2, 13.9]
    assert flowreport.worst_slacks(report(slacks))["setup"] == pytest.approx(12.2)


def test_negative_slack_is_kept():
    slacks = even()
    slacks[("fast", "hold")] = [0.4, -0.08]
    assert flowreport.worst_slacks(report(slacks))["hold"] == pytest.approx(-0.08)


def test_setup_and_hold_are_not_swapped():
    slacks = even(setup=3.0, hold=9.0)
    worst = flowreport.worst_slacks(report(slacks))
    assert worst["setup"] == pytest.approx(3.0)
    assert worst["hold"] == pytest.approx(9.0)


def test_hold_heading_over_setup_paths_is_refused():
    text = report(even()).replace("slow hold report_checks -path_delay min",
                                  "slow hold report_checks -path_delay max")
    with pytest.raises(flowreport.FlowReportError, match="slow hold"):
        flowreport.worst_slacks(text)


def test_setup_path_in_hold_section_is_refused():
    text = report(even())
    section = text.index("slow hold report_checks")
    text = text[:section] + text[section:].replace("Path Type: min", "Path Type: max", 1)
    with pytest.raises(flowreport.FlowReportError, match="max path in the slow hold"):
        flowreport.worst_slacks(text)


def test_path_of_other_corner_is_refused():
    text = report(even())
    section = text.index("fast setup report_checks")
    text = text[:section] + text[section:].replace("Corner: fast", "Corner: slow", 1)
    with pytest.raises(flowreport.FlowReportError, match="corner slow in the fast"):
        flowreport.worst_slacks(text)


# MISSING OR GARBLED REPORTS

@pytest.mark.parametrize("corner", flowreport.CORNERS)
@pytest.mark.parametrize("check", list(flowreport.CHECKS))
def test_missing_section_fails(corner, check):
    slacks = even()
    del slacks[(corner, check)]
    with pytest.raises(flowreport.FlowReportError, match=f"no {corner} {check} section"):
        flowreport.worst_slacks(report(slacks))


def test_empty_section_fails():
    slacks = even()
    slacks[("fast", "setup")] = []
    with pytest.raises(flowreport.FlowReportError, match="no slack in the fast setup"):
        flowreport.worst_slacks(report(slacks))


def test_no_paths_found_fails():
    text = report(even())
    start = text.index("Startpoint", text.index("slow hold report_checks"))
    end = text.index(RULE, start)
    text = text[:start] + "No paths found.\n" + text[end:]
    with pytest.raises(flowreport.FlowReportError, match="no slack in the slow hold"):
        flowreport.worst_slacks(text)


def test_garbled_slack_fails():
    text = EXCERPT.replace("0.1969   slack (MET)", "0.19#9   slack (MET)")
    with pytest.raises(flowreport.FlowReportError):
        flowreport.worst_slacks(text)


def test_verdict_against_sign_fails():
    text = EXCERPT.replace("0.1969   slack (MET)", "0.1969   slack (VIOLATED)")
    with pytest.raises(flowreport.FlowReportError, match="marked VIOLATED"):
        flowreport.worst_slacks(text)


def test_duplicate_section_fails():
    slacks = even()
    order = list(slacks) + [("slow", "setup")]
    with pytest.raises(flowreport.FlowReportError, match="two slow setup sections"):
        flowreport.worst_slacks(report(slacks, order))


def test_empty_report_fails():
    with pytest.raises(flowreport.FlowReportError, match="no slow setup section"):
        flowreport.worst_slacks("")


@pytest.mark.parametrize("text", [
    "",
    "{\"detailedroute__route__drc_errors\": ",
    "{\"detailedroute__route__wirelength\": 571}",
    "{\"detailedroute__route__drc_errors\": -1}",
    "{\"detailedroute__route__drc_errors\": 0.5}",
    "{\"detailedroute__route__drc_errors\": \"0\"}",
    "[0]",
], ids=["empty", "cut short", "no count", "negative", "fraction", "string", "list"])
def test_garbled_route_metrics_fail(text):
    with pytest.raises(flowreport.FlowReportError):
        flowreport.route_violations(text)


# COMMAND LINE

def test_main_prints_figures(tmp_path, capsys):
    work = work_tree(tmp_path)
    assert flowreport.main([str(work)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed == ["setup_slack_ns = 15.2522", "hold_slack_ns = 0.1969", "route_violations = 0"]


@pytest.mark.parametrize("missing", ["corners", "route"])
def test_main_fails_without_a_report(tmp_path, capsys, missing):
    work = work_tree(tmp_path, **{missing: None})
    assert flowreport.main([str(work)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "cannot read" in captured.err


def test_main_fails_without_a_work_folder(tmp_path, capsys):
    assert flowreport.main([str(tmp_path / "absent")]) == 1
    assert capsys.readouterr().out == ""


def test_main_fails_on_a_missing_section(tmp_path, capsys):
    slacks = even()
    del slacks[("fast", "hold")]
    work = work_tree(tmp_path, corners=report(slacks))
    assert flowreport.main([str(work)]) == 1
    assert capsys.readouterr().out == ""
