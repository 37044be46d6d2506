import shutil
from pathlib import Path

import pytest

from ophrel import flowreport

CASES = Path(__file__).parent / "cases"
SLACK = (CASES / "flow_corner_slack.rpt").read_text()


def sections(text):
    return ["corner" + part for part in text.split("corner")[1:]]


def test_slack_known_answer():
    # setup is worst at slow (sclk 14.0866), hold at fast (asynchronous 0.0845)
    slacks = flowreport.corner_slacks(SLACK)
    assert slacks[("slow", "setup")] == pytest.approx(14.0866, abs=1e-6)
    assert slacks[("fast", "hold")] == pytest.approx(0.0845, abs=1e-6)
    assert flowreport.worst(slacks, "setup") == pytest.approx(14.0866, abs=1e-6)
    assert flowreport.worst(slacks, "hold") == pytest.approx(0.0845, abs=1e-6)


def test_worst_in_either_order():
    # the same sections with fast first: each worst now comes from the other position
    slacks = flowreport.corner_slacks("".join(reversed(sections(SLACK))))
    assert flowreport.worst(slacks, "setup") == pytest.approx(14.0866, abs=1e-6)
    assert flowreport.worst(slacks, "hold") == pytest.approx(0.0845, abs=1e-6)
    swapped = SLACK.replace("corner slow", "corner tmp").replace("corner fast", "corner slow")
    slacks = flowreport.corner_slacks(swapped.replace("corner tmp", "corner fast"))
    assert flowreport.worst(slacks, "setup") == pytest.approx(14.0866, abs=1e-6)
    assert flowreport.worst(slacks, "hold") == pytest.approx(0.0845, abs=1e-6)


def test_negative_slack_keeps_its_sign():
    slacks = flowreport.corner_slacks(SLACK.replace("0.0845", "-0.0845"))
    assert flowreport.worst(slacks, "hold") == pytest.approx(-0.0845, abs=1e-6)


@pytest.mark.parametrize("broken", [
    SLACK.replace("corner fast hold", "corner fast hld"),
    SLACK.replace("0.0871", "0.08x1"),
    SLACK.replace("sclk                                   14.5018", "sclk"),
    "".join(sections(SLACK)[:3]),
    SLACK + sections(SLACK)[0],
    "",
])
def test_slack_garbled_or_missing_fails(broken):
    with pytest.raises(ValueError):
        flowreport.corner_slacks(broken)


def test_drc_known_answer():
    assert flowreport.drc_count((CASES / "flow_route_drc.rpt").read_text()) == 2
    assert flowreport.drc_count("") == 0
    assert flowreport.route_log_count((CASES / "flow_route.log").read_text()) == 2


def test_drc_garbled_fails():
    with pytest.raises(ValueError):
        flowreport.drc_count("Metal Spacing at (1, 2)\n")
    with pytest.raises(ValueError):
        flowreport.route_log_count("[INFO DRT-0198] Complete detail routing.\n")


def flow_dirs(tmp_path):
    reports, logs = tmp_path / "reports", tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    shutil.copy(CASES / "flow_corner_slack.rpt", reports / "6_corner_slack.rpt")
    shutil.copy(CASES / "flow_route_drc.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "flow_route.log", logs / "5_2_route.log")
    return reports, logs


def test_main_prints_figures(tmp_path, capsys):
    assert flowreport.main([str(d) for d in flow_dirs(tmp_path)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out == ["setup_ws_ns = 14.0866", "hold_ws_ns = 0.0845", "drc_violations = 2"]


def test_main_fails_on_missing_report(tmp_path):
    reports, logs = flow_dirs(tmp_path)
    (reports / "6_corner_slack.rpt").unlink()
    assert flowreport.main([str(reports), str(logs)]) == 1


def test_main_fails_when_report_and_log_disagree(tmp_path):
    reports, logs = flow_dirs(tmp_path)
    (reports / "5_route_drc.rpt").write_text("")
    assert flowreport.main([str(reports), str(logs)]) == 1
