import json
import shutil
from pathlib import Path

import pytest

from flow import FlowError, design_folder, flow_figures

CASES = Path(__file__).resolve().parent / "cases"


def work_folder(tmp_path, route=None, report=None, corners=None):
    """A flow's work folder holding the cases, or the given texts in their place."""
    logs = design_folder(tmp_path, "logs")
    reports = design_folder(tmp_path, "reports")
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    for folder, name, case, text in ((logs, "5_2_route.json", "flow_route.json", route),
                                     (logs, "6_report.json", "flow_report.json", report),
                                     (reports, "6_corner_slack.rpt", "flow_corner_slack.rpt", corners)):
        if text is None:
            shutil.copy(CASES / case, folder / name)
        elif text is not False:
            (folder / name).write_text(text)
    return tmp_path


def report_with(**changes):
    metrics = json.loads((CASES / "flow_report.json").read_text())
    metrics.update(changes)
    return json.dumps({key: value for key, value in metrics.items() if value is not None})


def test_known_answers(tmp_path):
    figures = flow_figures(work_folder(tmp_path))
    assert figures["violations"] == 3
    assert figures["setup_slack_ns"] == pytest.approx(1.25)
    assert figures["setup_slack_slow_ns"] == pytest.approx(1.25)
    assert figures["setup_slack_fast_ns"] == pytest.approx(2.5)
    assert figures["hold_slack_ns"] == pytest.approx(-0.05)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.3)
    assert figures["hold_slack_fast_ns"] == pytest.approx(-0.05)
    assert figures["cells"] == 52
    assert figures["cell_area_um2"] == pytest.approx(710.5)


def test_worst_corner_in_either_order(tmp_path):
    swapped = "setup slow 2.5\nhold slow -0.05\nsetup fast 1.25\nhold fast 0.3\n"
    figures = flow_figures(work_folder(tmp_path, corners=swapped))
    assert figures["setup_slack_ns"] == pytest.approx(1.25)
    assert figures["setup_slack_fast_ns"] == pytest.approx(1.25)
    assert figures["hold_slack_ns"] == pytest.approx(-0.05)
    assert figures["hold_slack_slow_ns"] == pytest.approx(-0.05)


def test_corners_against_the_final_report(tmp_path):
    with pytest.raises(FlowError, match="setup"):
        flow_figures(work_folder(tmp_path, report=report_with(finish__timing__setup__ws=2.5)))


@pytest.mark.parametrize("missing", ["route", "report", "corners"])
def test_missing_report_fails(tmp_path, missing):
    with pytest.raises(FlowError, match="missing"):
        flow_figures(work_folder(tmp_path, **{missing: False}))


@pytest.mark.parametrize("key", ["finish__timing__setup__ws", "finish__timing__hold__ws",
                                 "finish__design__instance__count__stdcell"])
def test_missing_section_fails(tmp_path, key):
    with pytest.raises(FlowError, match=key):
        flow_figures(work_folder(tmp_path, report=report_with(**{key: None})))


def test_missing_route_section_fails(tmp_path):
    route = json.dumps({"detailedroute__route__drc_errors": 0})
    with pytest.raises(FlowError, match="antenna"):
        flow_figures(work_folder(tmp_path, route=route))


@pytest.mark.parametrize("route", ['{"detailedroute__route__drc_errors": "N/A", '
                                   '"detailedroute__antenna__violating__nets": 0}',
                                   '{"detailedroute__route__drc_errors": -1, '
                                   '"detailedroute__antenna__violating__nets": 0}',
                                   '{"detailedroute__route__drc_errors": 0, '
                                   '"detailedroute__antenna__violating__nets": 0.5}',
                                   '{"detailedroute__route__drc_errors": 0,', '[0, 0]'])
def test_garbled_route_fails(tmp_path, route):
    with pytest.raises(FlowError):
        flow_figures(work_folder(tmp_path, route=route))


@pytest.mark.parametrize("corners", [
    "setup slow 1.25\nhold slow 0.3\nsetup fast 2.5\n",
    "setup slow 1.25\nhold slow 0.3\nsetup fast 2.5\nhold fast -0.05\nsetup typ 3.0\n",
    "setup slow 1.25\nhold slow 0.3\nsetup fast 2.5\nhold fast -0.05\nhold fast -0.05\n",
    "setup slow 1.25\nhold slow 0.3\nsetup fast 2.5\nhold fast nan\n",
    "setup slow 1.25\nhold slow 0.3\nsetup fast 2.5\nhold fast -0.05 ns\n",
    "setup slow 1.25\nhold slow 0.3\nsetup fast 2.5\nhold fast 1e+30\n",
    "",
])
def test_garbled_corner_report_fails(tmp_path, corners):
    with pytest.raises(FlowError):
        flow_figures(work_folder(tmp_path, corners=corners))


def test_untimed_design_fails(tmp_path):
    corners = "setup slow 1e30\nhold slow 1e30\nsetup fast 1e30\nhold fast 1e30\n"
    report = report_with(finish__timing__setup__ws=1e30, finish__timing__hold__ws=1e30)
    with pytest.raises(FlowError, match="no path"):
        flow_figures(work_folder(tmp_path, report=report, corners=corners))
