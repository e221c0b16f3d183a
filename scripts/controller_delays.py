#!/usr/bin/env python3
"""Controller clock-to-output delays"""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.controller_flow import (  # noqa: E402
    SDC,
    WORK,
    FlowError,
    find_tools,
    number,
    query_flow,
)
from hagstone.controller import GROUPS  # noqa: E402

SCRIPT = ROOT / "flow" / "controller" / "output_delays.tcl"
OUTPUT = ROOT / "benches" / "controller_delays.toml"
TIMING_SCRIPTS = ("output_delays.tcl", "time_corner.tcl")
SOURCES = [ROOT / "rtl" / "sar_controller.sv"] + [
    path for path in sorted((ROOT / "flow" / "controller").glob("*")) if path.name not in TIMING_SCRIPTS]
CORNERS = {"slow": "SLOW_LIB_FILES", "typical": "TYP_LIB_FILES", "fast": "FAST_LIB_FILES"}
THRESHOLDS = ("slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
              "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall")

# Output ports of each group, 89 in all
GROUP_PORTS = {
    "sample": ["SAMPLE"],
    "compare": ["COMPARE"],
    "drive": [f"DRVP[{i}]" for i in range(32)] + [f"DRVN[{i}]" for i in range(32)],
    "status": (["VALID", "SWAP", "CAL_DONE", "CAL_RANGE"] + [f"CODE[{i}]" for i in range(12)]
               + [f"TRIM[{i}]" for i in range(7)]),
}

OUTPUT_LINE = re.compile(r"output (\S+) (rise|fall) (\S+) (\S+)")
CLOCK_PORT_LINE = re.compile(r"^\s*(?:\S+\s+)*?(\S+) \^ CLK \(in\)\s*$", re.MULTILINE)
ANNOTATION_LINE = re.compile(r"^Found (\d+) unannotated drivers\.$", re.MULTILINE)


def say(message):
    print(f"controller_delays: {message}", flush=True)


def slew_fraction(liberty):
    """Share of the full swing between the Liberty's slew thresholds, the same for both edges."""
    text = Path(liberty).read_text(errors="replace")[:20000]
    values = {}
    for name in THRESHOLDS:
        found = re.findall(rf"^\s*{name}\s*:\s*(\S+?)\s*;", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"{liberty} gives {name} {len(found)} times")
        values[name] = number(found[0], name)
    rise = values[THRESHOLDS[1]] - values[THRESHOLDS[0]]
    fall = values[THRESHOLDS[3]] - values[THRESHOLDS[2]]
    if rise != fall or not 0.0 < rise <= 100.0:
        raise FlowError(f"{liberty} has slew thresholds of {rise}% and {fall}% of the swing")
    return rise / 100.0


def parse_delays(text):
    """Clock port arrival and each output's arrival and slew by edge, from one corner's log."""
    unannotated = ANNOTATION_LINE.findall(text)
    if len(unannotated) != 1 or int(unannotated[0]) != 0:
        raise FlowError(f"the parasitics do not cover every driver: {unannotated or 'no annotation report'}")
    clock = CLOCK_PORT_LINE.findall(text)
    if len(clock) != 1:
        raise FlowError(f"expected the clock port's arrival once, found it {len(clock)} times")
    clock_ns = number(clock[0], "clock port arrival")

    outputs = {}
    for line in text.splitlines():
        if not line.startswith("output "):
            continue
        match = OUTPUT_LINE.fullmatch(line.strip())
        if not match:
            raise FlowError(f"unreadable output line: {line.strip()!r}")
        port, edge = match.group(1), match.group(2)
        if (port, edge) in outputs:
            raise FlowError(f"{port} {edge} is reported twice")
        outputs[(port, edge)] = (number(match.group(3), f"{port} {edge} arrival") - clock_ns,
                                 number(match.group(4), f"{port} {edge} slew"))

    # Require every port of every group, and no other
    expected = {(port, edge) for ports in GROUP_PORTS.values() for port in ports for edge in ("rise", "fall")}
    if set(outputs) != expected:
        missing = sorted(expected - set(outputs))
        extra = sorted(set(outputs) - expected)
        raise FlowError(f"output ports differ from the groups: missing {missing[:4]}, unknown {extra[:4]}")
    return clock_ns, outputs


def group_delays(outputs):
    """Latest arrival and largest slew of each group and edge, with the earliest arrival beside."""
    groups = {}
    for group, ports in GROUP_PORTS.items():
        values = {}
        for edge in ("rise", "fall"):
            values[f"{edge}_ns"] = max(outputs[(port, edge)][0] for port in ports)
        for edge in ("rise", "fall"):
            values[f"{edge}_slew_ns"] = max(outputs[(port, edge)][1] for port in ports)
        for edge in ("rise", "fall"):
            values[f"earliest_{edge}_ns"] = min(outputs[(port, edge)][0] for port in ports)
        if min(values.values()) <= 0.0:
            raise FlowError(f"group {group} has a delay or slew that is not positive: {values}")
        groups[group] = values
    return groups


def time_corner(corner, liberty, results, log_path):
    environment = dict(os.environ, TIMING_LIBERTY=liberty, TIMING_RESULTS=str(results), CONTROLLER_SDC=str(SDC))
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(SCRIPT)]
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=WORK, env=environment, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    text = Path(log_path).read_text()
    if result.returncode != 0 or "[ERROR" in text or "[WARNING STA" in text or "Error:" in text:
        raise FlowError(f"the delay report at the {corner} corner failed; see {log_path}")
    return text


def write_record(path, fraction, corners):
    lines = [
        "# Controller clock-to-output delays, generated by scripts/controller_delays.py; do not edit",
        "# OpenSTA read them from the routed controller of the stock flow, one Liberty corner at a time,",
        "# with the project's SDC and the routed parasitics and without the 5% derate. Each group gives",
        "# the latest arrival of each edge after the clock's rising edge at CLK, its largest 20% to 80%",
        "# slew, and its earliest arrival for reference, in ns.",
        "",
        f"slew_fraction = {fraction:.4f}",
    ]
    for corner, (liberty, groups) in corners.items():
        lines += ["", f"[{corner}]", f'liberty = "{Path(liberty).name}"']
        for group in GROUPS:
            values = ", ".join(f"{key} = {value:.4f}" for key, value in groups[group].items())
            lines.append(f"{group} = {{{values}}}")
    path.write_text("\n".join(lines) + "\n")


def main():
    start = time.monotonic()
    try:
        flow_home = find_tools()
        if not WORK.is_dir():
            raise FlowError(f"{WORK} is missing; run the controller_flow bench first")

        # Ask the flow where its results and Liberty files are
        names = ["RESULTS_DIR", *CORNERS.values()]
        variables = query_flow(flow_home, names)
        results = Path(variables["RESULTS_DIR"])
        for name in ("6_final.odb", "6_final.spef"):
            if not (results / name).is_file():
                raise FlowError(f"the flow left no {name} in {results}; run the controller_flow bench first")

        # Refuse results older than the RTL or the flow's files
        routed = (results / "6_final.odb").stat().st_mtime
        newer = [path.relative_to(ROOT) for path in SOURCES if path.stat().st_mtime > routed]
        if newer:
            raise FlowError(f"{', '.join(map(str, newer))} changed after the flow ran; run the controller_flow "
                            "bench again")
        say(f"reading the routed controller in {results}")

        # Time each corner on its own
        corners = {}
        fraction = None
        for corner, variable in CORNERS.items():
            liberty = variables[variable]
            if len(liberty.split()) != 1:
                raise FlowError(f"{variable} names more than one file: {liberty}")
            corner_fraction = slew_fraction(liberty)
            if fraction is not None and corner_fraction != fraction:
                raise FlowError("the corners' Liberty files differ in their slew thresholds")
            fraction = corner_fraction
            log_path = WORK / f"output_delays_{corner}.log"
            clock_ns, outputs = parse_delays(time_corner(corner, liberty, results, log_path))
            groups = group_delays(outputs)
            corners[corner] = (liberty, groups)
            say(f"{corner} corner, {Path(liberty).name}, clock port at {clock_ns:.4f} ns, log {log_path}")
            for group in GROUPS:
                values = groups[group]
                say(f"  {group}: rise {values['earliest_rise_ns']:.3f} to {values['rise_ns']:.3f} ns, "
                    f"fall {values['earliest_fall_ns']:.3f} to {values['fall_ns']:.3f} ns, slews "
                    f"{values['rise_slew_ns']:.3f} and {values['fall_slew_ns']:.3f} ns")
    except FlowError as error:
        say(f"FAILED: {error}")
        return 1

    write_record(OUTPUT, fraction, corners)
    say(f"wrote {OUTPUT.relative_to(ROOT)} in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
