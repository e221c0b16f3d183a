#!/usr/bin/env python3
"""Controller cosim build"""

import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hagstone.ngspice import write_spiceinit  # noqa: E402

SOURCES = [ROOT / "rtl" / "sar_cosim.sv", ROOT / "rtl" / "sar_controller.sv"]
INCLUDE = ROOT / "benches" / "controller.inc"
BUILD = ROOT / "build" / "cosim"
WORK = BUILD / "vlnggen"
LIBRARY = BUILD / "sar_cosim.so"

# Name the deck node of each wrapper bit, top bit first
NODE_PREFIX = "digital_"
PORT_BITS = {
    "inputs": ["clk", "rst_n", "comp", "cal"],
    "status": ["sample", "compare", "valid", "swap"] + [f"code{i}" for i in range(11, -1, -1)],
    "calibration": ["cal_done", "cal_range"] + [f"trim{i}" for i in range(6, -1, -1)],
    "drvp": [f"drvp{i}" for i in range(31, -1, -1)],
    "drvn": [f"drvn{i}" for i in range(31, -1, -1)],
}

# Verilator's size tag for each port width
SIZE_TAGS = {8: "8", 16: "16", 32: ""}


class BuildError(Exception):
    pass


def say(message):
    print(f"build_cosim: {message}", flush=True)


def run_vlnggen():
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)
    log_path = BUILD / "vlnggen.log"

    # Start ngspice from the build folder with its own start-up file, not the caller's
    write_spiceinit(WORK)
    command = ["ngspice", "--", "vlnggen", "-Wall", "--top-module", "sar_cosim"]
    command += [str(path) for path in SOURCES]
    say("running " + " ".join(command[:-len(SOURCES)] + [str(p.relative_to(ROOT)) for p in SOURCES]))
    start = time.monotonic()
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=WORK, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    say(f"vlnggen finished in {time.monotonic() - start:.1f} s, log in {log_path.relative_to(ROOT)}")

    # Accept any library name, since vlnggen names its output after a .v source only
    # With .sv sources alone it writes ".so" and "_obj_dir".
    libraries = sorted(path for path in WORK.iterdir() if path.name.endswith(".so"))
    objdirs = sorted(path for path in WORK.iterdir() if path.name.endswith("_obj_dir"))
    if result.returncode != 0 or len(libraries) != 1 or len(objdirs) != 1:
        tail = log_path.read_text(errors="replace").splitlines()[-20:]
        raise BuildError("vlnggen did not build one library (exit code "
                         f"{result.returncode}, libraries {[p.name for p in libraries]}); "
                         "end of its log:\n    " + "\n    ".join(tail))
    shutil.copy2(libraries[0], LIBRARY)
    say(f"library {LIBRARY.relative_to(ROOT)}")
    return objdirs[0]


def read_header(path):
    ports = []
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*VL_DATA\((\d*),(\w+),(\d+),(\d+)\)\s*", line)
        if match:
            tag, name, msb, lsb = match.group(1), match.group(2), int(match.group(3)), int(match.group(4))
            ports.append((tag, name, msb, lsb))
        elif "VL_DATA" in line:
            raise BuildError(f"{path.name} has a port line that this script can't read: {line.strip()}")
    return ports


def expected_nodes(ports, header):
    nodes = []
    for tag, name, msb, lsb in ports:
        width = msb - lsb + 1
        if width > 32:
            raise BuildError(f"{header} port {name} is {width} bits wide; the shim handles 32 at most")
        if lsb != 0:
            raise BuildError(f"{header} port {name} is [{msb}:{lsb}]; the shim needs bit 0 as its lowest bit")
        natural = 8 if width <= 8 else 16 if width <= 16 else 32
        if SIZE_TAGS[natural] != tag:
            raise BuildError(f"{header} port {name} is {width} bits with size tag '{tag}'")
        if name not in PORT_BITS:
            raise BuildError(f"{header} port {name} has no entry in this script's port table")
        if len(PORT_BITS[name]) != width:
            raise BuildError(f"{header} port {name} is {width} bits wide but this script's "
                             f"port table lists {len(PORT_BITS[name])} bits")
        nodes += [(NODE_PREFIX + bit, f"{name}[{msb - i}]") for i, bit in enumerate(PORT_BITS[name])]
    return nodes


def deck_lines(path):
    lines = []
    for raw in path.read_text().splitlines():
        text = re.split(r"\s\$\s|;", raw, maxsplit=1)[0].rstrip()
        stripped = text.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def read_instance(path):
    lines = deck_lines(path)
    models = [line.split()[1].lower() for line in lines
              if line.lower().startswith(".model") and len(line.split()) > 2
              and line.split()[2].lower().startswith("d_cosim")]
    if len(models) != 1:
        raise BuildError(f"{path.name} must hold one d_cosim model, found {len(models)}")
    instances = [line for line in lines
                 if line.lower().startswith("a") and line.split()[-1].lower() == models[0]]
    if len(instances) != 1:
        raise BuildError(f"{path.name} must hold one instance of {models[0]}, found {len(instances)}")
    groups = re.findall(r"\[([^\]]*)\]", instances[0])
    if len(groups) != 2:
        raise BuildError(f"{path.name}: the d_cosim instance needs an input and an output list "
                         f"and no inout list, found {len(groups)} lists")
    return [group.lower().split() for group in groups]


def compare(kind, deck, expected, header):
    say(f"checking {len(deck)} {kind} nodes against {header}")
    for index, (node, (want, bit)) in enumerate(zip(deck, expected)):
        if node != want:
            raise BuildError(f"d_cosim {kind} {index} is {node} in {INCLUDE.name}, but {header} "
                             f"puts wrapper bit {bit} there, which must be node {want}")
    if len(deck) != len(expected):
        raise BuildError(f"{INCLUDE.name} lists {len(deck)} d_cosim {kind}s, but {header} "
                         f"has {len(expected)} bits")


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    try:
        objdir = run_vlnggen()

        # Check the port order against the deck
        inputs = read_header(objdir / "inputs.h")
        outputs = read_header(objdir / "outputs.h")
        inouts = read_header(objdir / "inouts.h")
        if inouts:
            raise BuildError("the wrapper must have no inout ports")
        say("inputs.h order: " + ", ".join(f"{name}[{msb}:{lsb}]" for _, name, msb, lsb in inputs))
        say("outputs.h order: " + ", ".join(f"{name}[{msb}:{lsb}]" for _, name, msb, lsb in outputs))
        deck_inputs, deck_outputs = read_instance(INCLUDE)
        compare("input", deck_inputs, expected_nodes(inputs, "inputs.h"), "inputs.h")
        compare("output", deck_outputs, expected_nodes(outputs, "outputs.h"), "outputs.h")
    except BuildError as error:
        LIBRARY.unlink(missing_ok=True)
        say(f"FAILED: {error}")
        return 1
    say(f"port order matches {INCLUDE.relative_to(ROOT)}, done in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
