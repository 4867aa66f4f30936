import importlib.util
import shutil

import pytest

from conftest import DECKS, ROOT

spec = importlib.util.spec_from_file_location("flow_report", ROOT / "flow" / "report.py")
report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(report)


def case(name):
    return (DECKS / name).read_text()


def test_corner_slack_read():
    slack = report.parse_corner_slack(case("flow_report_corners.txt"))
    assert slack == {
        ("slow", "setup"): 798.1566,
        ("slow", "hold"): 0.3776,
        ("fast", "setup"): 799.1468,
        ("fast", "hold"): 0.1267,
    }


def test_worst_of_slow_then_fast():
    # setup is worst at the first corner listed, hold at the second
    slack = report.parse_corner_slack(case("flow_report_corners.txt"))
    assert report.worst_slack(slack, "setup") == 798.1566
    assert report.worst_slack(slack, "hold") == 0.1267


def test_worst_of_fast_then_slow():
    # setup is worst at the second corner listed, hold at the first, and negative
    slack = report.parse_corner_slack(case("flow_report_corners_swapped.txt"))
    assert report.worst_slack(slack, "setup") == -3.25
    assert report.worst_slack(slack, "hold") == 0.04


@pytest.mark.parametrize(
    "name, message",
    [
        ("flow_report_one_corner.txt", "lacks setup at fast, hold at fast"),
        ("flow_report_garbled.txt", "line 2 not understood"),
        ("flow_report_unconstrained.txt", "no path is constrained"),
    ],
)
def test_corner_slack_rejected(name, message):
    with pytest.raises(report.ReportError, match=message):
        report.parse_corner_slack(case(name))


def test_corner_slack_empty():
    with pytest.raises(report.ReportError, match="lacks"):
        report.parse_corner_slack("")


def test_final_worst_slack():
    assert report.parse_final_worst_slack(case("flow_report_finish.rpt")) == 798.16


def test_final_worst_slack_missing():
    text = case("flow_report_finish.rpt").replace("worst slack max", "worst slack")
    with pytest.raises(report.ReportError, match="0 worst slack lines"):
        report.parse_final_worst_slack(text)


def test_drc_items_counted_without_density():
    assert report.count_drc_items(case("flow_report_drc.lyrdb")) == (2, 1)


def test_drc_clean():
    assert report.count_drc_items(case("flow_report_drc_clean.lyrdb")) == (0, 0)


def test_drc_stub_rejected():
    with pytest.raises(report.ReportError, match="not readable"):
        report.count_drc_items(case("flow_report_drc_stub.lyrdb"))


def test_route_metrics():
    keys = ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"]
    assert report.load_metrics(case("flow_report_route.json"), keys) == {keys[0]: 3, keys[1]: 1}


def test_route_metrics_truncated():
    with pytest.raises(report.ReportError, match="not readable as JSON"):
        report.load_metrics(case("flow_report_route_truncated.json"), ["detailedroute__route__drc_errors"])


def test_route_metric_missing():
    with pytest.raises(report.ReportError, match="detailedroute__antenna_diodes_count missing"):
        report.load_metrics(case("flow_report_route.json"), ["detailedroute__antenna_diodes_count"])


def work_folder(tmp_path, corners="flow_report_corners.txt"):
    logs, reports = report.flow_folders(tmp_path)
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(DECKS / "flow_report_route.json", logs / "5_2_route.json")
    shutil.copy(DECKS / "flow_report_final.json", logs / "6_report.json")
    shutil.copy(DECKS / "flow_report_drc.lyrdb", reports / "6_drc.lyrdb")
    shutil.copy(DECKS / corners, reports / "6_corner_slack.rpt")
    shutil.copy(DECKS / "flow_report_finish.rpt", reports / "6_finish.rpt")
    return logs, reports


def test_figures_printed(tmp_path, capsys):
    work_folder(tmp_path)
    assert report.main([str(tmp_path)]) == 0
    # three route and antenna violations, two DRC items besides density
    assert capsys.readouterr().out.splitlines() == [
        "violations = 6",
        "setup_slack_ns = 798.1566",
        "hold_slack_ns = 0.1267",
    ]


@pytest.mark.parametrize("missing", ["5_2_route.json", "6_report.json", "6_drc.lyrdb", "6_corner_slack.rpt", "6_finish.rpt"])
def test_missing_report_fails(tmp_path, capsys, missing):
    logs, reports = work_folder(tmp_path)
    for folder in (logs, reports):
        (folder / missing).unlink(missing_ok=True)
    assert report.main([str(tmp_path)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert missing in output.err


def test_corners_disagreeing_with_final_report_fail(tmp_path, capsys):
    work_folder(tmp_path, corners="flow_report_corners_swapped.txt")
    assert report.main([str(tmp_path)]) == 1
    assert "differs" in capsys.readouterr().err
