"""Flow bench: figures from the flow's reports"""

import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import flow  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "flow")


def work_folder(tmp_path, edit=None):
    """An ORFS work folder holding the case reports, one of them edited."""
    reports = tmp_path / "reports" / "asap7" / "sieslice_logic" / "base"
    logs = tmp_path / "logs" / "asap7" / "sieslice_logic" / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for name in ("6_corners.rpt", "5_route_drc.rpt"):
        shutil.copy(os.path.join(CASES, name), reports / name)
    for name in ("5_2_route.json", "6_report.json"):
        shutil.copy(os.path.join(CASES, name), logs / name)
    if edit:
        name, change = edit
        path = (reports if name.endswith(".rpt") else logs) / name
        text = path.read_text()
        path.write_text(change(text))
    return str(tmp_path)


def test_figures_from_reports(tmp_path):
    found = flow.figures(work_folder(tmp_path))
    assert found["setup_slack_ns"] == pytest.approx(0.1124)
    assert found["hold_slack_ns"] == pytest.approx(0.02048)
    assert found["hold_slack_slow_ns"] == pytest.approx(0.03105)
    assert found["drc_violations"] == 2
    assert found["antenna_violations"] == 1
    assert found["electrical_violations"] == 3
    assert found["violations"] == 6


def test_empty_drc_report_is_zero(tmp_path):
    def clean(text):
        return text.replace('"detailedroute__route__drc_errors": 2', '"detailedroute__route__drc_errors": 0')
    work = work_folder(tmp_path, ("5_2_route.json", clean))
    open(os.path.join(work, "reports", "asap7", "sieslice_logic", "base", "5_route_drc.rpt"), "w").close()
    assert flow.figures(work)["drc_violations"] == 0


@pytest.mark.parametrize("edit, message", [
    (("6_corners.rpt", lambda t: t.replace("corner fast\n", "")), "before any corner|no max slack at the fast"),
    (("6_corners.rpt", lambda t: t.replace("worst slack min 20.48", "worst slack min NaN?")), "unparsed|unreadable"),
    (("6_corners.rpt", lambda t: t + "slack unknown\n"), "unparsed"),
    (("6_corners.rpt", lambda t: t.replace("worst slack min 20.48", "worst slack min 25.00")), "corners' worst"),
    (("5_route_drc.rpt", lambda t: t.replace("violation type: Short", "Short circuit")), "unparsed"),
    (("5_2_route.json", lambda t: t.replace('"detailedroute__route__drc_errors": 2', '"detailedroute__route__drc_errors": 5')), "lists 2"),
    (("6_report.json", lambda t: t.replace('"finish__timing__drv__max_cap": 3, ', '')), "no metric"),
    (("6_report.json", lambda t: t[:-5]), "not JSON"),
])
def test_unreadable_report_fails(tmp_path, edit, message):
    with pytest.raises(flow.ReportError, match=message):
        flow.figures(work_folder(tmp_path, edit))


def test_missing_report_fails(tmp_path):
    work = work_folder(tmp_path)
    os.remove(os.path.join(work, "reports", "asap7", "sieslice_logic", "base", "6_corners.rpt"))
    with pytest.raises(flow.ReportError, match="missing"):
        flow.figures(work)


def floorplan_folder(tmp_path, change=None):
    reports = tmp_path / "reports" / "asap7" / "sieslice_logic" / "base"
    reports.mkdir(parents=True)
    text = open(os.path.join(CASES, "2_floorplan_final.rpt")).read()
    (reports / "2_floorplan_final.rpt").write_text(change(text) if change else text)
    return str(tmp_path)


def test_floorplan_slack(tmp_path):
    assert flow.floorplan_slack(floorplan_folder(tmp_path)) == pytest.approx(61.20)


@pytest.mark.parametrize("change, says", [
    (lambda text: text.replace("worst slack max 61.20\n", ""), "0 worst setup slacks"),
    (lambda text: text + "worst slack max -3.00\n", "2 worst setup slacks"),
    (lambda text: text.replace("61.20", "6l.20"), "unreadable slack"),
])
def test_floorplan_slack_unreadable(tmp_path, change, says):
    with pytest.raises(flow.ReportError, match=says):
        flow.floorplan_slack(floorplan_folder(tmp_path, change))


def test_floorplan_report_missing(tmp_path):
    with pytest.raises(flow.ReportError, match="missing"):
        flow.floorplan_slack(str(tmp_path))


def test_cpu_seconds_count_waited_children():
    before = flow.cpu_seconds()
    burn = "import time\nend = time.process_time() + 0.3\nwhile time.process_time() < end: pass\n"
    subprocess.run([sys.executable, "-c", burn], check=True)
    assert flow.cpu_seconds() - before >= 0.3
