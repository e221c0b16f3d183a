"""Controller reset test in Icarus"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.controller_bench import BenchError, classify_lines, run_icarus  # noqa: E402

NAME = "controller_reset"
SOURCES = [ROOT / "benches" / "controller_reset.sv", ROOT / "rtl" / "sar_controller.sv"]
OUTPUT_BITS = 77

LINE_PATTERNS = {
    "unknown": re.compile(r"controller_reset: unknown (\w+(\[\d+\])?) at [\d.]+ ns, .+"),
    "checked": re.compile(r"controller_reset: checked (\d+) output bits at (\d+) points in reset "
                          r"and (\d+) after release"),
    "counted": re.compile(r"controller_reset: counted (\d+) unknown output bits"),
    "end": re.compile(r"controller_reset: end of test"),
}


def say(message):
    print(f"{NAME}: {message}", flush=True)


def parse(output):
    """Unknown output bits from the test's output; any line not understood fails."""
    found = classify_lines(output, LINE_PATTERNS)

    # Require the summary once, at the end
    if len(found["end"]) != 1 or not output.strip().endswith("end of test"):
        raise BenchError("the simulation did not reach the end of the test")
    for key in ("checked", "counted"):
        if len(found[key]) != 1:
            raise BenchError(f"the summary has {len(found[key])} '{key}' lines, not one")

    # Hold the tallies to what was printed
    bits, in_reset, after_release = (int(value) for value in found["checked"][0].groups())
    if bits != OUTPUT_BITS or in_reset == 0 or after_release == 0:
        raise BenchError(f"the test checked {bits} bits at {in_reset} points in reset and "
                         f"{after_release} after release")
    names = [match.group(1) for match in found["unknown"]]
    if len(set(names)) != len(names):
        raise BenchError("the test named an unknown bit twice")
    counted = int(found["counted"][0].group(1))
    if counted != len(names):
        raise BenchError(f"the test counted {counted} unknown bits but named {len(names)}")
    return {"unknown": names, "in_reset": in_reset, "after_release": after_release}


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise SystemExit(f"{NAME}: SIGNOFF_DIR is not set; run this test through signoff")
    folder = Path(directory).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        output = run_icarus(NAME, SOURCES, folder, [])
        result = parse(output)
    except BenchError as error:
        raise SystemExit(f"{NAME}: {error}") from None

    # Report
    for name in result["unknown"]:
        say(f"{name} was seen unknown")
    say(f"checked {OUTPUT_BITS} output bits at {result['in_reset']} points in reset and "
        f"{result['after_release']} after release")
    print(f"unknown_outputs = {len(result['unknown'])}")


if __name__ == "__main__":
    main()
