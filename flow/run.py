#!/usr/bin/env python3
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
THREADS = 2
CORNERS = ("slow", "fast")

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def fail(message, log=None):
    if log is not None and log.exists():
        sys.stderr.writelines(log.read_text(errors="replace").splitlines(True)[-40:])
    sys.exit(f"flow: {message}")


def orfs(*arguments, log):
    # Variables of an outer make would leak into the flow's own make.
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEFILES")}
    command = ["make", "--no-print-directory", "-f", f"{os.environ['FLOW_HOME']}/Makefile",
               f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={WORK}",
               f"NUM_CORES={THREADS}", *arguments]
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=WORK, env=environment, stdout=output,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        fail(f"make {' '.join(arguments)} failed, see {log}", log)


def number(text, name, source):
    try:
        value = float(text)
    except ValueError:
        fail(f"{name} in {source} is not a number: {text!r}")
    if not math.isfinite(value):
        fail(f"{name} in {source} is {text}")
    return value


def figures(log, names):
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                fail(f"{match.group(1)} is printed twice in {log}")
            found[match.group(1)] = number(match.group(2), match.group(1), log)
    missing = [name for name in names if name not in found]
    if missing:
        fail(f"{log} has no {', '.join(missing)}", log)
    return found


def metric(path, key):
    if not path.exists():
        fail(f"{path} is missing")
    data = json.loads(path.read_text())
    if key not in data:
        fail(f"{path} has no {key}")
    return number(str(data[key]), key, path)


def main():
    if "FLOW_HOME" not in os.environ:
        fail("FLOW_HOME is not set")
    start = time.monotonic()

    # FRESH RUN
    WORK.mkdir(parents=True, exist_ok=True)
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(WORK / folder, ignore_errors=True)

    # SETTINGS
    orfs("print-RESULTS_DIR", "print-REPORTS_DIR", "print-LOG_DIR",
         "print-SLOW_LIB_FILES", "print-FAST_LIB_FILES", log=WORK / "settings.log")
    settings = {}
    for line in (WORK / "settings.log").read_text().splitlines():
        key, _, value = line.partition(": ")
        settings[key] = value.strip()
    for key in ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"):
        if not settings.get(key):
            fail(f"the flow did not give its {key}", WORK / "settings.log")
    results, reports, logs = (Path(settings[key]) for key in ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"))

    # SYNTHESIS TO FINISHED LAYOUT
    orfs("finish", log=WORK / "flow.log")
    for product in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / product).is_file():
            fail(f"the flow wrote no {product}")

    # TIMING, ONE CORNER AT A TIME
    timing = {}
    for corner in CORNERS:
        libraries = settings.get(f"{corner.upper()}_LIB_FILES", "").split()
        if len(libraries) != 1:
            fail(f"expected one {corner} Liberty file, got {libraries}")
        log = WORK / f"timing_{corner}.log"
        environment = dict(os.environ, TIMING_LIB=libraries[0], TIMING_ODB=str(results / "6_final.odb"),
                           TIMING_SPEF=str(results / "6_final.spef"), TIMING_SDC=str(FLOW / "counter.sdc"))
        with open(log, "w") as output:
            result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", str(THREADS),
                                     str(FLOW / "timing.tcl")], cwd=WORK, env=environment,
                                    stdout=output, stderr=subprocess.STDOUT)
        if result.returncode != 0:
            fail(f"timing at the {corner} corner failed, see {log}", log)
        timing[corner] = figures(log, ("setup_slack_ns", "hold_slack_ns", "cells", "cell_area_um2",
                                       "die_width_um", "die_height_um"))
        for name in ("setup_slack_ns", "hold_slack_ns"):
            if abs(timing[corner][name]) > 1e6:
                fail(f"no path was timed for {name} at the {corner} corner")

    # VIOLATIONS
    # The sum holds the detailed router's DRC count (its report and its metric must agree), the
    # antenna nets left after the router's repair, and the max slew, capacitance and fanout
    # violations of the final report over both corners.
    drc_report = reports / "5_route_drc.rpt"
    if not drc_report.is_file():
        fail(f"{drc_report} is missing")
    drc = sum(1 for line in drc_report.read_text().splitlines() if line.startswith("violation type"))
    route = logs / "5_2_route.json"
    final = logs / "6_report.json"
    if drc != metric(route, "detailedroute__route__drc_errors"):
        fail(f"{drc_report} and {route} disagree on the DRC count")
    antenna = metric(route, "detailedroute__antenna__violating__nets")
    electrical = sum(metric(final, f"finish__timing__drv__{check}")
                     for check in ("max_slew", "max_cap", "max_fanout"))
    violations = drc + antenna + electrical

    slow, fast = timing["slow"], timing["fast"]
    print(f"violations = {violations:.0f}")
    for corner in CORNERS:
        print(f"setup_{corner}_ns = {timing[corner]['setup_slack_ns']:.4f}")
        print(f"hold_{corner}_ns = {timing[corner]['hold_slack_ns']:.4f}")
    print(f"slack_slow_ns = {min(slow['setup_slack_ns'], slow['hold_slack_ns']):.4f}")
    print(f"slack_fast_ns = {min(fast['setup_slack_ns'], fast['hold_slack_ns']):.4f}")
    print(f"cells = {slow['cells']:.0f}")
    print(f"cell_area_um2 = {slow['cell_area_um2']:.1f}")
    print(f"die_width_um = {slow['die_width_um']:.2f}")
    print(f"die_height_um = {slow['die_height_um']:.2f}")
    print(f"flow and timing took {(time.monotonic() - start) / 60:.1f} min", file=sys.stderr)


if __name__ == "__main__":
    main()
