"""Held plates' loss through one conversion"""

import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hagstone import hold  # noqa: E402


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"hold_droop: {name} is not set; run this bench through signoff")
    return value


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    vref = float(environment("SIGNOFF_VREF"))
    vcm = float(environment("SIGNOFF_VCM"))
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    print(f"hold_droop: corner {corner}, P plate sampled at {hold.PLATE_V} V and N at {2 * vcm - hold.PLATE_V:g} V,"
          f" ten decisions of the ideal code, swap state 0", flush=True)

    # Run the conversion and read both plates
    wall = time.monotonic()
    try:
        result = hold.run_hold(folder, header, netlist, vdd, vref, vcm)
    except hold.HoldRunError as error:
        raise SystemExit(f"hold_droop: {error}") from None
    print(f"hold_droop: {time.monotonic() - wall:.0f} s of wall time", flush=True)
    for line in hold.report(result, "hold_droop"):
        print(line, flush=True)
    print("hold_droop: each loss runs from the lift instant, with the off current before the first read"
          " taken at the rate between the two reads before it", flush=True)
    for side in result.plates:
        print(side.line(), flush=True)

    # Report the larger plate's loss and the differential one
    print(f"hold_droop: differential loss {result.differential_lsb:.4f} LSB", flush=True)
    print(f"drift_lsb = {result.drift_lsb:.4f}")


if __name__ == "__main__":
    main()
