#!/usr/bin/env python3
"""cbsc_ctrl through the stock OpenROAD flow on sky130hd, with its routing violations and slack."""

import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"

# Same libraries as SLOW_LIB_FILES and FAST_LIB_FILES in config.mk
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_100C_1v95.lib",
}
DRC_METRIC = "detailedroute__route__drc_errors"
NUMBER = r"([-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class FlowError(Exception):
    pass


def read_drc(metrics_text):
    """Violations left by the detailed router, from its metrics file."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from None
    value = metrics.get(DRC_METRIC) if isinstance(metrics, dict) else None
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"route metrics give no count for {DRC_METRIC}")
    return value


def read_slack(log):
    """Setup and hold slack in ns printed by slack.tcl."""
    slack = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        found = re.findall(rf"^{name} {NUMBER}\s*$", log, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"the timing log holds {len(found)} values of {name}")
        slack[name] = float(found[0])
    return slack


def worst(per_corner):
    """Least setup and hold slack over the corners."""
    if not per_corner:
        raise FlowError("no corner was timed")
    return {name: min(slack[name] for slack in per_corner.values())
            for name in ("setup_slack_ns", "hold_slack_ns")}


def run_flow(work, cores):
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    command = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={HERE / 'config.mk'}", f"NUM_CORES={cores}", "WORK_HOME=."]
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"the flow exited with {result.returncode}, see {work / 'flow.log'}")


def time_corner(work, results, corner, library):
    environment = dict(os.environ,
                       CONTROLLER_ODB=str(results / "6_final.odb"),
                       CONTROLLER_SPEF=str(results / "6_final.spef"),
                       CONTROLLER_SDC=str(HERE / "cbsc_ctrl.sdc"),
                       CONTROLLER_LIB=str(LIBRARY / library))
    result = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(HERE / "slack.tcl")],
                            cwd=work, env=environment, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (work / f"slack_{corner}.log").write_text(log)
    if result.returncode != 0:
        raise FlowError(f"timing at the {corner} corner exited with {result.returncode}")
    return read_slack(log)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path)
    args = parser.parse_args(argv)

    work = args.work or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "controller_flow"
    work = work.resolve()
    if ROOT in work.parents and (ROOT / "build") not in work.parents:
        print(f"error: flow folder {work} must be under build/", file=sys.stderr)
        return 1
    if work.exists() and any(work.iterdir()) and not (work / "flow.log").exists():
        print(f"error: {work} holds files of something other than a flow run", file=sys.stderr)
        return 1
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    cores = min(2, len(os.sched_getaffinity(0)))

    wall_start = time.monotonic()
    usage_start = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        run_flow(work, cores)
        results = work / "results/sky130hd/cbsc_ctrl/base"
        metrics = work / "logs/sky130hd/cbsc_ctrl/base/5_2_route.json"
        if not metrics.is_file():
            raise FlowError(f"no route metrics in {metrics}")
        drc = read_drc(metrics.read_text())
        per_corner = {corner: time_corner(work, results, corner, library)
                      for corner, library in CORNERS.items()}
        slack = worst(per_corner)
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    usage_end = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (usage_end.ru_utime - usage_start.ru_utime) + (usage_end.ru_stime - usage_start.ru_stime)
    wall = time.monotonic() - wall_start

    for corner, values in per_corner.items():
        print(f"{corner} corner: setup slack {values['setup_slack_ns']:.3f} ns, "
              f"hold slack {values['hold_slack_ns']:.3f} ns")
    print(f"flow on {cores} cores: {cpu:.0f} s of CPU, {wall:.0f} s of wall time")
    print(f"drc_violations = {drc}")
    print(f"setup_slack_ns = {slack['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {slack['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
