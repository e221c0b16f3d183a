"""Whole-converter conversion bench"""

import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hagstone import corner, model  # noqa: E402
from hagstone.blocks import BlockRunError  # noqa: E402
from hagstone.controller import include_text  # noqa: E402
from hagstone.measure import MeasurementError, endpoint_fit  # noqa: E402
from hagstone.ngspice import failure, write_spiceinit  # noqa: E402

PERIOD_NS = 62.5
CYCLES = 16
CONVERSION_NS = PERIOD_NS * CYCLES
RAMP_NS = 200.0
RESET_RELEASE_NS = CONVERSION_NS + PERIOD_NS / 2
FIRST_START_NS = CONVERSION_NS + PERIOD_NS
READ_OFFSET_NS = 14 * PERIOD_NS + 20.0
LEVELS_V = list(np.linspace(-0.9, 0.9, 8))
FULL_SCALE_LEVELS_V = [1.0, -1.0]
BITS = 10
FRACTION_BITS = 2
CODE_BITS = BITS + FRACTION_BITS
CODES_PER_VOLT = 2**BITS / 2.0
COSIM_LIBRARY = ROOT / "build" / "cosim" / "sar_cosim.so"


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"convert: {name} is not set; run this bench through signoff")
    return value


def input_pwl(levels, vcm, sign):
    """PWL text for one input pin, each level from the start of its track phase."""
    points = [(0.0, vcm)]
    for index, level in enumerate(levels):
        start = FIRST_START_NS + index * CONVERSION_NS
        value = vcm + sign * level / 2.0
        points.append((start, points[-1][1]))
        points.append((start + 1.0, value))
    return " ".join(f"{t:.3f}n {v:.6f}" for t, v in points)


def write_deck(folder, header, netlist, vdd, vref, vcm, levels):
    controller = include_text(environment("SIGNOFF_CORNER"), COSIM_LIBRARY)
    stop_ns = FIRST_START_NS + len(levels) * CONVERSION_NS
    codes = " ".join(f"v(code{i})" for i in range(CODE_BITS))
    deck = f"""* hagstone-sar conversion bench
.include {header}
.include {netlist}
.include {ROOT / 'design' / 'sar_core.spice'}

* Ramp the supply from zero
VSUPPLY VDD 0 pwl(0 0 {RAMP_NS}n {vdd})
VGROUND VSS 0 0

* Feed the reference through its package
VREFERENCE VREF_SOURCE 0 {vref}
RREFERENCE VREF_SOURCE VREF_PACKAGE 1
LREFERENCE VREF_PACKAGE VREF 1n

* Drive the inputs through 50 ohm
VINPUT_P VIP_SOURCE 0 pwl({input_pwl(levels, vcm, +1)})
VINPUT_N VIN_SOURCE 0 pwl({input_pwl(levels, vcm, -1)})
RINPUT_P VIP_SOURCE VIP 50
RINPUT_N VIN_SOURCE VIN 50

* Clock with 1 ns edges through 50 ohm
VCLOCK CLK_SOURCE 0 pulse(0 {vdd} 0 1n 1n {PERIOD_NS / 2 - 1}n {PERIOD_NS}n)
RCLOCK CLK_SOURCE CLK 50

* Hold reset for one conversion after the ramp
VRESET RST_N 0 pwl(0 0 {RESET_RELEASE_NS}n 0 {RESET_RELEASE_NS + 1}n {vdd})

XCORE VDD VSS VREF VIP VIN CLK SAMPLE COMPARE
+ {' '.join(f'DRVP{i}' for i in range(32))}
+ {' '.join(f'DRVN{i}' for i in range(32))}
+ COMP COMPB {' '.join(f'TRIM{i}' for i in range(7))} sar_core

{controller}
* Relax the tolerances, since the XSPICE devices cut trtol to 1 for the whole run.
* At reltol 1e-4 and trtol 1 the tt run took 20 minutes and gave the same codes.
* Cap the step at 2 ns, since with 4 ns one mismatch seed stalled at a comparator clock edge.
.option method=gear reltol=1e-3
.tran 1n {stop_ns}n 0 2n
.control
set xtrtol=7
save i(vsupply) i(vreference) v(valid) v(swap) {codes}
run
wrdata convert.dat i(vsupply) i(vreference) v(valid) v(swap) {codes}
.endc
.end
"""
    path = folder / "convert.sp"
    path.write_text(deck)
    return path, stop_ns


def read_record(path):
    """Columns of a wrdata file, whose every second column repeats the time."""
    if not path.is_file():
        raise MeasurementError(f"{path}: the simulation wrote no record")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[0] < 100:
        raise MeasurementError(f"{path}: the record is too short")
    time_s = data[:, 0]
    values = data[:, 1::2]
    return time_s, values


def sample(time_s, column, at_ns):
    return float(np.interp(at_ns * 1e-9, time_s, column))


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    vref = float(environment("SIGNOFF_VREF"))
    vcm = float(environment("SIGNOFF_VCM"))
    corner_name = os.environ.get("SIGNOFF_CORNER", "?")
    seed = os.environ.get("SIGNOFF_SEED") or "none"
    levels = LEVELS_V + FULL_SCALE_LEVELS_V

    if not COSIM_LIBRARY.is_file():
        raise SystemExit(f"convert: {COSIM_LIBRARY} is missing; run make cosim")

    # Write and run the deck
    print(f"convert: corner {corner_name}, mismatch seed {seed}, {len(levels)} conversions", flush=True)
    write_spiceinit(folder)
    deck, stop_ns = write_deck(folder, header, netlist, vdd, vref, vcm, levels)
    wall = time.monotonic()
    with open(folder / "convert.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   text=True)

        # Measure the model's blocks while the converter runs
        # The block runs take a core of their own for three to four minutes beside the long run.
        try:
            parameters, model_log = corner.measure(folder / "model", header, netlist, vdd, vref, vcm, full=False)
        except BlockRunError as error:
            process.kill()
            process.wait()
            raise SystemExit(f"convert: model block run failed: {error}") from None
        children = os.times()
        model_cpu_s = children.children_user + children.children_system
        returncode = process.wait()
    output = (folder / "convert.log").read_text()
    children = os.times()
    cpu_s = children.children_user + children.children_system - model_cpu_s
    print(f"convert: the model's block runs took {model_cpu_s:.0f} s of CPU", flush=True)
    print(f"convert: ngspice took {cpu_s:.0f} s of CPU, {time.monotonic() - wall:.0f} s of wall time", flush=True)
    for key in ("attenuation", "sampling_gain", "sampling_offset_mv", "comparator_offset_mv"):
        print(f"convert: model {key} {model_log[key]}", flush=True)
    if returncode != 0:
        print(output[-3000:])
        raise SystemExit(f"convert: ngspice exited with {returncode}")
    marker = failure(output)
    if marker:
        raise SystemExit(f"convert: ngspice reported '{marker}'; see {folder / 'convert.log'}")

    # Read each conversion's code and swap state
    time_s, values = read_record(folder / "convert.dat")
    if time_s[-1] < (stop_ns - 1) * 1e-9:
        raise SystemExit("convert: the transient stopped early")
    supply_current, reference_current = values[:, 0], values[:, 1]
    valid, swap, code_bits = values[:, 2], values[:, 3], values[:, 4:]
    threshold = vdd / 2
    codes, swaps = [], []
    for index, level in enumerate(levels):
        read_ns = FIRST_START_NS + index * CONVERSION_NS + READ_OFFSET_NS
        if sample(time_s, valid, read_ns) < threshold:
            raise SystemExit(f"convert: VALID is low at {read_ns:.1f} ns, conversion {index}")
        # Take the decision code from the 12-bit CODE, whose fraction is zero with CAL low
        bits = [sample(time_s, code_bits[:, bit], read_ns) > threshold for bit in range(CODE_BITS)]
        full_code = sum(1 << bit for bit, high in enumerate(bits) if high)
        if full_code % 2**FRACTION_BITS:
            raise SystemExit(f"convert: CODE is {full_code} at {read_ns:.1f} ns, conversion {index}, with fraction "
                             "bits set although CAL is low")
        code = full_code >> FRACTION_BITS
        state = int(sample(time_s, swap, read_ns) > threshold)
        codes.append(code)
        swaps.append(state)
        print(f"convert: conversion {index} at {level:+.4f} V gives code {code} in swap state {state}", flush=True)

    judged_swaps = set(swaps[: len(LEVELS_V)])
    if judged_swaps != {0, 1}:
        raise SystemExit(f"convert: the eight levels saw swap states {sorted(judged_swaps)}, not both")

    # Fit the eight levels
    judged = np.array(codes[: len(LEVELS_V)], dtype=float)
    try:
        fit = endpoint_fit(np.array(LEVELS_V), judged, CODES_PER_VOLT)
    except MeasurementError as error:
        raise SystemExit(f"convert: {error}") from None
    for level, error in zip(LEVELS_V, fit.errors_lsb):
        print(f"convert: error at {level:+.4f} V is {error:+.2f} LSB", flush=True)

    # Convert the same levels in the same swap states with the model
    judged_swaps = np.array(swaps[: len(LEVELS_V)])
    model_codes = model.convert(parameters, np.array(LEVELS_V)[None, :], judged_swaps, with_noise=False)[0]
    differences = model_codes - judged.astype(int)
    distances = []
    for level, code, state, difference, measured in zip(LEVELS_V, model_codes, judged_swaps, differences, judged):
        position = model.code_position(parameters, level, state)
        distances.append(max(measured - position, position - (measured + 1), 0.0))
        print(f"convert: model gives code {code} at {level:+.4f} V in swap state {state}, {difference:+d} LSB "
              f"(model code position {position:.2f})", flush=True)
    print(f"convert: the model's code positions lie within {max(distances):.2f} LSB of the transistors' codes",
          flush=True)

    # Average the supply and reference power over the eight conversions
    start_s = FIRST_START_NS * 1e-9
    stop_s = (FIRST_START_NS + len(LEVELS_V) * CONVERSION_NS) * 1e-9
    window = (time_s >= start_s) & (time_s <= stop_s)
    span_s = time_s[window][-1] - time_s[window][0]
    power_uw = vdd * np.trapezoid(-supply_current[window], time_s[window]) / span_s * 1e6
    vref_uw = vref * np.trapezoid(-reference_current[window], time_s[window]) / span_s * 1e6

    print(f"max_error_lsb = {fit.max_error_lsb:.4f}")
    print(f"power_uw = {power_uw:.3f}")
    print(f"vref_uw = {vref_uw:.3f}")
    print(f"full_scale_vpp = {2**BITS / fit.slope_codes_per_volt:.4f}")
    print(f"code_plus_1v0 = {codes[len(LEVELS_V)]}")
    print(f"code_minus_1v0 = {codes[len(LEVELS_V) + 1]}")
    print(f"model_diff_lsb = {np.abs(differences).max():.4f}")


if __name__ == "__main__":
    main()
