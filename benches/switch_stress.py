"""Terminal voltages of the sampling switches and the lift"""

import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hagstone import stress  # noqa: E402
from hagstone.model import BITS, PIECES, code_decisions, driver_words, start_levels  # noqa: E402
from hagstone.ngspice import NgspiceError, run_batch, write_spiceinit  # noqa: E402

CORE = ROOT / "design" / "sar_core.spice"
STRESSED = ("bootstrap_switch", "lift_delay", "lift_driver", "ref_driver", "strongarm", "sr_latch")

# Time the conversions as the converter does
PERIOD_NS = 62.5
CYCLES = 16
RAMP_NS = 10.0
FIRST_START_NS = 2 * PERIOD_NS
CONTROL_DELAY_NS = 0.6
CONTROL_EDGE_NS = 0.1
CONTROL_OHM = 500
CLOCK_OHM = 50
INPUT_OHM = 50

# Judge from shortly before the first track, once the supply ramp has settled
WINDOW_START_NS = FIRST_START_NS - 25.0

# Convert each case in turn, as (name, P pin, N pin, swap state, range) with the pins in volts
# The differential inputs of full scale about the common mode are held to the held and instant
# rows. Both pins at VSS leave the common-mode range and one pin at VDD leaves full scale, so an
# instant row of their own judges them. They run last so that their holds end the record.
IN_RANGE = "in range"
OVER_RANGE = "over range"


def cases(vdd, vcm):
    return [
        ("zero", vcm, vcm, 0, IN_RANGE),
        ("zero", vcm, vcm, 1, IN_RANGE),
        ("plus", vcm + 0.5, vcm - 0.5, 0, IN_RANGE),
        ("plus", vcm + 0.5, vcm - 0.5, 1, IN_RANGE),
        ("minus", vcm - 0.5, vcm + 0.5, 0, IN_RANGE),
        ("vss", 0.0, 0.0, 1, OVER_RANGE),
        ("vdd", vdd, 0.0, 0, OVER_RANGE),
    ]


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"switch_stress: {name} is not set; run this bench through signoff")
    return value


def ideal_code(difference, vref):
    """The code an ideal converter gives a differential input."""
    code = int(np.floor(difference / (2 * vref) * 2**BITS + 2**(BITS - 1)))
    return min(max(code, 0), 2**BITS - 1)


def conversion_start(index):
    return FIRST_START_NS + index * CYCLES * PERIOD_NS


def driver_timeline(conversions, vref):
    """Each piece's control on each side, as (time in ns, P words, N words) after each control edge.

    The controller holds the start pattern through track and reset. The lift drivers keep their
    pieces at VSS while SAMPLE is high, so the words carry no lift of their own.
    """
    events = [(0.0, start_levels(conversions[0][3]), start_levels(conversions[0][3]))]
    for index, (_, plus, minus, swap, _) in enumerate(conversions):
        start_ns = conversion_start(index)
        decisions = code_decisions(ideal_code(plus - minus, vref))

        # Move one capacitor a cycle from cycle 5
        for decision in range(1, BITS):
            drvp, drvn = driver_words(decisions[:decision], swap)
            events.append((start_ns + (4 + decision) * PERIOD_NS, drvp, drvn))

        # Rotate into the next state's start pattern
        following = 1 - swap if index + 1 == len(conversions) else conversions[index + 1][3]
        events.append((start_ns + 15 * PERIOD_NS, start_levels(following), start_levels(following)))
    return events


def step_pwl(edges, high_v, initial):
    """PWL text of a control that switches after each clock edge with short edges."""
    points = [(0.0, high_v if initial else 0.0)]
    level = initial
    for at_ns, high in edges:
        if high == level:
            continue
        start = at_ns + CONTROL_DELAY_NS
        points.append((start, high_v if level else 0.0))
        points.append((start + CONTROL_EDGE_NS, high_v if high else 0.0))
        level = high
    return " ".join(f"{at:.4f}n {value:.6g}" for at, value in points)


def level_pwl(levels):
    """PWL text of an input that steps to each conversion's level at the start of its track."""
    points = [(0.0, 0.0), (RAMP_NS, levels[0])]
    for index, level in enumerate(levels[1:], start=1):
        at = conversion_start(index)
        points += [(at, levels[index - 1]), (at + 1.0, level)]
    return " ".join(f"{at:.4f}n {value:.6g}" for at, value in points)


def write_deck(folder, header, netlist, vdd, vref, conversions, name, nodes):
    stop_ns = conversion_start(len(conversions))
    events = driver_timeline(conversions, vref)

    # Drive SAMPLE and COMPARE as the controller's flip-flops do
    sample_edges, compare_edges = [], []
    for index in range(len(conversions)):
        start_ns = conversion_start(index)
        sample_edges += [(start_ns, True), (start_ns + 4 * PERIOD_NS, False)]
        compare_edges += [(start_ns + 4 * PERIOD_NS, True), (start_ns + 14 * PERIOD_NS, False)]
    controls = [f"VSAMPLE sample_source 0 pwl({step_pwl(sample_edges, vdd, False)})",
                f"RSAMPLE sample_source sample {CONTROL_OHM}",
                f"VCOMPARE compare_source 0 pwl({step_pwl(compare_edges, vdd, False)})",
                f"RCOMPARE compare_source compare {CONTROL_OHM}"]
    for side, column in (("p", 1), ("n", 2)):
        for piece in range(PIECES):
            edges = [(event[0], bool(event[column][piece])) for event in events[1:]]
            initial = bool(events[0][column][piece])
            controls.append(f"VDRV{side.upper()}{piece} drv{side}{piece}_source 0 pwl({step_pwl(edges, vdd, initial)})")
            controls.append(f"RDRV{side.upper()}{piece} drv{side}{piece}_source drv{side}{piece} {CONTROL_OHM}")

    # Save the stressed nodes in lines of ten
    saves = [" ".join(nodes[i:i + 10]) for i in range(0, len(nodes), 10)]
    save_text = "\n".join([f".save {saves[0]}"] + [f"+ {line}" for line in saves[1:]])
    listing = "\n".join(f"* {index}: {case} at {plus:.3f} V and {minus:.3f} V, swap state {swap}, {judged}"
                         for index, (case, plus, minus, swap, judged) in enumerate(conversions))

    deck = f"""* hagstone-sar switch stress run
.include {Path(header).resolve()}
.include {Path(netlist).resolve()}
.include {CORE}

* Ramp the supply and reference from zero
VSUPPLY vdd 0 pwl(0 0 {RAMP_NS}n {vdd})
VREFERENCE vref_source 0 pwl(0 0 {RAMP_NS}n {vref})
RREFERENCE vref_source vref_package 1
LREFERENCE vref_package vref 1n

* Clock with 1 ns edges through {CLOCK_OHM} ohm
VCLOCK clock_source 0 pulse(0 {vdd} 0 1n 1n {PERIOD_NS / 2 - 1}n {PERIOD_NS}n)
RCLOCK clock_source clock {CLOCK_OHM}

* Drive the pins through {INPUT_OHM} ohm, one case a conversion
{listing}
VINPUT_P vip_source 0 pwl({level_pwl([case[1] for case in conversions])})
VINPUT_N vin_source 0 pwl({level_pwl([case[2] for case in conversions])})
RINPUT_P vip_source vip {INPUT_OHM}
RINPUT_N vin_source vin {INPUT_OHM}

* Stand in for the controller: reset for two periods, then one conversion a case
* Each control switches {CONTROL_DELAY_NS} ns after the clock edge with {CONTROL_EDGE_NS} ns edges, through {CONTROL_OHM} ohm.
{chr(10).join(controls)}

XCORE vdd 0 vref vip vin clock sample compare
+ {' '.join(f'drvp{i}' for i in range(PIECES))}
+ {' '.join(f'drvn{i}' for i in range(PIECES))}
+ comp compb 0 0 0 0 0 0 0 sar_core

.option method=gear reltol=1e-3
.tran 0.1n {stop_ns}n 0 2n
{save_text}
.control
run
set filetype=binary
write {name}.raw
.endc
.end
"""
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    return path, stop_ns


def window(time_s, vectors, start_ns, stop_ns):
    """The record between two times."""
    keep = (time_s >= start_ns * 1e-9) & (time_s <= stop_ns * 1e-9)
    return time_s[keep], {key: value[keep] for key, value in vectors.items()}


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    vref = float(environment("SIGNOFF_VREF"))
    vcm = float(environment("SIGNOFF_VCM"))
    corner = os.environ.get("SIGNOFF_CORNER", "?")

    # Read the devices of the stressed cells from the netlist that runs
    try:
        devices = stress.stressed_devices([Path(netlist).read_text(), CORE.read_text()], "sar_core", "xcore",
                                          core_ports(), STRESSED)
    except stress.StressError as error:
        raise SystemExit(f"switch_stress: {error}") from None
    cells = sorted({device.path.split(".")[1] for device in devices})
    print(f"switch_stress: corner {corner}, {len(devices)} devices in {len(cells)} instances", flush=True)
    nodes = stress.save_nodes(devices)

    # Simulate every case in one run
    conversions = cases(vdd, vcm)
    write_spiceinit(folder)
    deck, stop_ns = write_deck(folder, header, netlist, vdd, vref, conversions, "stress", nodes)
    wall = time.monotonic()
    try:
        _, cpu_s = run_batch(folder, deck.name, "stress.log")
    except NgspiceError as error:
        raise SystemExit(f"switch_stress: {error}") from None
    print(f"switch_stress: {len(conversions)} conversions took {cpu_s:.0f} s of CPU,"
          f" {time.monotonic() - wall:.0f} s of wall time", flush=True)
    try:
        time_s, vectors = stress.read_raw(folder / "stress.raw")
    except stress.StressError as error:
        raise SystemExit(f"switch_stress: {error}") from None
    if time_s[-1] < (stop_ns - 1) * 1e-9:
        raise SystemExit(f"switch_stress: the transient stopped early at {time_s[-1] * 1e9:.1f} ns")

    # Judge each conversion from the end of the last one
    worst_held, worst_peak, worst_over = None, None, None
    for index, (case, plus, minus, swap, judged) in enumerate(conversions):
        start_ns = WINDOW_START_NS if index == 0 else conversion_start(index)
        part_s, part = window(time_s, vectors, start_ns, conversion_start(index + 1))
        try:
            held, peak = stress.worst(part_s, part, devices)
        except stress.StressError as error:
            raise SystemExit(f"switch_stress: {case}: {error}") from None
        label = f"{case} ({plus:.2f} V and {minus:.2f} V, swap {swap}, {judged})"
        print(f"switch_stress: {label} held {held.describe()}", flush=True)
        print(f"switch_stress: {label} peak {peak.describe()}", flush=True)
        if judged == OVER_RANGE:
            if worst_over is None or peak.value > worst_over.value:
                worst_over = peak
            continue
        if worst_held is None or held.value > worst_held.value:
            worst_held = held
        if worst_peak is None or peak.value > worst_peak.value:
            worst_peak = peak
    lowest = min((float(np.min(vectors[node])), node) for node in nodes)
    print(f"switch_stress: lowest node {lowest[1]} at {lowest[0]:.4f} V", flush=True)
    print(f"switch_stress: worst held within full scale {worst_held.describe()}", flush=True)
    print(f"switch_stress: worst peak within full scale {worst_peak.describe()}", flush=True)
    print(f"switch_stress: worst peak over range {worst_over.describe()}", flush=True)

    # Print to the millivolt, the solver's resolution here
    print(f"held_v = {worst_held.value:.3f}")
    print(f"peak_v = {worst_peak.value:.3f}")
    print(f"overrange_peak_v = {worst_over.value:.3f}")


def core_ports():
    """The nodes of the bench's core instance, in port order."""
    return (["vdd", "0", "vref", "vip", "vin", "clock", "sample", "compare"]
            + [f"drvp{i}" for i in range(PIECES)] + [f"drvn{i}" for i in range(PIECES)] + ["comp", "compb"] + ["0"] * 7)


if __name__ == "__main__":
    main()
