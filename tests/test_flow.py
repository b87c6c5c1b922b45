import importlib.util
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
from waves import WaveError  # noqa: E402

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

MET = CASES / "flow_checks_met.rpt"
VIOLATED = CASES / "flow_checks_violated.rpt"


def edited(tmp_path, source, old, new, count=1):
    text = source.read_text()
    assert text.count(old) >= count
    path = tmp_path / source.name
    path.write_text(text.replace(old, new, count))
    return path


def route_log(tmp_path, final):
    text = (CASES / "flow_route_three.log").read_text()
    path = tmp_path / "5_2_route.log"
    path.write_text(text.replace("Number of violations = 3.", f"Number of violations = {final}."))
    return path


# SLACKS

def test_slacks_read_by_corner():
    slacks = flow.read_checks(MET)["slacks"]
    assert slacks["setup", "slow"] == pytest.approx(0.8123, abs=1e-6)
    assert slacks["hold", "slow"] == pytest.approx(0.2871, abs=1e-6)
    assert slacks["setup", "fast"] == pytest.approx(3.4410, abs=1e-6)
    assert slacks["hold", "fast"] == pytest.approx(0.1394, abs=1e-6)


def test_negative_slacks_keep_their_sign():
    slacks = flow.read_checks(VIOLATED)["slacks"]
    assert slacks["setup", "fast"] == pytest.approx(-0.2140, abs=1e-6)
    assert slacks["hold", "slow"] == pytest.approx(-0.0312, abs=1e-6)


def test_worst_setup_at_slow_hold_at_fast():
    result = flow.figures(flow.read_checks(MET), 0)
    assert result["setup_slack_ns"] == pytest.approx(0.8123, abs=1e-6)
    assert result["hold_slack_ns"] == pytest.approx(0.1394, abs=1e-6)


def test_worst_setup_at_fast_hold_at_slow():
    result = flow.figures(flow.read_checks(VIOLATED), 0)
    assert result["setup_slack_ns"] == pytest.approx(-0.2140, abs=1e-6)
    assert result["hold_slack_ns"] == pytest.approx(-0.0312, abs=1e-6)


# VIOLATIONS

def test_routing_and_antenna_violations_add():
    drc = flow.read_drc(CASES / "flow_drc_three.rpt", CASES / "flow_route_three.log")
    assert drc == 3
    checks = flow.read_checks(VIOLATED)
    assert checks["antennas"] == 2
    assert flow.figures(checks, drc)["violations"] == 5


def test_clean_route_counts_zero(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    assert flow.read_drc(report, route_log(tmp_path, 0)) == 0


def test_drc_report_against_log_disagreeing_fails(tmp_path):
    with pytest.raises(WaveError, match="lists 3"):
        flow.read_drc(CASES / "flow_drc_three.rpt", route_log(tmp_path, 2))


def test_route_log_without_count_fails(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text("[INFO DRT-0180] Post processing.\n")
    with pytest.raises(WaveError, match="no count"):
        flow.read_drc(CASES / "flow_drc_three.rpt", log)


# CROSSINGS

def test_crossings_found_at_both_corners():
    paths = flow.crossing_paths(flow.read_checks(MET)["paths"], MET)
    assert set(paths) == {(group, corner) for group in flow.CROSSINGS for corner in flow.CORNERS}
    window = paths["window_into_div_clk", "slow"]
    assert window["start"] == "window$_DFFE_PN0P_"
    assert window["end"] == "window_sync[0]$_DFF_PN0_"
    assert window["max_delay"] == pytest.approx(5.0)
    assert window["slack"] == pytest.approx(3.89, abs=1e-6)
    count = paths["count_into_clk_ref", "fast"]
    assert count["start"] == "counter[0]$_DFFE_PN0P_"
    assert count["slack"] == pytest.approx(3.6, abs=1e-6)


def test_violated_crossing_keeps_its_sign():
    paths = flow.crossing_paths(flow.read_checks(VIOLATED)["paths"], VIOLATED)
    assert paths["count_into_clk_ref", "fast"]["slack"] == pytest.approx(-0.2140, abs=1e-6)


def test_missing_crossing_fails(tmp_path):
    path = edited(tmp_path, MET, "Path Group: count_into_clk_ref", "Path Group: clk_ref", count=2)
    with pytest.raises(WaveError, match="no count_into_clk_ref path"):
        flow.crossing_paths(flow.read_checks(path)["paths"], path)


def test_unbounded_crossing_fails(tmp_path):
    text = MET.read_text()
    window_fast = text.index("Corner: fast")
    head, tail = text[:window_fast], text[window_fast:]
    path = tmp_path / MET.name
    path.write_text(head + tail.replace("   5.0000    5.0000   max_delay",
                                        "   5.5000    5.5000   clock div_clk (rise edge)", 1))
    with pytest.raises(WaveError, match="not bounded"):
        flow.crossing_paths(flow.read_checks(path)["paths"], path)


# MISSING OR GARBLED

def test_missing_report_fails(tmp_path):
    with pytest.raises(WaveError, match="no such report"):
        flow.read_checks(tmp_path / "6_final_checks.rpt")
    with pytest.raises(WaveError, match="no such report"):
        flow.read_drc(tmp_path / "5_route_drc.rpt", CASES / "flow_route_three.log")


def test_garbled_report_fails():
    with pytest.raises(WaveError):
        flow.read_checks(CASES / "flow_checks_garbled.rpt")


def test_missing_corner_fails(tmp_path):
    path = edited(tmp_path, MET, "hold slack fast 0.1394\n", "")
    with pytest.raises(WaveError, match="no hold slack at the fast corner"):
        flow.read_checks(path)


def test_unconstrained_slack_fails(tmp_path):
    path = edited(tmp_path, MET, "setup slack slow 0.8123", "setup slack slow 1000000000000000019884624838656.0000")
    with pytest.raises(WaveError, match="no constrained path"):
        flow.read_checks(path)


def test_slack_given_twice_fails(tmp_path):
    path = edited(tmp_path, MET, "setup slack fast 3.4410", "setup slack slow 3.4410")
    with pytest.raises(WaveError, match="twice"):
        flow.read_checks(path)


def test_missing_antenna_count_fails(tmp_path):
    path = edited(tmp_path, MET, "antenna violations 0\n", "")
    with pytest.raises(WaveError, match="no antenna count"):
        flow.read_checks(path)


def test_truncated_path_fails(tmp_path):
    path = edited(tmp_path, MET, "             3.8900   slack (MET)", "")
    with pytest.raises(WaveError, match="without its start"):
        flow.read_checks(path)


# FAILED FLOW

def fake_flow(tmp_path, monkeypatch, recipe):
    home = tmp_path / "orfs"
    home.mkdir()
    (home / "Makefile").write_text(f"finish:\n\t{recipe}\n")
    monkeypatch.setenv("FLOW_HOME", str(home))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))


def test_failed_make_prints_no_figure(tmp_path, monkeypatch, capsys):
    fake_flow(tmp_path, monkeypatch, "@exit 3")
    assert flow.main() == 1
    out, err = capsys.readouterr()
    assert "=" not in out
    assert "the flow failed" in err


def test_flow_without_reports_prints_no_figure(tmp_path, monkeypatch, capsys):
    fake_flow(tmp_path, monkeypatch, "@true")
    assert flow.main() == 1
    out, err = capsys.readouterr()
    assert "=" not in out
    assert "no such report" in err


def test_missing_flow_home_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nowhere"))
    with pytest.raises(WaveError, match="FLOW_HOME"):
        flow.run_flow(tmp_path / "work")
