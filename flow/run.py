#!/usr/bin/env python3
"""Runs the stock flow on the controller and prints its route and slack figures."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNER_LIBS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
THREADS = 2
FLOW_TIMEOUT = 1800
STA_TIMEOUT = 300


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def environment(key):
    value = os.environ.get(key)
    if not value or not Path(value).is_dir():
        fail(f"{key} is not set to a folder")
    return Path(value)


def run(command, log, timeout, env):
    with open(log, "w") as stream:
        try:
            result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                                    env=env, timeout=timeout)
        except subprocess.TimeoutExpired:
            fail(f"timed out after {timeout} s, see {log}")
        except OSError as error:
            fail(f"can't start {command[0]}: {error}")
    if result.returncode != 0:
        fail(f"{command[0]} exited with {result.returncode}, see {log}")


def build(work):
    flow_home = environment("FLOW_HOME")
    environment("PDK_ROOT")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            fail(f"{tool} is missing")

    # A fresh work folder, so that make never reuses an older result.
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    env = dict(os.environ, CONTROLLER_HOME=str(ROOT), NUM_CORES=str(THREADS),
               OPENROAD_THREADS=str(THREADS))
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={work}", "FLOW_HOME=" + str(flow_home), "finish"]
    started = time.monotonic()
    run(command, work / "flow.log", FLOW_TIMEOUT, env)
    return time.monotonic() - started


def results(work):
    return work / "results/sky130hd/controller/base"


def route_violations(work):
    metrics = work / "logs/sky130hd/controller/base/5_2_route.json"
    try:
        data = json.loads(metrics.read_text())
        return int(data["detailedroute__route__drc_errors"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        fail(f"no router violation count in {metrics}: {error}")


def corner_slacks(work, corner):
    final = results(work)
    env = dict(os.environ, CONTROLLER_SDC=str(FLOW / "controller.sdc"),
               FINAL_ODB=str(final / "6_final.odb"), FINAL_SPEF=str(final / "6_final.spef"),
               CORNER_LIB=str(environment("PDK_ROOT") / LIBRARY / CORNER_LIBS[corner]))
    for key in ("FINAL_ODB", "FINAL_SPEF", "CORNER_LIB"):
        if not Path(env[key]).is_file():
            fail(f"{env[key]} is missing")
    log = work / f"sta_{corner}.log"
    run(["openroad", "-exit", "-no_init", "-threads", str(THREADS), str(FLOW / "corner.tcl")],
        log, STA_TIMEOUT, env)

    text = log.read_text()
    if re.search(r"^\[?(ERROR|Error)", text, re.MULTILINE):
        fail(f"errors in {log}")
    slacks = {}
    for kind in ("setup", "hold"):
        found = re.findall(rf"^corner_{kind}_slack_ns = (-?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            fail(f"no single {kind} slack in {log}")
        slacks[kind] = float(found[0])
    return slacks


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, help="work folder (default: $SIGNOFF_DIR/flow or build/flow)")
    arguments = parser.parse_args()

    if arguments.work:
        work = arguments.work.resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    else:
        work = ROOT / "build/flow"

    wall = build(work)
    netlist = results(work) / "6_final.v"
    if not netlist.is_file():
        fail(f"{netlist} is missing")
    shutil.copy(netlist, work / "controller.v")

    violations = route_violations(work)
    slacks = {corner: corner_slacks(work, corner) for corner in CORNER_LIBS}
    print(f"flow: {wall:.0f} s in the stock flow, netlist in {work / 'controller.v'}", file=sys.stderr)

    print(f"route_violations = {violations}")
    for corner in CORNER_LIBS:
        print(f"setup_slack_{corner}_ns = {slacks[corner]['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks[corner]['hold']:.4f}")


if __name__ == "__main__":
    main()
