import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow", ROOT / "flow" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

ROUTE_LOG = (CASES / "flow_route.log").read_text()
ROUTE_DRC = (CASES / "flow_route_drc.rpt").read_text()
SLOW = (CASES / "flow_timing_slow.log").read_text()
FAST = (CASES / "flow_timing_fast.log").read_text()


def replace(text, old, new):
    changed = text.replace(old, new)
    assert changed != text
    return changed


# route

def test_route_takes_the_last_pass():
    assert flow.route_violations(ROUTE_LOG, ROUTE_DRC) == 3


def test_route_clean():
    log = replace(ROUTE_LOG, "Number of violations = 3.", "Number of violations = 0.")
    assert flow.route_violations(log, "") == 0


def test_route_ignores_counts_after_completion():
    log = ROUTE_LOG + "[INFO DRT-0199]   Number of violations = 12.\n"
    assert flow.route_violations(log, ROUTE_DRC) == 3


def test_route_report_must_agree():
    drc = ROUTE_DRC.split("violation type: Metal Spacing")[0]
    with pytest.raises(flow.FlowError, match="lists 2"):
        flow.route_violations(ROUTE_LOG, drc)


def test_route_unfinished_fails():
    log = replace(ROUTE_LOG, "[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(flow.FlowError, match="no completed"):
        flow.route_violations(log, ROUTE_DRC)


def test_route_garbled_count_fails():
    log = replace(ROUTE_LOG, "Number of violations = 3.", "Number of violations = three.")
    with pytest.raises(flow.FlowError, match="unreadable"):
        flow.route_violations(log, ROUTE_DRC)


def test_route_without_count_fails():
    log = "\n".join(line for line in ROUTE_LOG.splitlines() if "DRT-0199" not in line)
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.route_violations(log, ROUTE_DRC)


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.read_report(tmp_path / "5_route_drc.rpt")


# timing

def test_corner_known():
    assert flow.corner_slacks(SLOW) == (4.1019, 0.3874)
    assert flow.corner_slacks(FAST) == (4.6397, 0.1338)


def test_corner_negative_slack():
    log = replace(FAST, "worst slack min 0.1338", "worst slack min -0.0250")
    assert flow.corner_slacks(log) == (4.6397, -0.025)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_over_corners(order):
    slacks = {"slow": flow.corner_slacks(SLOW), "fast": flow.corner_slacks(FAST)}
    assert flow.worst_slacks({corner: slacks[corner] for corner in order}) == (4.1019, 0.1338)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_setup_and_hold_from_either_corner(order):
    slacks = {"slow": (2.5, -0.1), "fast": (-1.5, 0.2)}
    assert flow.worst_slacks({corner: slacks[corner] for corner in order}) == (-1.5, -0.1)


def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slacks({})


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("worst slack min 0.1338\n", "", "no worst min slack"),
        ("worst slack max 4.6397\n", "", "no worst max slack"),
        ("worst slack max 4.6397", "worst slack max INF", "unreadable"),
        ("worst slack min 0.1338", "worst slack min 0.13.38", "unreadable"),
        ("worst slack min 0.1338", "worst slack min", "unreadable"),
        ("worst slack max 4.6397", "worst slack max 1.0000e+30", "no path"),
        ("worst slack min 0.1338", "worst slack min 0.1338\nworst slack min 0.5000", "twice"),
        ("66 nets finished", "66 nets finished\nWarning: flow/sequencer.sdc line 4, port 'clock' not found.", "reported"),
        ("66 nets finished", "66 nets finished\n[ERROR STA-0001] read failed", "reported"),
    ],
)
def test_corner_garbled_fails(old, new, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.corner_slacks(replace(FAST, old, new))


def test_empty_timing_log_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_slacks("")


# command

def test_command_without_flow_fails(tmp_path):
    env = {name: value for name, value in os.environ.items() if name != "FLOW_HOME"}
    result = subprocess.run(
        [sys.executable, str(ROOT / "flow" / "flow.py"), str(tmp_path / "run")],
        env=env, capture_output=True, text=True,
    )
    assert result.returncode != 0
    assert "FLOW_HOME" in result.stderr
    assert "= " not in result.stdout
