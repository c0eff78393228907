#!/usr/bin/env python3
"""The sequencer's OpenROAD flow, and the route and timing figures of its final design."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "sequencer.sdc"
TIMING = ROOT / "flow" / "timing.tcl"
THREADS = 2
MAKE_VARIABLES = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")

# the extraction rules are nominal, and sign-off's slow and fast parasitics lie about 11%
# above and below them, so each corner's extraction is scaled alike
RC_SCALE = {"slow": 1.11, "fast": 0.89}

ROUTE_DONE = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.", re.MULTILINE)
ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (.*)$", re.MULTILINE)
DRC_ENTRY = re.compile(r"^violation type:", re.MULTILINE)
WORST_SLACK = re.compile(r"^worst slack (max|min)\b(.*)$", re.MULTILINE)
STA_PROBLEM = re.compile(r"^(Warning|Error)\b.*$|^\[ERROR .*$", re.MULTILINE)
NUMBER = re.compile(r"-?\d+(\.\d+)?([eE][-+]?\d+)?")

# a slack this large means that no path was timed
NO_PATH = 1e6


class FlowError(Exception):
    pass


# reports

def read_report(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def route_violations(log, drc):
    """Violations after the last pass of the detailed router, which its DRC report must list too."""
    done = list(ROUTE_DONE.finditer(log))
    if not done:
        raise FlowError("the route log has no completed detailed route")
    counts = ROUTE_COUNT.findall(log, 0, done[-1].start())
    if not counts:
        raise FlowError("the route log gives no violation count before the route completed")
    text = counts[-1].strip().rstrip(".")
    if not text.isdigit():
        raise FlowError(f"unreadable violation count: {counts[-1].strip()}")
    count = int(text)
    listed = len(DRC_ENTRY.findall(drc))
    if listed != count:
        raise FlowError(f"the route log gives {count} violations and the DRC report lists {listed}")
    return count


def corner_slacks(log):
    """Worst setup and hold slack (ns) from one corner's timing log."""
    problem = STA_PROBLEM.search(log)
    if problem:
        raise FlowError(f"the timer reported: {problem.group(0)}")
    slacks = {}
    for kind, value in WORST_SLACK.findall(log):
        value = value.strip()
        if kind in slacks:
            raise FlowError(f"the worst {kind} slack is reported twice")
        if not NUMBER.fullmatch(value):
            raise FlowError(f"unreadable worst {kind} slack: {value!r}")
        slack = float(value)
        if not math.isfinite(slack) or abs(slack) >= NO_PATH:
            raise FlowError(f"the worst {kind} slack is {value}, so no path was timed")
        slacks[kind] = slack
    for kind in ("max", "min"):
        if kind not in slacks:
            raise FlowError(f"the timing log has no worst {kind} slack")
    return slacks["max"], slacks["min"]


def worst_slacks(corners):
    """Worst setup and hold slack over the corners, given as {corner: (setup, hold)}."""
    if not corners:
        raise FlowError("no corner was timed")
    setup = min(slacks[0] for slacks in corners.values())
    hold = min(slacks[1] for slacks in corners.values())
    return setup, hold


# runs

def run(command, log, cwd, env=None):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "".join(read_report(log).splitlines(keepends=True)[-20:])
        raise FlowError(f"{command[0]} failed with exit code {result.returncode} (see {log}):\n{tail}")


def flow_settings(make, out, env, names):
    """Values of the flow's own variables, so the timing reads the files that the flow used."""
    command = make + ["-s"] + [f"print-{name}" for name in names]
    result = subprocess.run(command, cwd=out, env=env, capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"the flow's settings cannot be read:\n{result.stderr}")
    settings = {}
    for line in result.stdout.splitlines():
        name, colon, value = line.partition(":")
        if colon and name in names:
            settings[name] = value.split()
    missing = [name for name in names if not settings.get(name)]
    if missing:
        raise FlowError(f"the flow leaves {', '.join(missing)} empty")
    return settings


def main(argv):
    target = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    if not target:
        raise FlowError("give the run folder as the argument or in SIGNOFF_DIR")
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    out = Path(target).resolve()
    out.mkdir(parents=True, exist_ok=True)

    # the GUI library of openroad wants a private runtime folder, and the flow's make must
    # not take the variables of a make that started this script
    runtime = out / "runtime"
    runtime.mkdir(mode=0o700, exist_ok=True)
    env = {name: value for name, value in os.environ.items() if name not in MAKE_VARIABLES}
    env["XDG_RUNTIME_DIR"] = str(runtime)

    make = ["make", "-f", str(Path(flow_home, "Makefile")), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={out}"]
    corners = ["slow", "fast"]
    names = ["CORNERS", "RESULTS_DIR", "LOG_DIR", "REPORTS_DIR", "RCX_RULES"]
    names += [f"{corner.upper()}_LIB_FILES" for corner in corners]
    settings = flow_settings(make, out, env, names)
    if settings["CORNERS"] != corners:
        raise FlowError(f"the flow repairs the corners {settings['CORNERS']}, not {corners}")

    # flow
    run(make + ["finish"], out / "flow.log", out, env)

    # route
    log = read_report(Path(settings["LOG_DIR"][0], "5_2_route.log"))
    drc = read_report(Path(settings["REPORTS_DIR"][0], "5_route_drc.rpt"))
    violations = route_violations(log, drc)

    # timing, one corner a session
    odb = Path(settings["RESULTS_DIR"][0], "6_final.odb")
    slacks = {}
    for corner in corners:
        libraries = settings[f"{corner.upper()}_LIB_FILES"]
        if len(libraries) != 1:
            raise FlowError(f"the {corner} corner has {len(libraries)} Liberty files, and the timing reads one")
        timing_log = out / f"timing_{corner}.log"
        corner_env = dict(
            env,
            FLOW_ODB=str(odb),
            FLOW_LIB=libraries[0],
            FLOW_SDC=str(SDC),
            FLOW_RULES=settings["RCX_RULES"][0],
            FLOW_RC_SCALE=str(RC_SCALE[corner]),
            FLOW_SPEF=str(out / f"timing_{corner}.spef"),
        )
        run(["openroad", "-no_init", "-exit", "-threads", str(THREADS), str(TIMING)], timing_log, out, corner_env)
        slacks[corner] = corner_slacks(read_report(timing_log))
        print(f"{corner} corner: setup slack {slacks[corner][0]:.4f} ns, hold slack {slacks[corner][1]:.4f} ns")

    setup, hold = worst_slacks(slacks)
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
