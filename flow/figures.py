# ============================================================================
# figures.py   slack and violation figures of a finished flow run
# ============================================================================
"""Usage: python3 flow/figures.py RUN

Reads slack_slow.log and slack_fast.log (written by flow/slack.tcl) and the
flow's metrics in RUN/logs, and prints slack_slow_ns, slack_fast_ns and
violations. Exits non-zero when a figure cannot be read.
"""

import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
METRICS = "logs/sky130hd/yamrefpipe_ctrl/base"

# Counts that must be present, by metrics file
ROUTE_COUNTS = ["detailedroute__route__drc_errors",
                "detailedroute__antenna__violating__nets"]
FINISH_COUNTS = ["finish__timing__drv__max_slew",
                 "finish__timing__drv__max_cap",
                 "finish__timing__drv__max_fanout",
                 "finish__timing__drv__setup_violation_count",
                 "finish__timing__drv__hold_violation_count"]


class FigureError(ValueError):
    """A figure could not be read from the run."""


def read_slack(path):
    """Worst of the setup and hold slack printed in one corner's log, in ns."""
    path = Path(path)
    if not path.exists():
        raise FigureError(f"{path}: no such file")
    found = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"(setup|hold)_ns = (\S+)", line.strip())
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise FigureError(f"{path}: unreadable {match[1]} slack '{match[2]}'") from None
    for check in ("setup", "hold"):
        if check not in found:
            raise FigureError(f"{path}: no {check} slack")
        # OpenSTA reports a huge slack where no path is constrained
        if not math.isfinite(found[check]) or abs(found[check]) > 1e6:
            raise FigureError(f"{path}: {check} slack {found[check]} has no constrained path")
    return min(found["setup"], found["hold"])


def read_counts(path, required):
    """Sum of the required counts and every other violation count in a metrics file."""
    path = Path(path)
    if not path.exists():
        raise FigureError(f"{path}: no such file")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FigureError(f"{path}: unreadable ({error})") from None
    missing = [key for key in required if key not in metrics]
    if missing:
        raise FigureError(f"{path}: no {', '.join(missing)}")
    keys = set(required) | {key for key in metrics if "violation" in key}
    total = 0
    for key in sorted(keys):
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FigureError(f"{path}: {key} is not a count ({value!r})")
        total += value
    return total


def figures(run):
    run = Path(run)
    slack = {corner: read_slack(run / f"slack_{corner}.log") for corner in CORNERS}
    violations = (read_counts(run / METRICS / "5_2_route.json", ROUTE_COUNTS)
                  + read_counts(run / METRICS / "6_report.json", FINISH_COUNTS))
    return slack, violations


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        slack, violations = figures(argv[1])
    except FigureError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {slack[corner]:.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
