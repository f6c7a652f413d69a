import json
import shutil
from pathlib import Path

import pytest

import metrics

CASE = Path(__file__).parent / "cases" / "flow_logs"


def logs(tmp_path):
    folder = tmp_path / "logs"
    shutil.copytree(CASE, folder)
    return folder


def edit(path, key, value):
    table = json.loads(path.read_text())
    table[key] = value
    path.write_text(json.dumps(table))


def printed(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_figures_of_a_clean_run(tmp_path, capsys):
    metrics.main([str(logs(tmp_path))])
    result = printed(capsys.readouterr().out)
    assert result == {"route_violations": 0, "setup_slack_ns": pytest.approx(9.379, abs=1e-4),
                      "hold_slack_ns": pytest.approx(0.3313, abs=1e-4)}


def test_setup_and_hold_are_not_swapped(tmp_path):
    folder = logs(tmp_path)
    edit(folder / "6_report.json", "finish__timing__setup__ws", -0.25)
    edit(folder / "6_report.json", "finish__timing__hold__ws", 1.5)
    values = metrics.figures(str(folder))
    assert values["setup_slack_ns"] == -0.25
    assert values["hold_slack_ns"] == 1.5


def test_final_violations_not_an_early_iteration(tmp_path):
    folder = logs(tmp_path)
    edit(folder / "5_2_route.json", "detailedroute__route__drc_errors", 3)
    assert metrics.figures(str(folder))["route_violations"] == 3


@pytest.mark.parametrize("name", ["5_2_route.json", "6_report.json", "6_report.log"])
def test_missing_file_fails(tmp_path, name):
    folder = logs(tmp_path)
    (folder / name).unlink()
    with pytest.raises(metrics.MetricsError, match="missing"):
        metrics.figures(str(folder))


def test_missing_key_fails(tmp_path):
    folder = logs(tmp_path)
    table = json.loads((folder / "6_report.json").read_text())
    del table["finish__timing__hold__ws"]
    (folder / "6_report.json").write_text(json.dumps(table))
    with pytest.raises(metrics.MetricsError, match="has no finish__timing__hold__ws"):
        metrics.figures(str(folder))


@pytest.mark.parametrize("value", ["9.4", None, float("nan"), True])
def test_garbled_slack_fails(tmp_path, value):
    folder = logs(tmp_path)
    edit(folder / "6_report.json", "finish__timing__setup__ws", value)
    with pytest.raises(metrics.MetricsError, match="not a number"):
        metrics.figures(str(folder))


def test_truncated_json_fails(tmp_path):
    folder = logs(tmp_path)
    path = folder / "5_2_route.json"
    path.write_text(path.read_text()[:40])
    with pytest.raises(metrics.MetricsError, match="not JSON"):
        metrics.figures(str(folder))


def test_fractional_violation_count_fails(tmp_path):
    folder = logs(tmp_path)
    edit(folder / "5_2_route.json", "detailedroute__route__drc_errors", 0.5)
    with pytest.raises(metrics.MetricsError, match="not a count"):
        metrics.figures(str(folder))


def test_one_corner_only_fails(tmp_path, capsys):
    folder = logs(tmp_path)
    path = folder / "6_report.log"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if "-corner fast" not in line))
    with pytest.raises(SystemExit) as stop:
        metrics.main([str(folder)])
    assert stop.value.code == 1
    assert "fast corner" in capsys.readouterr().out
