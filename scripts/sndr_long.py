"""Long model records"""

import argparse
import json
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hagstone import model  # noqa: E402
from hagstone.measure import MeasurementError, coherent_spectrum  # noqa: E402

SAMPLES = 16384
SEEDS = range(1000)
AMPLITUDES_DBFS = [-1.0, -6.0, -20.0]

# Take odd cycle counts, prime to the record, near 490 kHz, 250 kHz and 20 kHz
TONE_CYCLES = [8017, 4099, 327]
SNDR_LIMIT_DB = 56.0


def corner_records(folder):
    """The model bench's record of each corner in a run folder."""
    paths = sorted(Path(folder).glob("*/model.json"))
    if not paths:
        raise SystemExit(f"sndr_long: no */model.json under {folder}; run make model first")
    return [json.loads(path.read_text()) | {"path": str(path)} for path in paths]


def run_corner(parameters, amplitude_dbfs, cycles, seeds):
    """SNDR and SFDR of each seed for one tone."""
    vin = model.tone(parameters, SAMPLES, cycles, amplitude_dbfs)
    slope = model.tone_slope(parameters, SAMPLES, cycles, amplitude_dbfs)
    codes = model.seed_codes(parameters, seeds, vin, rotation=True, with_noise=True, purpose=3 + cycles, slope=slope)
    spectra = [coherent_spectrum(row.astype(float), cycles) for row in codes]
    return np.array([s.sndr_db for s in spectra]), np.array([s.sfdr_db for s in spectra])


def main():
    parser = argparse.ArgumentParser(description="Record long model runs at each corner")
    parser.add_argument("--runs", default="build/signoff/model/spec/model", help="folder of the model bench's runs")
    parser.add_argument("--output", default="build/records/sndr_long.json")
    arguments = parser.parse_args()

    results = []
    for record in corner_records(ROOT / arguments.runs):
        parameters = model.parameters_from_record(record["model_parameters"])
        for amplitude in AMPLITUDES_DBFS:
            for cycles in TONE_CYCLES:
                started = time.process_time()
                try:
                    sndr, sfdr = run_corner(parameters, amplitude, cycles, SEEDS)
                except MeasurementError as error:
                    raise SystemExit(f"sndr_long: {record['corner']}: {error}") from None
                frequency_khz = cycles / SAMPLES * 1e3
                misses = int(np.count_nonzero(sndr < SNDR_LIMIT_DB)) if amplitude == -1.0 else None
                results.append({
                    "corner": record["corner"], "amplitude_dbfs": amplitude, "frequency_khz": round(frequency_khz, 2),
                    "seeds": len(sndr), "sndr_min_db": float(sndr.min()), "sndr_median_db": float(np.median(sndr)),
                    "sfdr_min_db": float(sfdr.min()), "sfdr_median_db": float(np.median(sfdr)),
                    "seeds_below_56db": misses, "source": record["path"],
                })
                print(f"sndr_long: {record['corner']} {amplitude:+.0f} dBFS {frequency_khz:.1f} kHz: "
                      f"SNDR {sndr.min():.2f} dB worst, {np.median(sndr):.2f} dB median, "
                      f"SFDR {sfdr.min():.2f} dB worst over {len(sndr)} seeds "
                      f"({time.process_time() - started:.0f} s)", flush=True)

    output = ROOT / arguments.output
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(json.dumps({"samples": SAMPLES, "results": results}, indent=1))
    print(f"sndr_long: wrote {output.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
