"""Newdip logic flow bench"""

import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ["FLOW_HOME"])
CORNERS = ("slow", "fast")
STEPS = ("synth", "floorplan", "place", "cts", "route")


def fail(message):
    print(f"flow: {message}")
    sys.exit(1)


def run(command, log, env=None):
    """Run a command into its log, stop the bench if it fails, and give the log's text."""
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        tail = Path(log).read_text().splitlines()[-15:]
        print("\n".join(tail))
        fail(f"{command[0]} stopped with exit {result.returncode}, see {log}")
    return Path(log).read_text()


def figure(text, name):
    values = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if not values:
        fail(f"the report printed no {name}")
    return float(values[-1])


def main():
    # Start from an empty run folder
    if len(sys.argv) > 1:
        work = Path(sys.argv[1]).resolve()
    elif "SIGNOFF_DIR" in os.environ:
        work = Path(os.environ["SIGNOFF_DIR"]) / "orfs"
    else:
        work = ROOT / "build" / "flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    results = work / "results" / "ihp-sg13g2" / "newdip_sar" / "base"
    logs = work / "logs" / "ihp-sg13g2" / "newdip_sar" / "base"
    start = time.monotonic()

    # Run the stock flow one stage at a time
    make = ["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={ROOT}/flow/config.mk", f"WORK_HOME={work}"]
    for step in STEPS:
        print(f"flow: {step}", flush=True)
        run(make + [step], work / f"make_{step}.log")

    # Count what detailed routing left
    route_log = (logs / "5_2_route.log").read_text()
    counts = re.findall(r"Number of violations = (\d+)", route_log)
    if "Complete detail routing" not in route_log or not counts:
        fail("detailed routing printed no violation count")
    route_violations = int(counts[-1])

    # Time the routed logic at each corner in a session of its own
    figures = {}
    for corner in CORNERS:
        print(f"flow: timing the routed logic at {corner}", flush=True)
        env = dict(os.environ, NEWDIP_CORNER=corner, NEWDIP_RESULTS=str(results),
                   NEWDIP_SDC=str(ROOT / "flow" / "newdip_sar.sdc"))
        log = work / f"timing_{corner}.log"
        run(["openroad", "-threads", "1", "-no_init", "-exit", str(ROOT / "flow" / "report.tcl")], log, env)
        text = log.read_text()

        # Refuse a slack that unconstrained paths could hide
        warnings = [line for line in text.splitlines() if "Warning" in line]
        if warnings:
            print("\n".join(warnings))
            fail(f"the timing session at {corner} warned, see {log}")
        figures[corner] = {name: figure(text, f"{name}_{corner}_ns")
                           for name in ("setup_slack", "hold_slack", "decision_to_dac")}

    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime

    # Print each corner, then the worst
    for corner in CORNERS:
        for name in ("setup_slack", "hold_slack"):
            print(f"{name}_{corner}_ns = {figures[corner][name]:.3f}")
    print(f"setup_slack_ns = {min(figures[c]['setup_slack'] for c in CORNERS):.3f}")
    print(f"hold_slack_ns = {min(figures[c]['hold_slack'] for c in CORNERS):.3f}")
    print(f"route_violations = {route_violations}")
    print(f"decision_to_dac_ns = {figures['slow']['decision_to_dac']:.3f}")
    print(f"flow: {cpu / 60:.1f} CPU-minutes, {wall / 60:.1f} minutes of wall time")


if __name__ == "__main__":
    main()
