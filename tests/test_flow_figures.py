# ============================================================================
# test_flow_figures.py   slack and violation figures of a flow run
# ============================================================================

import json
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
METRICS = "logs/sky130hd/yamrefpipe_ctrl/base"

ROUTE = {"detailedroute__route__drc_errors": 0,
         "detailedroute__route__drc_errors__iter:0": 572,
         "detailedroute__antenna__violating__nets": 0,
         "detailedroute__antenna_diodes_count": 3}
FINISH = {"finish__timing__setup__ws": 27.2,
          "finish__timing__drv__max_slew_limit": 0.35,
          "finish__timing__drv__max_slew": 0,
          "finish__timing__drv__max_cap": 0,
          "finish__timing__drv__max_fanout": 0,
          "finish__timing__drv__setup_violation_count": 0,
          "finish__timing__drv__hold_violation_count": 0}


def write_run(folder, slow=("27.2420", "0.8928"), fast=("9.4154", "0.2805"), route=None, finish=None):
    """A finished run: both corners' slack logs and the two metrics files."""
    for corner, (setup, hold) in (("slow", slow), ("fast", fast)):
        text = "Startpoint: cal_start\n            0.893   slack (MET)\n\n"
        text += f"setup_ns = {setup}\nhold_ns = {hold}\n"
        (folder / f"slack_{corner}.log").write_text(text)
    metrics = folder / METRICS
    metrics.mkdir(parents=True)
    (metrics / "5_2_route.json").write_text(json.dumps(ROUTE | (route or {})))
    (metrics / "6_report.json").write_text(json.dumps(FINISH | (finish or {})))
    return metrics


def run(folder):
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "figures.py"), str(folder)],
                            capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result.returncode, figures


# Known answers

def test_clean_run(tmp_path):
    write_run(tmp_path)
    status, figures = run(tmp_path)
    assert status == 0
    assert figures == {"slack_slow_ns": "0.8928", "slack_fast_ns": "0.2805", "violations": "0"}


def test_worst_of_setup_and_hold_in_both_orders(tmp_path):
    write_run(tmp_path, slow=("0.4000", "3.1000"), fast=("5.0000", "-0.1200"))
    status, figures = run(tmp_path)
    assert status == 0
    assert figures["slack_slow_ns"] == "0.4000"
    assert figures["slack_fast_ns"] == "-0.1200"


def test_violations_add_up(tmp_path):
    write_run(tmp_path,
              route={"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 2},
              finish={"finish__timing__drv__max_slew": 1, "finish__timing__drv__hold_violation_count": 4,
                      "finish__design__violations": 7})
    status, figures = run(tmp_path)
    assert status == 0
    assert figures["violations"] == "17"


# Missing or garbled input

def test_missing_corner_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "slack_fast.log").unlink()
    status, figures = run(tmp_path)
    assert status != 0 and not figures


def test_garbled_slack_fails(tmp_path):
    write_run(tmp_path, slow=("27.2420", "0.89.28"))
    assert run(tmp_path)[0] != 0


def test_missing_hold_slack_fails(tmp_path):
    write_run(tmp_path)
    log = tmp_path / "slack_slow.log"
    log.write_text(log.read_text().replace("hold_ns", "hold"))
    assert run(tmp_path)[0] != 0


def test_unconstrained_slack_fails(tmp_path):
    write_run(tmp_path, fast=("100000000000000000000.0000", "0.2805"))
    assert run(tmp_path)[0] != 0


def test_missing_count_fails(tmp_path):
    metrics = write_run(tmp_path)
    route = json.loads((metrics / "5_2_route.json").read_text())
    del route["detailedroute__antenna__violating__nets"]
    (metrics / "5_2_route.json").write_text(json.dumps(route))
    assert run(tmp_path)[0] != 0


def test_count_that_is_not_a_count_fails(tmp_path):
    write_run(tmp_path, finish={"finish__timing__drv__max_cap": "N/A"})
    assert run(tmp_path)[0] != 0


def test_garbled_report_fails(tmp_path):
    metrics = write_run(tmp_path)
    shutil.copy(CASES / "flow_garbled_report.json", metrics / "6_report.json")
    assert run(tmp_path)[0] != 0
