#!/usr/bin/env python3
# ==============================================================================
# flow_metrics.py    slack and routing figures of the OpenROAD flow
# ==============================================================================

import argparse
import json
import math
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from alcap import measure  # noqa: E402

CONFIG  = ROOT / "flow/config.mk"
REPORT  = "6_report.json"
ROUTE   = "5_2_route.json"


class MetricsError(RuntimeError):
    pass


def flow_corners(config=CONFIG):
    """The corners that the flow's configuration gives in CORNERS."""
    try:
        lines = pathlib.Path(config).read_text().splitlines()
    except OSError as error:
        raise MetricsError(f"{config}: cannot read ({error})") from None
    for line in lines:
        name, equals, value = line.removeprefix("export").partition("=")
        if equals and name.strip() == "CORNERS" and value.split():
            return tuple(value.split())
    raise MetricsError(f"{config}: no CORNERS setting")


CORNERS = flow_corners()


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_metrics(path):
    """Return the metrics of one flow step as a dict."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MetricsError(f"{path} does not exist")
    try:
        metrics = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise MetricsError(f"{path} is not readable JSON ({error})") from error
    if not isinstance(metrics, dict):
        raise MetricsError(f"{path} holds no table of metrics")
    return metrics


def number(metrics, key, source):
    if key not in metrics:
        raise MetricsError(f"{source} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MetricsError(f"{key} in {source} is not a finite number ({value!r})")
    return float(value)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def corner_slacks(metrics, check, source=REPORT):
    """Return {corner: worst slack in ns} for check 'setup' or 'hold'."""
    return {corner: number(metrics, f"finish__timing__{check}__ws__corner:{corner}", source)
            for corner in CORNERS}


def worst_slack(metrics, check, source=REPORT):
    """Return the worst slack over the corners, checked against the flow's own worst."""
    slacks = corner_slacks(metrics, check, source)
    worst = min(slacks.values())
    overall = number(metrics, f"finish__timing__{check}__ws", source)
    if abs(overall - worst) > max(1e-3, 1e-4 * abs(worst)):
        raise MetricsError(f"the flow's worst {check} slack {overall} ns is not the worst of its "
                           f"corners {slacks} in {source}")
    return worst


def route_violations(metrics, source=ROUTE):
    value = number(metrics, "detailedroute__route__drc_errors", source)
    if value < 0 or value != int(value):
        raise MetricsError(f"detailedroute__route__drc_errors in {source} is not a count ({value})")
    return int(value)


def main():
    parser = argparse.ArgumentParser(
        description="print the worst setup and hold slack over the flow's corners and the "
                    "violations left after detailed routing")
    parser.add_argument("logs", help="the flow's log folder, holding 6_report.json and 5_2_route.json")
    args = parser.parse_args()

    try:
        logs = pathlib.Path(args.logs)
        report = read_metrics(logs / REPORT)
        route = read_metrics(logs / ROUTE)
        setup = worst_slack(report, "setup")
        hold = worst_slack(report, "hold")
        violations = route_violations(route)
        setup_slacks = corner_slacks(report, "setup")
        hold_slacks = corner_slacks(report, "hold")
        for corner in CORNERS:
            print(f"corner {corner}: setup {setup_slacks[corner]:.4f} ns, "
                  f"hold {hold_slacks[corner]:.4f} ns")
        measure.print_figure("setup_slack_ns", setup)
        measure.print_figure("hold_slack_ns", hold)
        measure.print_figure("route_violations", violations)
    except (MetricsError, measure.MeasureError) as error:
        sys.exit(f"flow_metrics: {error}")


if __name__ == "__main__":
    main()
