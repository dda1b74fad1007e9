#!/usr/bin/env python3

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "tar" / "config.mk"
REPORT_TCL = ROOT / "flow" / "tar" / "report_slack.tcl"
FOLDER = Path("sky130hd") / "bgr_tar" / "base"
CORNERS = ("slow", "fast")
DERATES = {"early": 0.95, "late": 1.05}
THREADS = 2
TIMEOUT_S = 1800


class FlowError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}")


def sections(text):
    # report_slack.tcl heads each part with '== NAME' and closes with '== end'
    parts = {}
    name = None
    for line in text.splitlines():
        if line.startswith("== "):
            name = line[3:].strip()
            if name in parts:
                raise FlowError(f"slack report repeats '{name}'")
            parts[name] = []
        elif name is None:
            if line.strip():
                raise FlowError(f"slack report: text before the first section: {line.strip()}")
        else:
            parts[name].append(line)
    if name != "end":
        raise FlowError("slack report is incomplete")
    return parts


def parse_slack(text):
    parts = sections(text)
    slack = {}
    for corner in CORNERS:
        for delay in ("max", "min"):
            title = f"slack {corner} {delay}"
            if title not in parts:
                raise FlowError(f"slack report has no '{title}'")
            values = []
            for line in parts[title]:
                entry = line.strip()
                if not entry or entry.startswith("Group") or set(entry) == {"-"}:
                    continue
                match = re.fullmatch(r"\S+\s+(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)", entry)
                if not match:
                    raise FlowError(f"{title}: unparsed line: {entry}")
                values.append(float(match.group(1)))
            if not values:
                raise FlowError(f"{title}: no path")
            slack[(corner, delay)] = min(values)

    if "check_setup" not in parts:
        raise FlowError("slack report has no check_setup part")
    problems = [line.strip() for line in parts["check_setup"] if line.strip()]
    if problems:
        raise FlowError("check_setup: " + "; ".join(problems))
    return slack


def worst_slack(slack):
    setup = min(slack[(corner, "max")] for corner in CORNERS)
    hold = min(slack[(corner, "min")] for corner in CORNERS)
    return setup, hold


def route_violations(metrics_text, drc_text):
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics: {error}")
    counts = []
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"route metrics: no count under {key}")
        counts.append(value)

    # The DRC report is only read for consistency, because its format is not ours.
    if counts[0] == 0 and drc_text.strip():
        raise FlowError("the DRC report lists violations that the route metrics do not count")
    return sum(counts)


def check_derate(sdc_text):
    found = {}
    for line in sdc_text.splitlines():
        match = re.fullmatch(r"\s*set_timing_derate\s+-(early|late)\s+(\d+(?:\.\d*)?)\s*", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    for side, value in DERATES.items():
        if side not in found or abs(found[side] - value) > 1e-6:
            raise FlowError(f"the final SDC has no {side} derate of {value} on cells and nets")


def run(command, log, timeout):
    with open(log, "w") as handle:
        try:
            result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[-1]} timed out after {timeout} s, see {log}")
    if result.returncode != 0:
        raise FlowError(f"{command[-1]} failed with {result.returncode}, see {log}")


def run_flow(work):
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} not found")
    for variable in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(variable):
            raise FlowError(f"{variable} is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"{flow_home} holds no flow Makefile")

    # A stale result would let make skip a step.
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    make = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"NUM_CORES={THREADS}"]
    run(make + ["finish"], work / "flow.log", TIMEOUT_S)
    run(make + ["run", f"RUN_SCRIPT={REPORT_TCL}"], work / "report.log", 600)


def figures(work):
    results = work / "results" / FOLDER
    reports = work / "reports" / FOLDER
    logs = work / "logs" / FOLDER
    check_derate(read(results / "6_final.sdc"))
    setup, hold = worst_slack(parse_slack(read(reports / "tar_slack.rpt")))
    violations = route_violations(read(logs / "5_2_route.json"), read(reports / "5_route_drc.rpt"))
    return setup, hold, violations


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "tar_flow").resolve() / "orfs"
    start = time.monotonic()
    try:
        run_flow(work)
        setup, hold, violations = figures(work)
    except FlowError as error:
        print(f"tar_flow: {error}", file=sys.stderr)
        return 1
    print(f"tar_flow: {time.monotonic() - start:.0f} s in {work}", file=sys.stderr)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
