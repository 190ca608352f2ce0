#!/usr/bin/env python3
"""Runs the controller testbench on the RTL and on the routed netlist, and prints the summed figures."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tb/controller_tb.sv"
RTL = ROOT / "rtl/controller.sv"
CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
FLOW_TIMEOUT = 2400
SIMULATION_TIMEOUT = 300
MINIMUM_CHECKS = 10000
SUMMARY = re.compile(r"^controller_tb: checks (\d+) failures (\d+) unknown_outputs (\d+) step_entries (\d+)$",
                     re.MULTILINE)


def fail(message):
    print(f"rtl: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log, timeout):
    with open(log, "w") as stream:
        try:
            result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired:
            fail(f"{command[0]} timed out after {timeout} s, see {log}")
        except OSError as error:
            fail(f"can't start {command[0]}: {error}")
    if result.returncode != 0:
        fail(f"{command[0]} exited with {result.returncode}, see {log}")
    return log.read_text()


def routed_netlist(work):
    flow_work = work / "flow"
    run([sys.executable, str(ROOT / "flow/run.py"), "--work", str(flow_work)], work / "flow_run.log", FLOW_TIMEOUT)
    return flow_work / "controller.v"


def simulate(work, name, sources, defines):
    image = work / f"{name}.vvp"
    run(["iverilog", "-g2012", *[f"-D{define}" for define in defines], "-o", str(image), str(BENCH),
         *[str(source) for source in sources]], work / f"{name}_compile.log", SIMULATION_TIMEOUT)
    text = run(["vvp", "-n", str(image)], work / f"{name}.log", SIMULATION_TIMEOUT)

    found = SUMMARY.findall(text)
    if len(found) != 1 or "$finish called" not in text:
        fail(f"no single summary from the {name} run, see {work / (name + '.log')}")
    checks, failures, unknown, entries = (int(value) for value in found[0])
    if checks < MINIMUM_CHECKS:
        fail(f"the {name} run made only {checks} checks")
    print(f"rtl: {name}: {checks} checks, {failures} failures, {unknown} unknown outputs, "
          f"{entries} step entries", file=sys.stderr)
    return failures, unknown


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, help="routed netlist to use instead of running the flow")
    parser.add_argument("--work", type=Path, help="work folder (default: $SIGNOFF_DIR or build/rtl)")
    arguments = parser.parse_args()

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is missing")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        fail("PDK_ROOT is not set")
    cells = Path(pdk) / CELLS
    models = [cells / "primitives.v", cells / "sky130_fd_sc_hd.v"]
    for model in models:
        if not model.is_file():
            fail(f"{model} is missing")

    if arguments.work:
        work = arguments.work.resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    else:
        work = ROOT / "build/rtl"
    work.mkdir(parents=True, exist_ok=True)

    # The netlist comes from a fresh flow run in this bench's own folder, unless one is named.
    netlist = arguments.netlist.resolve() if arguments.netlist else routed_netlist(work)
    if not netlist.is_file():
        fail(f"{netlist} is missing")

    # The cell models need FUNCTIONAL, without their timing checks, and a unit delay on every register.
    totals = [0, 0]
    for name, sources, defines in (("rtl", [RTL], []),
                                   ("netlist", [netlist, *models], ["FUNCTIONAL", "UNIT_DELAY=#1"])):
        failures, unknown = simulate(work, name, sources, defines)
        totals[0] += failures
        totals[1] += unknown

    print(f"failures = {totals[0]}")
    print(f"unknown_outputs = {totals[1]}")


if __name__ == "__main__":
    main()
