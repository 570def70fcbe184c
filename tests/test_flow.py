"""The flow bench's parsers and its refusals, without running the flow; the gain trim's tree
against the chained form it replaced, for every pair of counts."""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))

import flow  # noqa: E402


def test_slack_report_worst_of_each_section():
    slack = flow.parse_slack((CASES / "slack.rpt").read_text())
    assert slack["setup", "slow"] == pytest.approx(0.412)
    assert slack["setup", "fast"] == pytest.approx(3.32)
    assert slack["hold", "slow"] == pytest.approx(0.11)
    assert slack["hold", "fast"] == pytest.approx(-0.015)
    assert slack["ref_delay", "fast"] == pytest.approx(1.3344)


@pytest.mark.parametrize("cut", ["== hold fast", "== ref_delay fast", "== setup slow"])
def test_slack_report_without_a_section_fails(cut):
    lines = (CASES / "slack.rpt").read_text().splitlines()
    start = lines.index(cut)
    end = next((i for i in range(start + 1, len(lines)) if lines[i].startswith("==")), len(lines))
    with pytest.raises(flow.BenchError, match="no section"):
        flow.parse_slack("\n".join(lines[:start] + lines[end:]))


def test_slack_report_without_paths_fails():
    text = (CASES / "slack.rpt").read_text()
    head, tail = text.split("== hold fast\n")
    tail = tail.split("== ref_delay fast\n")[1]
    broken = head + "== hold fast\nNo paths found.\n\n== ref_delay fast\n" + tail
    with pytest.raises(flow.BenchError, match="unread line"):
        flow.parse_slack(broken)


def test_slack_report_empty_section_fails():
    text = (CASES / "slack.rpt").read_text().replace("ref_delay 1.3344", "")
    with pytest.raises(flow.BenchError, match="no number"):
        flow.parse_slack(text)


def test_slack_report_empty_fails():
    with pytest.raises(flow.BenchError):
        flow.parse_slack("")


def test_drc_counts_and_density_left_out():
    counted, skipped = flow.parse_drc((CASES / "drc.lyrdb").read_text())
    assert counted == {"M2.b": 2, "V1.c1": 1}
    assert skipped == {"AFil.g": 1, "M2.j": 1}


def test_drc_unreadable_fails():
    with pytest.raises(flow.BenchError, match="unreadable"):
        flow.parse_drc((CASES / "drc.lyrdb").read_text()[:-40])


def test_drc_without_items_fails():
    with pytest.raises(flow.BenchError, match="no items"):
        flow.parse_drc("<report-database><categories/></report-database>")


def test_missing_flow_results_fail(tmp_path, monkeypatch):
    """A flow that exits 0 but leaves no GDS, netlist or slack report fails the bench."""
    monkeypatch.setattr(flow, "run", lambda *args, **kwargs: None)
    monkeypatch.setattr(flow, "top_params", lambda: "SLOPE_WEIGHT 10 GAIN_TARGET 283")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    work = tmp_path / "orfs"
    work.mkdir()
    with pytest.raises(flow.BenchError, match="wrote no"):
        flow.flow(work)


def test_missing_drc_report_fails(tmp_path, monkeypatch):
    """A DRC run that writes no report database fails, whatever it exits with."""
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PYTHON_EXE", "true")
    with pytest.raises(flow.BenchError, match="did not finish"):
        flow.drc(tmp_path / "none.gds", tmp_path / "drc")


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not on PATH")
def test_trim_tree_matches_chain(tmp_path):
    vvp = tmp_path / "trim.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "rtl" / "txclk_trim.sv"),
                            str(CASES / "txclk_trim_chain.sv"), str(CASES / "trim_equiv_tb.sv")],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True,
                         stdin=subprocess.DEVNULL, timeout=300)
    assert "pairs = 262144" in run.stdout, run.stdout
    assert "mismatches = 0" in run.stdout, run.stdout


def test_a_step_over_its_time_fails(tmp_path):
    with open(tmp_path / "log", "w") as handle:
        with pytest.raises(flow.BenchError, match="took over"):
            flow.call(["sleep", "30"], handle, 0.01)
