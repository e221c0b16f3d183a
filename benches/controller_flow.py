"""Controller flow bench"""

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW_FOLDER = ROOT / "flow" / "controller"
CONFIG = FLOW_FOLDER / "config.mk"
SDC = FLOW_FOLDER / "controller.sdc"
TIMING_SCRIPT = FLOW_FOLDER / "time_corner.tcl"
WORK = ROOT / "build" / "flow" / "controller"
TOOLS = ["make", "yosys", "openroad", "klayout"]
CORNERS = ["slow", "fast"]
FLOW_VARIABLES = ["RESULTS_DIR", "LOG_DIR", "REPORTS_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"]
ROUTE_METRIC = "detailedroute__route__drc_errors"
RULES = ("slew", "capacitance", "fanout")
CELL_METRIC = "finish__design__instance__count__stdcell"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def progress(text):
    print(f"controller_flow: {text}", flush=True)


def number(text, what):
    """A finite float, or FlowError naming what could not be read."""
    if not re.fullmatch(NUMBER, text.strip()):
        raise FlowError(f"{what} is not a number: {text.strip()!r}")
    value = float(text)
    if not math.isfinite(value):
        raise FlowError(f"{what} is not finite: {text.strip()!r}")
    return value


def flow_variables(text, names):
    """Values of the stock flow's print-NAME lines."""
    values = {}
    for line in text.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            values[name] = value.strip()
    for name in names:
        if not values.get(name):
            raise FlowError(f"the flow printed no value for {name}")
    return values


def route_violations(metrics_path, report_path):
    """Violations after detailed routing, from the metric and the DRC report, which must agree."""
    metrics_path, report_path = Path(metrics_path), Path(report_path)
    if not metrics_path.is_file():
        raise FlowError(f"no route metrics at {metrics_path}")
    if not report_path.is_file():
        raise FlowError(f"no DRC report at {report_path}")
    try:
        metrics = json.loads(metrics_path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics {metrics_path} cannot be read: {error}") from None
    if not isinstance(metrics, dict) or ROUTE_METRIC not in metrics:
        raise FlowError(f"route metrics {metrics_path} hold no {ROUTE_METRIC}")
    metric = metrics[ROUTE_METRIC]
    if isinstance(metric, bool) or not isinstance(metric, int) or metric < 0:
        raise FlowError(f"{ROUTE_METRIC} in {metrics_path} is not a count: {metric!r}")

    # Count the report's entries, each of which opens with its type
    lines = [line for line in report_path.read_text().splitlines() if line.strip()]
    entries = sum(1 for line in lines if line.startswith("violation type:"))
    if lines and not lines[0].startswith("violation type:"):
        raise FlowError(f"DRC report {report_path} does not start with a violation: {lines[0]!r}")
    if entries != metric:
        raise FlowError(f"DRC report {report_path} lists {entries} violations, the metric says {metric}")
    return metric


def count_line(text, pattern, what):
    """The count of a line that must appear exactly once."""
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"expected one {what} line, found {len(found)}")
    return int(found[0])


def check_setup(text):
    """Refuse a timing setup that leaves endpoints or drivers out; give the annotation counts."""
    unconstrained = re.findall(r"^Warning: There (?:is|are) (\d+) unconstrained endpoints?\.", text, re.MULTILINE)
    if unconstrained:
        raise FlowError(f"the timer found {unconstrained[0]} unconstrained endpoints")
    warnings = [line.strip() for line in text.splitlines() if line.startswith("Warning:") or "[WARNING STA" in line]
    if warnings:
        raise FlowError(f"the timer warned: {warnings[0]}")
    unannotated = count_line(text, r"^Found (\d+) unannotated drivers\.\s*$", "unannotated drivers")
    partial = count_line(text, r"^Found (\d+) partially unannotated drivers\.\s*$", "partially unannotated drivers")
    if unannotated or partial:
        raise FlowError(f"the parasitics leave {unannotated} drivers unannotated and {partial} partly")
    return unannotated, partial


def rule_violations(text):
    """Slew, capacitance and fanout violations of one corner."""
    return {rule: count_line(text, rf"^max {rule} violation count (\d+)\s*$", f"max {rule} violation count")
            for rule in RULES}


def antenna_violations(text):
    """Nets and pins that break the antenna rule on the routed block."""
    nets = count_line(text, r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", "antenna net violations")
    pins = count_line(text, r"^\[INFO ANT-0001\] Found (\d+) pin violations\.\s*$", "antenna pin violations")
    return nets, pins


def unregistered_outputs(text):
    """Output ports whose driver, through buffers only, is not a register."""
    ports = {}
    for line in text.splitlines():
        if not line.startswith("output "):
            continue
        match = re.fullmatch(r"output (\S+) (registered|unregistered|undriven)( .*)?", line.strip())
        if not match:
            raise FlowError(f"unreadable output driver line: {line.strip()!r}")
        if match.group(1) in ports:
            raise FlowError(f"output {match.group(1)} is checked twice")
        ports[match.group(1)] = match.group(2)
    checked = count_line(text, r"^checked the drivers of (\d+) output ports\s*$", "output driver summary")
    if checked == 0 or checked != len(ports):
        raise FlowError(f"the driver check names {len(ports)} outputs but counted {checked}")
    return sorted(port for port, verdict in ports.items() if verdict != "registered")


def worst_slacks(text):
    """Setup and hold slack in ns from report_worst_slack -max and -min."""
    slacks = {}
    for side in ("max", "min"):
        found = re.findall(rf"^worst slack {side} (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"expected one 'worst slack {side}' line, found {len(found)}")
        slacks[side] = number(found[0], f"worst slack {side}")
    return slacks["max"], slacks["min"]


def worst_slack(text):
    """The worse of setup and hold slack in ns."""
    return min(worst_slacks(text))


def cell_count(metrics_path):
    metrics_path = Path(metrics_path)
    try:
        count = json.loads(metrics_path.read_text())[CELL_METRIC]
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise FlowError(f"no {CELL_METRIC} in {metrics_path}: {error}") from None
    if isinstance(count, bool) or not isinstance(count, int):
        raise FlowError(f"{CELL_METRIC} in {metrics_path} is not a count: {count!r}")
    return count


def find_tools():
    for tool in TOOLS:
        path = shutil.which(tool)
        if not path:
            raise FlowError(f"{tool} is not on PATH")
        progress(f"found {tool} at {path}")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the stock OpenROAD flow")
    progress(f"found the stock flow at {flow_home}")
    return Path(flow_home)


def make_command(flow_home, *targets):
    return [
        "make", "--no-print-directory", f"--file={flow_home / 'Makefile'}",
        f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", "NUM_CORES=1",
        f"OPENROAD_EXE={shutil.which('openroad')}", f"YOSYS_EXE={shutil.which('yosys')}",
        *targets,
    ]


def query_flow(flow_home, names):
    """Values of the stock flow's variables for the controller's configuration."""
    query = subprocess.run(make_command(flow_home, *[f"print-{name}" for name in names]),
                           cwd=WORK, capture_output=True, text=True)
    if query.returncode != 0:
        raise FlowError(f"the flow's configuration cannot be read:\n{query.stdout}{query.stderr}")
    return flow_variables(query.stdout, names)


def run_flow(flow_home, log_path):
    """Run the flow to its end, echo each stage, and return its CPU time in s."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log_path, "w") as log:
        process = subprocess.Popen(make_command(flow_home), cwd=WORK, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            if line.startswith("Running "):
                progress(line.strip())
        returncode = process.wait()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if returncode != 0:
        tail = "".join(Path(log_path).read_text().splitlines(keepends=True)[-20:])
        raise FlowError(f"the flow stopped with exit code {returncode}; see {log_path}\n{tail}")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def time_corner(corner, liberty, results, log_path):
    """The timing log of one corner, with only its Liberty loaded."""
    environment = dict(os.environ, TIMING_LIBERTY=liberty, TIMING_RESULTS=str(results), CONTROLLER_SDC=str(SDC))
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(TIMING_SCRIPT)]
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=WORK, env=environment, stdout=log, stderr=subprocess.STDOUT)
    text = Path(log_path).read_text()
    if result.returncode != 0 or "[ERROR" in text:
        raise FlowError(f"timing at the {corner} corner failed; see {log_path}")

    # Refuse constraints that the timer could not apply, such as a port that matches nothing
    try:
        check_setup(text)
    except FlowError as error:
        raise FlowError(f"{error} at the {corner} corner; see {log_path}") from None
    return text


def main():
    start = time.monotonic()
    flow_home = find_tools()
    for path in (CONFIG, SDC, TIMING_SCRIPT, ROOT / "rtl" / "sar_controller.sv"):
        if not path.is_file():
            raise FlowError(f"{path} is missing")

    # Start from a clean folder
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)
    progress(f"working in {WORK}")

    # Ask the flow where it puts its results
    variables = query_flow(flow_home, FLOW_VARIABLES)
    results = Path(variables["RESULTS_DIR"])
    logs = Path(variables["LOG_DIR"])
    reports = Path(variables["REPORTS_DIR"])

    # Run the stock flow
    progress("running the stock flow, synthesis first")
    flow_start = time.monotonic()
    flow_cpu_s = run_flow(flow_home, WORK / "flow.log")
    flow_wall_s = time.monotonic() - flow_start
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {name} in {results}")
    cells = cell_count(logs / "6_report.json")
    progress(f"flow took {flow_wall_s:.0f} s wall and {flow_cpu_s:.0f} s CPU, {cells} standard cells without fill")

    # Count the violations after detailed routing
    violations = route_violations(logs / "5_2_route.json", reports / "5_route_drc.rpt")
    progress(f"{violations} violations after detailed routing")

    # Time each corner on its own
    timing_folder = Path(os.environ.get("SIGNOFF_DIR") or WORK)
    timing_folder.mkdir(parents=True, exist_ok=True)
    worst = {}
    rules = {rule: 0 for rule in RULES}
    antennas = []
    unregistered = []
    for corner in CORNERS:
        liberty = variables[f"{corner.upper()}_LIB_FILES"]
        if len(liberty.split()) != 1:
            raise FlowError(f"{corner.upper()}_LIB_FILES names more than one file: {liberty}")
        log_path = timing_folder / f"timing_{corner}.log"
        text = time_corner(corner, liberty, results, log_path)
        setup, hold = worst_slacks(text)
        progress(f"{corner} corner setup slack {setup:.4f} ns, hold slack {hold:.4f} ns, from {log_path}")
        worst[corner] = worst_slack(text)

        # Count the rule violations of this corner, and the antenna check, which is the same at both
        counts = rule_violations(text)
        nets, pins = antenna_violations(text)
        progress(f"{corner} corner {counts['slew']} slew, {counts['capacitance']} capacitance and "
                 f"{counts['fanout']} fanout violations, {nets} antenna nets and {pins} antenna pins")
        for rule in RULES:
            rules[rule] += counts[rule]
        antennas.append(nets)

        # Trace each output to its register, which is the same at both corners
        unregistered.append(unregistered_outputs(text))
    if len(set(antennas)) != 1:
        raise FlowError(f"the antenna check differs between the corners: {antennas}")
    if unregistered[0] != unregistered[1]:
        raise FlowError("the output driver check differs between the corners")
    progress(f"{len(unregistered[0])} outputs not driven by a register through buffers alone"
             + (f": {', '.join(unregistered[0][:8])}" if unregistered[0] else ""))

    print(f"route_violations = {violations}")
    print(f"antenna_violations = {antennas[0]}")
    print(f"unregistered_outputs = {len(unregistered[0])}")
    for rule in RULES:
        print(f"{rule}_violations = {rules[rule]}")
    print(f"slack_slow_ns = {worst['slow']:.4f}")
    print(f"slack_fast_ns = {worst['fast']:.4f}")
    progress(f"done in {time.monotonic() - start:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"controller_flow: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
