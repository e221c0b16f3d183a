"""Convert bench over corners or mismatch"""

import argparse
import datetime
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hagstone.records import RecordError, read_record, table  # noqa: E402

# Configuration, extra arguments, title, and runs expected
RUNS = {
    "corners": ("signoff/hagstone_sar.toml", ["--corner", "tt,ss_cold,ff_hot"], "Convert bench at every corner", 3),
    "mc": ("benches/mc.toml", [], "Convert bench under fixed-seed mismatch, MOS and cap_cmim", 3 + 10 + 5 + 5),
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", choices=sorted(RUNS))
    parser.add_argument("-j", "--cores", type=int, default=3)
    arguments = parser.parse_args()
    config, extra, title, expected = RUNS[arguments.run]
    out = ROOT / "build" / "signoff" / arguments.run
    date = datetime.date.today().isoformat()

    # Run the bench through signoff
    command = ["signoff", "sim", config, "convert", "-j", str(arguments.cores), "--out", str(out), *extra]
    print(f"convert_runs: {' '.join(command)}", flush=True)
    verdict = subprocess.run(command, cwd=ROOT).returncode

    # Read every run's record
    logs = sorted((out / "spec" / "convert").rglob("command.log"))
    if not logs:
        print(f"convert_runs: no convert records under {out}", file=sys.stderr)
        return 1
    records, broken = [], []
    for log in logs:
        try:
            records.append(read_record(log))
        except RecordError as error:
            broken.append(str(error))
    if len(logs) != expected:
        broken.append(f"found {len(logs)} convert runs under {out}, expected {expected}")
    order = {"tt": 0, "ss_cold": 1, "ff_hot": 2}
    records.sort(key=lambda record: (order.get(record.corner, 9), record.seed != "none", record.seed.zfill(6)))

    # Print and keep the table
    text = table(records, f"{title}, run of {date} (`make {arguments.run}`)") if records else f"{title}: no complete record\n"
    for problem in broken:
        text += f"\nFailed run: {problem}\n"
    (ROOT / "build" / arguments.run).mkdir(parents=True, exist_ok=True)
    (ROOT / "build" / arguments.run / "table.md").write_text(text)
    print(text, flush=True)
    # Judge the records, since signoff sim also exits 1 on rows that stand in signoff/pending
    print(f"convert_runs: {len(records)} complete records, {len(broken)} failed, signoff sim exit {verdict}", flush=True)
    return 1 if broken or not records else 0


if __name__ == "__main__":
    sys.exit(main())
