"""Long model records"""

import argparse
import json
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hagstone import model  # noqa: E402
from hagstone.measure import MeasurementError  # noqa: E402

SAMPLES = 16384
SEEDS = range(1000)
AMPLITUDES_DBFS = [-1.0, -6.0, -20.0]

# Take odd cycle counts, prime to the record, near 490 kHz, 250 kHz and 20 kHz
TONE_CYCLES = [8017, 4099, 327]
SNDR_LIMIT_DB = 56.0
SNDR_LONG_TARGET_DB = 58.0


def corner_records(folder):
    """The model bench's record of each corner in a run folder."""
    paths = sorted(Path(folder).glob("*/model.json"))
    if not paths:
        raise SystemExit(f"sndr_long: no */model.json under {folder}; run make model first")
    return [json.loads(path.read_text()) | {"path": str(path)} for path in paths]


def run_tone(parameters, calibrations, amplitude_dbfs, cycles, seeds):
    """SNDR and SFDR of each seed for one tone, on the calibrated and on the raw output."""
    vin = model.tone(parameters, SAMPLES, cycles, amplitude_dbfs)
    slope = model.tone_slope(parameters, SAMPLES, cycles, amplitude_dbfs)
    calibrated, plain, _ = model.calibrated_spectra(parameters, seeds, vin, cycles, calibrations, with_noise=True,
                                                    purpose=3 + cycles, slope=slope)
    figures = lambda spectra, name: np.array([getattr(spectrum, name) for spectrum in spectra])  # noqa: E731
    return (figures(calibrated, "sndr_db"), figures(calibrated, "sfdr_db"),
            figures(plain, "sndr_db"), figures(plain, "sfdr_db"))


def run_corner(record):
    """Every tone of one corner, after one calibration of its 1000 seeds."""
    parameters = model.parameters_from_record(record["model_parameters"])
    corner = record["corner"]
    started = time.process_time()
    print(f"sndr_long: {corner}: calibrating {len(SEEDS)} seeds", flush=True)
    calibrations = model.calibrate_seeds(parameters, SEEDS)
    print(f"sndr_long: {corner}: corrections {calibrations.correction.min():+d} to "
          f"{calibrations.correction.max():+d} quarter LSB, range flag on {int(calibrations.cal_range.sum())} seeds "
          f"({time.process_time() - started:.0f} s)", flush=True)
    results = []
    for amplitude in AMPLITUDES_DBFS:
        for cycles in TONE_CYCLES:
            started = time.process_time()
            try:
                sndr, sfdr, sndr_raw, sfdr_raw = run_tone(parameters, calibrations, amplitude, cycles, SEEDS)
            except MeasurementError as error:
                raise SystemExit(f"sndr_long: {corner}: {error}") from None
            frequency_khz = cycles / SAMPLES * 1e3
            full = amplitude == -1.0
            results.append({
                "corner": corner, "amplitude_dbfs": amplitude, "frequency_khz": round(frequency_khz, 2),
                "seeds": len(sndr), "sndr_min_db": float(sndr.min()), "sndr_median_db": float(np.median(sndr)),
                "sfdr_min_db": float(sfdr.min()), "sfdr_median_db": float(np.median(sfdr)),
                "sndr_raw_min_db": float(sndr_raw.min()), "sfdr_raw_min_db": float(sfdr_raw.min()),
                "seeds_below_56db": int(np.count_nonzero(sndr < SNDR_LIMIT_DB)) if full else None,
                "seeds_below_58db": int(np.count_nonzero(sndr < SNDR_LONG_TARGET_DB)) if full else None,
                "range_flags": int(calibrations.cal_range.sum()), "source": record["path"],
            })
            print(f"sndr_long: {corner} {amplitude:+.0f} dBFS {frequency_khz:.1f} kHz: "
                  f"SNDR {sndr.min():.2f} dB worst, {np.median(sndr):.2f} dB median, "
                  f"SFDR {sfdr.min():.2f} dB worst, raw SNDR {sndr_raw.min():.2f} dB and SFDR {sfdr_raw.min():.2f} dB "
                  f"worst over {len(sndr)} seeds ({time.process_time() - started:.0f} s)", flush=True)
    return results


def main():
    parser = argparse.ArgumentParser(description="Record long model runs at each corner")
    parser.add_argument("--runs", default="build/signoff/model/spec/model", help="folder of the model bench's runs")
    parser.add_argument("--output", default="build/records/sndr_long.json")
    parser.add_argument("--jobs", type=int, default=1, help="corners run at once, one process each")
    arguments = parser.parse_args()

    # Run the corners, one process each
    records = corner_records(ROOT / arguments.runs)
    with ProcessPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        results = [line for lines in pool.map(run_corner, records) for line in lines]

    # Judge the worst full-scale SNDR against the long record's target
    for line in results:
        if line["amplitude_dbfs"] == -1.0 and line["sndr_min_db"] < SNDR_LONG_TARGET_DB:
            print(f"sndr_long: {line['corner']} {line['frequency_khz']} kHz misses {SNDR_LONG_TARGET_DB} dB "
                  f"with {line['sndr_min_db']:.2f} dB", flush=True)
    worst = min(line["sndr_min_db"] for line in results if line["amplitude_dbfs"] == -1.0)
    print(f"sndr_long: worst calibrated SNDR at -1 dBFS {worst:.2f} dB against {SNDR_LONG_TARGET_DB} dB")

    output = ROOT / arguments.output
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(json.dumps({"samples": SAMPLES, "results": results}, indent=1))
    print(f"sndr_long: wrote {output.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
