"""Error and noise model bench"""

import json
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hagstone import corner, model  # noqa: E402
from hagstone.blocks import BlockRunError  # noqa: E402
from hagstone.measure import MeasurementError  # noqa: E402

SEEDS = range(100)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"model: {name} is not set; run this bench through signoff")
    return value


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    vref = float(environment("SIGNOFF_VREF"))
    vcm = float(environment("SIGNOFF_VCM"))
    name = environment("SIGNOFF_CORNER")
    started = time.process_time()

    # Measure the blocks at this corner
    print(f"model: corner {name}, block runs first", flush=True)
    try:
        parameters, log = corner.measure(folder, header, netlist, vdd, vref, vcm, full=True, corner_name=name)
    except BlockRunError as error:
        raise SystemExit(f"model: {error}") from None
    for key, value in log.items():
        if key != "pieces_ff":
            print(f"model: {key} {value}", flush=True)
    print("model: comparator noise is a .noise estimate, since ngspice's devices are silent in transient", flush=True)

    # Take the switch's third harmonic on a full-scale tone
    harmonic = model.sampled_harmonic_dbc(parameters, 3)
    print(f"model: sampled error of a full-scale {model.TONE_CYCLES_SHORT / model.TONE_SAMPLES_SHORT:.4f} MHz tone,"
          f" third harmonic {harmonic:.2f} dBc, read just after the lift instant", flush=True)

    # Count codes with rotation, and without for the record
    try:
        dnl = model.dnl_by_seed(parameters, SEEDS, rotation=True)
        dnl_fixed = model.dnl_by_seed(parameters, SEEDS, rotation=False)
    except MeasurementError as error:
        raise SystemExit(f"model: {error}") from None

    # Calibrate each seed as the controller does, then convert the tone
    print(f"model: calibrating {len(SEEDS)} seeds with a trim step of {parameters.trim_step * 1e3:.4f} mV", flush=True)
    try:
        calibrations = model.calibrate_seeds(parameters, SEEDS)
        spectra, raw_spectra, tone_codes = model.calibrated_tone_by_seed(parameters, SEEDS, calibrations)
    except (MeasurementError, ValueError) as error:
        raise SystemExit(f"model: {error}") from None
    difference = calibrations.difference / 4096.0
    print(f"model: trim words {calibrations.trim.min()} to {calibrations.trim.max()}, "
          f"state difference {difference.min():+.3f} to {difference.max():+.3f} LSB, "
          f"corrections {calibrations.correction.min():+d} to {calibrations.correction.max():+d} quarter LSB, "
          f"range flag on {int(calibrations.cal_range.sum())} seeds", flush=True)
    worst_dnl = np.abs(dnl).max(axis=1)
    worst_fixed = np.abs(dnl_fixed).max(axis=1)
    sndr = np.array([spectrum.sndr_db for spectrum in spectra])
    sfdr = np.array([spectrum.sfdr_db for spectrum in spectra])
    sndr_raw = np.array([spectrum.sndr_db for spectrum in raw_spectra])
    sfdr_raw = np.array([spectrum.sfdr_db for spectrum in raw_spectra])
    dnl_seed = int(np.argmax(worst_dnl))
    tone_seed = int(np.argmin(sndr))
    print(f"model: worst DNL {worst_dnl.max():.3f} LSB with rotation (seed {dnl_seed}), "
          f"{worst_fixed.max():.3f} LSB in swap state 0 alone", flush=True)
    print(f"model: SNDR {sndr.min():.2f} to {sndr.max():.2f} dB, SFDR {sfdr.min():.2f} to {sfdr.max():.2f} dB "
          f"over {len(spectra)} seeds, calibrated 12-bit output", flush=True)
    print(f"model: SNDR {sndr_raw.min():.2f} to {sndr_raw.max():.2f} dB, SFDR {sfdr_raw.min():.2f} to "
          f"{sfdr_raw.max():.2f} dB, raw 10-bit output", flush=True)

    # Keep the worst seeds' curves for the datasheet
    record = {
        "corner": name,
        "source": "model, parameters from block runs at this corner",
        "parameters": log,
        "model_parameters": model.parameters_record(parameters),
        "dnl_worst_lsb": float(worst_dnl.max()),
        "dnl_fixed_worst_lsb": float(worst_fixed.max()),
        "dnl_seed": dnl_seed,
        "dnl": dnl[dnl_seed].round(4).tolist(),
        "dnl_fixed": dnl_fixed[dnl_seed].round(4).tolist(),
        "sndr_db": sndr.round(3).tolist(),
        "sfdr_db": sfdr.round(3).tolist(),
        "sndr_raw_db": sndr_raw.round(3).tolist(),
        "sfdr_raw_db": sfdr_raw.round(3).tolist(),
        "calibration": {
            "trim": calibrations.trim.tolist(),
            "difference": calibrations.difference.tolist(),
            "correction": calibrations.correction.tolist(),
            "cal_range": calibrations.cal_range.astype(int).tolist(),
        },
        "tone_seed": tone_seed,
        "sampled_h3_dbc": harmonic,
        "tone_codes": tone_codes[tone_seed].tolist(),
        "cpu_s": time.process_time() - started,
    }
    (folder / "model.json").write_text(json.dumps(record, indent=1))
    children = os.times()
    cpu = time.process_time() - started + children.children_user + children.children_system
    print(f"model: {cpu:.0f} s of CPU in all, block runs included", flush=True)

    print(f"dnl_worst_lsb = {worst_dnl.max():.4f}")
    print(f"sndr_db = {sndr.min():.3f}")
    print(f"sfdr_db = {sfdr.min():.3f}")
    print(f"sndr_raw_db = {sndr_raw.min():.3f}")
    print(f"sfdr_raw_db = {sfdr_raw.min():.3f}")
    print(f"cal_range_seeds = {int(calibrations.cal_range.sum())}")
    print(f"sampled_h3_dbc = {harmonic:.2f}")
    print(f"unit_spread_pct = {log['unit_spread_pct']:.4f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
