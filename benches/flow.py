#!/usr/bin/env python3
# Kimro counter through the stock flow

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW_CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
STA_SCRIPT = ROOT / "benches" / "flow_sta.tcl"

DESIGN = "kimro_counter"
PLATFORM = "ihp-sg13g2"
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
CORNERS = ["slow", "fast"]
THREADS = 2

# Slack beyond this is OpenSTA's infinity, an unconstrained design
LARGEST_SLACK_NS = 1.0e6

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$")
VIOLATIONS_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
DRC_ENTRY = re.compile(r"^\s*violation type:", re.MULTILINE)


class FlowError(Exception):
    pass


def progress(message):
    print(f"flow: {message}", file=sys.stderr, flush=True)


# Setup and hold slack in ns from one corner's timing printout
def parse_sta(text, corner):
    values = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name in values:
            raise FlowError(f"{corner}: {name} printed twice")
        values[name] = value

    for name in ("corner", "unannotated", "setup_ns", "hold_ns"):
        if name not in values:
            raise FlowError(f"{corner}: no '{name} =' line in the timing printout")

    if values["corner"] != corner:
        raise FlowError(f"timing printout is for corner {values['corner']}, not {corner}")

    try:
        unannotated = int(values["unannotated"])
    except ValueError:
        raise FlowError(f"{corner}: unreadable unannotated count '{values['unannotated']}'")
    if unannotated != 0:
        raise FlowError(f"{corner}: {unannotated} driven nets have no extracted parasitics")

    slacks = []
    for name in ("setup_ns", "hold_ns"):
        try:
            slack = float(values[name])
        except ValueError:
            raise FlowError(f"{corner}: unreadable {name} '{values[name]}'")
        if not math.isfinite(slack) or abs(slack) >= LARGEST_SLACK_NS:
            raise FlowError(f"{corner}: {name} is {values[name]}, so no path was timed")
        slacks.append(slack)
    return tuple(slacks)


# Final violation count of the detailed router
def parse_route(log_text, drc_text):
    counts = VIOLATIONS_LINE.findall(log_text)
    if not counts:
        raise FlowError("no violation count in the detailed routing log")
    violations = int(counts[-1])

    # Cross-check the count against the router's own DRC report
    listed = len(DRC_ENTRY.findall(drc_text))
    if listed != violations:
        raise FlowError(
            f"routing log gives {violations} violations, its DRC report lists {listed}")
    return violations


# Figure lines, for the corners and the count that could be read
def figure_lines(slacks, violations):
    lines = []
    for index, kind in enumerate(("setup", "hold")):
        for corner in CORNERS:
            if corner in slacks:
                lines.append(f"{kind}_{corner}_ns = {slacks[corner][index]:.4f}")
    if violations is not None:
        lines.append(f"route_violations = {violations}")
    return lines


def read_report(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def run_folder():
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    elif len(sys.argv) == 2:
        folder = Path(sys.argv[1])
    else:
        raise FlowError("usage: flow.py RUN_FOLDER (or set SIGNOFF_DIR)")
    folder = folder.resolve()

    # Refuse to write into tracked parts of the project
    if folder.is_relative_to(ROOT) and not folder.is_relative_to(ROOT / "build"):
        raise FlowError(f"{folder} is inside the project but not under build/")
    return folder


def flow_environment():
    environment = dict(os.environ)
    environment["TMPDIR"] = "/tmp"

    # Keep an outer make's jobserver and flags away from the flow
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        environment.pop(name, None)
    return environment


def flow_command(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    tail = f"{PLATFORM}/{DESIGN}/base"
    folders = {
        "RESULTS_DIR": work / "results" / tail,
        "LOG_DIR": work / "logs" / tail,
        "OBJECTS_DIR": work / "objects" / tail,
        "REPORTS_DIR": work / "reports" / tail,
    }
    command = [
        "make", "-f", str(Path(flow_home) / "Makefile"),
        f"DESIGN_CONFIG={FLOW_CONFIG}",
        f"WORK_HOME={work}",
        f"NUM_CORES={THREADS}",
    ] + [f"{name}={path}" for name, path in folders.items()]
    return command, folders


# Liberty files of each corner, as the flow's configuration gives them
def parse_libraries(text):
    libraries = {}
    for corner in CORNERS:
        name = f"{corner.upper()}_LIB_FILES"
        lines = [line for line in text.splitlines() if line.startswith(f"{name}:")]
        if len(lines) != 1:
            raise FlowError(f"the flow printed no single {name} line")
        files = lines[0].split(":", 1)[1].split()
        if not files:
            raise FlowError(f"{name} is empty")
        libraries[corner] = files
    return libraries


def run_flow(work):
    command, folders = flow_command(work)

    # Start from an empty flow folder, so no stale result is reused
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # Run the stages one at a time to report progress
    log_path = work / "flow.log"
    environment = flow_environment()
    with open(log_path, "w") as log:
        for stage in STAGES:
            start = time.monotonic()
            progress(f"{stage} ...")
            log.write(f"==== {stage}\n")
            log.flush()
            result = subprocess.run(command + [stage], cwd=work, env=environment,
                                    stdout=log, stderr=subprocess.STDOUT)
            if result.returncode != 0:
                raise FlowError(f"stage {stage} failed (exit {result.returncode}), see {log_path}")
            progress(f"{stage} done in {time.monotonic() - start:.0f} s")
    return folders


def corner_libraries(work):
    command, _ = flow_command(work)
    names = [f"print-{corner.upper()}_LIB_FILES" for corner in CORNERS]
    result = subprocess.run(command + names, cwd=work, env=flow_environment(),
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"the flow could not print its Liberty files: {result.stderr.strip()}")
    libraries = parse_libraries(result.stdout)
    for files in libraries.values():
        for path in files:
            if not Path(path).is_file():
                raise FlowError(f"missing Liberty file {path}")
    return libraries


def time_corner(corner, libraries, folders, run):
    environment = dict(os.environ)
    environment.update({
        "KIMRO_CORNER": corner,
        "KIMRO_LIBERTY": " ".join(libraries[corner]),
        "KIMRO_NETLIST": str(folders["RESULTS_DIR"] / "6_final.v"),
        "KIMRO_SPEF": str(folders["RESULTS_DIR"] / "6_final.spef"),
        "KIMRO_SDC": str(SDC),
        "KIMRO_PATHS": str(run / f"paths_{corner}.txt"),
    })
    for name in ("KIMRO_NETLIST", "KIMRO_SPEF"):
        if not Path(environment[name]).is_file():
            raise FlowError(f"missing flow result {environment[name]}")

    progress(f"timing at the {corner} corner ...")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)],
                            cwd=run, env=environment, capture_output=True, text=True)
    log_path = run / f"sta_{corner}.log"
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"OpenSTA failed at the {corner} corner (exit {result.returncode}), see {log_path}")
    return parse_sta(result.stdout, corner)


def main():
    start = time.monotonic()
    try:
        run = run_folder()
        run.mkdir(parents=True, exist_ok=True)
        progress(f"running in {run}")
        folders = run_flow(run / "orfs")
        libraries = corner_libraries(run / "orfs")
    except FlowError as error:
        progress(f"error: {error}")
        return 1

    # Read every figure, and print those that could be read
    failed = False
    slacks = {}
    for corner in CORNERS:
        try:
            slacks[corner] = time_corner(corner, libraries, folders, run)
        except FlowError as error:
            progress(f"error: {error}")
            failed = True
    try:
        violations = parse_route(
            read_report(folders["LOG_DIR"] / "5_2_route.log"),
            read_report(folders["REPORTS_DIR"] / "5_route_drc.rpt"))
    except FlowError as error:
        progress(f"error: {error}")
        violations = None
        failed = True

    for line in figure_lines(slacks, violations):
        print(line)

    progress(f"finished in {time.monotonic() - start:.0f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
