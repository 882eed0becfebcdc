# ==============================================================================
# test_flow_metrics.py    tests of the flow's figure reader
# ==============================================================================

import json
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import flow_metrics  # noqa: E402
from flow_metrics import MetricsError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "flow_logs"
SCRIPT = ROOT / "scripts" / "flow_metrics.py"


def run_reader(logs):
    return subprocess.run([sys.executable, str(SCRIPT), str(logs)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def figures(text):
    return {match.group(1): float(match.group(2))
            for match in re.finditer(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


def copy_case(tmp_path, change=None):
    logs = tmp_path / "logs"
    shutil.copytree(CASE, logs)
    if change:
        report = json.loads((logs / "6_report.json").read_text())
        change(report)
        (logs / "6_report.json").write_text(json.dumps(report))
    return logs


def swap_corners(report):
    for check in ("setup", "hold"):
        slow = f"finish__timing__{check}__ws__corner:slow"
        fast = f"finish__timing__{check}__ws__corner:fast"
        report[slow], report[fast] = report[fast], report[slow]


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------

def test_case_figures():
    result = run_reader(CASE)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found == {"setup_slack_ns": 412.25, "hold_slack_ns": 0.0625, "route_violations": 2}


def test_worst_in_both_orders(tmp_path):
    report = flow_metrics.read_metrics(CASE / "6_report.json")
    assert flow_metrics.worst_slack(report, "setup") == 412.25
    assert flow_metrics.worst_slack(report, "hold") == 0.0625

    swap_corners(report)
    assert flow_metrics.corner_slacks(report, "setup") == {"slow": 456.5, "fast": 412.25}
    assert flow_metrics.worst_slack(report, "setup") == 412.25
    assert flow_metrics.worst_slack(report, "hold") == 0.0625

    result = run_reader(copy_case(tmp_path, swap_corners))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["hold_slack_ns"] == 0.0625


def test_negative_slack_kept():
    report = flow_metrics.read_metrics(CASE / "6_report.json")
    report["finish__timing__hold__ws__corner:fast"] = -0.0625
    report["finish__timing__hold__ws"] = -0.0625
    assert flow_metrics.worst_slack(report, "hold") == -0.0625


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_overall_disagrees():
    report = flow_metrics.read_metrics(CASE / "6_report.json")
    report["finish__timing__setup__ws"] = 456.5
    with pytest.raises(MetricsError, match="not the worst of its corners"):
        flow_metrics.worst_slack(report, "setup")


def test_missing_report(tmp_path):
    logs = copy_case(tmp_path)
    (logs / "6_report.json").unlink()
    result = run_reader(logs)
    assert result.returncode != 0
    assert "6_report.json does not exist" in result.stderr
    assert "slack" not in result.stdout


def test_missing_route(tmp_path):
    logs = copy_case(tmp_path)
    (logs / "5_2_route.json").unlink()
    result = run_reader(logs)
    assert result.returncode != 0
    assert "5_2_route.json does not exist" in result.stderr


def test_garbled_report(tmp_path):
    logs = copy_case(tmp_path)
    text = (logs / "6_report.json").read_text()
    (logs / "6_report.json").write_text(text[: len(text) // 2])
    result = run_reader(logs)
    assert result.returncode != 0
    assert "not readable JSON" in result.stderr


def test_missing_corner(tmp_path):
    logs = copy_case(tmp_path, lambda report: report.pop("finish__timing__hold__ws__corner:fast"))
    result = run_reader(logs)
    assert result.returncode != 0
    assert "no finish__timing__hold__ws__corner:fast" in result.stderr


@pytest.mark.parametrize("value", ["0.1", None, True, float("nan")])
def test_not_a_number(value):
    report = flow_metrics.read_metrics(CASE / "6_report.json")
    report["finish__timing__setup__ws__corner:slow"] = value
    with pytest.raises(MetricsError, match="not a finite number"):
        flow_metrics.worst_slack(report, "setup")


def test_violations_not_a_count():
    with pytest.raises(MetricsError, match="not a count"):
        flow_metrics.route_violations({"detailedroute__route__drc_errors": 1.5})
    with pytest.raises(MetricsError, match="no detailedroute__route__drc_errors"):
        flow_metrics.route_violations({"detailedroute__route__drc_errors__iter:0": 0})


def test_flow_corners(tmp_path):
    assert flow_metrics.flow_corners() == ("slow", "fast")
    config = tmp_path / "config.mk"
    config.write_text("export PLATFORM = ihp-sg13g2\nexport CORNERS  = fast slow typ\n")
    assert flow_metrics.flow_corners(config) == ("fast", "slow", "typ")
    config.write_text("export PLATFORM = ihp-sg13g2\n")
    with pytest.raises(flow_metrics.MetricsError, match="no CORNERS"):
        flow_metrics.flow_corners(config)
