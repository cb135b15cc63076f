import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "figures.py"
CASES = ROOT / "tests" / "cases" / "flow"


def run(*timing, drc="route_drc_clean.rpt", metrics=None):
    command = [sys.executable, str(SCRIPT), "--drc", str(CASES / drc)]
    for name in timing:
        command += ["--timing", str(CASES / name)]
    if metrics:
        command += ["--route-metrics", str(CASES / metrics)]
    return subprocess.run(command, capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    pairs = (line.split(" = ") for line in result.stdout.splitlines())
    return {name: float(value) for name, value in pairs}


def test_known_answer():
    assert figures(run("slow.rpt", "fast.rpt", metrics="route_metrics_clean.json")) == {
        "setup_slack_ns": 0.198, "hold_slack_ns": 0.2101, "route_violations": 0, "derate_pct": 5.0}


def test_worst_corner_in_either_order():
    forward = figures(run("slow.rpt", "fast.rpt"))
    backward = figures(run("fast.rpt", "slow.rpt"))
    assert forward == backward
    assert forward["setup_slack_ns"] == 0.198 and forward["hold_slack_ns"] == 0.2101


def test_route_violations_counted():
    assert figures(run("slow.rpt", "fast.rpt", drc="route_drc_two.rpt"))["route_violations"] == 2


def test_router_count_disagrees():
    assert run("slow.rpt", "fast.rpt", drc="route_drc_two.rpt", metrics="route_metrics_clean.json").returncode != 0


def test_missing_report_fails():
    assert run("slow.rpt", "absent.rpt").returncode != 0
    assert run("slow.rpt", "fast.rpt", drc="absent_drc.rpt").returncode != 0


def test_garbled_report_fails():
    result = run("slow.rpt", "garbled.rpt")
    assert result.returncode != 0
    assert "garbled" in result.stderr


def test_one_corner_is_not_enough():
    assert run("slow.rpt").returncode != 0
