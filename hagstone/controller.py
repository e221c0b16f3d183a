"""Controller include with the flow's delays"""

import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
INCLUDE = ROOT / "benches" / "controller.inc"
DELAYS = ROOT / "benches" / "controller_delays.toml"
COSIM_LIBRARY = ROOT / "build" / "cosim" / "sar_cosim.so"

# Timing corner of each simulation corner
# The stock platform's slow Liberty is characterised at 125 C and its fast one at -40 C, the
# opposite temperatures of ss_cold and ff_hot, but each is the nearest in process and supply.
TIMING_CORNERS = {"tt": "typical", "ss_cold": "slow", "ff_hot": "fast"}
GROUPS = ("sample", "compare", "drive", "status")
GROUP_KEYS = ("rise_ns", "fall_ns", "rise_slew_ns", "fall_slew_ns")

# The input bridge and d_cosim take 1 ps each, as controller.inc sets them
BRIDGE_NS = 0.002
LEAST_BUFFER_NS = 0.001
PLACEHOLDER = re.compile(r"\b(?:SAMPLE|COMPARE|DRIVE|STATUS)_(?:RISE|FALL)_(?:DELAY|TIME)\b")


class ControllerError(Exception):
    pass


def read_delays(path=DELAYS):
    """The generated delays by timing corner, each group with its arrivals and slews in ns."""
    path = Path(path)
    if not path.is_file():
        raise ControllerError(f"{path} is missing; run scripts/controller_delays.py after the flow")
    try:
        record = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ControllerError(f"{path} cannot be read: {error}") from None

    # Check every number that the include needs
    fraction = record.get("slew_fraction")
    if not isinstance(fraction, float) or not 0.0 < fraction <= 1.0:
        raise ControllerError(f"{path} gives no slew_fraction between 0 and 1: {fraction!r}")
    for corner in TIMING_CORNERS.values():
        if corner not in record:
            raise ControllerError(f"{path} has no [{corner}] corner")
        for group in GROUPS:
            values = record[corner].get(group)
            if not isinstance(values, dict):
                raise ControllerError(f"{path} has no {group} group at the {corner} corner")
            for key in GROUP_KEYS:
                value = values.get(key)
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0.0 < value < 20.0:
                    raise ControllerError(f"{path}: {corner} {group} {key} is not a delay in ns: {value!r}")
    return record


def bridge_values(group, fraction):
    """Buffer delays and bridge ramps of one group, in ns, that put each edge's middle at its arrival."""
    values = {}
    for edge in ("rise", "fall"):
        ramp = group[f"{edge}_slew_ns"] / fraction
        delay = group[f"{edge}_ns"] - BRIDGE_NS - ramp / 2.0
        if delay < LEAST_BUFFER_NS:
            raise ControllerError(f"a {edge} arrival of {group[f'{edge}_ns']} ns is too short for its "
                                  f"{ramp:.3f} ns ramp")
        values[f"{edge.upper()}_DELAY"] = delay
        values[f"{edge.upper()}_TIME"] = ramp
    return values


def include_text(corner, library=COSIM_LIBRARY, delays=DELAYS, include=INCLUDE, calibrate="0"):
    """benches/controller.inc for one simulation corner, with the library and the flow's delays.

    calibrate is the value of the source on CAL in the deck's own syntax, such as a PWL that
    raises it; the default holds CAL low.
    """
    if not isinstance(calibrate, str) or not calibrate.strip() or "\n" in calibrate:
        raise ControllerError(f"CAL needs a source value on one line, not {calibrate!r}")
    if corner not in TIMING_CORNERS:
        raise ControllerError(f"no controller timing for corner {corner!r}; the known corners are "
                              f"{', '.join(TIMING_CORNERS)}")
    record = read_delays(delays)
    timing = record[TIMING_CORNERS[corner]]
    text = Path(include).read_text()
    if "COSIM_LIBRARY" not in text:
        raise ControllerError(f"{include} has no COSIM_LIBRARY to fill in")
    text = text.replace("COSIM_LIBRARY", str(library))
    if not re.search(r"\bCAL_LEVEL\b", text):
        raise ControllerError(f"{include} has no CAL_LEVEL to fill in")
    text = re.sub(r"\bCAL_LEVEL\b", lambda match: calibrate.strip(), text)

    # Fill in each group's delays
    for group in GROUPS:
        for name, value in bridge_values(timing[group], record["slew_fraction"]).items():
            placeholder = f"{group.upper()}_{name}"
            if not re.search(rf"\b{placeholder}\b", text):
                raise ControllerError(f"{include} has no {placeholder}")
            text = re.sub(rf"\b{placeholder}\b", f"{value:.4f}n", text)
    leftover = PLACEHOLDER.findall(text)
    if leftover:
        raise ControllerError(f"{include} keeps {', '.join(sorted(set(leftover)))} unfilled")
    return text
