"""Tests of the figures the flow bench reads from a finished rom_ctrl flow."""
import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import flow_report  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "flow")
ROUTE_LOG = ("logs", "5_2_route.log")
DRC = ("reports", "5_route_drc.rpt")
KLAYOUT = ("reports", "6_drc.lyrdb")
# The KLayout report is kept under a plain name, so that no file here looks like real flow output.
CASE_NAMES = {"6_drc.lyrdb": "6_drc_lyrdb.xml"}


def report(work, where):
    kind, name = where
    return work / kind / flow_report.RUN / name


@pytest.fixture
def work(tmp_path):
    for name in ("sta_slow.log", "sta_fast.log"):
        shutil.copy(os.path.join(CASES, name), tmp_path / name)
    for where in (ROUTE_LOG, DRC, KLAYOUT):
        report(tmp_path, where).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(os.path.join(CASES, CASE_NAMES.get(where[1], where[1])), report(tmp_path, where))
    return tmp_path


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_worst_of_both_corners(work):
    result = flow_report.figures(str(work))
    assert result["setup_slack_ns"] == pytest.approx(-0.1716)
    assert result["hold_slack_ns"] == pytest.approx(0.1173)
    assert result["setup_slack_fast_ns"] == pytest.approx(0.3240)
    assert result["cells"] == 35


def test_violations_add_up(work):
    result = flow_report.figures(str(work))
    assert result["drc_violations"] == 2
    assert result["antenna_violations"] == 1
    assert result["electrical_violations"] == 1
    assert result["klayout_violations"] == 2
    assert result["route_violations"] == 6


def test_density_findings_counted_apart(work):
    assert flow_report.figures(str(work))["density_findings"] == 2


def test_worst_of_both_corners_with_the_slack_lines_swapped(work):
    edit(work / "sta_slow.log", "worst slack max -0.1716\nworst slack min 0.2753",
         "worst slack max 0.3240\nworst slack min 0.1173")
    edit(work / "sta_fast.log", "worst slack max 0.3240\nworst slack min 0.1173",
         "worst slack max -0.1716\nworst slack min 0.2753")
    result = flow_report.figures(str(work))
    assert result["setup_slack_ns"] == pytest.approx(-0.1716)
    assert result["hold_slack_ns"] == pytest.approx(0.1173)
    assert result["setup_slack_slow_ns"] == pytest.approx(0.3240)
    assert result["setup_slack_fast_ns"] == pytest.approx(-0.1716)
    assert result["hold_slack_slow_ns"] == pytest.approx(0.1173)


def test_positive_slack(work):
    edit(work / "sta_slow.log", "worst slack max -0.1716", "worst slack max 1.25e-01")
    assert flow_report.figures(str(work))["setup_slack_ns"] == pytest.approx(0.125)


def test_clean_route(work):
    edit(report(work, ROUTE_LOG), "violations = 2.", "violations = 0.")
    report(work, DRC).write_text("")
    assert flow_report.figures(str(work))["drc_violations"] == 0


def cut(path, keep):
    path.write_text(path.read_text()[:keep])


# each way a finished flow can leave its reports unreadable
BROKEN = {
    "no timing report": lambda work: os.remove(work / "sta_fast.log"),
    "no router report": lambda work: os.remove(report(work, DRC)),
    "no router log": lambda work: os.remove(report(work, ROUTE_LOG)),
    "no KLayout report": lambda work: os.remove(report(work, KLAYOUT)),
    "garbled slack": lambda work: edit(work / "sta_slow.log", "max -0.1716", "max INF"),
    "timing log cut short": lambda work: cut(work / "sta_fast.log", 120),
    "KLayout report cut short": lambda work: cut(report(work, KLAYOUT), 600),
    "wrong corner": lambda work: edit(work / "sta_fast.log", "corner fast", "corner slow"),
    "unconstrained endpoint": lambda work: edit(work / "sta_slow.log", "== check_setup\n",
                                                "== check_setup\nWarning: There is 1 unconstrained endpoint.\n"),
    "router report and log disagree": lambda work: edit(report(work, ROUTE_LOG), "violations = 2.",
                                                        "violations = 0."),
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_unreadable_reports_fail(work, case):
    BROKEN[case](work)
    with pytest.raises(flow_report.ReportError):
        flow_report.figures(str(work))


def test_main_prints_figures(work, capsys, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["flow_report.py", str(work)])
    assert flow_report.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert "setup_slack_ns = -0.1716" in lines
    assert "route_violations = 6" in lines


def test_main_fails_without_printing_figures(work, capsys, monkeypatch):
    os.remove(work / "sta_slow.log")
    monkeypatch.setattr(sys, "argv", ["flow_report.py", str(work)])
    assert flow_report.main() == 1
    assert "slack" not in capsys.readouterr().out


# the bench reads the run that the benches' netlist comes from, and only while it is current

@pytest.fixture
def project(tmp_path):
    (tmp_path / "Makefile").write_text("routed.spice: routed.v\n\tcp routed.v routed.spice\n")
    (tmp_path / "routed.v").write_text("module rom_ctrl; endmodule\n")
    (tmp_path / "routed.spice").write_text("* routed\n")
    os.utime(tmp_path / "routed.v", (1000, 1000))
    return tmp_path


def test_current_run_passes(project):
    flow_report.check_current(str(project), ["routed.spice"])


def test_run_older_than_its_sources_fails(project):
    os.utime(project / "routed.v", (3e9, 3e9))
    with pytest.raises(flow_report.ReportError, match="older than its sources"):
        flow_report.check_current(str(project), ["routed.spice"])


def test_target_make_does_not_know_fails(project):
    with pytest.raises(flow_report.ReportError, match="cannot tell"):
        flow_report.check_current(str(project), ["rom_ctrl.gds"])


def test_stale_run_fails_main_without_figures(work, project, capsys, monkeypatch):
    os.utime(project / "routed.v", (3e9, 3e9))
    monkeypatch.setattr(flow_report, "ROOT", str(project))
    monkeypatch.setattr(sys, "argv", ["flow_report.py", str(work), "--current", "routed.spice"])
    assert flow_report.main() == 1
    assert "slack" not in capsys.readouterr().out
