"""Controller reset test in Icarus"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.controller_bench import BenchError, classify_lines, run_icarus, word  # noqa: E402
from hagstone.model import start_levels  # noqa: E402

NAME = "controller_reset"
SOURCES = [ROOT / "benches" / "controller_reset.sv", ROOT / "rtl" / "sar_controller.sv"]
OUTPUT_BITS = 93

LINE_PATTERNS = {
    "unknown": re.compile(r"controller_reset: unknown (\w+(\[\d+\])?) at [\d.]+ ns, .+"),
    "wrong": re.compile(r"controller_reset: wrong (\w+(\[\d+\])?) at [\d.]+ ns, reset held, .+"),
    "checked": re.compile(r"controller_reset: checked (\d+) output bits at (\d+) points in reset "
                          r"and (\d+) after release"),
    "counted": re.compile(r"controller_reset: counted (\d+) unknown output bits"),
    "counted_wrong": re.compile(r"controller_reset: counted (\d+) output bits off the hold state in reset"),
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
    for key in ("checked", "counted", "counted_wrong"):
        if len(found[key]) != 1:
            raise BenchError(f"the summary has {len(found[key])} '{key}' lines, not one")

    # Hold the tallies to what was printed
    bits, in_reset, after_release = (int(value) for value in found["checked"][0].groups())
    if bits != OUTPUT_BITS or in_reset == 0 or after_release == 0:
        raise BenchError(f"the test checked {bits} bits at {in_reset} points in reset and "
                         f"{after_release} after release")
    names = {}
    for key, what in (("unknown", "counted"), ("wrong", "counted_wrong")):
        names[key] = [match.group(1) for match in found[key]]
        if len(set(names[key])) != len(names[key]):
            raise BenchError(f"the test named a {key} bit twice")
        counted = int(found[what][0].group(1))
        if counted != len(names[key]):
            raise BenchError(f"the test counted {counted} {key} bits but named {len(names[key])}")
    return {"unknown": names["unknown"], "wrong": names["wrong"], "in_reset": in_reset,
            "after_release": after_release}


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise SystemExit(f"{NAME}: SIGNOFF_DIR is not set; run this test through signoff")
    folder = Path(directory).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        # Hold the reset state to swap state 0's start pattern
        hold_word = word(start_levels(0))
        say(f"hold state in reset: SAMPLE, COMPARE, VALID, SWAP, CODE, TRIM, CAL_DONE, CAL_RANGE and the "
            f"correction low, DRVP and DRVN {hold_word:08x}")
        output = run_icarus(NAME, SOURCES, folder, [f"+hold_word={hold_word:08x}"])
        result = parse(output)
    except BenchError as error:
        raise SystemExit(f"{NAME}: {error}") from None

    # Report
    for name in result["unknown"]:
        say(f"{name} was seen unknown")
    for name in result["wrong"]:
        say(f"{name} left the hold state in reset")
    say(f"checked {OUTPUT_BITS} output bits at {result['in_reset']} points in reset and "
        f"{result['after_release']} after release")
    print(f"unknown_outputs = {len(result['unknown'])}")
    print(f"hold_state_misses = {len(result['wrong'])}")


if __name__ == "__main__":
    main()
